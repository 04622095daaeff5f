v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias} 100 -640 0 0 0.6 0.6 {}
T {IREF (10 uA into the pin) sets the cascode biases. The replica stack MR1/MR2 sets I0 = beta/8 (VDD - Vtn - |Vtp|)^2 = 7.5 uA at 3.3 V
("1.5 V Rail-to-Rail Constant Gm CMOS Differential Amplifier" (Banjevic and Tadic), section 2, equation 9), and every bias that follows the processor copies I0.
Kit figures designed with (sg13_hv, tt, 27 C, L = 2 um, square-law fit over 5-80 uA at W/L = 5): Vtn = 0.58 V, |Vtp| = 0.63 V, beta'n = 91.5 uA/V2, beta'p = 26.4 uA/V2, mun/mup = 3.47.} 100 -580 0 0 0.2 0.2 {}
T {IREF mirror} 140 -460 0 0 0.3 0.3 {}
T {reversal-mirror cascode biases} 500 -460 0 0 0.3 0.3 {}
T {Wide-swing biases of M8/M10 and M16/M18 from a copy of their own branch current (I1/8, I2/8) over a 1 uA
floor, so VCP and VCN follow the mirrors from the keep-alive current near a rail up to 4 I0, where a bias
from IREF cannot fit the window at both ends of the current range.} 500 -420 0 0 0.2 0.2 {}
T {fc_sum cascode biases} 1580 -460 0 0 0.3 0.3 {}
T {The folding nodes sit ~0.3 V from the rails, so the cascodes
keep Vds >= 0.2 V down to GP = VDD - Vsg(MOP) and GN = Vgs(MON)
(0.6-0.7 V at ff, 105 C).} 1580 -420 0 0 0.2 0.2 {}
T {replica stack (I0)} 2340 -460 0 0 0.3 0.3 {}
T {VX = (VDD + Vtn - |Vtp|)/2} 2340 -420 0 0 0.2 0.2 {}
T {VB1, VB3} 2700 -460 0 0 0.3 0.3 {}
T {Diode replicas of M5 and M13 at the density of 4 I0, so M5 and M13
limit at Imax = 4 I0 = VDD/(2R) (equations 17 and 18). A quarter-width
replica at I0 saves 3 I0 against a full one at 4 I0.} 2700 -420 0 0 0.2 0.2 {}
T {fc_sum top sources} 3420 -460 0 0 0.3 0.3 {}
T {9 I0: the largest n half-tail (4 I0) and a branch
floor of 5 I0 (>= 20 uA at 3.0 V, 105 C), all from I0,
so the class-AB branch current follows its references} 3420 -420 0 0 0.2 0.2 {}
T {class-AB references at I0} 3780 -460 0 0 0.3 0.3 {}
T {VABN = Vgs(MON/30) + Vgs(MAN/4), VABP likewise. MAN and MAP carry
~4 I0 each at balance, so the references match their density. The output
quiescent current is ~27 I0 (200 uA at tt) and follows I0, so gm_out
follows gm1.} 3780 -420 0 0 0.2 0.2 {}
C {iopin.sym} 100 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 300 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 0 0 0 {name=p3 lab=IREF}
C {opin.sym} 2880 0 0 0 {name=p4 lab=VB1}
C {opin.sym} 3240 0 0 0 {name=p5 lab=VB3}
C {opin.sym} 1400 0 0 0 {name=p6 lab=VCN}
C {opin.sym} 680 0 0 0 {name=p7 lab=VCP}
C {opin.sym} 2120 0 0 0 {name=p8 lab=VCNF}
C {opin.sym} 1760 0 0 0 {name=p9 lab=VCPF}
C {opin.sym} 3600 0 0 0 {name=p10 lab=VPS}
C {opin.sym} 3960 0 0 0 {name=p11 lab=VABN}
C {opin.sym} 4320 0 0 0 {name=p12 lab=VABP}
C {opin.sym} 2520 0 0 0 {name=p13 lab=VX}
C {ipin.sym} 100 480 0 0 {name=p14 lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MB0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {L 4 um for
copy accuracy} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MR1 l=10u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {= M1: (W/L)p = 3.47 (W/L)n,
beta 13.7 uA/V2} 2460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MR2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M2: beta 13.7 uA/V2,
long L for the square law} 2460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -200 0 0 {name=MQ1 l=10u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MR1: I0} 2820 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 200 0 0 {name=MV1 l=2u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M5 at a quarter of its width:
the density of M5 at 4 I0} 2820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 200 0 0 {name=MQ3 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MR2: I0} 3180 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -200 0 0 {name=MV3 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M13 at a quarter
of its width} 3180 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=MI1 l=8u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IREF/10: floor} 620 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=MCP l=4u w=1.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 1/84 of M8's at 1/8
of its current} 620 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 200 0 0 {name=MI2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IREF copy} 980 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -200 0 0 {name=MPB l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pMOS mirror of IREF} 980 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -200 0 0 {name=MPC l=4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IREF/10: floor} 1340 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=MCN l=4u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 1/80 of M16's at 1/8
of its current} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 200 0 0 {name=MI3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IREF/2} 1700 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -200 0 0 {name=MCPF l=4u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 1.05: Vsg ~1.25 V
at 5 uA} 1700 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MPD l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sources 5 uA into
the VCNF diode} 2060 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MCNF l=4u w=1.05u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 0.26: Vgs ~1.25 V at 5 uA,
0.11 V above the first cut's,
for the drop in the bottom
mirror's degeneration} 2060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -200 0 0 {name=MS l=2u w=10.67u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1/9 of MT1/MT2:
each top source 9 I0} 3540 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 200 0 0 {name=MS1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MR2: I0} 3540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -200 0 0 {name=MA1 l=10u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MR1: I0} 3900 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 100 0 0 {name=MA3 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MAN/4} 3980 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 220 0 0 {name=MA4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MON/30} 3900 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 200 0 0 {name=MA5 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MR2: I0} 4260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -100 0 0 {name=MA7 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MAP/4} 4360 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -220 0 0 {name=MA8 l=0.4u w=6.67u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MOP/30} 4260 -250 0 0 0.2 0.2 {}
N 100 -300 580 -300 {lab=VDD}
N 580 -300 940 -300 {lab=VDD}
N 940 -300 1300 -300 {lab=VDD}
N 1300 -300 1660 -300 {lab=VDD}
N 1660 -300 2020 -300 {lab=VDD}
N 2020 -300 2420 -300 {lab=VDD}
N 2420 -300 2780 -300 {lab=VDD}
N 2780 -300 3140 -300 {lab=VDD}
N 3140 -300 3500 -300 {lab=VDD}
N 3500 -300 3860 -300 {lab=VDD}
N 3860 -300 4220 -300 {lab=VDD}
N 580 -300 580 -230 {lab=VDD}
N 940 -300 940 -230 {lab=VDD}
N 1300 -300 1300 -230 {lab=VDD}
N 1660 -300 1660 -230 {lab=VDD}
N 2020 -300 2020 -230 {lab=VDD}
N 2420 -300 2420 -230 {lab=VDD}
N 2780 -300 2780 -230 {lab=VDD}
N 3140 -300 3140 -230 {lab=VDD}
N 3500 -300 3500 -230 {lab=VDD}
N 3860 -300 3860 -230 {lab=VDD}
N 4220 -300 4220 -250 {lab=VDD}
N 580 -200 580 -230 {lab=VDD}
N 940 -200 940 -230 {lab=VDD}
N 1300 -200 1300 -230 {lab=VDD}
N 1660 -200 1660 -230 {lab=VDD}
N 2020 -200 2020 -230 {lab=VDD}
N 2420 -200 2420 -230 {lab=VDD}
N 2780 -200 2780 -230 {lab=VDD}
N 3140 -200 3140 -230 {lab=VDD}
N 3500 -200 3500 -230 {lab=VDD}
N 3860 -200 3860 -230 {lab=VDD}
N 4220 -220 4220 -250 {lab=VDD}
N 4220 -100 4290 -100 {lab=VDD}
C {lab_pin.sym} 4290 -100 0 1 {name=l1 lab=VDD}
N 100 300 220 300 {lab=VSS}
N 220 300 580 300 {lab=VSS}
N 580 300 940 300 {lab=VSS}
N 940 300 1300 300 {lab=VSS}
N 1300 300 1660 300 {lab=VSS}
N 1660 300 2020 300 {lab=VSS}
N 2020 300 2420 300 {lab=VSS}
N 2420 300 2780 300 {lab=VSS}
N 2780 300 3140 300 {lab=VSS}
N 3140 300 3500 300 {lab=VSS}
N 3500 300 3860 300 {lab=VSS}
N 3860 300 4220 300 {lab=VSS}
N 220 230 220 300 {lab=VSS}
N 580 230 580 300 {lab=VSS}
N 940 230 940 300 {lab=VSS}
N 1300 230 1300 300 {lab=VSS}
N 1660 230 1660 300 {lab=VSS}
N 2020 230 2020 300 {lab=VSS}
N 2420 230 2420 300 {lab=VSS}
N 2780 230 2780 300 {lab=VSS}
N 3140 230 3140 300 {lab=VSS}
N 3500 230 3500 300 {lab=VSS}
N 3860 250 3860 300 {lab=VSS}
N 4220 230 4220 300 {lab=VSS}
N 220 200 220 230 {lab=VSS}
N 580 200 580 230 {lab=VSS}
N 940 200 940 230 {lab=VSS}
N 1300 200 1300 230 {lab=VSS}
N 1660 200 1660 230 {lab=VSS}
N 2020 200 2020 230 {lab=VSS}
N 2420 200 2420 230 {lab=VSS}
N 2780 200 2780 230 {lab=VSS}
N 3140 200 3140 230 {lab=VSS}
N 3500 200 3500 230 {lab=VSS}
N 3860 220 3860 250 {lab=VSS}
N 4220 200 4220 230 {lab=VSS}
N 3860 100 3930 100 {lab=VSS}
C {lab_pin.sym} 3930 100 0 1 {name=l2 lab=VSS}
N 100 0 220 0 {lab=IREF}
N 220 0 220 140 {lab=IREF}
N 220 140 220 170 {lab=IREF}
N 180 200 180 140 {lab=IREF}
N 180 140 220 140 {lab=IREF}
N 180 200 180 260 {lab=IREF}
N 180 260 540 260 {lab=IREF}
N 540 260 900 260 {lab=IREF}
N 900 260 1620 260 {lab=IREF}
N 540 260 540 200 {lab=IREF}
N 900 260 900 200 {lab=IREF}
N 1620 260 1620 200 {lab=IREF}
N 580 -170 580 -140 {lab=VCP}
N 580 -140 580 0 {lab=VCP}
N 580 0 580 170 {lab=VCP}
N 540 -200 540 -140 {lab=VCP}
N 540 -140 580 -140 {lab=VCP}
N 580 0 680 0 {lab=VCP}
N 940 -170 940 -140 {lab=vpb}
N 940 -140 940 170 {lab=vpb}
N 900 -200 900 -140 {lab=vpb}
N 900 -140 940 -140 {lab=vpb}
N 900 -200 900 -260 {lab=vpb}
N 900 -260 1260 -260 {lab=vpb}
N 1260 -260 1980 -260 {lab=vpb}
N 1260 -260 1260 -200 {lab=vpb}
N 1980 -260 1980 -200 {lab=vpb}
C {lab_wire.sym} 940 -60 0 0 {name=l3 lab=vpb}
N 1300 -170 1300 0 {lab=VCN}
N 1300 0 1300 140 {lab=VCN}
N 1300 140 1300 170 {lab=VCN}
N 1260 200 1260 140 {lab=VCN}
N 1260 140 1300 140 {lab=VCN}
N 1300 0 1400 0 {lab=VCN}
N 1660 -170 1660 -140 {lab=VCPF}
N 1660 -140 1660 0 {lab=VCPF}
N 1660 0 1660 170 {lab=VCPF}
N 1620 -200 1620 -140 {lab=VCPF}
N 1620 -140 1660 -140 {lab=VCPF}
N 1660 0 1760 0 {lab=VCPF}
N 2020 -170 2020 0 {lab=VCNF}
N 2020 0 2020 140 {lab=VCNF}
N 2020 140 2020 170 {lab=VCNF}
N 1980 200 1980 140 {lab=VCNF}
N 1980 140 2020 140 {lab=VCNF}
N 2020 0 2120 0 {lab=VCNF}
N 2420 -170 2420 -140 {lab=VX}
N 2420 -140 2420 0 {lab=VX}
N 2420 0 2420 140 {lab=VX}
N 2420 140 2420 170 {lab=VX}
N 2380 -200 2380 -140 {lab=VX}
N 2380 -140 2420 -140 {lab=VX}
N 2380 200 2380 140 {lab=VX}
N 2380 140 2420 140 {lab=VX}
N 2420 0 2520 0 {lab=VX}
N 2380 -200 2380 -260 {lab=VX}
N 2380 -260 2740 -260 {lab=VX}
N 2740 -260 3820 -260 {lab=VX}
N 2740 -260 2740 -200 {lab=VX}
N 3820 -260 3820 -200 {lab=VX}
N 2380 200 2380 260 {lab=VX}
N 2380 260 3100 260 {lab=VX}
N 3100 260 3460 260 {lab=VX}
N 3460 260 4180 260 {lab=VX}
N 3100 260 3100 200 {lab=VX}
N 3460 260 3460 200 {lab=VX}
N 4180 260 4180 200 {lab=VX}
N 2780 -170 2780 0 {lab=VB1}
N 2780 0 2780 140 {lab=VB1}
N 2780 140 2780 170 {lab=VB1}
N 2740 200 2740 140 {lab=VB1}
N 2740 140 2780 140 {lab=VB1}
N 2780 0 2880 0 {lab=VB1}
N 3140 -170 3140 -140 {lab=VB3}
N 3140 -140 3140 0 {lab=VB3}
N 3140 0 3140 170 {lab=VB3}
N 3100 -200 3100 -140 {lab=VB3}
N 3100 -140 3140 -140 {lab=VB3}
N 3140 0 3240 0 {lab=VB3}
N 3500 -170 3500 -140 {lab=VPS}
N 3500 -140 3500 0 {lab=VPS}
N 3500 0 3500 170 {lab=VPS}
N 3460 -200 3460 -140 {lab=VPS}
N 3460 -140 3500 -140 {lab=VPS}
N 3500 0 3600 0 {lab=VPS}
N 3860 -170 3860 0 {lab=VABN}
N 3860 0 3860 40 {lab=VABN}
N 3860 40 3860 70 {lab=VABN}
N 3820 100 3820 40 {lab=VABN}
N 3820 40 3860 40 {lab=VABN}
N 3860 0 3960 0 {lab=VABN}
N 3860 130 3860 160 {lab=an}
N 3860 160 3860 190 {lab=an}
N 3820 220 3820 160 {lab=an}
N 3820 160 3860 160 {lab=an}
C {lab_wire.sym} 3860 175 0 0 {name=l4 lab=an}
N 4220 -190 4220 -160 {lab=ap}
N 4220 -160 4220 -130 {lab=ap}
N 4180 -220 4180 -160 {lab=ap}
N 4180 -160 4220 -160 {lab=ap}
C {lab_wire.sym} 4220 -145 0 0 {name=l5 lab=ap}
N 4220 -70 4220 -40 {lab=VABP}
N 4220 -40 4220 0 {lab=VABP}
N 4220 0 4220 170 {lab=VABP}
N 4180 -100 4180 -40 {lab=VABP}
N 4180 -40 4220 -40 {lab=VABP}
N 4220 0 4320 0 {lab=VABP}
T {branch replicas at 1/8} 500 380 0 0 0.3 0.3 {}
T {M1, M3/M5 and M4/M6 at 1/8 width: the VCP diode takes I1/8,
with its square law and its 4 I0 limit; M2, M11/M13 and M12/M14
likewise for VCN} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 480 0 0 {name=MRP1 l=10u w=0.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 600 0 0 {name=MRP3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 720 0 0 {name=MRP5 l=2u w=1.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MRP4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=MRP6 l=2u w=1.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 480 540 480 {lab=INP}
N 580 420 580 450 {lab=VDD}
C {lab_pin.sym} 580 420 3 0 {name=l6 lab=VDD}
N 580 450 580 480 {lab=VDD}
N 580 510 580 540 {lab=rp1}
N 580 540 580 570 {lab=rp1}
N 540 600 540 540 {lab=rp1}
N 540 540 580 540 {lab=rp1}
N 580 540 660 540 {lab=rp1}
N 660 540 700 540 {lab=rp1}
N 700 540 700 600 {lab=rp1}
N 700 600 780 600 {lab=rp1}
C {lab_wire.sym} 640 540 0 0 {name=l7 lab=rp1}
N 580 600 620 600 {lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l8 lab=VSS}
N 580 630 580 690 {lab=rp3}
N 500 720 540 720 {lab=VB1}
C {lab_pin.sym} 500 720 0 0 {name=l9 lab=VB1}
N 580 720 580 750 {lab=VSS}
N 580 750 580 780 {lab=VSS}
C {lab_pin.sym} 580 780 1 0 {name=l10 lab=VSS}
N 820 540 820 570 {lab=VCP}
C {lab_pin.sym} 820 540 3 0 {name=l11 lab=VCP}
N 820 600 860 600 {lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l12 lab=VSS}
N 820 630 820 690 {lab=rp4}
N 740 720 780 720 {lab=VB1}
C {lab_pin.sym} 740 720 0 0 {name=l13 lab=VB1}
N 820 720 820 750 {lab=VSS}
N 820 750 820 780 {lab=VSS}
C {lab_pin.sym} 820 780 1 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 720 0 0 {name=MRN2 l=20u w=0.375u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 600 0 0 {name=MRN11 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 480 0 0 {name=MRN13 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 600 0 0 {name=MRN12 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 480 0 0 {name=MRN14 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 720 1260 720 {lab=INP}
C {lab_pin.sym} 1220 720 0 0 {name=l15 lab=INP}
N 1300 720 1300 750 {lab=VSS}
N 1300 750 1300 780 {lab=VSS}
C {lab_pin.sym} 1300 780 1 0 {name=l16 lab=VSS}
N 1300 630 1300 660 {lab=rn2}
N 1300 660 1300 690 {lab=rn2}
N 1260 600 1260 660 {lab=rn2}
N 1260 660 1300 660 {lab=rn2}
N 1300 660 1400 660 {lab=rn2}
N 1400 660 1420 660 {lab=rn2}
N 1420 660 1420 600 {lab=rn2}
N 1420 600 1500 600 {lab=rn2}
C {lab_wire.sym} 1360 660 0 0 {name=l17 lab=rn2}
N 1300 600 1340 600 {lab=VDD}
C {lab_pin.sym} 1340 600 0 1 {name=l18 lab=VDD}
N 1300 510 1300 570 {lab=rn13}
N 1220 480 1260 480 {lab=VB3}
C {lab_pin.sym} 1220 480 0 0 {name=l19 lab=VB3}
N 1300 420 1300 450 {lab=VDD}
C {lab_pin.sym} 1300 420 3 0 {name=l20 lab=VDD}
N 1300 450 1300 480 {lab=VDD}
N 1540 630 1540 660 {lab=VCN}
C {lab_pin.sym} 1540 660 1 0 {name=l21 lab=VCN}
N 1540 600 1580 600 {lab=VDD}
C {lab_pin.sym} 1580 600 0 1 {name=l22 lab=VDD}
N 1540 510 1540 570 {lab=rn14}
N 1460 480 1500 480 {lab=VB3}
C {lab_pin.sym} 1460 480 0 0 {name=l23 lab=VB3}
N 1540 420 1540 450 {lab=VDD}
C {lab_pin.sym} 1540 420 3 0 {name=l24 lab=VDD}
N 1540 450 1540 480 {lab=VDD}
T {MK1 and MK2: a defined
replica near the rails} 700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 460 0 0 {name=MRK1 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 460 620 460 {lab=VB3}
C {lab_pin.sym} 600 460 0 0 {name=l25 lab=VB3}
N 660 400 660 430 {lab=VDD}
C {lab_pin.sym} 660 400 3 0 {name=l26 lab=VDD}
N 660 430 660 460 {lab=VDD}
N 660 490 660 540 {lab=rp1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 760 0 0 {name=MRK2 l=16u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 660 1400 730 {lab=rn2}
N 1340 760 1360 760 {lab=VB1}
C {lab_pin.sym} 1340 760 0 0 {name=l27 lab=VB1}
N 1400 760 1400 790 {lab=VSS}
N 1400 790 1400 820 {lab=VSS}
C {lab_pin.sym} 1400 820 1 0 {name=l28 lab=VSS}
