#!/usr/bin/env bash
# flow/run.sh: the stock ORFS flow ($FLOW_HOME) on rtl/trim_sar.sv for ihp-sg13g2, slow and fast
# corners, from scratch in a work folder outside the source tree ($SIGNOFF_DIR, else build/flow),
# then OpenSTA (flow/sta.tcl) on 6_final.odb + 6_final.spef at both corners.
#   flow/run.sh            run the flow and STA, print the figures
#   flow/run.sh --report   print the figures of the work folder's last run (runs nothing)
# Last lines: violations (routing DRC after detailed routing: the router's report and its last
# count, which must agree), setup_slack_ns and hold_slack_ns (worst of the slow and fast corners,
# 5 % derate).  Exits non-zero when a step fails or a figure is missing or garbled.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
mkdir -p "$WORK" && WORK=$(cd "$WORK" && pwd)
export TMPDIR=/tmp                      # yosys-abc writes its scratch there
CORES=$(nproc); (( CORES > 4 )) && CORES=4
PLATFORM=ihp-sg13g2 DESIGN=trim_sar
RESULTS=$WORK/results/$PLATFORM/$DESIGN/base
REPORTS=$WORK/reports/$PLATFORM/$DESIGN/base
LOGS=$WORK/logs/$PLATFORM/$DESIGN/base
fail() { echo "flow: $*" >&2; exit 1; }

if [[ ${1:-} != --report ]]; then
  : "${FLOW_HOME:?FLOW_HOME is not set}"
  LIB=$FLOW_HOME/platforms/$PLATFORM/lib
  rm -rf "$RESULTS" "$REPORTS" "$LOGS" "$WORK/objects/$PLATFORM/$DESIGN/base" "$WORK/sta.log"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_VARIANT=base \
       NUM_CORES="$CORES" finish > "$WORK/flow.log" 2>&1 \
    || { tail -40 "$WORK/flow.log"; fail "make finish failed (see $WORK/flow.log)"; }
  for f in 6_final.odb 6_final.spef 6_final.gds; do [[ -s $RESULTS/$f ]] || fail "no $f"; done
  RESULTS_DIR=$RESULTS TRIM_SDC=$ROOT/flow/constraint.sdc \
  SLOW_LIB_FILES=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib FAST_LIB_FILES=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$WORK/sta.log" 2>&1 \
    || { tail -20 "$WORK/sta.log"; fail "STA failed (see $WORK/sta.log)"; }
fi

# Routing violations: entries of the router's final DRC report, and its last logged count.
[[ -f $REPORTS/5_route_drc.rpt ]] || fail "no $REPORTS/5_route_drc.rpt"
V=$(grep -c '^violation type' "$REPORTS/5_route_drc.rpt" || true)
L=$(grep -oE 'Number of violations = [0-9]+\.$' "$LOGS/5_2_route.log" 2>/dev/null | tail -1 | grep -oE '[0-9]+' || true)
[[ $L =~ ^[0-9]+$ ]] || fail "no violation count in $LOGS/5_2_route.log"
[[ $V == "$L" ]] || fail "DRC report has $V violations, the router's log $L"

# Slacks: each printed once by sta.tcl, a finite number; the worst of the two corners.
[[ -f $WORK/sta.log ]] || fail "no $WORK/sta.log"
! grep -E '^\[?(ERROR|WARNING STA-)' "$WORK/sta.log" >&2 || fail "errors or STA warnings in $WORK/sta.log"
fig() {
  local v; v=$(grep -E "^$1 = " "$WORK/sta.log" || true)
  [[ $(grep -c . <<<"$v") == 1 && $v =~ ^$1\ =\ (-?[0-9]+\.[0-9]+)$ ]] || fail "$1 not printed once as a number"
  awk -v x="${BASH_REMATCH[1]}" 'BEGIN { exit !(x < 1e6) }' || fail "$1 = ${BASH_REMATCH[1]}: unconstrained"
  echo "${BASH_REMATCH[1]}"
}
worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b ? a : b) }'; }
SS=$(fig setup_slack_slow); SF=$(fig setup_slack_fast); HS=$(fig hold_slack_slow); HF=$(fig hold_slack_fast)
echo "setup_slack_slow = $SS"; echo "setup_slack_fast = $SF"
echo "hold_slack_slow = $HS";   echo "hold_slack_fast = $HF"
echo "violations = $V"
echo "setup_slack_ns = $(worst "$SS" "$SF")"
echo "hold_slack_ns = $(worst "$HS" "$HF")"
