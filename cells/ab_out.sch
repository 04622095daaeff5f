v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ab_out: typed out by tools/spice2sch.py from cells/src/ab_out.spice; edit that file} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=GP}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=GN}
C {opin.sym} -400 -40 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 0 0 0 {name=p6 lab=VABP}
C {ipin.sym} -400 40 0 0 {name=p7 lab=VABN}
C {iopin.sym} -400 80 0 0 {name=p8 lab=CCP}
C {iopin.sym} -400 120 0 0 {name=p9 lab=CCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MAP l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=GN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VABP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {class-AB control, low Vov: Iq insensitive to the branch current} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MAN l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=GP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VABN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=GN}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {class-AB control} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MOP l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {Iq 130 uA; wide so that at VDD-0.15 V (triode, 150 uA into 10 kOhm) gm_out keeps the UGF >= 10 MHz} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MON l=0.5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {Iq 130 uA; wide for gm at 0.15 V (triode, sinking 150 uA)} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l17 lab=CCP}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=OUTc1}
T {Cc/2 ~0.6 pF: UGF = gm1/(2 pi Cc) ~16 MHz} 60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=RP w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 230 0 1 {name=l19 lab=OUTc1}
C {lab_pin.sym} 400 290 0 1 {name=l20 lab=OUT}
T {Rz ~4.6 kOhm > 1/gm_out: the zero moves into the LHP, below 70 MHz (13 um, 3.5 kOhm, put it near 70 MHz); 17 um buys back the ~3 deg that the larger n pair's tail capacitance costs} 460 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=CN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l21 lab=CCN}
C {lab_pin.sym} 800 290 0 1 {name=l22 lab=OUTc2}
T {= XCP} 860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=RN w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l23 lab=OUTc2}
C {lab_pin.sym} 1200 290 0 1 {name=l24 lab=OUT}
T {= XRP} 1260 300 0 0 0.15 0.15 {}
