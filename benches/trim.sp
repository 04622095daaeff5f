* trim: power-up offset trim by the logic, one mismatch sample a run
* cgm_buffer + sar_dig (trim_sar in d_cosim, output pins through kit cells) at 10 MHz.  Supplies and
* IREF are on; RST_N is released at 0.5 us; the untrimmed offset (code 100000) is OUT - IN at
* IN = VDD/2 over 0.7-1.0 us; EN rises at 1 us; DONE must rise within 128 clocks; the trimmed
* offset is OUT - IN at IN = VDD/2 over 13.0-13.3 us; then IN = 0.2 V (14.0-14.3 us) and
* IN = VDD - 0.2 V (15.0-15.3 us) give the offset's change over common mode.  The windows
* are whole clock periods.  The deck writes trim.dat; tools/trim_post.tcl prints the figures
* and fails a run whose DONE comes after 13.0 us.
* IN through 50 Ohm, clock and logic through 1 kOhm with 2 ns edges, load 5 pF || 10 kOhm to VDD/2.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.include ../netlist/sar_dig.spice
.param vdd=3.3 vddl=1.2
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref 0 iref 10u
riref iref 0 10meg
vin ins 0 pwl(0 {vdd/2} 13.3u {vdd/2} 13.305u 0.2 14.3u 0.2 14.305u {vdd-0.2})
rin ins in 50
vclk clks 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 0.5u 0 0.502u {vddl})
rrst rsts rst_n 1k
ven ens 0 pwl(0 0 1u 0 1.002u {vddl})
ren ens en 1k
xdig vddl 0 clk rst_n en cmp t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 tm tmb td tdb done sar_dig
xdut vdd 0 vddl iref in out out t0 t1 t2 t3 t4 t5 tm td cmp cgm_buffer
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
* XSPICE sets trtol to 1 (xtrtol); 7, as in the analog benches, gave the same figures to six
* digits at tt in two thirds of the time
.options xtrtol=7
.control
save v(out) v(in) v(en) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 5n 15.3u 0 50n
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(out)-v(in) v(en) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
.endc
.end
