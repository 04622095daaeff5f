v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: typed out by tools/spice2sch.py from cells/src/trim_dac.spice; edit that file} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=VX}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=DN1}
C {iopin.sym} -400 0 0 0 {name=p6 lab=DN2}
C {ipin.sym} -400 40 0 0 {name=p7 lab=B0}
C {ipin.sym} -400 80 0 0 {name=p8 lab=B1}
C {ipin.sym} -400 120 0 0 {name=p9 lab=B2}
C {ipin.sym} -400 160 0 0 {name=p10 lab=B3}
C {ipin.sym} -400 200 0 0 {name=p11 lab=B4}
C {ipin.sym} -400 240 0 0 {name=p12 lab=B5}
C {ipin.sym} -400 280 0 0 {name=p13 lab=BB0}
C {ipin.sym} -400 320 0 0 {name=p14 lab=BB1}
C {ipin.sym} -400 360 0 0 {name=p15 lab=BB2}
C {ipin.sym} -400 400 0 0 {name=p16 lab=BB3}
C {ipin.sym} -400 440 0 0 {name=p17 lab=BB4}
C {ipin.sym} -400 480 0 0 {name=p18 lab=BB5}
C {ipin.sym} -400 520 0 0 {name=p19 lab=TM}
C {ipin.sym} -400 560 0 0 {name=p20 lab=TMB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MG l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=GA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GA}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {drops ~0.7 V: the replica's tail keeps > 1 V} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RU w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=GA}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=GB}
T {V_u = IREF x R ~47 mV (issue: a 5.6 mV drive is as small as the replica's offset)} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MI l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=GB}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VSS}
T {IREF copy through XRU} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MT0 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=TR}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=VX}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=t1}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=VSS}
T {replica tail I0/4: four copies of MR2 in series (gate VX) series copy of MR2} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MT1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=t1}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=VX}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=t2}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=VSS}
T {series copy of MR2} 60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MT2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=t2}
C {lab_pin.sym} 380 260 0 0 {name=l20 lab=VX}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=t3}
C {lab_pin.sym} 420 260 0 1 {name=l22 lab=VSS}
T {series copy of MR2} 460 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MT3 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=t3}
C {lab_pin.sym} 780 260 0 0 {name=l24 lab=VX}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 260 0 1 {name=l26 lab=VSS}
T {series copy of MR2} 860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MRA l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=PA}
C {lab_pin.sym} 1180 260 0 0 {name=l28 lab=GA}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=TR}
C {lab_pin.sym} 1220 260 0 1 {name=l30 lab=VSS}
T {replica pair W/L 0.5 = 1/8 of M19, large area: sigma ~1.3 mV of 47 mV} 1260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MRB l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l31 lab=PB}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=GB}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=TR}
C {lab_pin.sym} 20 520 0 1 {name=l34 lab=VSS}
T {= XMRA} 60 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MPA l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l35 lab=PA}
C {lab_pin.sym} 380 520 0 0 {name=l36 lab=PA}
C {lab_pin.sym} 420 490 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l38 lab=VDD}
T {subtract: X receives I(A) - I(B) = gm_rep x V_u long L: 1 uA mirrors matched to ~1 %} 460 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MPB l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l39 lab=PB}
C {lab_pin.sym} 780 520 0 0 {name=l40 lab=PB}
C {lab_pin.sym} 820 490 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l42 lab=VDD}
T {= XMPA} 860 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MPA2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l43 lab=X}
C {lab_pin.sym} 1180 520 0 0 {name=l44 lab=PA}
C {lab_pin.sym} 1220 490 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 520 0 1 {name=l46 lab=VDD}
T {I(A) into X} 1260 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPB2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l47 lab=NB}
C {lab_pin.sym} -20 780 0 0 {name=l48 lab=PB}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l50 lab=VDD}
T {I(B) into NB} 60 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MNB l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l51 lab=NB}
C {lab_pin.sym} 380 780 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 420 810 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l54 lab=VSS}
T {turns I(B) into a sink} 460 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=MNB2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l55 lab=X}
C {lab_pin.sym} 780 780 0 0 {name=l56 lab=NB}
C {lab_pin.sym} 820 810 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 780 0 1 {name=l58 lab=VSS}
T {I(B) out of X} 860 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MU0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l59 lab=X}
C {lab_pin.sym} 1180 780 0 0 {name=l60 lab=X}
C {lab_pin.sym} 1220 810 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 780 0 1 {name=l62 lab=VSS}
T {unit devices: W 4 um, L 10 um (40 um2: ~4 % per unit in weak inversion, DNL ~0.15 LSB at the MSB) reference bank: 16 units carry I(A) - I(B), so one unit carries 1/16 of it reference unit} 1260 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MU1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l63 lab=X}
C {lab_pin.sym} -20 1040 0 0 {name=l64 lab=X}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l66 lab=VSS}
T {reference unit} 60 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=MU2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l67 lab=X}
C {lab_pin.sym} 380 1040 0 0 {name=l68 lab=X}
C {lab_pin.sym} 420 1070 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 420 1040 0 1 {name=l70 lab=VSS}
T {reference unit} 460 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MU3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l71 lab=X}
C {lab_pin.sym} 780 1040 0 0 {name=l72 lab=X}
C {lab_pin.sym} 820 1070 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 820 1040 0 1 {name=l74 lab=VSS}
T {reference unit} 860 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MU4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l75 lab=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l76 lab=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1220 1040 0 1 {name=l78 lab=VSS}
T {reference unit} 1260 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MU5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l79 lab=X}
C {lab_pin.sym} -20 1300 0 0 {name=l80 lab=X}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l82 lab=VSS}
T {reference unit} 60 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MU6 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l83 lab=X}
C {lab_pin.sym} 380 1300 0 0 {name=l84 lab=X}
C {lab_pin.sym} 420 1330 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 420 1300 0 1 {name=l86 lab=VSS}
T {reference unit} 460 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MU7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l87 lab=X}
C {lab_pin.sym} 780 1300 0 0 {name=l88 lab=X}
C {lab_pin.sym} 820 1330 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 820 1300 0 1 {name=l90 lab=VSS}
T {reference unit} 860 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MU8 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l91 lab=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l92 lab=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l94 lab=VSS}
T {reference unit} 1260 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MU9 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l95 lab=X}
C {lab_pin.sym} -20 1560 0 0 {name=l96 lab=X}
C {lab_pin.sym} 20 1590 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l98 lab=VSS}
T {reference unit} 60 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=MU10 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l99 lab=X}
C {lab_pin.sym} 380 1560 0 0 {name=l100 lab=X}
C {lab_pin.sym} 420 1590 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 420 1560 0 1 {name=l102 lab=VSS}
T {reference unit} 460 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1560 0 0 {name=MU11 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l103 lab=X}
C {lab_pin.sym} 780 1560 0 0 {name=l104 lab=X}
C {lab_pin.sym} 820 1590 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 820 1560 0 1 {name=l106 lab=VSS}
T {reference unit} 860 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=MU12 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l107 lab=X}
C {lab_pin.sym} 1180 1560 0 0 {name=l108 lab=X}
C {lab_pin.sym} 1220 1590 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1220 1560 0 1 {name=l110 lab=VSS}
T {reference unit} 1260 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MU13 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l111 lab=X}
C {lab_pin.sym} -20 1820 0 0 {name=l112 lab=X}
C {lab_pin.sym} 20 1850 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=l114 lab=VSS}
T {reference unit} 60 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1820 0 0 {name=MU14 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l115 lab=X}
C {lab_pin.sym} 380 1820 0 0 {name=l116 lab=X}
C {lab_pin.sym} 420 1850 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 420 1820 0 1 {name=l118 lab=VSS}
T {reference unit} 460 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1820 0 0 {name=MU15 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l119 lab=X}
C {lab_pin.sym} 780 1820 0 0 {name=l120 lab=X}
C {lab_pin.sym} 820 1850 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 820 1820 0 1 {name=l122 lab=VSS}
T {reference unit} 860 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1820 0 0 {name=MB0_0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l123 lab=s0}
C {lab_pin.sym} 1180 1820 0 0 {name=l124 lab=X}
C {lab_pin.sym} 1220 1850 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1220 1820 0 1 {name=l126 lab=VSS}
T {bit 0: 1 unit(s) and a steering pair (gates at VDD level from ls_up) unit} 1260 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MS0a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l127 lab=DN1}
C {lab_pin.sym} -20 2080 0 0 {name=l128 lab=B0}
C {lab_pin.sym} 20 2110 0 1 {name=l129 lab=s0}
C {lab_pin.sym} 20 2080 0 1 {name=l130 lab=VSS}
T {steer to DN1 (bit 1)} 60 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2080 0 0 {name=MS0b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l131 lab=DN2}
C {lab_pin.sym} 380 2080 0 0 {name=l132 lab=BB0}
C {lab_pin.sym} 420 2110 0 1 {name=l133 lab=s0}
C {lab_pin.sym} 420 2080 0 1 {name=l134 lab=VSS}
T {steer to DN2 (bit 0)} 460 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2080 0 0 {name=MB1_0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l135 lab=s1}
C {lab_pin.sym} 780 2080 0 0 {name=l136 lab=X}
C {lab_pin.sym} 820 2110 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 820 2080 0 1 {name=l138 lab=VSS}
T {bit 1: 2 unit(s) and a steering pair (gates at VDD level from ls_up) unit} 860 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2080 0 0 {name=MB1_1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l139 lab=s1}
C {lab_pin.sym} 1180 2080 0 0 {name=l140 lab=X}
C {lab_pin.sym} 1220 2110 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1220 2080 0 1 {name=l142 lab=VSS}
T {unit} 1260 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=MS1a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l143 lab=DN1}
C {lab_pin.sym} -20 2340 0 0 {name=l144 lab=B1}
C {lab_pin.sym} 20 2370 0 1 {name=l145 lab=s1}
C {lab_pin.sym} 20 2340 0 1 {name=l146 lab=VSS}
T {steer to DN1 (bit 1)} 60 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2340 0 0 {name=MS1b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l147 lab=DN2}
C {lab_pin.sym} 380 2340 0 0 {name=l148 lab=BB1}
C {lab_pin.sym} 420 2370 0 1 {name=l149 lab=s1}
C {lab_pin.sym} 420 2340 0 1 {name=l150 lab=VSS}
T {steer to DN2 (bit 0)} 460 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2340 0 0 {name=MB2_0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l151 lab=s2}
C {lab_pin.sym} 780 2340 0 0 {name=l152 lab=X}
C {lab_pin.sym} 820 2370 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 820 2340 0 1 {name=l154 lab=VSS}
T {bit 2: 4 unit(s) and a steering pair (gates at VDD level from ls_up) unit} 860 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2340 0 0 {name=MB2_1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l155 lab=s2}
C {lab_pin.sym} 1180 2340 0 0 {name=l156 lab=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1220 2340 0 1 {name=l158 lab=VSS}
T {unit} 1260 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MB2_2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l159 lab=s2}
C {lab_pin.sym} -20 2600 0 0 {name=l160 lab=X}
C {lab_pin.sym} 20 2630 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l162 lab=VSS}
T {unit} 60 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2600 0 0 {name=MB2_3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l163 lab=s2}
C {lab_pin.sym} 380 2600 0 0 {name=l164 lab=X}
C {lab_pin.sym} 420 2630 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 420 2600 0 1 {name=l166 lab=VSS}
T {unit} 460 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MS2a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l167 lab=DN1}
C {lab_pin.sym} 780 2600 0 0 {name=l168 lab=B2}
C {lab_pin.sym} 820 2630 0 1 {name=l169 lab=s2}
C {lab_pin.sym} 820 2600 0 1 {name=l170 lab=VSS}
T {steer to DN1 (bit 1)} 860 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=MS2b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l171 lab=DN2}
C {lab_pin.sym} 1180 2600 0 0 {name=l172 lab=BB2}
C {lab_pin.sym} 1220 2630 0 1 {name=l173 lab=s2}
C {lab_pin.sym} 1220 2600 0 1 {name=l174 lab=VSS}
T {steer to DN2 (bit 0)} 1260 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MB3_0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l175 lab=s3}
C {lab_pin.sym} -20 2860 0 0 {name=l176 lab=X}
C {lab_pin.sym} 20 2890 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l178 lab=VSS}
T {bit 3: 8 unit(s) and a steering pair (gates at VDD level from ls_up) unit} 60 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2860 0 0 {name=MB3_1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l179 lab=s3}
C {lab_pin.sym} 380 2860 0 0 {name=l180 lab=X}
C {lab_pin.sym} 420 2890 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 420 2860 0 1 {name=l182 lab=VSS}
T {unit} 460 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2860 0 0 {name=MB3_2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2830 0 1 {name=l183 lab=s3}
C {lab_pin.sym} 780 2860 0 0 {name=l184 lab=X}
C {lab_pin.sym} 820 2890 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 820 2860 0 1 {name=l186 lab=VSS}
T {unit} 860 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2860 0 0 {name=MB3_3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l187 lab=s3}
C {lab_pin.sym} 1180 2860 0 0 {name=l188 lab=X}
C {lab_pin.sym} 1220 2890 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1220 2860 0 1 {name=l190 lab=VSS}
T {unit} 1260 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=MB3_4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l191 lab=s3}
C {lab_pin.sym} -20 3120 0 0 {name=l192 lab=X}
C {lab_pin.sym} 20 3150 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 20 3120 0 1 {name=l194 lab=VSS}
T {unit} 60 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3120 0 0 {name=MB3_5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3090 0 1 {name=l195 lab=s3}
C {lab_pin.sym} 380 3120 0 0 {name=l196 lab=X}
C {lab_pin.sym} 420 3150 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 420 3120 0 1 {name=l198 lab=VSS}
T {unit} 460 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3120 0 0 {name=MB3_6 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 1 {name=l199 lab=s3}
C {lab_pin.sym} 780 3120 0 0 {name=l200 lab=X}
C {lab_pin.sym} 820 3150 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 820 3120 0 1 {name=l202 lab=VSS}
T {unit} 860 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3120 0 0 {name=MB3_7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 1 {name=l203 lab=s3}
C {lab_pin.sym} 1180 3120 0 0 {name=l204 lab=X}
C {lab_pin.sym} 1220 3150 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1220 3120 0 1 {name=l206 lab=VSS}
T {unit} 1260 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3380 0 0 {name=MS3a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l207 lab=DN1}
C {lab_pin.sym} -20 3380 0 0 {name=l208 lab=B3}
C {lab_pin.sym} 20 3410 0 1 {name=l209 lab=s3}
C {lab_pin.sym} 20 3380 0 1 {name=l210 lab=VSS}
T {steer to DN1 (bit 1)} 60 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3380 0 0 {name=MS3b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3350 0 1 {name=l211 lab=DN2}
C {lab_pin.sym} 380 3380 0 0 {name=l212 lab=BB3}
C {lab_pin.sym} 420 3410 0 1 {name=l213 lab=s3}
C {lab_pin.sym} 420 3380 0 1 {name=l214 lab=VSS}
T {steer to DN2 (bit 0)} 460 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3380 0 0 {name=MB4_0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3350 0 1 {name=l215 lab=s4}
C {lab_pin.sym} 780 3380 0 0 {name=l216 lab=X}
C {lab_pin.sym} 820 3410 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 820 3380 0 1 {name=l218 lab=VSS}
T {bit 4: 16 unit(s) and a steering pair (gates at VDD level from ls_up) unit} 860 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3380 0 0 {name=MB4_1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3350 0 1 {name=l219 lab=s4}
C {lab_pin.sym} 1180 3380 0 0 {name=l220 lab=X}
C {lab_pin.sym} 1220 3410 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1220 3380 0 1 {name=l222 lab=VSS}
T {unit} 1260 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=MB4_2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l223 lab=s4}
C {lab_pin.sym} -20 3640 0 0 {name=l224 lab=X}
C {lab_pin.sym} 20 3670 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 20 3640 0 1 {name=l226 lab=VSS}
T {unit} 60 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3640 0 0 {name=MB4_3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3610 0 1 {name=l227 lab=s4}
C {lab_pin.sym} 380 3640 0 0 {name=l228 lab=X}
C {lab_pin.sym} 420 3670 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 420 3640 0 1 {name=l230 lab=VSS}
T {unit} 460 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3640 0 0 {name=MB4_4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3610 0 1 {name=l231 lab=s4}
C {lab_pin.sym} 780 3640 0 0 {name=l232 lab=X}
C {lab_pin.sym} 820 3670 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 820 3640 0 1 {name=l234 lab=VSS}
T {unit} 860 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3640 0 0 {name=MB4_5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3610 0 1 {name=l235 lab=s4}
C {lab_pin.sym} 1180 3640 0 0 {name=l236 lab=X}
C {lab_pin.sym} 1220 3670 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1220 3640 0 1 {name=l238 lab=VSS}
T {unit} 1260 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3900 0 0 {name=MB4_6 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l239 lab=s4}
C {lab_pin.sym} -20 3900 0 0 {name=l240 lab=X}
C {lab_pin.sym} 20 3930 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 20 3900 0 1 {name=l242 lab=VSS}
T {unit} 60 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3900 0 0 {name=MB4_7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l243 lab=s4}
C {lab_pin.sym} 380 3900 0 0 {name=l244 lab=X}
C {lab_pin.sym} 420 3930 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 420 3900 0 1 {name=l246 lab=VSS}
T {unit} 460 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3900 0 0 {name=MB4_8 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3870 0 1 {name=l247 lab=s4}
C {lab_pin.sym} 780 3900 0 0 {name=l248 lab=X}
C {lab_pin.sym} 820 3930 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 820 3900 0 1 {name=l250 lab=VSS}
T {unit} 860 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3900 0 0 {name=MB4_9 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3870 0 1 {name=l251 lab=s4}
C {lab_pin.sym} 1180 3900 0 0 {name=l252 lab=X}
C {lab_pin.sym} 1220 3930 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 1220 3900 0 1 {name=l254 lab=VSS}
T {unit} 1260 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4160 0 0 {name=MB4_10 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l255 lab=s4}
C {lab_pin.sym} -20 4160 0 0 {name=l256 lab=X}
C {lab_pin.sym} 20 4190 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 20 4160 0 1 {name=l258 lab=VSS}
T {unit} 60 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4160 0 0 {name=MB4_11 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4130 0 1 {name=l259 lab=s4}
C {lab_pin.sym} 380 4160 0 0 {name=l260 lab=X}
C {lab_pin.sym} 420 4190 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 420 4160 0 1 {name=l262 lab=VSS}
T {unit} 460 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4160 0 0 {name=MB4_12 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4130 0 1 {name=l263 lab=s4}
C {lab_pin.sym} 780 4160 0 0 {name=l264 lab=X}
C {lab_pin.sym} 820 4190 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 820 4160 0 1 {name=l266 lab=VSS}
T {unit} 860 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4160 0 0 {name=MB4_13 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4130 0 1 {name=l267 lab=s4}
C {lab_pin.sym} 1180 4160 0 0 {name=l268 lab=X}
C {lab_pin.sym} 1220 4190 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 1220 4160 0 1 {name=l270 lab=VSS}
T {unit} 1260 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4420 0 0 {name=MB4_14 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l271 lab=s4}
C {lab_pin.sym} -20 4420 0 0 {name=l272 lab=X}
C {lab_pin.sym} 20 4450 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 20 4420 0 1 {name=l274 lab=VSS}
T {unit} 60 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4420 0 0 {name=MB4_15 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4390 0 1 {name=l275 lab=s4}
C {lab_pin.sym} 380 4420 0 0 {name=l276 lab=X}
C {lab_pin.sym} 420 4450 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 420 4420 0 1 {name=l278 lab=VSS}
T {unit} 460 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4420 0 0 {name=MS4a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4390 0 1 {name=l279 lab=DN1}
C {lab_pin.sym} 780 4420 0 0 {name=l280 lab=B4}
C {lab_pin.sym} 820 4450 0 1 {name=l281 lab=s4}
C {lab_pin.sym} 820 4420 0 1 {name=l282 lab=VSS}
T {steer to DN1 (bit 1)} 860 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4420 0 0 {name=MS4b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4390 0 1 {name=l283 lab=DN2}
C {lab_pin.sym} 1180 4420 0 0 {name=l284 lab=BB4}
C {lab_pin.sym} 1220 4450 0 1 {name=l285 lab=s4}
C {lab_pin.sym} 1220 4420 0 1 {name=l286 lab=VSS}
T {steer to DN2 (bit 0)} 1260 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4680 0 0 {name=MB5_0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 1 {name=l287 lab=s5}
C {lab_pin.sym} -20 4680 0 0 {name=l288 lab=X}
C {lab_pin.sym} 20 4710 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 20 4680 0 1 {name=l290 lab=VSS}
T {bit 5: 32 unit(s) and a steering pair (gates at VDD level from ls_up) unit} 60 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4680 0 0 {name=MB5_1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4650 0 1 {name=l291 lab=s5}
C {lab_pin.sym} 380 4680 0 0 {name=l292 lab=X}
C {lab_pin.sym} 420 4710 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 420 4680 0 1 {name=l294 lab=VSS}
T {unit} 460 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4680 0 0 {name=MB5_2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4650 0 1 {name=l295 lab=s5}
C {lab_pin.sym} 780 4680 0 0 {name=l296 lab=X}
C {lab_pin.sym} 820 4710 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 820 4680 0 1 {name=l298 lab=VSS}
T {unit} 860 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4680 0 0 {name=MB5_3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4650 0 1 {name=l299 lab=s5}
C {lab_pin.sym} 1180 4680 0 0 {name=l300 lab=X}
C {lab_pin.sym} 1220 4710 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 1220 4680 0 1 {name=l302 lab=VSS}
T {unit} 1260 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4940 0 0 {name=MB5_4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l303 lab=s5}
C {lab_pin.sym} -20 4940 0 0 {name=l304 lab=X}
C {lab_pin.sym} 20 4970 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 20 4940 0 1 {name=l306 lab=VSS}
T {unit} 60 4980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4940 0 0 {name=MB5_5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4910 0 1 {name=l307 lab=s5}
C {lab_pin.sym} 380 4940 0 0 {name=l308 lab=X}
C {lab_pin.sym} 420 4970 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 420 4940 0 1 {name=l310 lab=VSS}
T {unit} 460 4980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4940 0 0 {name=MB5_6 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4910 0 1 {name=l311 lab=s5}
C {lab_pin.sym} 780 4940 0 0 {name=l312 lab=X}
C {lab_pin.sym} 820 4970 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 820 4940 0 1 {name=l314 lab=VSS}
T {unit} 860 4980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4940 0 0 {name=MB5_7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4910 0 1 {name=l315 lab=s5}
C {lab_pin.sym} 1180 4940 0 0 {name=l316 lab=X}
C {lab_pin.sym} 1220 4970 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 1220 4940 0 1 {name=l318 lab=VSS}
T {unit} 1260 4980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5200 0 0 {name=MB5_8 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l319 lab=s5}
C {lab_pin.sym} -20 5200 0 0 {name=l320 lab=X}
C {lab_pin.sym} 20 5230 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 20 5200 0 1 {name=l322 lab=VSS}
T {unit} 60 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 5200 0 0 {name=MB5_9 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5170 0 1 {name=l323 lab=s5}
C {lab_pin.sym} 380 5200 0 0 {name=l324 lab=X}
C {lab_pin.sym} 420 5230 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 420 5200 0 1 {name=l326 lab=VSS}
T {unit} 460 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5200 0 0 {name=MB5_10 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5170 0 1 {name=l327 lab=s5}
C {lab_pin.sym} 780 5200 0 0 {name=l328 lab=X}
C {lab_pin.sym} 820 5230 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 820 5200 0 1 {name=l330 lab=VSS}
T {unit} 860 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5200 0 0 {name=MB5_11 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5170 0 1 {name=l331 lab=s5}
C {lab_pin.sym} 1180 5200 0 0 {name=l332 lab=X}
C {lab_pin.sym} 1220 5230 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 1220 5200 0 1 {name=l334 lab=VSS}
T {unit} 1260 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5460 0 0 {name=MB5_12 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l335 lab=s5}
C {lab_pin.sym} -20 5460 0 0 {name=l336 lab=X}
C {lab_pin.sym} 20 5490 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 20 5460 0 1 {name=l338 lab=VSS}
T {unit} 60 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 5460 0 0 {name=MB5_13 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5430 0 1 {name=l339 lab=s5}
C {lab_pin.sym} 380 5460 0 0 {name=l340 lab=X}
C {lab_pin.sym} 420 5490 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 420 5460 0 1 {name=l342 lab=VSS}
T {unit} 460 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5460 0 0 {name=MB5_14 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5430 0 1 {name=l343 lab=s5}
C {lab_pin.sym} 780 5460 0 0 {name=l344 lab=X}
C {lab_pin.sym} 820 5490 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 820 5460 0 1 {name=l346 lab=VSS}
T {unit} 860 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5460 0 0 {name=MB5_15 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5430 0 1 {name=l347 lab=s5}
C {lab_pin.sym} 1180 5460 0 0 {name=l348 lab=X}
C {lab_pin.sym} 1220 5490 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 1220 5460 0 1 {name=l350 lab=VSS}
T {unit} 1260 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5720 0 0 {name=MB5_16 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 1 {name=l351 lab=s5}
C {lab_pin.sym} -20 5720 0 0 {name=l352 lab=X}
C {lab_pin.sym} 20 5750 0 1 {name=l353 lab=VSS}
C {lab_pin.sym} 20 5720 0 1 {name=l354 lab=VSS}
T {unit} 60 5760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 5720 0 0 {name=MB5_17 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5690 0 1 {name=l355 lab=s5}
C {lab_pin.sym} 380 5720 0 0 {name=l356 lab=X}
C {lab_pin.sym} 420 5750 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 420 5720 0 1 {name=l358 lab=VSS}
T {unit} 460 5760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5720 0 0 {name=MB5_18 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5690 0 1 {name=l359 lab=s5}
C {lab_pin.sym} 780 5720 0 0 {name=l360 lab=X}
C {lab_pin.sym} 820 5750 0 1 {name=l361 lab=VSS}
C {lab_pin.sym} 820 5720 0 1 {name=l362 lab=VSS}
T {unit} 860 5760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5720 0 0 {name=MB5_19 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5690 0 1 {name=l363 lab=s5}
C {lab_pin.sym} 1180 5720 0 0 {name=l364 lab=X}
C {lab_pin.sym} 1220 5750 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 1220 5720 0 1 {name=l366 lab=VSS}
T {unit} 1260 5760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5980 0 0 {name=MB5_20 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5950 0 1 {name=l367 lab=s5}
C {lab_pin.sym} -20 5980 0 0 {name=l368 lab=X}
C {lab_pin.sym} 20 6010 0 1 {name=l369 lab=VSS}
C {lab_pin.sym} 20 5980 0 1 {name=l370 lab=VSS}
T {unit} 60 6020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 5980 0 0 {name=MB5_21 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5950 0 1 {name=l371 lab=s5}
C {lab_pin.sym} 380 5980 0 0 {name=l372 lab=X}
C {lab_pin.sym} 420 6010 0 1 {name=l373 lab=VSS}
C {lab_pin.sym} 420 5980 0 1 {name=l374 lab=VSS}
T {unit} 460 6020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5980 0 0 {name=MB5_22 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5950 0 1 {name=l375 lab=s5}
C {lab_pin.sym} 780 5980 0 0 {name=l376 lab=X}
C {lab_pin.sym} 820 6010 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 820 5980 0 1 {name=l378 lab=VSS}
T {unit} 860 6020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5980 0 0 {name=MB5_23 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5950 0 1 {name=l379 lab=s5}
C {lab_pin.sym} 1180 5980 0 0 {name=l380 lab=X}
C {lab_pin.sym} 1220 6010 0 1 {name=l381 lab=VSS}
C {lab_pin.sym} 1220 5980 0 1 {name=l382 lab=VSS}
T {unit} 1260 6020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6240 0 0 {name=MB5_24 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6210 0 1 {name=l383 lab=s5}
C {lab_pin.sym} -20 6240 0 0 {name=l384 lab=X}
C {lab_pin.sym} 20 6270 0 1 {name=l385 lab=VSS}
C {lab_pin.sym} 20 6240 0 1 {name=l386 lab=VSS}
T {unit} 60 6280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 6240 0 0 {name=MB5_25 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6210 0 1 {name=l387 lab=s5}
C {lab_pin.sym} 380 6240 0 0 {name=l388 lab=X}
C {lab_pin.sym} 420 6270 0 1 {name=l389 lab=VSS}
C {lab_pin.sym} 420 6240 0 1 {name=l390 lab=VSS}
T {unit} 460 6280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 6240 0 0 {name=MB5_26 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 6210 0 1 {name=l391 lab=s5}
C {lab_pin.sym} 780 6240 0 0 {name=l392 lab=X}
C {lab_pin.sym} 820 6270 0 1 {name=l393 lab=VSS}
C {lab_pin.sym} 820 6240 0 1 {name=l394 lab=VSS}
T {unit} 860 6280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 6240 0 0 {name=MB5_27 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 6210 0 1 {name=l395 lab=s5}
C {lab_pin.sym} 1180 6240 0 0 {name=l396 lab=X}
C {lab_pin.sym} 1220 6270 0 1 {name=l397 lab=VSS}
C {lab_pin.sym} 1220 6240 0 1 {name=l398 lab=VSS}
T {unit} 1260 6280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6500 0 0 {name=MB5_28 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6470 0 1 {name=l399 lab=s5}
C {lab_pin.sym} -20 6500 0 0 {name=l400 lab=X}
C {lab_pin.sym} 20 6530 0 1 {name=l401 lab=VSS}
C {lab_pin.sym} 20 6500 0 1 {name=l402 lab=VSS}
T {unit} 60 6540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 6500 0 0 {name=MB5_29 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6470 0 1 {name=l403 lab=s5}
C {lab_pin.sym} 380 6500 0 0 {name=l404 lab=X}
C {lab_pin.sym} 420 6530 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 420 6500 0 1 {name=l406 lab=VSS}
T {unit} 460 6540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 6500 0 0 {name=MB5_30 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 6470 0 1 {name=l407 lab=s5}
C {lab_pin.sym} 780 6500 0 0 {name=l408 lab=X}
C {lab_pin.sym} 820 6530 0 1 {name=l409 lab=VSS}
C {lab_pin.sym} 820 6500 0 1 {name=l410 lab=VSS}
T {unit} 860 6540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 6500 0 0 {name=MB5_31 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 6470 0 1 {name=l411 lab=s5}
C {lab_pin.sym} 1180 6500 0 0 {name=l412 lab=X}
C {lab_pin.sym} 1220 6530 0 1 {name=l413 lab=VSS}
C {lab_pin.sym} 1220 6500 0 1 {name=l414 lab=VSS}
T {unit} 1260 6540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6760 0 0 {name=MS5a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6730 0 1 {name=l415 lab=DN1}
C {lab_pin.sym} -20 6760 0 0 {name=l416 lab=B5}
C {lab_pin.sym} 20 6790 0 1 {name=l417 lab=s5}
C {lab_pin.sym} 20 6760 0 1 {name=l418 lab=VSS}
T {steer to DN1 (bit 1)} 60 6800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 6760 0 0 {name=MS5b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6730 0 1 {name=l419 lab=DN2}
C {lab_pin.sym} 380 6760 0 0 {name=l420 lab=BB5}
C {lab_pin.sym} 420 6790 0 1 {name=l421 lab=s5}
C {lab_pin.sym} 420 6760 0 1 {name=l422 lab=VSS}
T {steer to DN2 (bit 0)} 460 6800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 6760 0 0 {name=MXU0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 6730 0 1 {name=l423 lab=se}
C {lab_pin.sym} 780 6760 0 0 {name=l424 lab=X}
C {lab_pin.sym} 820 6790 0 1 {name=l425 lab=VSS}
C {lab_pin.sym} 820 6760 0 1 {name=l426 lab=VSS}
T {the extra unit of TMODE (1/2 LSB) unit} 860 6800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 6760 0 0 {name=MXa l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 6730 0 1 {name=l427 lab=DN2}
C {lab_pin.sym} 1180 6760 0 0 {name=l428 lab=TM}
C {lab_pin.sym} 1220 6790 0 1 {name=l429 lab=se}
C {lab_pin.sym} 1220 6760 0 1 {name=l430 lab=VSS}
T {to DN2 in TMODE} 1260 6800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 7020 0 0 {name=MXb l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6990 0 1 {name=l431 lab=VDD}
C {lab_pin.sym} -20 7020 0 0 {name=l432 lab=TMB}
C {lab_pin.sym} 20 7050 0 1 {name=l433 lab=se}
C {lab_pin.sym} 20 7020 0 1 {name=l434 lab=VSS}
T {dumped to VDD otherwise} 60 7060 0 0 0.15 0.15 {}
