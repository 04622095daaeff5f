cmp_rd bench: trip points, delay, current in trim and out of trim
* Plain deck: no models, no temperature (signoff or the hand-run wrapper in mk/io.mk adds them).
* OUT: 0 -> VDD over 10 us (1-11 us), back to 0 over 10 us (12-22 us), then steps up at 24 us and
* down at 26 us with 100 ns edges (30 V/us, about 3x the buffer's slew rate).  CMP drives a kit buf_1 on
* its own VDDL-valued supply, so only the reader's VDD+VDDL current is measured.
* trip_up_v/trip_dn_v: OUT where CMP crosses VDDL/2 on the slow ramps.  tpd_ns: the larger of the
* two step delays, from OUT crossing the measured trip point to CMP crossing VDDL/2.
* i_on_ua: peak reader current over the slow ramps with TM=1 (OUT resting at the trip point is the
* worst case).  Second run TM=0: i_off_na (larger mean current of
* the two static holds, OUT at VDD and at 0) and cmp_off_v (largest CMP).  cmp_over_mv: how
* far CMP ever rises above VDDL (kit gate limit).
.param vdd=3.3 vddl=1.2
.param tm=1
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlists/cmp_rd.spice

vvdd  vdd  0 {vdd}
vvddl vddl 0 {vddl}
vlog  vlog 0 {vddl}
vss   vss  0 0
vtm   tm   0 {tm*vdd}
vtmb  tmb  0 {(1-tm)*vdd}
vout  out  0 PWL(0 0 1u 0 11u {vdd} 12u {vdd} 22u 0 24u 0 24.1u {vdd} 26u {vdd} 26.1u 0 28u 0)
xdut  vdd vddl vss out tm tmb cmp cmp_rd
xbuf  cbuf cmp vlog vss sg13g2_buf_1

.options method=gear reltol=1e-4
.control
save v(out) v(cmp) v(vdd) v(vddl) i(vvdd) i(vvddl)
tran 1n 28u 0 5n
let isup = -i(vvdd) - i(vvddl)
meas tran vddl_v find v(vddl) at=1u
let hl = vddl_v/2
meas tran trip_up_v find v(out) when v(cmp)=$&hl rise=1
meas tran trip_dn_v find v(out) when v(cmp)=$&hl fall=1
meas tran t_or when v(out)=$&trip_up_v rise=2
meas tran t_cr when v(cmp)=$&hl rise=2
meas tran t_of when v(out)=$&trip_dn_v fall=2
meas tran t_cf when v(cmp)=$&hl fall=2
meas tran ipk max isup from=1u to=22u
meas tran cmax max v(cmp)
let tpd_r = (t_cr - t_or)*1e9
let tpd_f = (t_cf - t_of)*1e9
let tpd_ns = tpd_r
if tpd_f > tpd_r
  let tpd_ns = tpd_f
end
let i_on_ua = ipk*1e6
let cmp_over_mv = (cmax - vddl_v)*1e3
print trip_up_v trip_dn_v tpd_ns i_on_ua cmp_over_mv
alterparam tm=0
reset
tran 1n 28u 0 5n
let isup0 = -i(vvdd) - i(vvddl)
meas tran ioff_hi avg isup0 from=11.2u to=12u
meas tran ioff_lo avg isup0 from=22.5u to=24u
let ioff = ioff_hi
if ioff_lo > ioff_hi
  let ioff = ioff_lo
end
meas tran cmp_off_v max v(cmp) from=1u to=28u
let i_off_na = ioff*1e9
print i_off_na cmp_off_v
.endc
.end
