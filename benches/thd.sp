* thd: harmonic distortion of the follower at 10 kHz, 0.15 V to VDD-0.15 V
* cgm_buffer in normal mode, IN from a sine source through 50 Ohm, load 5 pF || 10 kOhm to VDD/2.
* First the offset at IN = VDD/2 is trimmed as the SAR does it, bits 5..0 (a trial bit stays
* while OUT is above IN), by operating points in the control block; this bisection stands in
* for the SAR (whose run is the trim bench) so that each mismatch sample is judged trimmed
* (second review, case 2; a constant offset adds no harmonic, the trim current does bias the
* summing stage).  The bits are set with alter, not alterparam and reset, which would read the
* models again for each operating point.  Then 1.1 periods of the sine: 10 us to let the start
* pass, and tools/thd_post.tcl -periods 1 takes the last whole period (coherent) from thd.dat and prints
* thd_dbc (harmonics 2 to 9).  Max step 100 ns = T/1000, the step thd_post.tcl asks for.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=1
.csparam vddlc={vddl}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref 0 iref 10u
riref iref 0 10meg
vin ins 0 sin({vdd/2} {vdd/2-0.15} 10k 0 0 0)
rin ins in 50
* trim code at the 1.2 V pins, through 1 kOhm as from the logic
vt0 t0s 0 {c0*vddl}
vt1 t1s 0 {c1*vddl}
vt2 t2s 0 {c2*vddl}
vt3 t3s 0 {c3*vddl}
vt4 t4s 0 {c4*vddl}
vt5 t5s 0 {c5*vddl}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
vlo lo 0 0
xdut vdd 0 vddl iref in out out t0 t1 t2 t3 t4 t5 lo lo cmp cgm_buffer
rcmp cmp 0 1meg
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
.control
save v(out) v(in)
* trim by bisection at IN = VDD/2 (the sine source's DC value), bits 5..0
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $&vddlc
  op
  let d = v(out) - v(in)
  if d le 0
    alter vt$bit dc = 0
  end
end
op
let vos_mv = (v(out) - v(in))*1e3
echo "thd_trim_vos_mv = $&vos_mv"
tran 10n 110u 0 100n
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(out)
.endc
.end
