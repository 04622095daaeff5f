#!/usr/bin/env bash
# Logic benches of trim_sar (Icarus 13, Yosys). Builds in $SIGNOFF_DIR, else build/sar.
#   1. tb_trim_sar.sv on the RTL: self-checking search bench around a late-deciding comparator
#      -> cases, failures; the sweep's code and residual against offset in $B/trim_sweep.txt,
#      and residual_max_lsb, late_decisions and code_at_* (printed only, no rows)
#   2. tb_reset.sv on the RTL and on Yosys's generic gate netlist (flops and gates simulated from
#      Yosys's simcells.v, where an unknown state propagates instead of taking an else branch)
#      -> unknown_outputs: output bits ever x/z after reset release + 1 clock, in either run
#   3. Yosys count of flops without asynchronous reset and of latches -> unreset_flops, added to
#      failures (rst_n must clear every flop, design review R8)
# Prints `failures = N` and `unknown_outputs = N` as the last lines; exits non-zero when a tool
# fails or a bench does not print its line.
set -u -o pipefail
cd "$(dirname "$0")/../.."
B=${SIGNOFF_DIR:-build/sar}
mkdir -p "$B"

die() { echo "sar: $*" >&2; exit 1; }
for t in iverilog vvp yosys yosys-config; do command -v $t >/dev/null || die "$t not found"; done
SIMCELLS=$(yosys-config --datdir)/simcells.v
[ -f "$SIMCELLS" ] || die "Yosys simcells.v not found"

# one figure from a log: exactly one line `NAME = integer`
fig() {
  local v
  v=$(grep -E "^$1 = [0-9]+$" "$2" | sed 's/.* = //')
  [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "$2: no single line '$1 = N'"
  echo "$v"
}

# one real figure from a log: exactly one line `NAME = number`
figr() {
  local v
  v=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?$" "$2" | sed 's/.* = //')
  [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "$2: no single line '$1 = number'"
  echo "$v"
}

# 1. search bench
echo "sar: search bench (tb_trim_sar.sv)"
rm -f "$B/trim_sweep.txt"
iverilog -g2012 -o "$B/tb_trim_sar.vvp" rtl/trim_sar.sv tests/sar/tb_trim_sar.sv \
  || die "iverilog failed (tb_trim_sar)"
vvp -n "$B/tb_trim_sar.vvp" +table="$B/trim_sweep.txt" > "$B/tb_trim_sar.log" 2>&1 \
  || die "vvp failed (tb_trim_sar)"
grep '^FAIL' "$B/tb_trim_sar.log" | head -20
cases=$(fig cases "$B/tb_trim_sar.log") || exit 1
bench_failures=$(fig failures "$B/tb_trim_sar.log") || exit 1
rows=$(grep -cE '^-?[0-9]+\.[0-9]+ [0-9]+ -?[0-9]+\.[0-9]+$' "$B/trim_sweep.txt" 2>/dev/null)
[ "$rows" = 1241 ] || die "$B/trim_sweep.txt: ${rows:-no} sweep rows, expected 1241"
residual_max=$(figr residual_max_lsb "$B/tb_trim_sar.log") || exit 1
late=$(fig late_decisions "$B/tb_trim_sar.log") || exit 1
codes=()
for at in minus_20 minus_10_3 0 10_3 20; do
  codes+=("code_at_$at = $(fig code_at_$at "$B/tb_trim_sar.log")") || exit 1
done

# 2. reset test, RTL and gate level
echo "sar: reset test (tb_reset.sv), RTL and gate level"
iverilog -g2012 -o "$B/tb_reset.vvp" rtl/trim_sar.sv tests/sar/tb_reset.sv \
  || die "iverilog failed (tb_reset)"
vvp -n "$B/tb_reset.vvp" > "$B/tb_reset.log" 2>&1 || die "vvp failed (tb_reset)"
fig unknown_outputs "$B/tb_reset.log" >/dev/null || exit 1

cat > "$B/gl.ys" <<YS
read_slang rtl/trim_sar.sv
synth -top trim_sar -flatten
tee -q -o $B/unreset.txt select -count t:\$_DFF_[NP]_ t:\$_DFFE_[NP][NP]_ t:\$_SDFF*_ t:\$_SDFFE*_ t:\$_SDFFCE*_ t:\$_DLATCH*_ t:\$_SR_*_
tee -q -o $B/flops.txt select -count t:\$_*DFF*_ t:\$_DLATCH*_
write_verilog -noattr $B/trim_sar_gl.v
YS
yosys -q -l "$B/yosys.log" -s "$B/gl.ys" > /dev/null 2>&1 || die "yosys failed (see $B/yosys.log)"
unreset=$(grep -oE '^[0-9]+ objects' "$B/unreset.txt" | cut -d' ' -f1)
flops=$(grep -oE '^[0-9]+ objects' "$B/flops.txt" | cut -d' ' -f1)
[ -n "$unreset" ] && [ -n "$flops" ] && [ "$flops" -gt 0 ] || die "no flop count from yosys"

iverilog -g2012 -o "$B/tb_reset_gl.vvp" "$B/trim_sar_gl.v" "$SIMCELLS" tests/sar/tb_reset.sv \
  || die "iverilog failed (tb_reset, gate level)"
vvp -n "$B/tb_reset_gl.vvp" > "$B/tb_reset_gl.log" 2>&1 || die "vvp failed (tb_reset, gate level)"
fig unknown_outputs "$B/tb_reset_gl.log" >/dev/null || exit 1

# output bits unknown in either run (union of the names each run lists)
# The names go to stderr through the open descriptor: `tee /dev/stderr` would reopen a log file
# that holds both streams and truncate it, wiping the lines printed before.
names=$(cat "$B/tb_reset.log" "$B/tb_reset_gl.log" | grep '^unknown after reset: ' | sort -u)
[ -z "$names" ] || printf '%s\n' "$names" >&2
unknown=$(printf '%s' "$names" | grep -c .)

echo "residual_max_lsb = $residual_max"
echo "late_decisions = $late"
printf '%s\n' "${codes[@]}"
echo "cases = $cases"
echo "bench_failures = $bench_failures"
echo "flops = $flops"
echo "unreset_flops = $unreset"
echo "completed_trims_rtl = $(fig completed_trims "$B/tb_reset.log")"
echo "completed_trims_gl = $(fig completed_trims "$B/tb_reset_gl.log")"
echo "failures = $((bench_failures + unreset))"
echo "unknown_outputs = $unknown"
