v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cgm_core} -200 -960 0 0 0.6 0.6 {}
T {current processor} -40 -840 0 0 0.3 0.3 {}
T {degenerated mirrors} 440 -840 0 0 0.3 0.3 {}
T {reversal mirrors, 1:2} 1240 -840 0 0 0.3 0.3 {}
T {input pairs} 2440 -840 0 0 0.3 0.3 {}
T {"1.5 V Rail-to-Rail Constant Gm CMOS Differential Amplifier" (Banjevic and Tadic), sections 2 and 3:
sqrt(I1) + sqrt(I2) = 2 sqrt(I0) from rail to rail; the tails carry k = 2 times I1 (p pair) and I2 (n pair)} -200 -900 0 0 0.2 0.2 {}
C {iopin.sym} -200 -720 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 720 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p3 lab=INP}
C {ipin.sym} 2360 0 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 660 0 0 {name=p5 lab=VB1}
C {ipin.sym} -200 -660 0 0 {name=p6 lab=VB3}
C {ipin.sym} 1160 370 0 0 {name=p7 lab=VCN}
C {ipin.sym} 1160 -370 0 0 {name=p8 lab=VCP}
C {opin.sym} 3000 120 0 0 {name=p9 lab=DN1}
C {opin.sym} 3000 80 0 0 {name=p10 lab=DN2}
C {opin.sym} 3000 -120 0 0 {name=p11 lab=DP1}
C {opin.sym} 3000 -80 0 0 {name=p12 lab=DP2}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -600 0 0 {name=M1 l=10u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1, M2: beta 13.7 uA/V2 each, (W/L)p / (W/L)n = mun/mup = 3.47;
I0 = 7.5 uA at 3.3 V; long L for the square law} -40 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=M2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 460 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vov 0.2 V at 4 I0
keeps M1 saturated} 640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=M5 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= MV1 in bias:
limits I1 at 4 I0} 640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 460 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M3} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M6 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M5} 1040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -460 0 0 {name=M11 l=2u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Vov 0.25 V
at 4 I0} 640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -600 0 0 {name=M13 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {= MV3 in bias:
limits I2 at 4 I0} 640 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -460 0 0 {name=M12 l=2u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {= M11} 1040 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=M14 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {= M13} 1040 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=M7 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Vsd,sat 0.25 V
at 4 I0} 1440 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -460 0 0 {name=M8 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1440 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -600 0 0 {name=M9a l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {= M7, half 1
of k = 2} 1840 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -460 0 0 {name=M10a l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {= M8} 1840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=M9b l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half 2} 2240 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -460 0 0 {name=M10b l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {= M8} 2240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=M15 l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vds,sat 0.25 V
at 4 I0} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 460 0 0 {name=M16 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 600 0 0 {name=M17a l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M15, half 1
of k = 2} 1840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 460 0 0 {name=M18a l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M16} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=M17b l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half 2} 2240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 460 0 0 {name=M18b l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M16} 2240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=M19 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 1 {name=M20 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {n pair 32/8 um, 256 um2: sigma dVt 0.62 mV a pair.
ng=4 as drawn: four 8/8 um units in the quad.
16/4 um left the THD after trim and the offset
change over common mode without margin.} 2440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -200 0 0 {name=M21 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 1 {name=M22 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {p pair 56/4 um, 224 um2: sigma dVt 0.43 mV a pair;
ng=4 as drawn: four 14/4 um units in the quad;
own well on TP, no body effect.
Pair areas are set by the n-to-p offset difference,
which the mid-supply trim leaves: sigma 0.75 mV
(kit mismatch 7 mV um n, 4.5 mV um p)} 2440 -440 0 0 0.2 0.2 {}
N -200 -720 120 -720 {lab=VDD}
N 120 -720 360 -720 {lab=VDD}
N 360 -720 520 -720 {lab=VDD}
N 520 -720 920 -720 {lab=VDD}
N 920 -720 1320 -720 {lab=VDD}
N 1320 -720 1720 -720 {lab=VDD}
N 1720 -720 2120 -720 {lab=VDD}
N 120 -720 120 -630 {lab=VDD}
N 520 -720 520 -630 {lab=VDD}
N 920 -720 920 -630 {lab=VDD}
N 1320 -720 1320 -630 {lab=VDD}
N 1720 -720 1720 -630 {lab=VDD}
N 2120 -720 2120 -630 {lab=VDD}
N -200 720 120 720 {lab=VSS}
N 120 720 360 720 {lab=VSS}
N 360 720 520 720 {lab=VSS}
N 520 720 920 720 {lab=VSS}
N 920 720 1320 720 {lab=VSS}
N 1320 720 1720 720 {lab=VSS}
N 1720 720 2120 720 {lab=VSS}
N 120 630 120 720 {lab=VSS}
N 520 630 520 720 {lab=VSS}
N 920 630 920 720 {lab=VSS}
N 1320 630 1320 720 {lab=VSS}
N 1720 630 1720 720 {lab=VSS}
N 2120 630 2120 720 {lab=VSS}
N -200 0 40 0 {lab=INP}
N 80 -600 40 -600 {lab=INP}
N 40 -600 40 0 {lab=INP}
N 40 0 40 600 {lab=INP}
N 40 600 80 600 {lab=INP}
N -200 -660 320 -660 {lab=VB3}
N 320 -660 440 -660 {lab=VB3}
N 440 -660 840 -660 {lab=VB3}
N 480 -600 440 -600 {lab=VB3}
N 440 -600 440 -660 {lab=VB3}
N 880 -600 840 -600 {lab=VB3}
N 840 -600 840 -660 {lab=VB3}
N -200 660 320 660 {lab=VB1}
N 320 660 440 660 {lab=VB1}
N 440 660 840 660 {lab=VB1}
N 480 600 440 600 {lab=VB1}
N 440 600 440 660 {lab=VB1}
N 880 600 840 600 {lab=VB1}
N 840 600 840 660 {lab=VB1}
N 120 -570 120 -540 {lab=n1}
N 120 -540 200 -540 {lab=n1}
N 200 -540 200 360 {lab=n1}
N 200 360 440 360 {lab=n1}
N 440 360 520 360 {lab=n1}
N 520 360 840 360 {lab=n1}
N 480 460 440 460 {lab=n1}
N 440 460 440 360 {lab=n1}
N 520 430 520 360 {lab=n1}
N 880 460 840 460 {lab=n1}
N 840 460 840 360 {lab=n1}
C {lab_wire.sym} 200 -540 0 0 {name=l1 lab=n1}
N 120 570 120 540 {lab=n2}
N 120 540 280 540 {lab=n2}
N 280 540 280 -360 {lab=n2}
N 280 -360 440 -360 {lab=n2}
N 440 -360 520 -360 {lab=n2}
N 520 -360 840 -360 {lab=n2}
N 480 -460 440 -460 {lab=n2}
N 440 -460 440 -360 {lab=n2}
N 520 -430 520 -360 {lab=n2}
N 880 -460 840 -460 {lab=n2}
N 840 -460 840 -360 {lab=n2}
C {lab_wire.sym} 280 540 0 0 {name=l2 lab=n2}
N 520 490 520 570 {lab=n3}
C {lab_wire.sym} 520 530 0 0 {name=l3 lab=n3}
N 920 490 920 570 {lab=n4}
C {lab_wire.sym} 920 530 0 0 {name=l4 lab=n4}
N 520 -570 520 -490 {lab=n13}
C {lab_wire.sym} 520 -530 0 0 {name=l5 lab=n13}
N 920 -570 920 -490 {lab=n14}
C {lab_wire.sym} 920 -530 0 0 {name=l6 lab=n14}
N 920 430 920 330 {lab=r1}
N 920 330 1000 330 {lab=r1}
N 1000 330 1000 -400 {lab=r1}
N 1000 -400 1200 -400 {lab=r1}
N 1200 -400 1320 -400 {lab=r1}
N 1320 -400 1320 -430 {lab=r1}
N 1200 -400 1200 -530 {lab=r1}
N 1200 -530 1240 -530 {lab=r1}
N 1240 -530 1640 -530 {lab=r1}
N 1640 -530 2040 -530 {lab=r1}
N 1280 -600 1240 -600 {lab=r1}
N 1240 -600 1240 -530 {lab=r1}
N 1680 -600 1640 -600 {lab=r1}
N 1640 -600 1640 -530 {lab=r1}
N 2080 -600 2040 -600 {lab=r1}
N 2040 -600 2040 -530 {lab=r1}
C {lab_wire.sym} 1000 330 0 0 {name=l7 lab=r1}
N 1320 -570 1320 -490 {lab=r1b}
C {lab_wire.sym} 1320 -510 0 0 {name=l8 lab=r1b}
N 920 -430 920 -330 {lab=r2}
N 920 -330 1080 -330 {lab=r2}
N 1080 -330 1080 400 {lab=r2}
N 1080 400 1200 400 {lab=r2}
N 1200 400 1320 400 {lab=r2}
N 1320 400 1320 430 {lab=r2}
N 1200 400 1200 530 {lab=r2}
N 1200 530 1240 530 {lab=r2}
N 1240 530 1640 530 {lab=r2}
N 1640 530 2040 530 {lab=r2}
N 1280 600 1240 600 {lab=r2}
N 1240 600 1240 530 {lab=r2}
N 1680 600 1640 600 {lab=r2}
N 1640 600 1640 530 {lab=r2}
N 2080 600 2040 600 {lab=r2}
N 2040 600 2040 530 {lab=r2}
C {lab_wire.sym} 1080 -330 0 0 {name=l9 lab=r2}
N 1320 490 1320 570 {lab=r2b}
C {lab_wire.sym} 1320 510 0 0 {name=l10 lab=r2b}
N 1160 -370 1240 -370 {lab=VCP}
N 1240 -370 1640 -370 {lab=VCP}
N 1640 -370 2040 -370 {lab=VCP}
N 1280 -460 1240 -460 {lab=VCP}
N 1240 -460 1240 -370 {lab=VCP}
N 1680 -460 1640 -460 {lab=VCP}
N 1640 -460 1640 -370 {lab=VCP}
N 2080 -460 2040 -460 {lab=VCP}
N 2040 -460 2040 -370 {lab=VCP}
N 1160 370 1240 370 {lab=VCN}
N 1240 370 1640 370 {lab=VCN}
N 1640 370 2040 370 {lab=VCN}
N 1280 460 1240 460 {lab=VCN}
N 1240 460 1240 370 {lab=VCN}
N 1680 460 1640 460 {lab=VCN}
N 1640 460 1640 370 {lab=VCN}
N 2080 460 2040 460 {lab=VCN}
N 2040 460 2040 370 {lab=VCN}
N 1720 -570 1720 -490 {lab=t1a}
C {lab_wire.sym} 1720 -510 0 0 {name=l11 lab=t1a}
N 2120 -570 2120 -490 {lab=t1b}
C {lab_wire.sym} 2120 -510 0 0 {name=l12 lab=t1b}
N 1720 490 1720 570 {lab=t2a}
C {lab_wire.sym} 1720 510 0 0 {name=l13 lab=t2a}
N 2120 490 2120 570 {lab=t2b}
C {lab_wire.sym} 2120 510 0 0 {name=l14 lab=t2b}
N 1720 -430 1720 -300 {lab=TP}
N 2120 -430 2120 -300 {lab=TP}
N 1720 -300 2120 -300 {lab=TP}
N 2120 -300 2650 -300 {lab=TP}
N 2650 -300 2650 -260 {lab=TP}
N 2520 -230 2520 -260 {lab=TP}
N 2780 -230 2780 -260 {lab=TP}
N 2520 -260 2650 -260 {lab=TP}
N 2650 -260 2780 -260 {lab=TP}
N 2520 -200 2520 -230 {lab=TP}
N 2780 -200 2780 -230 {lab=TP}
C {iopin.sym} 2400 -300 0 0 {name=p13 lab=TP}
N 1720 430 1720 300 {lab=TN}
N 2120 430 2120 300 {lab=TN}
N 1720 300 2120 300 {lab=TN}
N 2120 300 2650 300 {lab=TN}
N 2650 300 2650 260 {lab=TN}
N 2520 230 2520 260 {lab=TN}
N 2780 230 2780 260 {lab=TN}
N 2520 260 2650 260 {lab=TN}
N 2650 260 2780 260 {lab=TN}
C {lab_wire.sym} 2400 300 0 0 {name=l16 lab=TN}
N 2360 0 2440 0 {lab=INN}
N 2480 -200 2440 -200 {lab=INN}
N 2440 -200 2440 0 {lab=INN}
N 2440 0 2440 200 {lab=INN}
N 2440 200 2480 200 {lab=INN}
N 2820 -200 2860 -200 {lab=INP}
N 2860 -200 2860 0 {lab=INP}
N 2860 0 2860 200 {lab=INP}
N 2860 200 2820 200 {lab=INP}
N 2860 0 2900 0 {lab=INP}
C {lab_pin.sym} 2900 0 0 1 {name=l17 lab=INP}
N 2520 -170 2520 -120 {lab=DP1}
N 2520 -120 3000 -120 {lab=DP1}
N 2780 -170 2780 -80 {lab=DP2}
N 2780 -80 3000 -80 {lab=DP2}
N 2520 170 2520 120 {lab=DN1}
N 2520 120 3000 120 {lab=DN1}
N 2780 170 2780 80 {lab=DN2}
N 2780 80 3000 80 {lab=DN2}
N 120 -600 120 -630 {lab=VDD}
N 520 -600 520 -630 {lab=VDD}
N 520 -460 590 -460 {lab=VDD}
C {lab_pin.sym} 590 -460 0 1 {name=l18 lab=VDD}
N 920 -600 920 -630 {lab=VDD}
N 920 -460 990 -460 {lab=VDD}
C {lab_pin.sym} 990 -460 0 1 {name=l19 lab=VDD}
N 1320 -600 1320 -630 {lab=VDD}
N 1320 -460 1390 -460 {lab=VDD}
C {lab_pin.sym} 1390 -460 0 1 {name=l20 lab=VDD}
N 1720 -600 1720 -630 {lab=VDD}
N 1720 -460 1790 -460 {lab=VDD}
C {lab_pin.sym} 1790 -460 0 1 {name=l21 lab=VDD}
N 2120 -600 2120 -630 {lab=VDD}
N 2120 -460 2190 -460 {lab=VDD}
C {lab_pin.sym} 2190 -460 0 1 {name=l22 lab=VDD}
N 120 600 120 630 {lab=VSS}
N 520 600 520 630 {lab=VSS}
N 520 460 590 460 {lab=VSS}
C {lab_pin.sym} 590 460 0 1 {name=l23 lab=VSS}
N 920 600 920 630 {lab=VSS}
N 920 460 990 460 {lab=VSS}
C {lab_pin.sym} 990 460 0 1 {name=l24 lab=VSS}
N 1320 600 1320 630 {lab=VSS}
N 1320 460 1390 460 {lab=VSS}
C {lab_pin.sym} 1390 460 0 1 {name=l25 lab=VSS}
N 1720 600 1720 630 {lab=VSS}
N 1720 460 1790 460 {lab=VSS}
C {lab_pin.sym} 1790 460 0 1 {name=l26 lab=VSS}
N 2120 600 2120 630 {lab=VSS}
N 2120 460 2190 460 {lab=VSS}
C {lab_pin.sym} 2190 460 0 1 {name=l27 lab=VSS}
N 2520 200 2590 200 {lab=VSS}
C {lab_pin.sym} 2590 200 0 1 {name=l28 lab=VSS}
N 2780 200 2710 200 {lab=VSS}
C {lab_pin.sym} 2710 200 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -600 0 0 {name=MK1 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keep-alive, 45-65 nA:
the p chain conducts
with M1 off} 290 -525 0 0 0.2 0.2 {}
N 360 -720 360 -630 {lab=VDD}
N 360 -600 360 -630 {lab=VDD}
N 320 -600 320 -660 {lab=VB3}
N 360 -570 360 -540 {lab=n1}
N 200 -540 360 -540 {lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 600 0 0 {name=MK2 l=16u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keep-alive, 40-100 nA:
the n chain conducts
with M2 off} 290 465 0 0 0.2 0.2 {}
N 360 630 360 720 {lab=VSS}
N 360 600 360 630 {lab=VSS}
N 320 600 320 660 {lab=VB1}
N 360 570 360 540 {lab=n2}
N 280 540 360 540 {lab=n2}
T {neutralization} 3140 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -200 0 0 {name=CP1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3400 -200 0 0 {name=CP2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3200 200 0 0 {name=CN1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3400 200 0 0 {name=CN2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {Cross-coupled, each from a gate to the opposite drain: they cancel the pair's
drain-to-gate transcapacitance (cdg 0.28 pF n, 0.25 pF p at ff, -40 C; 0.25 / 0.21 pF
at ss, 105 C; cgd near zero), whose right-half-plane zero at 75-145 MHz took ~30 deg
of phase margin at 32/8 and 56/4 um. Sized to 1.5-2 cdg: the excess leaves a
left-half-plane zero that keeps the loop UGF at ss, 3.0 V, 105 C above 10.7 MHz.
Bottom plates on the inputs: side by side over each quad, each plate then
covers the same half of every track, so both drains see the same neighbours.} 3140 320 0 0 0.2 0.2 {}
N 3200 -230 3200 -260 {lab=DP2}
C {lab_pin.sym} 3200 -260 3 0 {name=l30 lab=DP2}
N 3200 -170 3200 -140 {lab=INN}
C {lab_pin.sym} 3200 -140 1 0 {name=l31 lab=INN}
N 3400 -230 3400 -260 {lab=DP1}
C {lab_pin.sym} 3400 -260 3 0 {name=l32 lab=DP1}
N 3400 -170 3400 -140 {lab=INP}
C {lab_pin.sym} 3400 -140 1 0 {name=l33 lab=INP}
N 3200 170 3200 140 {lab=DN2}
C {lab_pin.sym} 3200 140 3 0 {name=l34 lab=DN2}
N 3200 230 3200 260 {lab=INN}
C {lab_pin.sym} 3200 260 1 0 {name=l35 lab=INN}
N 3400 170 3400 140 {lab=DN1}
C {lab_pin.sym} 3400 140 3 0 {name=l36 lab=DN1}
N 3400 230 3400 260 {lab=INP}
C {lab_pin.sym} 3400 260 1 0 {name=l37 lab=INP}
