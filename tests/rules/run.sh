#!/usr/bin/env bash
# Tests of the kit rule script
set -u
cd "$(dirname "$0")/../.."
PY=${RULES_PYTHON:-${PYTHON_EXE:-python3}}
SCRIPT=tools/rules/kit_rules.py
CASES=build/rules/cases
RULES="LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR"
work=$(mktemp -d); trap 'rm -rf "$work"' EXIT
pass=0; fail=0

ok()  { pass=$((pass + 1)); echo "ok   $1"; }
bad() { fail=$((fail + 1)); echo "FAIL $1: $2"; }

# Write the layouts
echo "rules: writing the test layouts"
"$PY" tests/cases/rules_layouts.py "$CASES" || { echo "rules: the layout generator failed"; exit 1; }

# expect CASE RC [RULE:COUNT:WORST[:X,Y]]...  every rule not named must report 0 violations
expect() {
  local name=$1 want_rc=$2 out rc rule line count worst where spec
  shift 2
  out=$("$PY" "$SCRIPT" "$CASES/$name.gds" TOP 2>&1); rc=$?
  [ "$rc" = "$want_rc" ] || { bad "$name" "exit $rc, want $want_rc"; return; }
  local last; last=$(tail -n 1 <<<"$out")
  case $want_rc in
    0) [[ $last == "kit_rules: PASS, 0 violations in 12 rules" ]] || { bad "$name" "last line '$last'"; return; } ;;
    1) [[ $last == "kit_rules: FAIL, "* ]] || { bad "$name" "last line '$last'"; return; } ;;
  esac
  for rule in $RULES; do
    line=$(grep -E "^$rule +[0-9]+ violation" <<<"$out")
    [ "$(grep -c . <<<"$line")" = 1 ] || { bad "$name" "no single line for $rule"; return; }
    count=$(awk '{print $2}' <<<"$line")
    spec=$(printf '%s\n' "$@" | grep "^$rule:" || true)
    if [ -z "$spec" ]; then
      [ "$count" = 0 ] || { bad "$name" "$rule reports '$line'"; return; }
      continue
    fi
    IFS=: read -r _ want_count want_worst want_where <<<"$spec"
    [ "$count" = "$want_count" ] || { bad "$name" "$rule count $count, want $want_count"; return; }
    [ -z "$want_worst" ] && continue
    worst=$(sed -n 's/.* worst \([-0-9.]*\) um.*/\1/p' <<<"$line")
    [ "$worst" = "$want_worst" ] || { bad "$name" "$rule worst '$worst', want $want_worst"; return; }
    [ -z "${want_where:-}" ] && continue
    where=$(sed -n 's/.* at (\([-0-9.]*\), \([-0-9.]*\)) um$/\1,\2/p' <<<"$line")
    awk -v got="$where" -v want="$want_where" 'BEGIN { split(got, g, ","); split(want, w, ",");
      exit !(got != "" && (g[1] - w[1])^2 < 0.01 && (g[2] - w[2])^2 < 0.01) }' ||
      { bad "$name" "$rule worst at '$where', want $want_where"; return; }
  done
  ok "$name (exit $rc${*:+, $*})"
}

# expect_error NAME RC_OUTPUT...: must exit non-zero with an ERROR last line and no rule line
expect_error() {
  local name=$1 out rc last
  shift
  out=$("$@" 2>&1); rc=$?
  last=$(tail -n 1 <<<"$out")
  if [ "$rc" = 0 ]; then bad "$name" "exit 0"
  elif [[ $last != "kit_rules: ERROR, "* ]]; then bad "$name" "last line '$last'"
  elif grep -qE "violation|PASS" <<<"$out"; then bad "$name" "printed a result"
  else ok "$name (exit $rc: ${last#kit_rules: ERROR, })"; fi
}

# Check LU.b
echo "rules: LU.b"
expect lub_far 1 "LU.b:1:26.000:28.0,1.0"
expect lub_near_19p9 0
expect lub_near_20p1 1 "LU.b:1:20.100:22.1,1.0"
expect lub_diag_19p80 0
expect lub_diag_21p21 1 "LU.b:1:21.213:17.0,17.0"
expect lub_strip 1 "LU.b:1:25.000:27.0,1.0"
expect lub_ring_centre 1 "LU.b:1:28.000:30.0,30.0"
expect lub_ring_near 0
expect lub_untied 1 "LU.b:1:26.000:28.0,1.0"
expect lub_tie_in_nwell 1 "LU.b:1:26.000:28.0,1.0"
expect lub_tie_in_pwell_block 1 "LU.b:1:26.000:28.0,1.0"
expect lub_nsd_block 0
expect lub_no_tie 1 "LU.b:1"
expect lub_order_a 1 "LU.b:2:26.000:28.0,1.0"
expect lub_order_b 1 "LU.b:2:26.000:-26.0,1.0"

# Check the wide-metal spacing
echo "rules: wide-metal spacing"
expect m1_space_0p20 1 "M1.e:1:0.200:1.1,1.0"
expect m1_space_0p21 1 "M1.e:1:0.210"
expect m1_space_0p22 0
expect m1_width_0p29 0
expect m1_width_0p31 1 "M1.e:1:0.200"
expect m1_width_0p31_right 1 "M1.e:1:0.200"
expect m1_run_0p9 0
expect m1_run_1p0 0
expect m1_run_1p1 1 "M1.e:1:0.200"
expect m1_wide_0p5 1 "M1.f:1:0.500"
expect m1_order_a 1 "M1.e:2:0.150:11.075,1.0"
expect m1_order_b 1 "M1.e:2:0.150:1.075,1.0"
expect m2_width_0p31 0
expect m2_width_0p38 0
expect m2_width_0p40 1 "M2.e:1:0.230"
expect m2_space_0p24 0
expect m4_width_0p40 1 "M4.e:1:0.230"
expect m5_width_0p40 1 "M5.e:1:0.230"
expect m3_wide_0p5 1 "M3.f:1:0.500:11.25,5.5"
expect m3_wide_0p6 0
expect m3_wide_width_9p9 0
expect m3_wide_run_9p9 0
expect m3_wide_run_10p1 1 "M3.f:1:0.500"
expect tm2_space_4 1 "TM2.bR:1:4.000:8.0,30.0"
expect tm2_space_4p9 1 "TM2.bR:1:4.900"
expect tm2_space_5 0
expect tm2_width_4p9 0
expect tm2_run_49 0
expect tm2_run_51 1 "TM2.bR:1:4.000"
expect clean 0

# Check inputs that must fail
echo "rules: broken inputs"
expect_error "missing GDS" "$PY" "$SCRIPT" "$CASES/none.gds" TOP
expect_error "garbled GDS" "$PY" "$SCRIPT" "$CASES/garbled.gds" TOP
expect_error "truncated GDS" "$PY" "$SCRIPT" "$CASES/truncated.gds" TOP
expect_error "empty file" "$PY" "$SCRIPT" "$CASES/empty.gds" TOP
expect_error "missing top cell" "$PY" "$SCRIPT" "$CASES/clean.gds" NOSUCH
expect_error "top cell without shapes" "$PY" "$SCRIPT" "$CASES/empty_top.gds" OTHER
expect_error "one argument" "$PY" "$SCRIPT" "$CASES/clean.gds"
kit_file=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
grep -v '<name>TopMetal2.drawing</name>' "$kit_file" > "$work/no_topmetal2.lyp"
expect_error "TopMetal2 not in the kit file" env KIT_LAYER_FILE="$work/no_topmetal2.lyp" "$PY" "$SCRIPT" "$CASES/clean.gds" TOP
grep -v '<name>NWell.drawing</name>' "$kit_file" > "$work/no_nwell.lyp"
expect_error "NWell not in the kit file" env KIT_LAYER_FILE="$work/no_nwell.lyp" "$PY" "$SCRIPT" "$CASES/clean.gds" TOP
head -c 3000 "$kit_file" > "$work/garbled.lyp"
expect_error "garbled kit file" env KIT_LAYER_FILE="$work/garbled.lyp" "$PY" "$SCRIPT" "$CASES/clean.gds" TOP
expect_error "kit nokit" env -u KIT_LAYER_FILE PDK_ROOT=/opt/nokit "$PY" "$SCRIPT" "$CASES/clean.gds" TOP
expect_error "PDK_ROOT unset" env -u KIT_LAYER_FILE -u PDK_ROOT "$PY" "$SCRIPT" "$CASES/clean.gds" TOP

echo "rules: $pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
