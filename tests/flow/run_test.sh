#!/usr/bin/env bash
# Tests of flow/run.sh's figure reading (--report) on planted work folders: known answers,
# worst picked in both orders, and missing or garbled inputs that must fail.
RUN=${1:-$(dirname "$0")/../../flow/run.sh}
T=$(mktemp -d); trap 'rm -rf "$T"' EXIT; bad=0
plant() {  # drc_entries log_count sta_lines...
  rm -rf "$T"/*; local r=$T/reports/ihp-sg13g2/trim_sar/base l=$T/logs/ihp-sg13g2/trim_sar/base
  mkdir -p "$r" "$l"
  [[ $1 != none ]] && { : > "$r/5_route_drc.rpt"; for ((i=0;i<$1;i++)); do printf 'violation type: Short\n\tsrcs: net%d\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n' $i >> "$r/5_route_drc.rpt"; done; }
  [[ $2 != none ]] && printf '[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = %s.\n' "$2" > "$l/5_2_route.log"
  shift 2; printf '%s\n' "$@" > "$T/sta.log"
}
expect() {  # name want(fail|"violations setup hold")
  local out; out=$(SIGNOFF_DIR=$T bash "$RUN" --report 2>/dev/null); local rc=$?
  if [[ $2 == fail ]]; then
    [[ $rc != 0 ]] && echo "ok   $1 (fails)" || { echo "BAD  $1: passed"; bad=$((bad+1)); }
  else
    local got; got=$(tail -3 <<<"$out" | awk '{print $3}' | paste -sd' ')
    [[ $rc == 0 && $got == "$2" ]] && echo "ok   $1 ($got)" || { echo "BAD  $1: rc=$rc got '$got' want '$2'"; bad=$((bad+1)); }
  fi
}
S="setup_slack_slow = 5.0000" F="setup_slack_fast = 7.0000" h="hold_slack_slow = -0.2000" H="hold_slack_fast = 0.1000"
plant 3 3 "$S" "$h" "$F" "$H";                 expect "known, slow worse" "3 5.0000 -0.2000"
plant 0 0 "setup_slack_slow = 7.0000" "hold_slack_slow = 0.1000" "setup_slack_fast = 5.0000" "hold_slack_fast = -0.2000"
                                               expect "known, fast worse" "0 5.0000 -0.2000"
plant 2 3 "$S" "$h" "$F" "$H";                 expect "report 2, log 3" fail
plant none 0 "$S" "$h" "$F" "$H";              expect "no DRC report" fail
plant 0 none "$S" "$h" "$F" "$H";              expect "no route log" fail
plant 0 0 "$S" "$h" "$F";                      expect "hold_fast missing" fail
plant 0 0 "$S" "$h" "$F" "hold_slack_fast = abc"; expect "hold_fast garbled" fail
plant 0 0 "$S" "$h" "$F" "$H" "$H";            expect "hold_fast twice" fail
plant 0 0 "$S" "$h" "setup_slack_fast = 1000000000000000019884624838656.0000" "$H"; expect "setup unconstrained (INF)" fail
plant 0 0 "[ERROR STA-0001] x" "$S" "$h" "$F" "$H"; expect "error in STA log" fail
rm -f "$T/sta.log";                            expect "no STA log" fail
rm -rf "$T"; echo "test_failures = $bad"; exit $((bad > 0))
