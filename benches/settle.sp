* settle: settling to 0.1 % of 1 V steps up and down about VDD/2
* cgm_buffer in normal mode, IN from a 50 Ohm source with 5 ns edges: VDD/2 - 0.5 V -> VDD/2 +
* 0.5 V at 2 us, back at 4 us; load 5 pF || 10 kOhm to VDD/2.  The deck writes the source and
* OUT to settle.dat; tools/settle_post.tcl measures from the middle of each input edge to the
* last time |OUT - final| exceeds 0.1 % of the step, the final value being the mean of OUT over
* the last 100 ns before the next edge, and prints rise_ns, fall_ns and time_ns (worst).
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref 0 iref 10u
riref iref 0 10meg
vin ins 0 pwl(0 {vdd/2-0.5} 2u {vdd/2-0.5} 2.005u {vdd/2+0.5} 4u {vdd/2+0.5} 4.005u {vdd/2-0.5})
rin ins in 50
vlo lo 0 0
xdut vdd 0 vddl iref in out out lo lo lo lo lo vddl lo lo cmp cgm_buffer
rcmp cmp 0 1meg
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
.control
save v(ins) v(out)
tran 1n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ins) v(out)
.endc
.end
