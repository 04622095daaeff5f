v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trim_sw: hv transmission gates of the trim configuration and the VMID divider (powered only in trim) (typed out by tools/io_sch/trim_sw.py)} 0 -260 0 0 0.3 0.3 {}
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
C {ipin.sym} -400 300 0 0 {name=p13 lab=TD}
C {ipin.sym} -400 340 0 0 {name=p14 lab=TDB}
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
C {lab_pin.sym} 430 0 0 0 {name=l10 lab=TDB}
C {lab_pin.sym} 470 30 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 470 0 0 1 {name=l12 lab=VSS}
T {MN_fb: S_fb n, closed at TD=0: in the loop, Ron <= 400 Ohm 0..VDD at ss (pole >= 25 x UGF with 0.5 pF)} 510 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 200 0 0 {name=MP_fb l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 230 0 1 {name=l13 lab=FB}
C {lab_pin.sym} 430 200 0 0 {name=l14 lab=TD}
C {lab_pin.sym} 470 170 0 1 {name=l15 lab=INN}
C {lab_pin.sym} 470 200 0 1 {name=l16 lab=VDD}
T {MP_fb: S_fb p: 2x n width, 4 fingers; sets Ron above mid-rail} 510 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN_fbd l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=INP}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=TDB}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=INP}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=VSS}
T {MN_fbd: dummy of S_fb on INP (drain and source on INP), half its width, switched with it, so that part of the kick that S_fb and S_mid_n give INN at each decision lands on INP too; at nominal tt the decision bias measured ~+0.25 mV with and without it (docs/failures.md 17): the input switching is not balanced yet} 960 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MP_fbd l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l21 lab=INP}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=TD}
C {lab_pin.sym} 920 170 0 1 {name=l23 lab=INP}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=VDD}
T {MP_fbd: dummy of S_fb p: half of S_fb p} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 0 0 0 {name=MN_cc1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l25 lab=CCA1}
C {lab_pin.sym} 1330 0 0 0 {name=l26 lab=TDB}
C {lab_pin.sym} 1370 30 0 1 {name=l27 lab=CCB1}
C {lab_pin.sym} 1370 0 0 1 {name=l28 lab=VSS}
T {MN_cc1: S_cc1 n, closed at TD=0, on GP (~VDD-0.7 V) where it barely conducts: minimum, little charge} 1410 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 200 0 0 {name=MP_cc1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 230 0 1 {name=l29 lab=CCA1}
C {lab_pin.sym} 1330 200 0 0 {name=l30 lab=TD}
C {lab_pin.sym} 1370 170 0 1 {name=l31 lab=CCB1}
C {lab_pin.sym} 1370 200 0 1 {name=l32 lab=VDD}
T {MP_cc1: S_cc1 p: carries GP; Ron ~0.55 kOhm < Rz/5 (Rz 3.5 kOhm); small, so its charge injected into GP when the decision opens it is a fraction of an LSB} 1410 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN_cc2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=CCA2}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=TDB}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=CCB2}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=VSS}
T {MN_cc2: S_cc2 n: carries GN (~0.7 V), Ron ~0.3 kOhm; W L (Vgs-Vt) equal to that of S_cc1 p, so the channel charges that the two put on GP and GN when a decision opens them cancel (GP and GN move together through the class-AB pair); unbalanced they kicked OUT by -0.5 V} 1860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MP_cc2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l37 lab=CCA2}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=TD}
C {lab_pin.sym} 1820 170 0 1 {name=l39 lab=CCB2}
C {lab_pin.sym} 1820 200 0 1 {name=l40 lab=VDD}
T {MP_cc2: S_cc2 p: barely conducts at GN: small} 1860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 0 0 0 {name=MN_midp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l41 lab=VMID}
C {lab_pin.sym} 2230 0 0 0 {name=l42 lab=TM}
C {lab_pin.sym} 2270 30 0 1 {name=l43 lab=INP}
C {lab_pin.sym} 2270 0 0 1 {name=l44 lab=VSS}
T {MN_midp: S_mid_p n, closed at TM=1: only holds inp at VMID through the ~50 kOhm divider, so minimum-size-ish} 2310 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 200 0 0 {name=MP_midp l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 230 0 1 {name=l45 lab=VMID}
C {lab_pin.sym} 2230 200 0 0 {name=l46 lab=TMB}
C {lab_pin.sym} 2270 170 0 1 {name=l47 lab=INP}
C {lab_pin.sym} 2270 200 0 1 {name=l48 lab=VDD}
T {MP_midp: S_mid_p p: 2x n; small to keep charge injection and INP loading low} 2310 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MN_midn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l49 lab=VMID}
C {lab_pin.sym} 2680 0 0 0 {name=l50 lab=TD}
C {lab_pin.sym} 2720 30 0 1 {name=l51 lab=INN}
C {lab_pin.sym} 2720 0 0 1 {name=l52 lab=VSS}
T {MN_midn: S_mid_n n, closed at TD=1: as S_mid_p, holds inn at VMID (same node as inp: no differential error)} 2760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 200 0 0 {name=MP_midn l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l53 lab=VMID}
C {lab_pin.sym} 2680 200 0 0 {name=l54 lab=TDB}
C {lab_pin.sym} 2720 170 0 1 {name=l55 lab=INN}
C {lab_pin.sym} 2720 200 0 1 {name=l56 lab=VDD}
T {MP_midn: S_mid_n p: as S_mid_p} 2760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 0 0 0 {name=MPH l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 30 0 1 {name=l57 lab=RT}
C {lab_pin.sym} 3130 0 0 0 {name=l58 lab=TMB}
C {lab_pin.sym} 3170 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3170 0 0 1 {name=l60 lab=VDD}
T {MPH: divider header, on at TM=1: ~0.5 kOhm at ss, VMID 0.15 % under VDD/2; off at TM=0: no current, the chain and VMID rest at VSS (defined)} 3210 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 0 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 -30 0 1 {name=l61 lab=RT}
C {lab_pin.sym} 3450 30 0 1 {name=l62 lab=R1}
T {R1: rppd 100 sq ~26 kOhm: 8 in series >= 180 kOhm at ff 105 C keep the divider <= 20 uA at 3.6 V; rppd, not rhigh: tc +170 ppm/K, so ~54 kOhm out at ss} 3490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 100 0 0 {name=R2 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 70 0 1 {name=l63 lab=R1}
C {lab_pin.sym} 3450 130 0 1 {name=l64 lab=R2}
T {R2: as R1} 3490 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 200 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 170 0 1 {name=l65 lab=R2}
C {lab_pin.sym} 3450 230 0 1 {name=l66 lab=R3}
T {R3: as R1} 3490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 300 0 0 {name=R4 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 270 0 1 {name=l67 lab=R3}
C {lab_pin.sym} 3450 330 0 1 {name=l68 lab=VMID}
T {R4: as R1} 3490 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 400 0 0 {name=R5 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 370 0 1 {name=l69 lab=VMID}
C {lab_pin.sym} 3450 430 0 1 {name=l70 lab=R5}
T {R5: as R1} 3490 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 500 0 0 {name=R6 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 470 0 1 {name=l71 lab=R5}
C {lab_pin.sym} 3450 530 0 1 {name=l72 lab=R6}
T {R6: as R1} 3490 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 600 0 0 {name=R7 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 570 0 1 {name=l73 lab=R6}
C {lab_pin.sym} 3450 630 0 1 {name=l74 lab=R7}
T {R7: as R1} 3490 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 700 0 0 {name=R8 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 670 0 1 {name=l75 lab=R7}
C {lab_pin.sym} 3450 730 0 1 {name=l76 lab=VSS}
T {R8: as R1} 3490 650 0 0 0.2 0.2 {}
