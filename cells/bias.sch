v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: typed out by tools/spice2sch.py from cells/src/bias.spice; edit that file} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -80 0 0 {name=p4 lab=VB1}
C {opin.sym} -400 -40 0 0 {name=p5 lab=VB3}
C {opin.sym} -400 0 0 0 {name=p6 lab=VCN}
C {opin.sym} -400 40 0 0 {name=p7 lab=VCP}
C {opin.sym} -400 80 0 0 {name=p8 lab=VCNF}
C {opin.sym} -400 120 0 0 {name=p9 lab=VCPF}
C {opin.sym} -400 160 0 0 {name=p10 lab=VPS}
C {opin.sym} -400 200 0 0 {name=p11 lab=VABN}
C {opin.sym} -400 240 0 0 {name=p12 lab=VABP}
C {opin.sym} -400 280 0 0 {name=p13 lab=VX}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF (10 uA into the pin) enters a diode-connected nMOS; L = 4 um for copy accuracy} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MR1 l=10u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=VX}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VX}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {replica stack of M1 over M2 across VDD: I0 = beta/8 (VDD - Vtn - |Vtp|)^2 = 7.5 uA at 3.3 V (Banjevic and Tadic, section 2, equation 9); VX = (VDD + Vtn - |Vtp|)/2 = M1: (W/L)p = 3.47 (W/L)n, beta 13.7 uA/V2} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MR2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VX}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VX}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {= M2: beta 13.7 uA/V2, long L for square law} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MQ1 l=10u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=VB1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VX}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {VB1: diode replica of M5 at the density of 4 I0, so M5 limits at Imax = 4 I0 = VDD/(2R) (equation 17); a quarter-width replica at I0 saves 3 I0 against a full one at 4 I0 copy of MR1: I0} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MV1 l=2u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VB1}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=VB1}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {M5 at a quarter of its width: the current density of M5 at 4 I0} 60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MQ3 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=VB3}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=VX}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=VSS}
T {VB3: diode replica of M13 at the density of 4 I0 (equation 18) copy of MR2: I0} 460 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=MV3 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=VB3}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=VB3}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=VDD}
T {M13 at a quarter of its width} 860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MI1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=VCP}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=IREF}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=VSS}
T {wide-swing cascode biases of the reversal mirrors (M8/M10, M16/M18) from IREF/2.  Over 0 to 4 I0 the window that keeps both devices saturated closes at ff, 105 C; VCP and VCN keep the bottom devices saturated at 4 I0 at every corner and leave the cascodes in triode at I0 where it closes (headroom bench: ss -18 mV, M18 at mid-supply) IREF/2} 1260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MCP l=4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=VCP}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VDD}
T {Vsg ~1.3 V at 5 uA: M7/M9 keep their Vdsat at 4 I0, ff} 60 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MI2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l37 lab=vpb}
C {lab_pin.sym} 380 520 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 420 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l40 lab=VSS}
T {IREF copy} 460 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MPB l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l41 lab=vpb}
C {lab_pin.sym} 780 520 0 0 {name=l42 lab=vpb}
C {lab_pin.sym} 820 490 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l44 lab=VDD}
T {pMOS mirror of IREF} 860 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MPC l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l45 lab=VCN}
C {lab_pin.sym} 1180 520 0 0 {name=l46 lab=vpb}
C {lab_pin.sym} 1220 490 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=VDD}
T {sources 5 uA into the VCN diode} 1260 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MCN l=4u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=VCN}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=VCN}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
T {Vgs ~1.25 V at 5 uA: M15/M17 keep their Vdsat at 4 I0, ff} 60 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MI3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l53 lab=VCPF}
C {lab_pin.sym} 380 780 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} 420 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l56 lab=VSS}
T {fc_sum cascode biases: the folding nodes sit ~0.3 V from the rails, so the cascodes keep Vds >= 0.2 V down to GP = VDD - Vsg(MOP) and GN = Vgs(MON) (0.6-0.7 V at ff, 105 C) IREF/2} 460 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=MCPF l=4u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l57 lab=VCPF}
C {lab_pin.sym} 780 780 0 0 {name=l58 lab=VCPF}
C {lab_pin.sym} 820 750 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 780 0 1 {name=l60 lab=VDD}
T {W/L 1.05: Vsg ~1.25 V at 5 uA} 860 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MPD l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l61 lab=VCNF}
C {lab_pin.sym} 1180 780 0 0 {name=l62 lab=vpb}
C {lab_pin.sym} 1220 750 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 780 0 1 {name=l64 lab=VDD}
T {sources 5 uA into the VCNF diode} 1260 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MCNF l=4u w=1.05u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=VCNF}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=VCNF}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSS}
T {W/L 0.26: Vgs ~1.25 V at 5 uA, 0.11 V above the first cut's for the bottom mirror's degeneration} 60 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=MS l=2u w=10.67u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l69 lab=VPS}
C {lab_pin.sym} 380 1040 0 0 {name=l70 lab=VPS}
C {lab_pin.sym} 420 1010 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 420 1040 0 1 {name=l72 lab=VDD}
T {fc_sum top sources at 9 I0: the largest n half-tail (4 I0) and a branch floor of 5 I0 (>= 20 uA at 3.0 V, 105 C), all from I0 so that the class-AB branch current tracks its references 1/9 of MT1/MT2: each top source 9 I0} 460 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MS1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l73 lab=VPS}
C {lab_pin.sym} 780 1040 0 0 {name=l74 lab=VX}
C {lab_pin.sym} 820 1070 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 1040 0 1 {name=l76 lab=VSS}
T {copy of MR2: I0} 860 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MA1 l=10u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l77 lab=VABN}
C {lab_pin.sym} 1180 1040 0 0 {name=l78 lab=VX}
C {lab_pin.sym} 1220 1010 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1220 1040 0 1 {name=l80 lab=VDD}
T {class-AB references at I0: VABN = Vgs(MON / 30) + Vgs(MAN / 4), VABP likewise.  MAN and MAP carry ~4 I0 each at balance, so the references match their density and the output quiescent current is ~27 I0 (200 uA at tt), following I0 so that gm_out tracks gm1 copy of MR1: I0} 1260 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MA3 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=VABN}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=VABN}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=an}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=VSS}
T {MAN / 4} 60 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MA4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l85 lab=an}
C {lab_pin.sym} 380 1300 0 0 {name=l86 lab=an}
C {lab_pin.sym} 420 1330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 420 1300 0 1 {name=l88 lab=VSS}
T {MON / 30} 460 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MA5 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l89 lab=VABP}
C {lab_pin.sym} 780 1300 0 0 {name=l90 lab=VX}
C {lab_pin.sym} 820 1330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 1300 0 1 {name=l92 lab=VSS}
T {copy of MR2: I0} 860 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=MA7 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l93 lab=VABP}
C {lab_pin.sym} 1180 1300 0 0 {name=l94 lab=VABP}
C {lab_pin.sym} 1220 1270 0 1 {name=l95 lab=ap}
C {lab_pin.sym} 1220 1300 0 1 {name=l96 lab=VDD}
T {MAP / 4} 1260 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MA8 l=0.5u w=6.67u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l97 lab=ap}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=ap}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VDD}
T {MOP / 30} 60 1600 0 0 0.15 0.15 {}
