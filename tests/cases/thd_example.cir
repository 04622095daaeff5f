* thd_example: behavioural stand-in for the thd bench; writes thd_example.dat (see gen_cases.sh).
* A 10 kHz, 1.5 V sine about 1.65 V through y = x + c2 x^2 + c3 x^3, then a 160 MHz RC
* (linear, so the harmonics keep their ratios; its capacitor gives ngspice a state to step on).
* x = A sin: H1 = A + 3 c3 A^3/4, H2 = c2 A^2/2, H3 = c3 A^3/4.  With A = 1.5 and
* H2/H1 = 1e-3 (-60 dBc), H3/H1 = 10^(-70/20) (-70 dBc): H1 = A/(1 - 3 x 10^-3.5) = 1.501424 V,
* c2 = 2e-3 H1/A^2 = 1.334599e-3, c3 = 4 x 10^-3.5 H1/A^3 = 5.62712e-4;
* thd_dbc = 10 log10(1e-6 + 1e-7) = -59.586.  Step 150 ns = T/667; kept from 99 us (ngspice
* writes no point at tstart itself), the last 2 periods analysed.
Vin in 0 dc 0 sin(0 1.5 10k)
Bo y 0 V = 1.65 + v(in) + 1.334599e-3*v(in)*v(in) + 5.62712e-4*v(in)*v(in)*v(in)
R1 y out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 150n 300u 99u
wrdata thd_example.dat v(out)
.endc
.end
