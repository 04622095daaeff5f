* settle_example: behavioural stand-in for the settle bench; writes settle_example.dat
* A 1 V input step up at 0.2 us and down at 0.6 us (5 ns edges) into a first-order lag whose
* resistance is 10 kOhm while the output rises and 20 kOhm while it falls, on 1 pF: tau 10 and
* 20 ns.  After a ramp of Tr into a lag of tau the error is A (tau/Tr)(1 - exp(-Tr/tau))
* exp(-(t - t_end)/tau), so the 0.1 % time from the middle of the edge is
* Tr/2 + tau ln(1000 (tau/Tr)(1 - exp(-Tr/tau))): 69.181 ns rising, 138.207 ns falling.
Vin ins 0 pwl(0 1.15 0.2u 1.15 0.205u 2.15 0.6u 2.15 0.605u 1.15)
Bo 0 out I = (v(ins) - v(out)) / (v(ins) > v(out) ? 10k : 20k)
C1 out 0 1p
.ic v(out)=1.15
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1u 0 0.5n
wrdata settle_example.dat v(ins) v(out)
.endc
.end
