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
T {class-AB control, low Vov: ~4 I0 each at balance} 60 40 0 0 0.15 0.15 {}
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
T {Iq ~27 I0 (200 uA tt); L 0.5 um: at 1 um the GP capacitance cost 12 deg PM (doc/failures.md 25); wide for gain at VDD-0.15 V (triode, sourcing 150 uA)} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MON l=0.5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {wide for gain at 0.15 V (triode, sinking 150 uA)} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CP model=cap_cmim w=17.6u l=17.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l17 lab=CCP}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=OUT}
T {Cc/2 ~0.47 pF: UGF >= 10 MHz at 3.0 V, 105 C (gm1 0.58x of typical), PM >= 55 deg at 3.6 V, -40 C} 60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=CN model=cap_cmim w=17.6u l=17.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=l19 lab=CCN}
C {lab_pin.sym} 400 290 0 1 {name=l20 lab=OUT}
T {= XCP} 460 300 0 0 0.15 0.15 {}
