#!/usr/bin/env bash
# Tests of the cell generators
set -u
cd "$(dirname "$0")/../.."
work=$(mktemp -d); trap 'rm -rf "$work"' EXIT
pass=0; fail=0
check() { if eval "$2" >/dev/null 2>&1; then pass=$((pass+1)); else fail=$((fail+1)); echo "FAIL: $1"; fi; }
refuse() { if python3 tools/spice2sch.py "$2" "$work/out.sch" >/dev/null 2>&1; then fail=$((fail+1)); echo "FAIL: $1 (accepted)"; else pass=$((pass+1)); fi; }

# the DAC's source and every typed-out schematic are what their generators type out now
echo 'generators'
python3 tools/gen_trim_dac.py > "$work/trim_dac.spice"
check "cells/src/trim_dac.spice is what gen_trim_dac.py types out" "cmp -s $work/trim_dac.spice cells/src/trim_dac.spice"
for src in cells/src/*.spice; do
  cell=$(basename "$src" .spice)
  python3 tools/spice2sch.py "$src" "$work/$cell.sch"
  check "cells/$cell.sch is what spice2sch.py types out of $src" "cmp -s $work/$cell.sch cells/$cell.sch"
  # every device of the source is in the schematic, with its sizes
  check "$cell: device count" "[ \$(grep -c '^X' $src) -eq \$(grep -c 'sg13g2_pr/' cells/$cell.sch) ]"
done
# only the cells with a source in cells/src say that they are typed out
typed=$(grep -l 'typed out by' cells/*.sch | xargs -n1 basename | sed 's/\.sch$//' | sort | tr '\n' ' ')
sources=$(ls cells/src/*.spice | xargs -n1 basename | sed 's/\.spice$//' | sort | tr '\n' ' ')
check "typed-out schematics ($typed) are those with a source ($sources)" "[ '$typed' = '$sources' ]"
# the drawn cgm_core netlist to its device list: the typed-out one it replaced (commit b3eeb74)
# with the keep-alive devices XMK1 and XMK2 added after it, then the pairs at four times their
# area (four units each), TP a port and the neutralization capacitors:
# MOS: name, model, drain, gate, source, body, w, l, ng; MIM: name, model, plates, w, l; ports in order
cat > "$work/cgm_core.devices" <<'DEVICES'
.subckt cgm_core VDD VSS INP INN VB1 VB3 VCN VCP DN1 DN2 DP1 DP2 TP
XM1 sg13_hv_pmos n1 INP VDD VDD 5.2u 10u 1
XM2 sg13_hv_nmos n2 INP VSS VSS 1.5u 10u 1
XM3 sg13_hv_nmos n1 n1 n3 VSS 16u 2u 2
XM5 sg13_hv_nmos n3 VB1 VSS VSS 14u 2u 2
XM4 sg13_hv_nmos r1 n1 n4 VSS 16u 2u 2
XM6 sg13_hv_nmos n4 VB1 VSS VSS 14u 2u 2
XM11 sg13_hv_pmos n2 n2 n13 VDD 56u 2u 4
XM13 sg13_hv_pmos n13 VB3 VDD VDD 48u 2u 4
XM12 sg13_hv_pmos r2 n2 n14 VDD 56u 2u 4
XM14 sg13_hv_pmos n14 VB3 VDD VDD 48u 2u 4
XM7 sg13_hv_pmos r1b r1 VDD VDD 40u 2u 4
XM8 sg13_hv_pmos r1 VCP r1b VDD 40u 1u 4
XM9a sg13_hv_pmos t1a r1 VDD VDD 40u 2u 4
XM10a sg13_hv_pmos TP VCP t1a VDD 40u 1u 4
XM9b sg13_hv_pmos t1b r1 VDD VDD 40u 2u 4
XM10b sg13_hv_pmos TP VCP t1b VDD 40u 1u 4
XM15 sg13_hv_nmos r2b r2 VSS VSS 12u 2u 2
XM16 sg13_hv_nmos r2 VCN r2b VSS 12u 1u 2
XM17a sg13_hv_nmos t2a r2 VSS VSS 12u 2u 2
XM18a sg13_hv_nmos TN VCN t2a VSS 12u 1u 2
XM17b sg13_hv_nmos t2b r2 VSS VSS 12u 2u 2
XM18b sg13_hv_nmos TN VCN t2b VSS 12u 1u 2
XM19 sg13_hv_nmos DN1 INN TN VSS 32u 8u 4
XM20 sg13_hv_nmos DN2 INP TN VSS 32u 8u 4
XM21 sg13_hv_pmos DP1 INN TP TP 56u 4u 4
XM22 sg13_hv_pmos DP2 INP TP TP 56u 4u 4
XMK1 sg13_hv_pmos n1 VB3 VDD VDD 0.3u 8u 1
XMK2 sg13_hv_nmos n2 VB1 VSS VSS 0.3u 16u 1
XCP1 cap_cmim DP2 INN 16u 16u
XCP2 cap_cmim DP1 INP 16u 16u
XCN1 cap_cmim DN2 INN 18u 18u
XCN2 cap_cmim DN1 INP 18u 18u
DEVICES
# devices NETLIST: the ports line, then one line a device of cgm_core in the order above; fails on
# a device line it cannot read
devices() {
  [ -s "$1" ] || return 1
  awk '
    /^\.subckt cgm_core / { inside = 1; print; next }
    inside && /^\.ends/ { inside = 0; done = 1 }
    inside && /^X/ && $4 == "cap_cmim" {
      w = l = ""
      for (i = 5; i <= NF; i++) { split($i, kv, "="); if (kv[1] == "w") w = kv[2]; if (kv[1] == "l") l = kv[2] }
      if (w == "" || l == "") { bad = 1; exit }
      print $1, $4, $2, $3, w, l
      next
    }
    inside && /^X/ {
      w = l = ng = ""
      for (i = 7; i <= NF; i++) { split($i, kv, "="); if (kv[1] == "w") w = kv[2]; if (kv[1] == "l") l = kv[2]; if (kv[1] == "ng") ng = kv[2] }
      if ($6 !~ /^sg13_/ || w == "" || l == "" || ng == "") { bad = 1; exit }
      print $1, $6, $2, $3, $4, $5, w, l, ng
    }
    inside && /^\+/ { bad = 1; exit }
    END { exit bad || !done }' "$1"
}
same_devices() { devices "$1" > "$work/got.devices" && cmp -s "$work/got.devices" "$work/cgm_core.devices"; }
echo 'drawn cgm_core against its device list'
netlist=build/netlists/cgm_core.spice
check "cgm_core: netlist newer than cells/cgm_core.sch (make netlists)" "[ $netlist -nt cells/cgm_core.sch ]"
check "cgm_core: drawn netlist has the listed devices, nets and sizes" "same_devices $netlist"
if [ -s "$netlist" ]; then
  sed 's/^\(XM19 .*\) w=32u/\1 w=16u/' $netlist > "$work/wide.spice"
  sed 's/^\(XCN1 .*\) w=18u/\1 w=16u/' $netlist > "$work/cap.spice"
  sed 's/^XM21 DP1 INN TP TP/XM21 TP INN DP1 TP/' $netlist > "$work/swap.spice"
  grep -v '^XM17b ' $netlist > "$work/short.spice"
  sed 's/^\.subckt cgm_core VDD VSS INP INN/.subckt cgm_core VDD VSS INN INP/' $netlist > "$work/ports.spice"
  sed 's/^\(XM9a .*\) ng=4/\1/' $netlist > "$work/nong.spice"
  sed 's/^XM16 r2 VCN r2b VSS sg13_hv_nmos/XM16 r2 VCN r2b VSS sg13_lv_nmos/' $netlist > "$work/model.spice"
  sed 's/^XMK1 n1 VB3 VDD VDD/XMK1 n2 VB3 VDD VDD/' $netlist > "$work/keep.spice"
  for planted in wide cap swap short ports nong model keep; do
    check "cgm_core: comparison refuses the $planted netlist" "! same_devices $work/$planted.spice"
  done
fi
check "cgm_core: comparison refuses a missing netlist" "! same_devices $work/none.spice"
: > "$work/empty.spice"
check "cgm_core: comparison refuses an empty netlist" "! same_devices $work/empty.spice"
# a hand-made source: known device count and labels
echo 'spice2sch on known and refused sources'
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
