trim_sw bench: Ron of each switch over its signal range, off leakage, VMID and divider current
* Plain deck: no models, no temperature (signoff or the hand-run wrapper in mk/io.mk adds them).
* x1 normal follower (TM=TD=0): S_in, S_fb, S_cc1, S_cc2 closed; the A sides are swept 0..VDD
*    and 1 uA is drawn from each B side: Ron = (V(A)-V(B))/1 uA.
* x2 trim, decide (TM=TD=1): S_mid_p/n closed, 100 nA drawn from INP and INN for their Ron;
*    S_in, S_fb open with their A sides swept 0..VDD against INP/INN at VMID, S_cc open with its
*    B sides (DN2, DP2) swept 0..VDD against its A sides, which the parks hold at the rails while
*    10 uA is drawn from each: off leakage is the largest current of the swept sides' ammeters,
*    park Ron the drop at the A sides over 10 uA.
* x3 trim (TM=1), pins at VDD/2: VMID and divider current.  x4 normal (TM=0): divider current off.
* x6 normal: each S_cc with both sides swept 0..VDD; the ammeters read the off parks' leakage.
* x5 decision drive: TDB falls at 1 us and rises at 2 us (2 ns edges through 1 kOhm); the skew
*    between the n and p gate drives of S_fb (NF, PF) and of S_cc (NC, PC) at mid-rail, worst of
*    both edges, and the delay of S_cc after S_fb on opening and on closing.
* Self-check: a 1 kOhm bench resistor measured the same way must read 1000 Ohm within 1 %, and
* two bench ramps 1 ns apart must read a skew of 1 ns within 2 % in either order, else no
* figure is printed (the run then fails for its missing figures).
.param vdd=3.3 vddl=1.2
.param itest=1u imid=100n ipark=10u
.csparam vddc={vdd}
.include build/netlists/trim_sw.spice

vvdd  vdd  0 {vdd}
vvdd3 vdd3 0 {vdd}
vvdd4 vdd4 0 {vdd}
vss   vss  0 0
vsig  sig  0 0
ehalf half 0 vdd 0 0.5
erev  rev  0 vdd sig 1
* control levels: normal (TM=TD=0) and trim/decide (TM=TD=1)
vlo   lo   0 0
vhi   hi   0 {vdd}

* x1: normal, Ron sweep
vam1  sig a1 0
x1    vdd vss a1 a1 b1in b1fb a1 b1c1 a1 b1c2 lo hi hi trim_sw
i1in  b1in 0 {itest}
i1fb  b1fb 0 {itest}
i1c1  b1c1 0 {itest}
i1c2  b1c2 0 {itest}
* x2: trim and decide, Ron of S_mid, off leakage (one ammeter per A pin)
vamin sig a2in 0
vamfb sig a2fb 0
vamc1 sig b2c1 0
vamc2 sig b2c2 0
x2    vdd vss a2in a2fb b2p b2n p2c1 b2c1 p2c2 b2c2 hi lo lo trim_sw
i2p   b2p 0 {imid}
i2n   b2n 0 {imid}
i2c1  p2c1 0 {ipark}
i2c2  vdd p2c2 {ipark}
* x3: trim, unloaded; x4: normal
x3    vdd3 vss half half b3p b3n half half half half hi lo hi trim_sw
x4    vdd4 vss half half half half half half half half lo hi hi trim_sw
* x6: normal, park leakage
vam6a sig a6c1 0
vam6b sig a6c2 0
x6    vdd vss half half half half a6c1 a6c1 a6c2 a6c2 lo hi hi trim_sw
* x5: decision drive, pins at VDD/2
vtdb  tdbs 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd})
rtdb  tdbs tdb5 1k
x5    vdd vss half half half half half half half half hi lo tdb5 trim_sw
* skew self-check: ramps crossing mid-rail at 1.5 us and 1.501 us
vska  ska 0 pwl(0 0 1.499u 0 1.501u {vdd})
vskb  skb 0 pwl(0 0 1.5u 0 1.502u {vdd})
* self-check of the method: 1 kOhm with the same test current
rref  sig bref 1k
iref  bref 0 {itest}

.control
save v(x5.nf) v(x5.pf) v(x5.nc) v(x5.pc) v(ska) v(skb) v(vdd) v(sig) v(a1) v(b1in) v(b1fb) v(b1c1) v(b1c2) v(b2p) v(b2n) v(x2.vmid) v(x3.vmid) v(bref) v(p2c1) v(p2c2) i(vam6a) i(vam6b) i(vamin) i(vamfb) i(vamc1) i(vamc2) i(vvdd3) i(vvdd4)

* decision drive timing
let half_v = vddc/2
set f_half = "$&half_v"
tran 20p 2.5u 0.9u
meas tran nf_open when v(x5.nf)=$f_half fall=1
meas tran pf_open when v(x5.pf)=$f_half rise=1
meas tran nc_open when v(x5.nc)=$f_half fall=1
meas tran pc_open when v(x5.pc)=$f_half rise=1
meas tran nf_close when v(x5.nf)=$f_half rise=1
meas tran pf_close when v(x5.pf)=$f_half fall=1
meas tran nc_close when v(x5.nc)=$f_half rise=1
meas tran pc_close when v(x5.pc)=$f_half fall=1
meas tran ska_t when v(ska)=$f_half rise=1
meas tran skb_t when v(skb)=$f_half rise=1
let skew_ab = (skb_t - ska_t)*1e9
let skew_ba = (ska_t - skb_t)*1e9
let skew_fb = abs(pf_open - nf_open)
if abs(pf_close - nf_close) gt skew_fb
  let skew_fb = abs(pf_close - nf_close)
end
let skew_cc = abs(pc_open - nc_open)
if abs(pc_close - nc_close) gt skew_cc
  let skew_cc = abs(pc_close - nc_close)
end
let skew_fb_ns = skew_fb*1e9
let skew_cc_ns = skew_cc*1e9
let cc_open_ns = (nc_open - nf_open)*1e9
let cc_close_ns = (nc_close - nf_close)*1e9
set f_skab = "$&skew_ab"
set f_skba = "$&skew_ba"
set f_skfb = "$&skew_fb_ns"
set f_skcc = "$&skew_cc_ns"
set f_ccop = "$&cc_open_ns"
set f_cccl = "$&cc_close_ns"

* switch resistance, leakage and divider
op
let vddv = v(vdd)
let ron_midp = (v(x2.vmid) - v(b2p))/100e-9
let ron_midn = (v(x2.vmid) - v(b2n))/100e-9
let rmid = ron_midp
if ron_midn > ron_midp
  let rmid = ron_midn
end
let vmid = v(x3.vmid)
let idt = -i(vvdd3)*1e6
let ido = -i(vvdd4)*1e9
set f_mid = "$&rmid"
let ron_pk = (v(vdd) - v(p2c1))/10e-6
if v(p2c2)/10e-6 > ron_pk
  let ron_pk = v(p2c2)/10e-6
end
set f_park = "$&ron_pk"
set f_vmid = "$&vmid"
set f_idt = "$&idt"
set f_ido = "$&ido"
set f_vdd = "$&vddv"
let hi_v = vddv - 0.8
set f_hicc = "$&hi_v"
dc vsig 0 $f_vdd 0.01
let r_in = (v(a1) - v(b1in))/1e-6
let r_fb = (v(a1) - v(b1fb))/1e-6
let r_c1 = (v(a1) - v(b1c1))/1e-6
let r_c2 = (v(a1) - v(b1c2))/1e-6
let r_ref = (v(sig) - v(bref))/1e-6
meas dc rin_max  max r_in
meas dc rfb_max  max r_fb
meas dc rc1_max  max r_c1 from=0.8 to=$f_hicc
meas dc rc2_max  max r_c2 from=0.8 to=$f_hicc
meas dc rref_max max r_ref
meas dc rref_min min r_ref
let ilk = abs(i(vamin))
let ilk_fb = abs(i(vamfb))
let ilk_c1 = abs(i(vamc1))
let ilk_c2 = abs(i(vamc2))
meas dc lk_in max ilk
meas dc lk_fb max ilk_fb
meas dc lk_c1 max ilk_c1
meas dc lk_c2 max ilk_c2
let ilk_pa = abs(i(vam6a))
let ilk_pb = abs(i(vam6b))
meas dc lk_pa max ilk_pa
meas dc lk_pb max ilk_pb
let ipk = lk_pa
if lk_pb > ipk
  let ipk = lk_pb
end
let ipark_na = ipk*1e9
let rcc = rc1_max
if rc2_max > rc1_max
  let rcc = rc2_max
end
let ioff = lk_in
if lk_fb > ioff
  let ioff = lk_fb
end
if lk_c1 > ioff
  let ioff = lk_c1
end
if lk_c2 > ioff
  let ioff = lk_c2
end
let ioff_na = ioff*1e9
if (rref_max > 1010) | (rref_min < 990)
  echo "error: the 1 kOhm self-check reads $&rref_min .. $&rref_max Ohm: figures withheld"
else
  if (abs($f_skab - 1) gt 0.02) | (abs($f_skba + 1) gt 0.02)
    echo "error: the 1 ns skew self-check reads $f_skab and $f_skba ns: figures withheld"
  else
    echo "ron_fb_max_ohm = $&rfb_max"
    echo "ron_in_max_ohm = $&rin_max"
    echo "ron_cc_max_ohm = $&rcc"
    echo "ron_mid_max_ohm = $f_mid"
    echo "ron_park_max_ohm = $f_park"
    echo "ipark_off_na = $&ipark_na"
    echo "ioff_max_na = $&ioff_na"
    echo "vmid_v = $f_vmid"
    echo "idiv_trim_ua = $f_idt"
    echo "idiv_off_na = $f_ido"
    echo "skew_fb_max_ns = $f_skfb"
    echo "skew_cc_max_ns = $f_skcc"
    echo "cc_open_delay_ns = $f_ccop"
    echo "cc_close_delay_ns = $f_cccl"
  end
end
.endc
.end
