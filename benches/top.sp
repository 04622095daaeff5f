* top: the whole circuit from power-up: start-up, the self-trim by its own logic, then buffering
* cgm_buffer + sar_dig (trim_sar in d_cosim), all analog blocks as transistors; one transient
* (d_cosim does not survive a reset, so the two power-ups are one run with a power cycle).
* Power-up 1 (0-1 us): VDD, VDDL and IREF ramp from zero with EN low and IN at 0.5 V (away from
*   VDD/2, where the load alone would hold OUT); RST_N rises at 2 us.  Start-up: from VDD at 90 %
*   to OUT within 20 mV of IN for good (checked to 8 us, so it stays at least 1 us; a power-up
*   that is not within 20 mV from 7 us on prints 99 us).
* Power-down 8-8.5 us (RST_N low), power-up 2 at 9-10 us with IN following VDD - 0.5 V and VDDL
*   rising 2 us after VDD (design review R8: the TMODE shifter must rest at 0 without VDDL);
*   RST_N rises at 13 us; start-up 2 checked to 17 us.
* EN rises at 17 us, the trim runs, DONE rises; OUT - IN is then taken at IN = 0.5 V
*   (30.0-30.5 us), VDD/2 (32.0-32.5 us) and VDD - 0.5 V (34.0-34.5 us).
* Prints startup_us (slower power-up), track_error_mv (worst |OUT - IN| of the three points),
* done_clocks, and each power-up's and point's figure.
* IN through 50 Ohm, clock and logic through 1 kOhm with 2 ns edges, IREF a 10 uA source (scaled
* with VDD as the chip's reference rises) with 10 MOhm across it, load 5 pF || 10 kOhm to VDD/2.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.include ../netlist/sar_dig.spice
.param vdd=3.3 vddl=1.2
vdd vdd 0 pwl(0 0 1u {vdd} 8u {vdd} 8.5u 0 9u 0 10u {vdd})
vddl vddls 0 pwl(0 0 1u {vddl} 8u {vddl} 8.5u 0 12u 0 13u {vddl})
rddl vddls vddl 1
biref 0 iref_s i = {10u} * min(max(v(vdd), 0)/{vdd}, 1)
riref iref_s 0 10meg
viref iref_s iref 0
* IN: 0.5 V in power-up 1; VDD - 0.5 V (following VDD) in power-up 2; then the three points
vsel sel 0 pwl(0 0 8.7u 0 8.71u 1 29u 1 29.01u 0)
vpts pts 0 pwl(0 0.5 31u 0.5 31.005u {vdd/2} 33u {vdd/2} 33.005u {vdd-0.5})
bins ins 0 v = v(sel) > 0.5 ? max(v(vdd) - 0.5, 0) : min(v(pts), max(v(vdd), 0))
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
.csparam vddc={vdd}
* XSPICE sets trtol to 1 (xtrtol); 7, as in the analog benches, gave the same figures to six
* digits at tt in two thirds of the time
.options xtrtol=7
.control
save v(vdd) v(out) v(in) v(en) v(done)
tran 5n 34.5u 0 50n
let err = abs(v(out) - v(in))
let v90 = 0.9*vddc
meas tran t90a when v(vdd)=$&v90 rise=1
meas tran t_oka when err=20m fall=last from=0.5u to=8u
meas tran t90b when v(vdd)=$&v90 rise=2
meas tran t_okb when err=20m fall=last from=9.5u to=17u
meas tran e1 avg v(out) from=30.0u to=30.5u
meas tran i1 avg v(in) from=30.0u to=30.5u
meas tran e2 avg v(out) from=32.0u to=32.5u
meas tran i2 avg v(in) from=32.0u to=32.5u
meas tran e3 avg v(out) from=34.0u to=34.5u
meas tran i3 avg v(in) from=34.0u to=34.5u
meas tran t_en when v(en)=0.54 rise=1
meas tran t_done when v(done)=0.54 rise=1
meas tran enda find err at=7.95u
meas tran endb find err at=16.95u
let startup1_us = (t_oka - t90a)*1e6
let startup2_us = (t_okb - t90b)*1e6
* OUT already within 20 mV of IN before VDD reached 90 %: start-up 0
if startup1_us lt 0
  let startup1_us = 0
end
if startup2_us lt 0
  let startup2_us = 0
end
* not within 20 mV at the window's end, or not for the last 1 us of it: not started (99 us)
if enda gt 20m
  let startup1_us = 99
end
if t_oka gt 7u
  let startup1_us = 99
end
if endb gt 20m
  let startup2_us = 99
end
if t_okb gt 16u
  let startup2_us = 99
end
let track1_mv = abs(e1 - i1)*1e3
let track2_mv = abs(e2 - i2)*1e3
let track3_mv = abs(e3 - i3)*1e3
let done_clocks = (t_done - t_en)/100n
echo "startup1_us = $&startup1_us"
echo "startup2_us = $&startup2_us"
echo "track1_mv = $&track1_mv"
echo "track2_mv = $&track2_mv"
echo "track3_mv = $&track3_mv"
echo "done_clocks = $&done_clocks"
let su = startup1_us
if startup2_us gt su
  let su = startup2_us
end
echo "startup_us = $&su"
let te = track1_mv
if track2_mv gt te
  let te = track2_mv
end
if track3_mv gt te
  let te = track3_mv
end
echo "track_error_mv = $&te"
.endc
.end
