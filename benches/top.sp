* top: the whole circuit from power-up: start-up, the self-trim by its own logic, then buffering
* cgm_buffer + sar_dig (trim_sar in d_cosim), all analog blocks as transistors.
* Run 1: VDD, VDDL and IREF ramp from zero over 1 us with EN low and IN at 0.5 V (away from
* VDD/2, where the load alone would hold OUT); RST_N rises at 2 us; start-up is the time from VDD
* at 90 % to OUT within 20 mV of IN for good (checked up to 8 us, so it stays at least 1 us).
* EN rises at 8 us, the trim runs, DONE rises; OUT - IN is then taken at IN = 0.5 V (21.0-21.5 us),
* VDD/2 (23.0-23.5 us) and VDD - 0.5 V (25.0-25.5 us).
* Run 2 (start-up from the other side, design review R8): IN at VDD - 0.5 V, VDDL rising 2 us
* after VDD; start-up as in run 1.
* Prints startup_us (worse of the two runs), track_error_mv (worst |OUT - IN| of the three
* points), done_clocks, and each run's and point's figure.
* IN through 50 Ohm, clock and logic through 1 kOhm with 2 ns edges, IREF a 10 uA source with
* 10 MOhm across it, load 5 pF || 10 kOhm to VDD/2.
.param vdd=3.3 vddl=1.2 vin0=0.5 tl=0
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddls 0 pwl(0 0 {tl} 0 {tl+1u} {vddl})
rddl vddls vddl 1
biref 0 iref_s i = {10u} * min(v(vdd)/{vdd}, 1)
riref iref_s 0 10meg
viref iref_s iref 0
vin ins 0 pwl(0 {vin0} 22u {vin0} 22.005u {vdd/2} 24u {vdd/2} 24.005u {vdd-0.5})
rin ins in 50
vclk clks 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 2u 0 2.002u {vddl})
rrst rsts rst_n 1k
ven ens 0 pwl(0 0 8u 0 8.002u {vddl})
ren ens en 1k
xdig vddl 0 clk rst_n en cmp t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 tm tmb td tdb done sar_dig
xdut vdd 0 vddl iref in out out t0 t1 t2 t3 t4 t5 tm td cmp cgm_buffer
rl out mid 10k
cl out mid 5p
emid mid 0 vdd 0 0.5
.control
* run 1
tran 5n 25.5u 0 10n
meas tran t90 when v(vdd)=2.97 rise=1
let err = abs(v(out) - v(in))
meas tran t_ok when err=20m fall=last from=0 to=8u
meas tran e1 avg par('v(out)-v(in)') from=21.0u to=21.5u
meas tran e2 avg par('v(out)-v(in)') from=23.0u to=23.5u
meas tran e3 avg par('v(out)-v(in)') from=25.0u to=25.5u
meas tran t_en when v(en)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let startup1_us = (t_ok - t90)*1e6
let track1_mv = abs(e1)*1e3
let track2_mv = abs(e2)*1e3
let track3_mv = abs(e3)*1e3
let done_clocks = (t_done - t_en)/100n
* run 2
alterparam vin0 = 2.8
alterparam tl = 2u
reset
tran 5n 8u 0 10n
meas tran t90b when v(vdd)=2.97 rise=1
let errb = abs(v(out) - v(in))
meas tran t_okb when errb=20m fall=last from=0 to=8u
let startup2_us = (t_okb - t90b)*1e6
echo "startup1_us = $&startup1_us"
echo "startup2_us = $&startup2_us"
echo "track1_mv = $&track1_mv"
echo "track2_mv = $&track2_mv"
echo "track3_mv = $&track3_mv"
echo "done_clocks = $&done_clocks"
let su = startup1_us
if startup2_us > su
  let su = startup2_us
end
echo "startup_us = $&su"
let te = track1_mv
if track2_mv > te
  let te = track2_mv
end
if track3_mv > te
  let te = track3_mv
end
echo "track_error_mv = $&te"
.endc
.end
