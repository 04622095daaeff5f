* gm_example: behavioural stand-in for the gm bench; writes gm_example.dat (see gen_cases.sh).
* Same control lines as the bench: two dc sweeps of Vcm at +1 mV and -1 mV differential,
* gm = (I(+1 mV) - I(-1 mV)) / 2 mV, tails through 0 V sources, window edges from .csparam.
* Known answers at vdd = 3.3 (window 0.1 .. 3.2 V):
*   gm = 100 uS - 20 uS exp(-((Vcm - 1.65)/0.2)^2): min 80 uS at 1.65 V, max 100 uS at the ends
*        spread_pct = 100 x 20/180 = 11.1111
*   sqrt|I_n| = 4m Vcm/vdd, sqrt|I_p| = 2m (1 - Vcm/vdd): sum 2m (1 + Vcm/vdd)
*        sqrt_sum_spread_pct = 100 x (3.2 - 0.1)/(2 x 3.3 + 3.3) = 31.3131
.param vdd=3.3
.csparam vlo=0.075
.csparam vhi={vdd-0.075}
Vcm cm 0 dc 1.65
Vdp inp cm dc 0.5m
Vdn cm inn dc 0.5m
Bo 0 out I = (100u - 20u*exp(-pow((v(cm)-1.65)/0.2, 2))) * (v(inp)-v(inn))
Vo out 0 dc 0
Btn tn 0 I = pow(4m*v(cm)/{vdd}, 2)
Vtn tn 0 dc 0
Btp 0 tp I = pow(2m*(1-v(cm)/{vdd}), 2)
Vtp tp 0 dc 0
.control
set wr_singlescale
set wr_vecnames
alter Vdp dc = 0.5m
alter Vdn dc = 0.5m
dc Vcm $&vlo $&vhi 25m
set p1 = $curplot
alter Vdp dc = -0.5m
alter Vdn dc = -0.5m
dc Vcm $&vlo $&vhi 25m
let gm = ({$p1}.i(vo) - i(vo)) / 2m
let itail_n = i(vtn)
let itail_p = i(vtp)
wrdata gm_example.dat gm itail_n itail_p
.endc
.end
