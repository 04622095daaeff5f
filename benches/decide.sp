* decide: a residual of +1/2 and -1/2 LSB is decided correctly after a railed slot (design review R1)
* cgm_buffer in TMODE (code and TDEC from 1.2 V sources through 1 kOhm, 2 ns edges, as the SAR
* drives them), load 5 pF || 10 kOhm to VDD/2.  Slots of 1.6 us as in the search: 0.3 us with
* TDEC = 0 (unity gain about VMID), 1.3 us open loop.  Slot 1 code 63 (OUT to the low rail),
* slot 2 code 31, slot 3 code 0 (OUT to the high rail), slot 4 code 31.
* A small current into the summing node DN2 (a source with 1 GOhm across it) sets the residual
* of slots 2 and 4, the settled OUT - INP in unity gain.  Run 1 holds TDEC at 0 throughout and
* calibrates at the end of each slot: the LSB from codes 0 and 63, and the residual per nA from
* slot 2 (no current) and slot 4 (20 nA).  Run 2 decides, with the current set so that slot 2
* has a residual of +1/2 LSB (CMP must end 1) and slot 4 one of -1/2 LSB (CMP must end 0); the
* parameter frac sets another fraction of an LSB (signoff sim ... --at frac=0.25).
* Prints lsb_mv, res2_mv and res4_mv (the residuals set), ug2_mv and ug4_mv (OUT - INP at the
* end of the 0.3 us unity-gain phase, after the rail), cmp2, cmp4, and flips = 1 when both ended
* right.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2
.param inj2=0 inj4=20n tdh=0 frac=0.5
.csparam vddlc={vddl} fracc={frac}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref 0 iref 10u
riref iref 0 10meg
vin ins 0 {vdd/2}
rin ins in 50

* codes: bits 0-4 are 1 except in slot 3; bit 5 is 1 in slot 1 only
vb04 b04s 0 pwl(0 {vddl} 4.2u {vddl} 4.202u 0 5.8u 0 5.802u {vddl})
vb5 b5s 0 pwl(0 {vddl} 2.6u {vddl} 2.602u 0)
rb0 b04s t0 1k
rb1 b04s t1 1k
rb2 b04s t2 1k
rb3 b04s t3 1k
rb4 b04s t4 1k
rb5 b5s t5 1k
vtm tms 0 pwl(0 0 0.5u 0 0.502u {vddl})
rtm tms tm 1k
vtd tds 0 pwl(0 0 1.3u 0 1.302u {tdh} 2.6u {tdh} 2.602u 0 2.9u 0 2.902u {tdh} 4.2u {tdh} 4.202u 0 4.5u 0 4.502u {tdh} 5.8u {tdh} 5.802u 0 6.1u 0 6.102u {tdh} 7.4u {tdh})
rtd tds td 1k

* residual setting: inj2 through slot 2, inj4 from slot 3 on
iinj xdut.dn2 0 pwl(0 {inj2} 4.6u {inj2} 4.8u {inj4})
rinj xdut.dn2 0 1g

xdut vdd 0 vddl iref in out out t0 t1 t2 t3 t4 t5 tm td cmp cgm_buffer
xcb cmpb cmp vddl 0 sg13g2_buf_1
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}

.control
save v(out) v(xdut.inp) v(cmp)

* calibrate the LSB and the residual per nA in unity gain
tran 5n 7.4u 0 10n
let d = v(out) - v(xdut.inp)
meas tran r63 avg d from=2.5u to=2.59u
meas tran r31 avg d from=4.1u to=4.19u
meas tran r0i avg d from=5.7u to=5.79u
meas tran r31i avg d from=7.3u to=7.39u
let slope = (r31i - r31)/20n
let lsb = (r0i - slope*20n - r63)/63
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
if abs(slope*20n) lt 0.2*lsb
  echo "error: 20 nA into DN2 moved the residual by under 0.2 LSB"
  quit 1
end

* decide with slot 2 at +1/2 LSB and slot 4 at -1/2 LSB
let i2 = (fracc*lsb - r31)/slope
let i4 = (-fracc*lsb - r31)/slope
let res2_mv = (r31 + slope*i2)*1e3
let res4_mv = (r31 + slope*i4)*1e3
echo "res2_mv = $&res2_mv"
echo "res4_mv = $&res4_mv"
alterparam inj2 = $&i2
alterparam inj4 = $&i4
alterparam tdh = $&vddlc
reset
tran 5n 7.4u 0 10n
let d = v(out) - v(xdut.inp)
meas tran ug2 avg d from=2.85u to=2.89u
meas tran ug4 avg d from=6.05u to=6.09u
meas tran cmp2 find v(cmp) at=4.19u
meas tran cmp4 find v(cmp) at=7.39u
meas tran out1 find v(out) at=2.59u
meas tran out3 find v(out) at=5.79u
let ug2_mv = ug2*1e3
let ug4_mv = ug4*1e3
echo "ug2_mv = $&ug2_mv"
echo "ug4_mv = $&ug4_mv"
echo "cmp2 = $&cmp2"
echo "cmp4 = $&cmp4"
let flips = 0
if cmp2 gt 0.6
  if cmp4 lt 0.6
    let flips = 1
  end
end
echo "flips = $&flips"
.endc
.end
