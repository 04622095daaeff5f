ls_up bench: delay both edges, static current in both states, rest state without VDDL
* Plain deck: no models, no temperature (signoff or the hand-run wrapper in mk/io.mk adds them).
* VDD and VDDL power up together over 1 us; IN/INB come from kit inverters on the logic supply
* (same value as VDDL, own source so that only the shifter's VDD+VDDL current is measured);
* OUT/OUTB carry 50 fF each.  IN rises at 2 us and falls at 4 us (1 ns edges through 1 kOhm).
* Static current: mean over the last 0.5 us of each state (slow subthreshold settling at -40 C
* decays within ~1 us).  Second run: VDDL = 0 while VDD powers up (design review R8).
.param vdd=3.3 vddl=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlists/ls_up.spice

vvdd  vdd  0 PWL(0 0 1u {vdd})
vvddl vddl 0 PWL(0 0 1u {vddl})
vlog  vlog 0 PWL(0 0 1u {vddl})
vss   vss  0 0
vpul  a0 0 PULSE(0 {vddl} 2u 1n 1n 2u 10u)
ra    a0 a 1k
* kit inv_1 ports: Y A VDD VSS
xi1   inb a vlog vss sg13g2_inv_1
xi2   in inb vlog vss sg13g2_inv_1
xdut  vdd vddl vss in inb out outb ls_up
cl1   out  0 50f
cl2   outb 0 50f

.options method=gear reltol=1e-4
.control
save v(in) v(out) v(outb) v(vdd) v(vddl) i(vvdd) i(vvddl)
tran 50p 6u 0 1n
let isup = -i(vvdd) - i(vvddl)
meas tran vdd_end  find v(vdd)  at=6u
meas tran vddl_end find v(vddl) at=6u
let hl = vddl_end/2
let hh = vdd_end/2
meas tran t_in_r  when v(in)=$&hl  rise=1
meas tran t_out_r when v(out)=$&hh rise=1 td=1.5u
meas tran t_in_f  when v(in)=$&hl  fall=1
meas tran t_out_f when v(out)=$&hh fall=1 td=1.5u
meas tran ihi avg isup from=3.5u to=4u
meas tran ilo avg isup from=5.5u to=6u
let tplh_ns = (t_out_r - t_in_r)*1e9
let tphl_ns = (t_out_f - t_in_f)*1e9
let istatic_hi_na = ihi*1e9
let istatic_lo_na = ilo*1e9
print tplh_ns tphl_ns istatic_hi_na istatic_lo_na
* VDDL absent while VDD powers up: OUT must rest at 0, OUTB at VDD, with no current
alterparam vddl=0
reset
tran 100p 3u
let isup0 = -i(vvdd) - i(vvddl)
meas tran vo0  avg v(out)  from=2.5u to=3u
meas tran vob0 avg v(outb) from=2.5u to=3u
meas tran i0   avg isup0   from=2.5u to=3u
let out_noddl_v = vo0
let outb_noddl_v = vob0
let istatic_noddl_na = i0*1e9
print out_noddl_v outb_noddl_v istatic_noddl_na
.endc
.end
