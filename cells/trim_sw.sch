v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trim_sw: hv transmission gates of the trim configuration, their gate drivers and the VMID divider (powered only in trim) (typed out by tools/io_sch/trim_sw.py)} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=FB}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=INP}
C {iopin.sym} -400 0 0 0 {name=p6 lab=INN}
C {iopin.sym} -400 40 0 0 {name=p7 lab=CCA1}
C {iopin.sym} -400 80 0 0 {name=p8 lab=CCB1}
C {iopin.sym} -400 120 0 0 {name=p9 lab=CCA2}
C {iopin.sym} -400 160 0 0 {name=p10 lab=CCB2}
C {ipin.sym} -400 220 0 0 {name=p11 lab=TM}
C {ipin.sym} -400 260 0 0 {name=p12 lab=TMB}
C {ipin.sym} -400 300 0 0 {name=p13 lab=TDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN_in l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TMB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MN_in: S_in n, closed at TM=0: Ron ~2.5k with the p at mid-rail, ss; sees only ~0.5 pF} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP_in l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=IN}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=TM}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {MP_in: S_in p: 2.5x n width for the weaker hole mobility; carries the upper half of 0..VDD} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=MN_fb l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l9 lab=FB}
C {lab_pin.sym} 430 0 0 0 {name=l10 lab=NF}
C {lab_pin.sym} 470 30 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 470 0 0 1 {name=l12 lab=VSS}
T {MN_fb: S_fb n, closed at TDEC=0: in the loop, Ron <= 400 Ohm 0..VDD at ss (pole >= 25 x UGF with 0.5 pF)} 510 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 200 0 0 {name=MP_fb l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 230 0 1 {name=l13 lab=FB}
C {lab_pin.sym} 430 200 0 0 {name=l14 lab=PF}
C {lab_pin.sym} 470 170 0 1 {name=l15 lab=INN}
C {lab_pin.sym} 470 200 0 1 {name=l16 lab=VDD}
T {MP_fb: S_fb p: 2x n width, 4 fingers; sets Ron above mid-rail} 510 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN_fbd l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=INP}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=NF}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=INP}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=VSS}
T {MN_fbd: dummy of S_fb on INP (drain and source on INP), half its width, switched with it: INP takes the half of the channel charge that S_fb leaves on INN} 960 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MP_fbd l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l21 lab=INP}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=PF}
C {lab_pin.sym} 920 170 0 1 {name=l23 lab=INP}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=VDD}
T {MP_fbd: dummy of S_fb p: half of S_fb p} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 0 0 0 {name=MN_midp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l25 lab=VMID}
C {lab_pin.sym} 1330 0 0 0 {name=l26 lab=TM}
C {lab_pin.sym} 1370 30 0 1 {name=l27 lab=INP}
C {lab_pin.sym} 1370 0 0 1 {name=l28 lab=VSS}
T {MN_midp: S_mid_p n, closed at TM=1: only holds inp at VMID through the ~50 kOhm divider, so minimum-size-ish} 1410 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 200 0 0 {name=MP_midp l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 230 0 1 {name=l29 lab=VMID}
C {lab_pin.sym} 1330 200 0 0 {name=l30 lab=TMB}
C {lab_pin.sym} 1370 170 0 1 {name=l31 lab=INP}
C {lab_pin.sym} 1370 200 0 1 {name=l32 lab=VDD}
T {MP_midp: S_mid_p p: 2x n; small to keep charge injection and INP loading low} 1410 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN_midn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=VMID}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=PF}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=INN}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=VSS}
T {MN_midn: S_mid_n n, closed at TDEC=1: as S_mid_p, holds inn at VMID (same node as inp: no differential error)} 1860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MP_midn l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l37 lab=VMID}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=NF}
C {lab_pin.sym} 1820 170 0 1 {name=l39 lab=INN}
C {lab_pin.sym} 1820 200 0 1 {name=l40 lab=VDD}
T {MP_midn: S_mid_n p: as S_mid_p} 1860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 0 0 0 {name=MN_cc1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l41 lab=CCA1}
C {lab_pin.sym} 2230 0 0 0 {name=l42 lab=NC}
C {lab_pin.sym} 2270 30 0 1 {name=l43 lab=CCB1}
C {lab_pin.sym} 2270 0 0 1 {name=l44 lab=VSS}
T {MN_cc1: S_cc1 n, closed at TDEC=0, on DN2 (~VDD-0.3 V) where it barely conducts: minimum, little charge} 2310 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 200 0 0 {name=MP_cc1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 230 0 1 {name=l45 lab=CCA1}
C {lab_pin.sym} 2230 200 0 0 {name=l46 lab=PC}
C {lab_pin.sym} 2270 170 0 1 {name=l47 lab=CCB1}
C {lab_pin.sym} 2270 200 0 1 {name=l48 lab=VDD}
T {MP_cc1: S_cc1 p: carries DN2, the n-side folding node (cascoded Miller); Ron ~0.55 kOhm; small, so its charge when it opens is a fraction of an LSB} 2310 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MN_cc2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l49 lab=CCA2}
C {lab_pin.sym} 2680 0 0 0 {name=l50 lab=NC}
C {lab_pin.sym} 2720 30 0 1 {name=l51 lab=CCB2}
C {lab_pin.sym} 2720 0 0 1 {name=l52 lab=VSS}
T {MN_cc2: S_cc2 n: carries DP2 (~0.3 V), the p-side folding node, Ron ~0.3 kOhm; W L (Vgs-Vt) near that of S_cc1 p, so the charges that the two put into the summing stage when they open largely cancel} 2760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 200 0 0 {name=MP_cc2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l53 lab=CCA2}
C {lab_pin.sym} 2680 200 0 0 {name=l54 lab=PC}
C {lab_pin.sym} 2720 170 0 1 {name=l55 lab=CCB2}
C {lab_pin.sym} 2720 200 0 1 {name=l56 lab=VDD}
T {MP_cc2: S_cc2 p: barely conducts at DP2: small} 2760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 0 0 0 {name=MN_d1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 -30 0 1 {name=l57 lab=D}
C {lab_pin.sym} 3130 0 0 0 {name=l58 lab=TDB}
C {lab_pin.sym} 3170 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 3170 0 0 1 {name=l60 lab=VSS}
T {MN_d1: one edge for all decision switches: TDB alone drives them, since the shifter pulls TDB down ~2 ns before TD rises and the input switches kicked INN by up to -79 mV in that gap} 3210 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 200 0 0 {name=MP_d1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 230 0 1 {name=l61 lab=D}
C {lab_pin.sym} 3130 200 0 0 {name=l62 lab=TDB}
C {lab_pin.sym} 3170 170 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 3170 200 0 1 {name=l64 lab=VDD}
T {MP_d1: as its n} 3210 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MN_nf l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l65 lab=NF}
C {lab_pin.sym} 3580 0 0 0 {name=l66 lab=D}
C {lab_pin.sym} 3620 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l68 lab=VSS}
T {MN_nf: NF (n gates of S_fb, p gate of S_mid_n): widths against the loads so NF and PF cross mid-rail together on both edges} 3660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 200 0 0 {name=MP_nf l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 1 {name=l69 lab=NF}
C {lab_pin.sym} 3580 200 0 0 {name=l70 lab=D}
C {lab_pin.sym} 3620 170 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 3620 200 0 1 {name=l72 lab=VDD}
T {MP_nf: NF rises through this p} 3660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4050 0 0 0 {name=MN_tf l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4070 -30 0 1 {name=l73 lab=TDB}
C {lab_pin.sym} 4030 0 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 4070 30 0 1 {name=l75 lab=E}
C {lab_pin.sym} 4070 0 0 1 {name=l76 lab=VSS}
T {MN_tf: always-on pass gate: matches the delay of d1, so PF = not TDB arrives with NF = TDB} 4110 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 200 0 0 {name=MP_tf l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4070 230 0 1 {name=l77 lab=TDB}
C {lab_pin.sym} 4030 200 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 4070 170 0 1 {name=l79 lab=E}
C {lab_pin.sym} 4070 200 0 1 {name=l80 lab=VDD}
T {MP_tf: as its n} 4110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 0 0 0 {name=MN_pf l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l81 lab=PF}
C {lab_pin.sym} 4480 0 0 0 {name=l82 lab=E}
C {lab_pin.sym} 4520 30 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 4520 0 0 1 {name=l84 lab=VSS}
T {MN_pf: PF (p gates of S_fb, n gate of S_mid_n): ~1.7x the gate load of NF} 4560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 200 0 0 {name=MP_pf l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 230 0 1 {name=l85 lab=PF}
C {lab_pin.sym} 4480 200 0 0 {name=l86 lab=E}
C {lab_pin.sym} 4520 170 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 4520 200 0 1 {name=l88 lab=VDD}
T {MP_pf: PF rises through this p, to match NF falling through nf n} 4560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4950 0 0 0 {name=MN_y l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4970 -30 0 1 {name=l89 lab=Y}
C {lab_pin.sym} 4930 0 0 0 {name=l90 lab=D}
C {lab_pin.sym} 4970 30 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 4970 0 0 1 {name=l92 lab=VSS}
T {MN_y: Y follows TDB one gate late, so S_cc opens and closes ~1 ns after S_fb. A 40 ns delay here (a starved inverter on a capacitor, with a NAND) stopped most decide runs with a time step too small as S_cc opened, and the matched edges alone keep the decision within +-1/2 LSB} 5010 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4950 200 0 0 {name=MP_y l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4970 230 0 1 {name=l93 lab=Y}
C {lab_pin.sym} 4930 200 0 0 {name=l94 lab=D}
C {lab_pin.sym} 4970 170 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 4970 200 0 1 {name=l96 lab=VDD}
T {MP_y: as its n} 5010 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 0 0 0 {name=MN_c1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l97 lab=YB}
C {lab_pin.sym} 5380 0 0 0 {name=l98 lab=Y}
C {lab_pin.sym} 5420 30 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 5420 0 0 1 {name=l100 lab=VSS}
T {MN_c1: first of two inverters to NC} 5460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 200 0 0 {name=MP_c1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 230 0 1 {name=l101 lab=YB}
C {lab_pin.sym} 5380 200 0 0 {name=l102 lab=Y}
C {lab_pin.sym} 5420 170 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 5420 200 0 1 {name=l104 lab=VDD}
T {MP_c1: as its n} 5460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5850 0 0 0 {name=MN_nc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5870 -30 0 1 {name=l105 lab=NC}
C {lab_pin.sym} 5830 0 0 0 {name=l106 lab=YB}
C {lab_pin.sym} 5870 30 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 5870 0 0 1 {name=l108 lab=VSS}
T {MN_nc: NC (n gates of S_cc): falls with PC rising, so the charges of S_cc1 p and S_cc2 n reach DN2 and DP2 together} 5910 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5850 200 0 0 {name=MP_nc l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5870 230 0 1 {name=l109 lab=NC}
C {lab_pin.sym} 5830 200 0 0 {name=l110 lab=YB}
C {lab_pin.sym} 5870 170 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 5870 200 0 1 {name=l112 lab=VDD}
T {MP_nc: NC rises through this p} 5910 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 0 0 0 {name=MN_tc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l113 lab=Y}
C {lab_pin.sym} 6280 0 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 6320 30 0 1 {name=l115 lab=F}
C {lab_pin.sym} 6320 0 0 1 {name=l116 lab=VSS}
T {MN_tc: always-on pass gate: matches the delay of c1} 6360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 200 0 0 {name=MP_tc l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 230 0 1 {name=l117 lab=Y}
C {lab_pin.sym} 6280 200 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 6320 170 0 1 {name=l119 lab=F}
C {lab_pin.sym} 6320 200 0 1 {name=l120 lab=VDD}
T {MP_tc: as its n} 6360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6750 0 0 0 {name=MN_pc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6770 -30 0 1 {name=l121 lab=PC}
C {lab_pin.sym} 6730 0 0 0 {name=l122 lab=F}
C {lab_pin.sym} 6770 30 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 6770 0 0 1 {name=l124 lab=VSS}
T {MN_pc: PC (p gates of S_cc)} 6810 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6750 200 0 0 {name=MP_pc l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6770 230 0 1 {name=l125 lab=PC}
C {lab_pin.sym} 6730 200 0 0 {name=l126 lab=F}
C {lab_pin.sym} 6770 170 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 6770 200 0 1 {name=l128 lab=VDD}
T {MP_pc: PC rises through this p, to match NC falling} 6810 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 0 0 0 {name=MPH l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 30 0 1 {name=l129 lab=RT}
C {lab_pin.sym} 7180 0 0 0 {name=l130 lab=TMB}
C {lab_pin.sym} 7220 -30 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 7220 0 0 1 {name=l132 lab=VDD}
T {MPH: divider header, on at TM=1: ~0.5 kOhm at ss, VMID 0.15 % under VDD/2; off at TM=0: no current} 7260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 200 0 0 {name=MNH l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 170 0 1 {name=l133 lab=RT}
C {lab_pin.sym} 7180 200 0 0 {name=l134 lab=TMB}
C {lab_pin.sym} 7220 230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 7220 200 0 1 {name=l136 lab=VSS}
T {MNH: divider clamp, on at TM=0: with MPH an inverter, so RT is driven to VSS in normal mode; with RT left on the off header alone the operating point hit a singular matrix inside an rppd at 3.6 V, -40 C} 7260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7500 0 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 -30 0 1 {name=l137 lab=RT}
C {lab_pin.sym} 7500 30 0 1 {name=l138 lab=R1}
T {R1: rppd 100 sq ~26 kOhm: 8 in series >= 180 kOhm at ff 105 C keep the divider <= 20 uA at 3.6 V; rppd, not rhigh: tc +170 ppm/K, so ~54 kOhm out at ss} 7540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7500 100 0 0 {name=R2 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 70 0 1 {name=l139 lab=R1}
C {lab_pin.sym} 7500 130 0 1 {name=l140 lab=R2}
T {R2: as R1} 7540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7500 200 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 170 0 1 {name=l141 lab=R2}
C {lab_pin.sym} 7500 230 0 1 {name=l142 lab=R3}
T {R3: as R1} 7540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7500 300 0 0 {name=R4 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 270 0 1 {name=l143 lab=R3}
C {lab_pin.sym} 7500 330 0 1 {name=l144 lab=VMID}
T {R4: as R1} 7540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7500 400 0 0 {name=R5 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 370 0 1 {name=l145 lab=VMID}
C {lab_pin.sym} 7500 430 0 1 {name=l146 lab=R5}
T {R5: as R1} 7540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7500 500 0 0 {name=R6 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 470 0 1 {name=l147 lab=R5}
C {lab_pin.sym} 7500 530 0 1 {name=l148 lab=R6}
T {R6: as R1} 7540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7500 600 0 0 {name=R7 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 570 0 1 {name=l149 lab=R6}
C {lab_pin.sym} 7500 630 0 1 {name=l150 lab=R7}
T {R7: as R1} 7540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7500 700 0 0 {name=R8 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 670 0 1 {name=l151 lab=R7}
C {lab_pin.sym} 7500 730 0 1 {name=l152 lab=VSS}
T {R8: as R1} 7540 650 0 0 0.2 0.2 {}
