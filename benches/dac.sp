* dac: the trim DAC's input-referred step and range (design review R6; second review, case 1)
* trim_dac on the bias, its outputs held at the summing nodes' level; the differential current
* I(DN1) - I(DN2) at codes 0, 31, 32, 33 and 63, divided by gm1 from the gm bench's circuit
* (cgm_core + fc_sum at Vcm = VDD/2, both outputs held), gives the LSB and the range in mV.
.param vdd=3.3 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 vid=0
.csparam vddc={vdd}
vdd vdd 0 {vdd}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref 0 iref 10u
riref iref 0 10meg
xbias vdd 0 iref VB1 VB3 VCN VCP VCNF VCPF VPS VABN VABP VX inp bias
vcm cm 0 {vdd/2}
vdp inp cm {vid/2}
vdn cm inn {vid/2}
xcore vdd 0 inp inn VB1 VB3 VCN VCP dn1 dn2 dp1 dp2 tp cgm_core
xsum vdd 0 sn1 sn2 dp1 dp2 VPS VCPF VCNF VABP VABN gp gn fc_sum
vs1 sn1 dn1 0
vs2 sn2 dn2 0
vgp gp 0 {vdd-0.8}
vgn gn 0 0.8
xout vdd 0 gp gn out VABP VABN gp gn ab_out
rl out mid 10k
vmid mid 0 {vdd/2}
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
vb4 b4 0 {c4*vdd}
vb5 b5 0 {c5*vdd}
vbb0 bb0 0 {(1-c0)*vdd}
vbb1 bb1 0 {(1-c1)*vdd}
vbb2 bb2 0 {(1-c2)*vdd}
vbb3 bb3 0 {(1-c3)*vdd}
vbb4 bb4 0 {(1-c4)*vdd}
vbb5 bb5 0 {(1-c5)*vdd}
vtm tm 0 0
vtmb tmb 0 {vdd}
xdac vdd 0 iref VX dn1 dn2 b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 tm tmb trim_dac
.control
* gm1: output current per differential volt at code 32
alterparam c5=1
alterparam vid=1m
reset
op
let ip = i(vgp) + i(vgn)
set pgp = "$curplot"
alterparam vid=-1m
reset
op
let gm1 = (i(vgp) + i(vgn) - {$pgp}.ip)/2m
set pgm = "$curplot"
alterparam vid=0
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=0
reset
op
let id = i(vs1) - i(vs2)
set pc0 = "$curplot"
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=0
reset
op
let id = i(vs1) - i(vs2)
set pc31 = "$curplot"
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=1
reset
op
let id = i(vs1) - i(vs2)
set pc32 = "$curplot"
alterparam c0=1
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=1
reset
op
let id = i(vs1) - i(vs2)
set pc33 = "$curplot"
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
reset
op
let id = i(vs1) - i(vs2)
set pc63 = "$curplot"
* input-referred: the offset that moves the output current as much as the DAC's change
let lsb_mv = abs({$pc33}.id - {$pc32}.id)/{$pgm}.gm1*1e3
let lsb_msb_step_mv = abs({$pc32}.id - {$pc31}.id)/{$pgm}.gm1*1e3
let range_mv = abs({$pc63}.id - {$pc0}.id)/2/{$pgm}.gm1*1e3
let gm1_us = {$pgm}.gm1*1e6
echo "gm1_us = $&gm1_us"
echo "lsb_mv = $&lsb_mv"
echo "lsb_msb_step_mv = $&lsb_msb_step_mv"
echo "range_mv = $&range_mv"
.endc
.end
