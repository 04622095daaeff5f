v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cgm_core: typed out by tools/spice2sch.py from cells/src/cgm_core.spice; edit that file} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=VB1}
C {ipin.sym} -400 0 0 0 {name=p6 lab=VB3}
C {ipin.sym} -400 40 0 0 {name=p7 lab=VCN}
C {ipin.sym} -400 80 0 0 {name=p8 lab=VCP}
C {opin.sym} -400 120 0 0 {name=p9 lab=DN1}
C {opin.sym} -400 160 0 0 {name=p10 lab=DN2}
C {opin.sym} -400 200 0 0 {name=p11 lab=DP1}
C {opin.sym} -400 240 0 0 {name=p12 lab=DP2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {the modified inverter: equal beta (W/L)p/(W/L)n = mun/mup = 3.47, long L so the square law holds beta 13.7 uA/V2: I0 = 7.5 uA at 3.3 V} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {beta 13.7 uA/V2} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=n3}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {degenerated mirror of I1 (M3-M6): M5/M6 at VB1 limit at 4 I0 and degenerate below it (eq. 17) Vov 0.2 V at 4 I0 keeps M1 saturated longer} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=n3}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VB1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {= MV1 in bias: saturates at 4 I0} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=r1}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=n4}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {= M3} 60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=M6 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=n4}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=VB1}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=VSS}
T {= M5} 460 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=M11 l=2u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=n2}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=n13}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=VDD}
T {degenerated mirror of I2 (M11-M14): M13/M14 at VB3 limit at 4 I0 (eq. 18) Vov 0.25 V at 4 I0} 860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M13 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=n13}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=VB3}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=VDD}
T {= MV3 in bias} 1260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M12 l=2u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=r2}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=n14}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VDD}
T {= M11} 60 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=M14 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l37 lab=n14}
C {lab_pin.sym} 380 520 0 0 {name=l38 lab=VB3}
C {lab_pin.sym} 420 490 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l40 lab=VDD}
T {= M13} 460 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=M7 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l41 lab=r1b}
C {lab_pin.sym} 780 520 0 0 {name=l42 lab=r1}
C {lab_pin.sym} 820 490 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l44 lab=VDD}
T {wide-swing cascode mirror M7-M10 reverses I1 into the p tail, 1:2 by repeated output devices Vsd,sat ~0.25 V at 4 I0} 860 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=M8 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l45 lab=r1}
C {lab_pin.sym} 1180 520 0 0 {name=l46 lab=VCP}
C {lab_pin.sym} 1220 490 0 1 {name=l47 lab=r1b}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=VDD}
T {cascode} 1260 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M9a l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=t1a}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=r1}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VDD}
T {output half 1 of k = 2} 60 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 780 0 0 {name=M10a l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l53 lab=TP}
C {lab_pin.sym} 380 780 0 0 {name=l54 lab=VCP}
C {lab_pin.sym} 420 750 0 1 {name=l55 lab=t1a}
C {lab_pin.sym} 420 780 0 1 {name=l56 lab=VDD}
T {cascode} 460 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=M9b l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l57 lab=t1b}
C {lab_pin.sym} 780 780 0 0 {name=l58 lab=r1}
C {lab_pin.sym} 820 750 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 780 0 1 {name=l60 lab=VDD}
T {output half 2} 860 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=M10b l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l61 lab=TP}
C {lab_pin.sym} 1180 780 0 0 {name=l62 lab=VCP}
C {lab_pin.sym} 1220 750 0 1 {name=l63 lab=t1b}
C {lab_pin.sym} 1220 780 0 1 {name=l64 lab=VDD}
T {cascode} 1260 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M15 l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=r2b}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=r2}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSS}
T {wide-swing cascode mirror M15-M18 reverses I2 into the n tail, 1:2 Vds,sat ~0.25 V at 4 I0} 60 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=M16 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l69 lab=r2}
C {lab_pin.sym} 380 1040 0 0 {name=l70 lab=VCN}
C {lab_pin.sym} 420 1070 0 1 {name=l71 lab=r2b}
C {lab_pin.sym} 420 1040 0 1 {name=l72 lab=VSS}
T {cascode} 460 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=M17a l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l73 lab=t2a}
C {lab_pin.sym} 780 1040 0 0 {name=l74 lab=r2}
C {lab_pin.sym} 820 1070 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 1040 0 1 {name=l76 lab=VSS}
T {output half 1 of k = 2} 860 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=M18a l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l77 lab=TN}
C {lab_pin.sym} 1180 1040 0 0 {name=l78 lab=VCN}
C {lab_pin.sym} 1220 1070 0 1 {name=l79 lab=t2a}
C {lab_pin.sym} 1220 1040 0 1 {name=l80 lab=VSS}
T {cascode} 1260 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M17b l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=t2b}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=r2}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=VSS}
T {output half 2} 60 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=M18b l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l85 lab=TN}
C {lab_pin.sym} 380 1300 0 0 {name=l86 lab=VCN}
C {lab_pin.sym} 420 1330 0 1 {name=l87 lab=t2b}
C {lab_pin.sym} 420 1300 0 1 {name=l88 lab=VSS}
T {cascode} 460 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=M19 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l89 lab=DN1}
C {lab_pin.sym} 780 1300 0 0 {name=l90 lab=INN}
C {lab_pin.sym} 820 1330 0 1 {name=l91 lab=TN}
C {lab_pin.sym} 820 1300 0 1 {name=l92 lab=VSS}
T {input pairs with equal beta: n W/L 4, p W/L 14 (x 3.47); Vov 0.2 V at I0 per device. Area is set by the n-to-p offset difference, which the mid-supply trim leaves and the handover turns into harmonics: kit mismatch 7 mV um (n) and 4.5 mV um (p) for dVt of one device. n pair, inverting side: 64 um2, sigma dVt 1.24 mV a pair (8u/2u gave 2.5 mV and THD -64.8 dBc on a sample); 24u/6u cost 6 deg PM in tail capacitance} 860 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=M20 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l93 lab=DN2}
C {lab_pin.sym} 1180 1300 0 0 {name=l94 lab=INP}
C {lab_pin.sym} 1220 1330 0 1 {name=l95 lab=TN}
C {lab_pin.sym} 1220 1300 0 1 {name=l96 lab=VSS}
T {n pair, non-inverting side} 1260 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M21 l=2u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l97 lab=DP1}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=INN}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=TP}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=TP}
T {p pair in its own well (no body effect); 56 um2, sigma dVt 0.85 mV a pair} 60 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1560 0 0 {name=M22 l=2u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l101 lab=DP2}
C {lab_pin.sym} 380 1560 0 0 {name=l102 lab=INP}
C {lab_pin.sym} 420 1530 0 1 {name=l103 lab=TP}
C {lab_pin.sym} 420 1560 0 1 {name=l104 lab=TP}
T {p pair} 460 1600 0 0 0.15 0.15 {}
