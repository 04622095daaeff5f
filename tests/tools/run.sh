#!/usr/bin/env bash
# Tests of the cell generators: the committed schematics and the DAC source are what
# tools/spice2sch.py and tools/gen_trim_dac.py type out now, and spice2sch refuses sources it
# must not turn into a schematic.  Prints 'N passed, N failed'.
set -u
cd "$(dirname "$0")/../.."
work=$(mktemp -d); trap 'rm -rf "$work"' EXIT
pass=0; fail=0
check() { if eval "$2" >/dev/null 2>&1; then pass=$((pass+1)); else fail=$((fail+1)); echo "FAIL: $1"; fi; }
refuse() { if python3 tools/spice2sch.py "$2" "$work/out.sch" >/dev/null 2>&1; then fail=$((fail+1)); echo "FAIL: $1 (accepted)"; else pass=$((pass+1)); fi; }

python3 tools/gen_trim_dac.py > "$work/trim_dac.spice"
check "cells/src/trim_dac.spice is what gen_trim_dac.py types out" "cmp -s $work/trim_dac.spice cells/src/trim_dac.spice"
for src in cells/src/*.spice; do
  cell=$(basename "$src" .spice)
  python3 tools/spice2sch.py "$src" "$work/$cell.sch"
  check "cells/$cell.sch is what spice2sch.py types out of $src" "cmp -s $work/$cell.sch cells/$cell.sch"
  # every device of the source is in the schematic, with its sizes
  check "$cell: device count" "[ \$(grep -c '^X' $src) -eq \$(grep -c 'sg13g2_pr/' cells/$cell.sch) ]"
done
# the trim-interface schematics are what tools/io_sch/*.py type out now
mkdir -p "$work/io/tools" "$work/io/cells"; cp -r tools/io_sch "$work/io/tools/"
for cell in ls_up trim_sw cmp_rd; do
  (cd "$work/io/tools/io_sch" && python3 $cell.py)
  check "cells/$cell.sch is what tools/io_sch/$cell.py types out" "cmp -s $work/io/cells/$cell.sch cells/$cell.sch"
done
# a hand-made source: known device count and labels
cat > "$work/ok.spice" <<'SRC'
.subckt okcell A Y VSS
*.ipin A
*.opin Y
*.iopin VSS
* reason one
XM1 Y A VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XR1 Y VSS VSS rppd w=1u l=3u m=1 b=0 ; reason two
.ends
SRC
python3 tools/spice2sch.py "$work/ok.spice" "$work/ok.sch"
check "known source: two devices" "[ \$(grep -c 'sg13g2_pr/' $work/ok.sch) -eq 2 ]"
check "known source: six pin labels" "[ \$(grep -c 'lab_pin.sym' $work/ok.sch) -eq 6 ]"
check "known source: comment beside M1" "grep -q 'reason one' $work/ok.sch"
check "known source: inline comment beside R1" "grep -q 'reason two' $work/ok.sch"
check "known source: ports in order" "[ \"\$(grep -o 'lab=[A-Z]*}' $work/ok.sch | head -3 | tr -d '}' | tr '\n' ' ')\" = 'lab=A lab=Y lab=VSS ' ]"
# sources that must be refused
sed 's/m=1$/m=2/' "$work/ok.spice" | sed '0,/m=2/!s/m=2/m=1/' > "$work/m2.spice"; refuse "m=2 on a device" "$work/m2.spice"
grep -v '^\*\.opin' "$work/ok.spice" > "$work/nodir.spice"; refuse "a port without direction" "$work/nodir.spice"
sed 's/sg13_hv_nmos/nch/' "$work/ok.spice" > "$work/nokit.spice"; refuse "a device with no kit model" "$work/nokit.spice"
sed 's/^XM1 Y A VSS VSS/XM1 Y A VSS/' "$work/ok.spice" > "$work/short.spice"; refuse "a MOS with three nodes" "$work/short.spice"
: > "$work/empty.spice"; refuse "an empty file" "$work/empty.spice"
refuse "a missing file" "$work/none.spice"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
