* ratings: node voltages of the trim switches and the Miller-capacitor nodes against the rails
* cgm_buffer in TMODE (code and TDEC from 1.2 V sources through 1 kOhm, 2 ns edges, as the SAR
* drives them), load 5 pF || 10 kOhm to VDD/2, IN at VDD/2 through 50 Ohm.  Two decision slots
* of 1.6 us as in the search (0.3 us with TDEC = 0, 1.3 us open loop): slot 1 code 63 (OUT to
* the low rail), slot 2 code 0 (OUT to the high rail), each followed by the reclosing.
* The deck writes ratings.dat with v(vdd) and v(vss) first, then every node of trim_sw (its
* ports, CCP/DN2/CCN/DP2 among them, and its internal nodes); tools/rails_post.tcl prints the
* largest excursion beyond either rail and the node and time that set it.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2
vdd vdd 0 {vdd}
vss vss 0 0
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref vss iref 10u
riref iref vss 10meg
vin ins vss {vdd/2}
rin ins in 50

* codes: 63 up to 2.6 us, then 0
vcode codes vss pwl(0 {vddl} 2.6u {vddl} 2.602u 0)
rb0 codes t0 1k
rb1 codes t1 1k
rb2 codes t2 1k
rb3 codes t3 1k
rb4 codes t4 1k
rb5 codes t5 1k
vtm tms vss pwl(0 0 0.5u 0 0.502u {vddl})
rtm tms tm 1k
vtd tds vss pwl(0 0 1.3u 0 1.302u {vddl} 2.6u {vddl} 2.602u 0 2.9u 0 2.902u {vddl} 4.2u {vddl} 4.202u 0)
rtd tds td 1k

xdut vdd vss vddl iref in out out t0 t1 t2 t3 t4 t5 tm td cmp cgm_buffer
xcb cmpb cmp vddl vss sg13g2_buf_1
rl out mid 10k
cl out mid 5p
vmid mid vss {vdd/2}

.control
save v(vdd) v(vss) v(in) v(out) v(xdut.inp) v(xdut.inn) v(xdut.ccp) v(xdut.dn2) v(xdut.ccn) v(xdut.dp2) v(xdut.tm) v(xdut.tmb) v(xdut.tdb) v(xdut.xsw.d) v(xdut.xsw.nf) v(xdut.xsw.e) v(xdut.xsw.pf) v(xdut.xsw.y) v(xdut.xsw.yb) v(xdut.xsw.nc) v(xdut.xsw.f) v(xdut.xsw.pc) v(xdut.xsw.vmid) v(xdut.xsw.rt) v(xdut.xsw.r1) v(xdut.xsw.r2) v(xdut.xsw.r3) v(xdut.xsw.r5) v(xdut.xsw.r6) v(xdut.xsw.r7) v(xdut.xsw.ncb) v(xdut.xsw.ncd) v(xdut.xsw.k) v(xdut.xsw.pkn) v(xdut.xsw.pkp)
tran 5n 4.6u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ratings.dat v(vdd) v(vss) v(in) v(out) v(xdut.inp) v(xdut.inn) v(xdut.ccp) v(xdut.dn2) v(xdut.ccn) v(xdut.dp2) v(xdut.tm) v(xdut.tmb) v(xdut.tdb) v(xdut.xsw.d) v(xdut.xsw.nf) v(xdut.xsw.e) v(xdut.xsw.pf) v(xdut.xsw.y) v(xdut.xsw.yb) v(xdut.xsw.nc) v(xdut.xsw.f) v(xdut.xsw.pc) v(xdut.xsw.vmid) v(xdut.xsw.rt) v(xdut.xsw.r1) v(xdut.xsw.r2) v(xdut.xsw.r3) v(xdut.xsw.r5) v(xdut.xsw.r6) v(xdut.xsw.r7) v(xdut.xsw.ncb) v(xdut.xsw.ncd) v(xdut.xsw.k) v(xdut.xsw.pkn) v(xdut.xsw.pkp)
.endc
.end
