* trim: power-up offset trim by the logic, one mismatch sample a run
* cgm_buffer + sar_dig (trim_sar in d_cosim, pins through kit cells) at 10 MHz.  Supplies and
* IREF are on; RST_N is released at 0.5 us; the untrimmed offset (code 100000) is OUT - IN at
* IN = VDD/2 over 0.7-1.0 us; EN rises at 1 us; DONE must rise within 128 clocks; the trimmed
* offset is OUT - IN at IN = VDD/2 over 13.0-13.3 us; then IN = 0.2 V (14.0-14.3 us) and
* IN = VDD - 0.2 V (15.0-15.3 us) give the offset's change over common mode.  The windows
* are whole clock periods; a DONE later than 12.9 us (119 clocks) fails the run.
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
let d = v(out) - v(in)
meas tran vos_pre avg d from=0.7u to=1.0u
meas tran vos_mid avg d from=13.0u to=13.3u
meas tran vos_lo avg d from=14.0u to=14.3u
meas tran vos_hi avg d from=15.0u to=15.3u
meas tran t_en when v(en)=0.54 rise=1
meas tran t_done when v(done)=0.54 rise=1
meas tran b0 find v(t0) at=13.3u
meas tran b1 find v(t1) at=13.3u
meas tran b2 find v(t2) at=13.3u
meas tran b3 find v(t3) at=13.3u
meas tran b4 find v(t4) at=13.3u
meas tran b5 find v(t5) at=13.3u
if t_done gt 12.9u
  echo "trim: DONE at $&t_done, after the start of the trimmed-offset window"
  quit 1
end
let vos_abs_mv = abs(vos_mid)*1e3
let vos_untrimmed_mv = vos_pre*1e3
let done_clocks = (t_done - t_en)/100n
echo "vos_abs_mv = $&vos_abs_mv"
echo "vos_untrimmed_mv = $&vos_untrimmed_mv"
echo "done_clocks = $&done_clocks"
let code = (b0 gt 0.5) + 2*(b1 gt 0.5) + 4*(b2 gt 0.5) + 8*(b3 gt 0.5) + 16*(b4 gt 0.5) + 32*(b5 gt 0.5)
echo "trim_code = $&code"
let vmx = vos_mid
let vmn = vos_mid
if vos_lo gt vmx
  let vmx = vos_lo
end
if vos_hi gt vmx
  let vmx = vos_hi
end
if vos_lo lt vmn
  let vmn = vos_lo
end
if vos_hi lt vmn
  let vmn = vos_hi
end
let vos_cm_delta_mv = (vmx - vmn)*1e3
echo "vos_cm_delta_mv = $&vos_cm_delta_mv"
.endc
.end
