v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ab_out} -100 -560 0 0 0.6 0.6 {}
T {class-AB control (Monticelli)} 120 -460 0 0 0.3 0.3 {}
T {output pair} 640 -460 0 0 0.3 0.3 {}
T {cascoded Miller} 940 -460 0 0 0.3 0.3 {}
T {Cc reaches the folding nodes DN2/DP2 (the cascodes' sources) through S_cc in trim_sw, not GP/GN,
so its feed-forward current lands in a low-impedance node and no nulling resistor is needed.
S_cc opens in the decisions.} -100 -510 0 0 0.2 0.2 {}
C {iopin.sym} -100 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -100 0 0 {name=p3 lab=GP}
C {ipin.sym} -100 100 0 0 {name=p4 lab=GN}
C {opin.sym} 1160 0 0 0 {name=p5 lab=OUT}
C {ipin.sym} 100 0 0 0 {name=p6 lab=VABP}
C {ipin.sym} 560 0 2 0 {name=p7 lab=VABN}
C {iopin.sym} 960 -220 3 0 {name=p8 lab=CCP}
C {iopin.sym} 960 220 1 0 {name=p9 lab=CCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MAP l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MAP, MAN: low Vov,
~4 I0 each at balance} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 1 {name=MAN l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MOP l=0.4u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Iq ~27 I0 (200 uA tt).
L 0.4 um: less Vdsat where it sources
~135 uA in triode at VDD-0.15 V, which set
the UGF floor at 3.0 V, 105 C; at 1 um the
GP capacitance cost 12 deg of phase margin.} 760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MON l=0.5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide for gain at 0.15 V
(triode, sinking 150 uA)} 760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -100 0 0 {name=CP model=cap_cmim w=17.6u l=17.6u m=1 spiceprefix=X}
T {Cc/2 ~0.47 pF: UGF >= 10 MHz at 3.0 V, 105 C
(gm1 0.58x of typical), PM >= 55 deg
at 3.6 V, -40 C} 1000 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 100 2 0 {name=CN model=cap_cmim w=17.6u l=17.6u m=1 spiceprefix=X}
T {= CP} 1000 90 0 0 0.2 0.2 {}
N -100 -400 720 -400 {lab=VDD}
N 720 -400 720 -330 {lab=VDD}
N 720 -300 720 -330 {lab=VDD}
N 220 0 290 0 {lab=VDD}
C {lab_pin.sym} 290 0 0 1 {name=l1 lab=VDD}
N -100 400 720 400 {lab=VSS}
N 720 330 720 400 {lab=VSS}
N 720 300 720 330 {lab=VSS}
N 460 0 390 0 {lab=VSS}
C {lab_pin.sym} 390 0 0 0 {name=l2 lab=VSS}
N -100 -100 220 -100 {lab=GP}
N 220 -100 220 -30 {lab=GP}
N 220 -100 460 -100 {lab=GP}
N 460 -100 460 -30 {lab=GP}
N 460 -100 640 -100 {lab=GP}
N 640 -100 640 -300 {lab=GP}
N 640 -300 680 -300 {lab=GP}
N -100 100 220 100 {lab=GN}
N 220 100 220 30 {lab=GN}
N 220 100 460 100 {lab=GN}
N 460 100 460 30 {lab=GN}
N 460 100 640 100 {lab=GN}
N 640 100 640 300 {lab=GN}
N 640 300 680 300 {lab=GN}
N 100 0 180 0 {lab=VABP}
N 560 0 500 0 {lab=VABN}
N 720 -270 720 0 {lab=OUT}
N 720 0 720 270 {lab=OUT}
N 720 0 960 0 {lab=OUT}
N 960 0 1160 0 {lab=OUT}
N 960 -70 960 0 {lab=OUT}
N 960 70 960 0 {lab=OUT}
N 960 -130 960 -220 {lab=CCP}
N 960 130 960 220 {lab=CCN}
