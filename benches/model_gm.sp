* model_gm: input-stage gm over common mode for the model's polynomial
* The circuit of the gm bench: cgm_core and fc_sum with GP and GN held, Vcm swept 0.1 V to
* VDD-0.1 V in 25 mV steps at +-1 mV differential; gm.dat holds Vcm, gm and the two tail currents.
.csparam vlo=0.1
.csparam vhi={vdd-0.1}
vdd vdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg
vcm cm 0 1.65
vdp inp cm dc 0.5m
vdn cm inn dc 0.5m
xbias vdd 0 iref VB1 VB3 VCN VCP VCNF VCPF VPS VABN VABP VX inp bias
xcore vdd 0 inp inn VB1 VB3 VCN VCP cdn1 cdn2 cdp1 cdp2 tp cgm_core
vdn1 dn1 cdn1 0
vdn2 dn2 cdn2 0
vdp1 cdp1 dp1 0
vdp2 cdp2 dp2 0
xsum vdd 0 dn1 dn2 dp1 dp2 VPS VCPF VCNF VABP VABN gp gn fc_sum
vgp gp 0 {vdd-0.8}
vgn gn 0 0.8
xout vdd 0 gp gn out VABP VABN gp gn ab_out
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
vhi hi 0 {vdd}
vlo lo 0 0
xdac vdd 0 iref VX dn1 dn2 lo lo lo lo lo hi hi hi hi hi hi lo lo hi trim_dac
.control
set wr_singlescale
set wr_vecnames
alter vdp dc = 0.5m
alter vdn dc = 0.5m
dc vcm $&vlo $&vhi 25m
alter vdp dc = -0.5m
alter vdn dc = -0.5m
dc vcm $&vlo $&vhi 25m
let gm = (dc2.i(vgp) + dc2.i(vgn) - dc1.i(vgp) - dc1.i(vgn)) / 2m
let itail_n = dc1.i(vdn1) + dc1.i(vdn2)
let itail_p = dc1.i(vdp1) + dc1.i(vdp2)
wrdata gm.dat gm itail_n itail_p
.endc
.end
