* decide: the trim decision recovers from a railed slot (design review R1), at transistor level
* cgm_buffer in TMODE (code and TDEC from 1.2 V sources through 1 kOhm, 2 ns edges, as the SAR
* drives them), load 5 pF || 10 kOhm to VDD/2.  Slots of 1.6 us as in the search: 0.3 us with
* TDEC = 0 (unity gain about VMID), 1.3 us open loop.  Slot 1 code 63 (OUT driven to the low
* rail), slot 2 code 31, slot 3 code 0 (OUT to the high rail), slot 4 code 33.  The residual
* of each slot is OUT - VMID at the end of its unity-gain phase (res2_mv, res4_mv; it includes the
* TMODE pre-bias of 1.5 LSB, of which 1 LSB cancels the comparison's own threshold, a residual of
* ~+0.3 mV before CMP reads 1, docs/failures.md 17): at nominal tt about +0.66 mV in slot 2
* (+1 LSB as decided: CMP must end 1) and -0.06 mV in slot 4 (-1 LSB as decided: CMP must end 0).  cmp2, cmp4 are CMP at the end of slots 2 and 4; flips = 1
* when both ended as they must.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref 0 iref 10u
riref iref 0 10meg
vin ins 0 {vdd/2}
rin ins in 50
* codes: bits 1-4 are 1 in slots 1 and 2, 0 in slots 3 and 4; bit 0 is 1 in slots 1, 2 and 4;
* bit 5 is 1 in slots 1 and 4
vb04 b04s 0 pwl(0 {vddl} 4.2u {vddl} 4.202u 0)
vb0 b0s 0 pwl(0 {vddl} 4.2u {vddl} 4.202u 0 5.8u 0 5.802u {vddl})
vb5 b5s 0 pwl(0 {vddl} 2.6u {vddl} 2.602u 0 5.8u 0 5.802u {vddl})
rb0 b0s t0 1k
rb1 b04s t1 1k
rb2 b04s t2 1k
rb3 b04s t3 1k
rb4 b04s t4 1k
rb5 b5s t5 1k
vtm tms 0 pwl(0 0 0.5u 0 0.502u {vddl})
rtm tms tm 1k
vtd tds 0 pwl(0 0 1.3u 0 1.302u {vddl} 2.6u {vddl} 2.602u 0 2.9u 0 2.902u {vddl} 4.2u {vddl} 4.202u 0 4.5u 0 4.502u {vddl} 5.8u {vddl} 5.802u 0 6.1u 0 6.102u {vddl} 7.4u {vddl})
rtd tds td 1k
xdut vdd 0 vddl iref in out out t0 t1 t2 t3 t4 t5 tm td cmp cgm_buffer
xcb cmpb cmp vddl 0 sg13g2_buf_1
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
.control
tran 5n 7.4u 0 10n
meas tran vm2 find v(xdut.inp) at=2.88u
meas tran vo2 find v(out) at=2.88u
meas tran vm4 find v(xdut.inp) at=6.08u
meas tran vo4 find v(out) at=6.08u
meas tran cmp2 find v(cmp) at=4.19u
meas tran cmp4 find v(cmp) at=7.39u
meas tran out1 find v(out) at=2.59u
meas tran out3 find v(out) at=5.79u
let res2_mv = (vo2 - vm2)*1e3
let res4_mv = (vo4 - vm4)*1e3
echo "res2_mv = $&res2_mv"
echo "res4_mv = $&res4_mv"
let flips = 0
if cmp2 gt 0.6
  if cmp4 lt 0.6
    let flips = 1
  end
end
echo "flips = $&flips"
.endc
.end
