* top: the whole circuit from power-up: start-up, the self-trim by its own logic, then buffering
* cgm_buffer + sar_dig (trim_sar in d_cosim), all analog blocks as transistors; one transient
* (d_cosim does not survive a reset, so the two power-ups are one run with a power cycle).
* Power-up 1 (0-1 us): VDD, VDDL and IREF ramp from zero with EN low and IN at 0.5 V (away from
*   VDD/2, where the load alone would hold OUT; the parameter rail_gap moves it); RST_N rises at
*   2 us; start-up 1 is judged in 0.5-8 us.
* Power-down 8-8.5 us (RST_N low), power-up 2 at 9-10 us with IN following VDD - 0.5 V (rail_gap
*   again) and VDDL rising 2 us after VDD (design review R8: the TMODE shifter must rest at 0 without VDDL);
*   RST_N rises at 13 us; start-up 2 is judged in 9.5-17 us.
* EN rises at 17 us, the trim runs, DONE rises; OUT - IN is then taken at IN = 0.5 V
*   (30.0-30.5 us), VDD/2 (32.0-32.5 us) and VDD - 0.5 V (34.0-34.5 us).
* The deck writes top.dat; tools/startup_post.tcl prints startup_us (the slower power-up: from
* VDD at 90 % to OUT within 20 mV of IN for good, staying so for the last 1 us of the window),
* track_error_mv (the worst of the three points), done_clocks, and each power-up's and point's
* figure.
* IN through 50 Ohm, clock and logic through 1 kOhm with 2 ns edges, IREF a 10 uA source (scaled
* with VDD as the chip's reference rises) with 10 MOhm across it, load 5 pF || 10 kOhm to VDD/2.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.include ../netlist/sar_dig.spice
.param vdd=3.3 vddl=1.2
* IN's distance from the rails during the power-ups (signoff sim ... top --at rail_gap=0.1)
.param rail_gap=0.5
vdd vdd 0 pwl(0 0 1u {vdd} 8u {vdd} 8.5u 0 9u 0 10u {vdd})
vddl vddls 0 pwl(0 0 1u {vddl} 8u {vddl} 8.5u 0 12u 0 13u {vddl})
rddl vddls vddl 1
biref 0 iref_s i = {10u} * min(max(v(vdd), 0)/{vdd}, 1)
riref iref_s 0 10meg
viref iref_s iref 0
* IN: rail_gap in power-up 1; VDD - rail_gap (following VDD) in power-up 2; then the three points
vsel sel 0 pwl(0 0 8.7u 0 8.71u 1 29u 1 29.01u 0)
vpts pts 0 pwl(0 {rail_gap} 29.005u {rail_gap} 29.01u 0.5 31u 0.5 31.005u {vdd/2} 33u {vdd/2} 33.005u {vdd-0.5})
bins ins 0 v = v(sel) > 0.5 ? max(v(vdd) - {rail_gap}, 0) : min(v(pts), max(v(vdd), 0))
rin ins in 50
vclk clks 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 2u 0 2.002u {vddl} 8u {vddl} 8.002u 0 13u 0 13.002u {vddl})
rrst rsts rst_n 1k
ven ens 0 pwl(0 0 17u 0 17.002u {vddl})
ren ens en 1k
xdig vddl 0 clk rst_n en cmp t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 tm tmb td tdb done sar_dig
xdut vdd 0 vddl iref in out out t0 t1 t2 t3 t4 t5 tm td cmp cgm_buffer
rl out mid 10k
cl out mid 5p
emid mid 0 vdd 0 0.5
* XSPICE sets trtol to 1 (xtrtol); 7, as in the analog benches, gave the same figures to six
* digits at tt in two thirds of the time
.options xtrtol=7
.control
save v(vdd) v(out) v(in) v(en) v(done)
tran 5n 34.5u 0 50n
set wr_singlescale
set wr_vecnames
wrdata top.dat v(vdd) v(out) v(in) v(en) v(done)
.endc
.end
