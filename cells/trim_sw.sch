v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trim_sw} 100 -1960 0 0 0.6 0.6 {}
T {The hv transmission gates of the trim configuration, their gate drivers and the VMID divider, which is powered only in trim.
TDB alone drives the decision switches (S_fb, S_mid_n, S_cc) through matched local drivers, so their n and p halves switch together, and the parks of CCA1 and CCA2 while S_cc is open.} 100 -1900 0 0 0.2 0.2 {}
T {decision drivers} 300 -1640 0 0 0.3 0.3 {}
T {switches} 2600 -1640 0 0 0.3 0.3 {}
T {VMID divider} 4300 -1640 0 0 0.3 0.3 {}
C {iopin.sym} 100 -1740 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 -1700 0 0 {name=p2 lab=VSS}
C {iopin.sym} 2600 -1270 0 0 {name=p3 lab=IN}
C {iopin.sym} 2600 -770 0 0 {name=p4 lab=FB}
C {iopin.sym} 4040 -1130 0 0 {name=p5 lab=INP}
C {iopin.sym} 3500 -630 0 0 {name=p6 lab=INN}
C {iopin.sym} 2600 -270 0 0 {name=p7 lab=CCA1}
C {iopin.sym} 2960 -130 0 0 {name=p8 lab=CCB1}
C {iopin.sym} 3140 -270 0 0 {name=p9 lab=CCA2}
C {iopin.sym} 3500 -130 0 0 {name=p10 lab=CCB2}
C {ipin.sym} 2600 -1540 0 0 {name=p11 lab=TM}
C {ipin.sym} 2600 -1500 0 0 {name=p12 lab=TMB}
C {ipin.sym} 100 -1300 0 0 {name=p13 lab=TDB}
T {d1: one edge for all decision switches. TDB alone drives them: the shifter pulls TDB
down ~2 ns before TD rises, and the input switches kicked INN by up to -79 mV in that gap.
Its n at 0.7 um lets D fall later on reclosing, so that NF rises with PF (with S_fb at 32/64 um
and a 1 um n, PF fell 0.3 ns after NF at ss).
nf: NF drives the n gates of S_fb and the p gate of S_mid_n. Widths are set against the loads
so that NF and PF cross mid-rail together on the opening edge; NF rises through the p of nf.} 1060 -1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -1200 0 0 {name=MN_in l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -1200 2 0 {name=MP_in l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S_in, closed at TM = 0: Ron <= 1.1 kOhm
over 0..VDD at ss; sees only ~0.5 pF.
p: 2.5x the n width for the weaker hole
mobility; carries the upper half of 0..VDD.} 2660 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -700 0 0 {name=MN_fb l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -700 2 0 {name=MP_fb l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S_fb, closed at TDEC = 0, in the loop:
Ron ~272 Ohm over 0..VDD at ss; its pole with
the pairs' ~1.1 pF on INN lies at ~0.5 GHz.
At 32/64 um (168 Ohm) the operating point at
ss, 3.6 V, -40 C fell to the transient fallback.
p: 2x the n width; sets Ron above mid-rail.} 2660 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 -1200 0 0 {name=MN_fbd l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -1200 2 0 {name=MP_fbd l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {dummy of S_fb on INP, half its width,
switched with it: INP takes the half of
the channel charge that S_fb leaves on INN} 3540 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -1200 0 0 {name=MN_midp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -1200 2 0 {name=MP_midp l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S_mid_p, closed at TM = 1: only holds
INP at VMID through the ~50 kOhm divider,
so near minimum; p 2x n, small to keep
charge injection and INP loading low.} 3100 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -700 0 0 {name=MN_midn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -700 2 0 {name=MP_midn l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S_mid_n, closed at TDEC = 1: as S_mid_p,
holds INN at VMID (the node of INP:
no differential error)} 3100 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -200 0 0 {name=MN_cc1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -200 2 0 {name=MP_cc1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S_cc1, closed at TDEC = 0, carries DN2
(~VDD - 0.3 V), the n-side folding node
(cascoded Miller). p: Ron ~0.55 kOhm,
small, so its charge when it opens is a
fraction of an LSB. n: barely conducts
there, minimum.} 2660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -200 0 0 {name=MN_cc2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 -200 2 0 {name=MP_cc2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S_cc2 carries DP2 (~0.3 V), the p-side folding
node. n: Ron ~0.3 kOhm; W L (Vgs - Vt) near
that of the p of S_cc1, so the charges that the
two put into the summing stage when they open
largely cancel. p: barely conducts, small.} 3200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1200 0 0 {name=MN_d1 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1400 0 0 {name=MP_d1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -1200 0 0 {name=MN_nf l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1400 0 0 {name=MP_nf l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -800 0 0 {name=MN_tf l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -800 2 0 {name=MP_tf l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -700 0 0 {name=MN_pf l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -900 0 0 {name=MP_pf l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MN_y l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP_y l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MN_c1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MP_c1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MN_nc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MP_nc l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MN_tc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 200 2 0 {name=MP_tc l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN_pc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MP_pc l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -1000 0 0 {name=MPH l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {header, on at TM = 1: ~0.9 kOhm at ss,
VMID 0.4 % under VDD/2; off at TM = 0,
no current} 4480 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -800 0 0 {name=MNH l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clamp, on at TM = 0: with MPH an inverter,
so RT is driven to VSS in normal mode. With RT
left on the off header alone, the operating
point hit a singular matrix inside an rppd
at 3.6 V, -40 C.} 4660 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 -840 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4600 -740 0 0 {name=R2 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4600 -640 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4600 -540 0 0 {name=R4 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4600 -440 0 0 {name=R5 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4600 -340 0 0 {name=R6 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4600 -240 0 0 {name=R7 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4600 -140 0 0 {name=R8 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1..R8: rppd, 100 squares, ~26 kOhm each.
Eight in series, >= 180 kOhm at ff, 105 C,
keep the divider <= 20 uA at 3.6 V. rppd, not
rhigh: tc +170 ppm/K, so ~54 kOhm out at ss.} 4720 -360 0 0 0.2 0.2 {}
N 300 -1500 420 -1500 {lab=VDD}
N 420 -1500 820 -1500 {lab=VDD}
C {lab_pin.sym} 300 -1500 0 0 {name=l1 lab=VDD}
N 420 -1500 420 -1430 {lab=VDD}
N 420 -1400 420 -1430 {lab=VDD}
N 820 -1500 820 -1430 {lab=VDD}
N 820 -1400 820 -1430 {lab=VDD}
N 300 -1100 420 -1100 {lab=VSS}
N 420 -1100 820 -1100 {lab=VSS}
C {lab_pin.sym} 300 -1100 0 0 {name=l2 lab=VSS}
N 420 -1170 420 -1100 {lab=VSS}
N 420 -1200 420 -1170 {lab=VSS}
N 820 -1170 820 -1100 {lab=VSS}
N 820 -1200 820 -1170 {lab=VSS}
N 100 -1300 200 -1300 {lab=TDB}
N 200 -1300 360 -1300 {lab=TDB}
N 380 -1400 360 -1400 {lab=TDB}
N 360 -1400 360 -1300 {lab=TDB}
N 360 -1300 360 -1200 {lab=TDB}
N 360 -1200 380 -1200 {lab=TDB}
N 420 -1370 420 -1300 {lab=D}
N 420 -1300 420 -1230 {lab=D}
N 420 -1300 760 -1300 {lab=D}
C {lab_wire.sym} 600 -1300 0 0 {name=l3 lab=D}
N 780 -1400 760 -1400 {lab=D}
N 760 -1400 760 -1300 {lab=D}
N 760 -1300 760 -1200 {lab=D}
N 760 -1200 780 -1200 {lab=D}
N 820 -1370 820 -1300 {lab=NF}
N 820 -1300 820 -1230 {lab=NF}
N 820 -1300 960 -1300 {lab=NF}
C {lab_pin.sym} 960 -1300 0 1 {name=l4 lab=NF}
T {tf: always-on pass gate that matches the delay of d1, so PF = not TDB arrives with NF = TDB.
pf: PF drives the p gates of S_fb and the n gate of S_mid_n, ~1.7x the gate load of NF.
PF rises through the p of pf, to match NF falling through the n of nf.
Closing: the p of nf and the n of pf are weak (1/2 and 0.5/2 um), so S_fb closes over ~20-40 ns.
INN then steps from VMID to a railed OUT slowly; at a fast edge the pairs' neutralization
capacitors carried the step into DP2 and DN2 (DP2 307 mV below VSS at ss). Opening stays fast.} 1060 -860 0 0 0.2 0.2 {}
N 200 -1300 200 -870 {lab=TDB}
N 200 -870 320 -870 {lab=TDB}
N 320 -870 500 -870 {lab=TDB}
N 320 -870 320 -830 {lab=TDB}
N 500 -870 500 -830 {lab=TDB}
N 280 -800 240 -800 {lab=VDD}
C {lab_pin.sym} 240 -800 0 0 {name=l5 lab=VDD}
N 320 -800 370 -800 {lab=VSS}
C {lab_pin.sym} 370 -800 0 1 {name=l6 lab=VSS}
N 500 -800 450 -800 {lab=VDD}
C {lab_pin.sym} 450 -800 0 0 {name=l7 lab=VDD}
N 540 -800 580 -800 {lab=VSS}
C {lab_pin.sym} 580 -800 0 1 {name=l8 lab=VSS}
N 320 -770 320 -730 {lab=E}
N 320 -730 500 -730 {lab=E}
N 500 -770 500 -730 {lab=E}
N 500 -730 760 -730 {lab=E}
C {lab_wire.sym} 640 -730 0 0 {name=l9 lab=E}
N 780 -900 760 -900 {lab=E}
N 760 -900 760 -730 {lab=E}
N 760 -730 760 -700 {lab=E}
N 760 -700 780 -700 {lab=E}
N 700 -1000 820 -1000 {lab=VDD}
C {lab_pin.sym} 700 -1000 0 0 {name=l10 lab=VDD}
N 820 -1000 820 -930 {lab=VDD}
N 820 -900 820 -930 {lab=VDD}
N 700 -600 820 -600 {lab=VSS}
C {lab_pin.sym} 700 -600 0 0 {name=l11 lab=VSS}
N 820 -670 820 -600 {lab=VSS}
N 820 -700 820 -670 {lab=VSS}
N 820 -870 820 -800 {lab=PF}
N 820 -800 820 -730 {lab=PF}
N 820 -800 960 -800 {lab=PF}
C {lab_pin.sym} 960 -800 0 1 {name=l12 lab=PF}
T {y: Y follows TDB one gate late, so S_cc opens and closes one gate (~0.3 ns at tt) after S_fb. A 40 ns delay here
(a starved inverter on a capacitor, with a NAND) stopped most decide runs with a time step too
small as S_cc opened; the matched edges alone keep the decision within +-1/2 LSB.
c1: first of two inverters to NC.
nc: NC (n gates of S_cc) falls with PC rising, so the charges of the p of S_cc1 and the n of
S_cc2 reach DN2 and DP2 together; NC rises through the p of nc.} 1460 -400 0 0 0.2 0.2 {}
N 300 -500 420 -500 {lab=VDD}
N 420 -500 820 -500 {lab=VDD}
N 820 -500 1220 -500 {lab=VDD}
C {lab_pin.sym} 300 -500 0 0 {name=l13 lab=VDD}
N 420 -500 420 -430 {lab=VDD}
N 420 -400 420 -430 {lab=VDD}
N 820 -500 820 -430 {lab=VDD}
N 820 -400 820 -430 {lab=VDD}
N 1220 -500 1220 -430 {lab=VDD}
N 1220 -400 1220 -430 {lab=VDD}
N 300 -100 420 -100 {lab=VSS}
N 420 -100 820 -100 {lab=VSS}
N 820 -100 1220 -100 {lab=VSS}
C {lab_pin.sym} 300 -100 0 0 {name=l14 lab=VSS}
N 420 -170 420 -100 {lab=VSS}
N 420 -200 420 -170 {lab=VSS}
N 820 -170 820 -100 {lab=VSS}
N 820 -200 820 -170 {lab=VSS}
N 1220 -170 1220 -100 {lab=VSS}
N 1220 -200 1220 -170 {lab=VSS}
N 300 -300 360 -300 {lab=D}
C {lab_pin.sym} 300 -300 0 0 {name=l15 lab=D}
N 380 -400 360 -400 {lab=D}
N 360 -400 360 -300 {lab=D}
N 360 -300 360 -200 {lab=D}
N 360 -200 380 -200 {lab=D}
N 420 -370 420 -300 {lab=Y}
N 420 -300 420 -230 {lab=Y}
N 420 -300 760 -300 {lab=Y}
C {lab_wire.sym} 600 -300 0 0 {name=l16 lab=Y}
N 780 -400 760 -400 {lab=Y}
N 760 -400 760 -300 {lab=Y}
N 760 -300 760 -200 {lab=Y}
N 760 -200 780 -200 {lab=Y}
N 820 -370 820 -300 {lab=YB}
N 820 -300 820 -230 {lab=YB}
N 820 -300 1160 -300 {lab=YB}
C {lab_wire.sym} 1000 -300 0 0 {name=l17 lab=YB}
N 1180 -400 1160 -400 {lab=YB}
N 1160 -400 1160 -300 {lab=YB}
N 1160 -300 1160 -200 {lab=YB}
N 1160 -200 1180 -200 {lab=YB}
N 1220 -370 1220 -300 {lab=NC}
N 1220 -300 1220 -230 {lab=NC}
N 1220 -300 1360 -300 {lab=NC}
C {lab_pin.sym} 1360 -300 0 1 {name=l18 lab=NC}
T {tc: always-on pass gate that matches the delay of c1.
pc: PC (p gates of S_cc) rises through the p of pc, to match NC falling.} 1460 140 0 0 0.2 0.2 {}
N 600 130 720 130 {lab=Y}
C {lab_pin.sym} 600 130 0 0 {name=l19 lab=Y}
N 720 130 900 130 {lab=Y}
N 720 130 720 170 {lab=Y}
N 900 130 900 170 {lab=Y}
N 680 200 640 200 {lab=VDD}
C {lab_pin.sym} 640 200 0 0 {name=l20 lab=VDD}
N 720 200 770 200 {lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l21 lab=VSS}
N 900 200 850 200 {lab=VDD}
C {lab_pin.sym} 850 200 0 0 {name=l22 lab=VDD}
N 940 200 980 200 {lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l23 lab=VSS}
N 720 230 720 270 {lab=F}
N 720 270 900 270 {lab=F}
N 900 230 900 270 {lab=F}
N 900 270 1160 270 {lab=F}
C {lab_wire.sym} 1040 270 0 0 {name=l24 lab=F}
N 1180 100 1160 100 {lab=F}
N 1160 100 1160 270 {lab=F}
N 1160 270 1160 300 {lab=F}
N 1160 300 1180 300 {lab=F}
N 1100 0 1220 0 {lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l25 lab=VDD}
N 1220 0 1220 70 {lab=VDD}
N 1220 100 1220 70 {lab=VDD}
N 1100 400 1220 400 {lab=VSS}
C {lab_pin.sym} 1100 400 0 0 {name=l26 lab=VSS}
N 1220 330 1220 400 {lab=VSS}
N 1220 300 1220 330 {lab=VSS}
N 1220 130 1220 200 {lab=PC}
N 1220 200 1220 270 {lab=PC}
N 1220 200 1360 200 {lab=PC}
C {lab_pin.sym} 1360 200 0 1 {name=l27 lab=PC}
N 2600 -1270 2720 -1270 {lab=IN}
N 2720 -1270 2880 -1270 {lab=IN}
N 2720 -1270 2720 -1230 {lab=IN}
N 2880 -1270 2880 -1230 {lab=IN}
N 2680 -1200 2640 -1200 {lab=TMB}
C {lab_pin.sym} 2640 -1200 0 0 {name=l28 lab=TMB}
N 2920 -1200 2960 -1200 {lab=TM}
C {lab_pin.sym} 2960 -1200 0 1 {name=l29 lab=TM}
N 2720 -1200 2770 -1200 {lab=VSS}
C {lab_pin.sym} 2770 -1200 0 1 {name=l30 lab=VSS}
N 2880 -1200 2830 -1200 {lab=VDD}
C {lab_pin.sym} 2830 -1200 0 0 {name=l31 lab=VDD}
N 2720 -1170 2720 -1130 {lab=INP}
N 2880 -1170 2880 -1130 {lab=INP}
N 2720 -1130 2880 -1130 {lab=INP}
N 2880 -1130 3160 -1130 {lab=INP}
N 3100 -1270 3160 -1270 {lab=VMID}
C {lab_pin.sym} 3100 -1270 0 0 {name=l32 lab=VMID}
N 3160 -1270 3320 -1270 {lab=VMID}
N 3160 -1270 3160 -1230 {lab=VMID}
N 3320 -1270 3320 -1230 {lab=VMID}
N 3120 -1200 3080 -1200 {lab=TM}
C {lab_pin.sym} 3080 -1200 0 0 {name=l33 lab=TM}
N 3360 -1200 3400 -1200 {lab=TMB}
C {lab_pin.sym} 3400 -1200 0 1 {name=l34 lab=TMB}
N 3160 -1200 3210 -1200 {lab=VSS}
C {lab_pin.sym} 3210 -1200 0 1 {name=l35 lab=VSS}
N 3320 -1200 3270 -1200 {lab=VDD}
C {lab_pin.sym} 3270 -1200 0 0 {name=l36 lab=VDD}
N 3160 -1170 3160 -1130 {lab=INP}
N 3320 -1170 3320 -1130 {lab=INP}
N 3160 -1130 3320 -1130 {lab=INP}
N 3320 -1130 3600 -1130 {lab=INP}
N 3600 -1270 3760 -1270 {lab=INP}
N 3600 -1270 3600 -1230 {lab=INP}
N 3760 -1270 3760 -1230 {lab=INP}
N 3760 -1270 3920 -1270 {lab=INP}
N 3920 -1270 3920 -1130 {lab=INP}
N 3560 -1200 3520 -1200 {lab=NF}
C {lab_pin.sym} 3520 -1200 0 0 {name=l37 lab=NF}
N 3800 -1200 3840 -1200 {lab=PF}
C {lab_pin.sym} 3840 -1200 0 1 {name=l38 lab=PF}
N 3600 -1200 3650 -1200 {lab=VSS}
C {lab_pin.sym} 3650 -1200 0 1 {name=l39 lab=VSS}
N 3760 -1200 3710 -1200 {lab=VDD}
C {lab_pin.sym} 3710 -1200 0 0 {name=l40 lab=VDD}
N 3600 -1170 3600 -1130 {lab=INP}
N 3760 -1170 3760 -1130 {lab=INP}
N 3600 -1130 3760 -1130 {lab=INP}
N 3760 -1130 3920 -1130 {lab=INP}
N 3920 -1130 4040 -1130 {lab=INP}
N 2600 -770 2720 -770 {lab=FB}
N 2720 -770 2880 -770 {lab=FB}
N 2720 -770 2720 -730 {lab=FB}
N 2880 -770 2880 -730 {lab=FB}
N 2680 -700 2640 -700 {lab=NF}
C {lab_pin.sym} 2640 -700 0 0 {name=l41 lab=NF}
N 2920 -700 2960 -700 {lab=PF}
C {lab_pin.sym} 2960 -700 0 1 {name=l42 lab=PF}
N 2720 -700 2770 -700 {lab=VSS}
C {lab_pin.sym} 2770 -700 0 1 {name=l43 lab=VSS}
N 2880 -700 2830 -700 {lab=VDD}
C {lab_pin.sym} 2830 -700 0 0 {name=l44 lab=VDD}
N 2720 -670 2720 -630 {lab=INN}
N 2880 -670 2880 -630 {lab=INN}
N 2720 -630 2880 -630 {lab=INN}
N 2880 -630 3160 -630 {lab=INN}
N 3100 -770 3160 -770 {lab=VMID}
C {lab_pin.sym} 3100 -770 0 0 {name=l45 lab=VMID}
N 3160 -770 3320 -770 {lab=VMID}
N 3160 -770 3160 -730 {lab=VMID}
N 3320 -770 3320 -730 {lab=VMID}
N 3120 -700 3080 -700 {lab=PF}
C {lab_pin.sym} 3080 -700 0 0 {name=l46 lab=PF}
N 3360 -700 3400 -700 {lab=NF}
C {lab_pin.sym} 3400 -700 0 1 {name=l47 lab=NF}
N 3160 -700 3210 -700 {lab=VSS}
C {lab_pin.sym} 3210 -700 0 1 {name=l48 lab=VSS}
N 3320 -700 3270 -700 {lab=VDD}
C {lab_pin.sym} 3270 -700 0 0 {name=l49 lab=VDD}
N 3160 -670 3160 -630 {lab=INN}
N 3320 -670 3320 -630 {lab=INN}
N 3160 -630 3320 -630 {lab=INN}
N 3320 -630 3500 -630 {lab=INN}
N 2600 -270 2720 -270 {lab=CCA1}
N 2720 -270 2880 -270 {lab=CCA1}
N 2720 -270 2720 -230 {lab=CCA1}
N 2880 -270 2880 -230 {lab=CCA1}
N 2680 -200 2640 -200 {lab=NC}
C {lab_pin.sym} 2640 -200 0 0 {name=l50 lab=NC}
N 2920 -200 2960 -200 {lab=PC}
C {lab_pin.sym} 2960 -200 0 1 {name=l51 lab=PC}
N 2720 -200 2770 -200 {lab=VSS}
C {lab_pin.sym} 2770 -200 0 1 {name=l52 lab=VSS}
N 2880 -200 2830 -200 {lab=VDD}
C {lab_pin.sym} 2830 -200 0 0 {name=l53 lab=VDD}
N 2720 -170 2720 -130 {lab=CCB1}
N 2880 -170 2880 -130 {lab=CCB1}
N 2720 -130 2880 -130 {lab=CCB1}
N 2880 -130 2960 -130 {lab=CCB1}
N 3140 -270 3260 -270 {lab=CCA2}
N 3260 -270 3420 -270 {lab=CCA2}
N 3260 -270 3260 -230 {lab=CCA2}
N 3420 -270 3420 -230 {lab=CCA2}
N 3220 -200 3180 -200 {lab=NC}
C {lab_pin.sym} 3180 -200 0 0 {name=l54 lab=NC}
N 3460 -200 3500 -200 {lab=PC}
C {lab_pin.sym} 3500 -200 0 1 {name=l55 lab=PC}
N 3260 -200 3310 -200 {lab=VSS}
C {lab_pin.sym} 3310 -200 0 1 {name=l56 lab=VSS}
N 3420 -200 3370 -200 {lab=VDD}
C {lab_pin.sym} 3370 -200 0 0 {name=l57 lab=VDD}
N 3260 -170 3260 -130 {lab=CCB2}
N 3420 -170 3420 -130 {lab=CCB2}
N 3260 -130 3420 -130 {lab=CCB2}
N 3420 -130 3500 -130 {lab=CCB2}
N 4300 -1100 4420 -1100 {lab=VDD}
C {lab_pin.sym} 4300 -1100 0 0 {name=l58 lab=VDD}
N 4420 -1100 4420 -1030 {lab=VDD}
N 4420 -1000 4420 -1030 {lab=VDD}
N 4420 -770 4420 -700 {lab=VSS}
N 4420 -800 4420 -770 {lab=VSS}
C {lab_pin.sym} 4420 -700 0 0 {name=l59 lab=VSS}
N 4300 -900 4360 -900 {lab=TMB}
C {lab_pin.sym} 4300 -900 0 0 {name=l60 lab=TMB}
N 4380 -1000 4360 -1000 {lab=TMB}
N 4360 -1000 4360 -900 {lab=TMB}
N 4360 -900 4360 -800 {lab=TMB}
N 4360 -800 4380 -800 {lab=TMB}
N 4420 -970 4420 -900 {lab=RT}
N 4420 -900 4420 -830 {lab=RT}
N 4420 -900 4600 -900 {lab=RT}
N 4600 -900 4600 -870 {lab=RT}
C {lab_wire.sym} 4520 -900 0 0 {name=l61 lab=RT}
N 4600 -810 4600 -770 {lab=R1}
C {lab_wire.sym} 4600 -790 0 0 {name=l62 lab=R1}
N 4600 -710 4600 -670 {lab=R2}
C {lab_wire.sym} 4600 -690 0 0 {name=l63 lab=R2}
N 4600 -610 4600 -570 {lab=R3}
C {lab_wire.sym} 4600 -590 0 0 {name=l64 lab=R3}
N 4600 -510 4600 -490 {lab=VMID}
N 4600 -490 4600 -470 {lab=VMID}
N 4600 -490 4700 -490 {lab=VMID}
C {lab_pin.sym} 4700 -490 0 1 {name=l65 lab=VMID}
N 4600 -410 4600 -370 {lab=R5}
C {lab_wire.sym} 4600 -390 0 0 {name=l66 lab=R5}
N 4600 -310 4600 -270 {lab=R6}
C {lab_wire.sym} 4600 -290 0 0 {name=l67 lab=R6}
N 4600 -210 4600 -170 {lab=R7}
C {lab_wire.sym} 4600 -190 0 0 {name=l68 lab=R7}
N 4600 -110 4600 -60 {lab=VSS}
C {lab_pin.sym} 4600 -60 0 0 {name=l69 lab=VSS}
T {park drivers} 300 500 0 0 0.3 0.3 {}
T {nd1, nd2, CB, CD: NCD, a copy of NC two gates late. CB and CD slow its edges: lightly loaded,
they kicked PKN 146 mV below VSS through the gate-drain capacitance of k while PKN was undriven.
k: PKN = NOR(TDB, NCD) turns the parks on only after S_cc is open, and off as TDB passes the
n threshold on reclosing, ~0.5 ns before NC rises at ff. TDB on the p next to PKN: its edge is
the slow one. kp: PKP = not PKN, p 3x n so that the p park is off before S_cc's p closes.
kk: holds K, between the NOR's p devices, at VDD while TDB is high; left floating, K was kicked
to 118 mV above VDD at ss and stayed there. Long, so that it barely lifts PKN in the ~1 ns after
TDB falls while D is still low. In normal mode TDB is high and both parks are off.} 1960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MP_nd1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MN_nd1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 700 0 0 {name=MP_nd2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MN_nd2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 650 0 0 {name=MP_k1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MP_k2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MN_k1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MN_k2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 700 0 0 {name=MP_kp l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 900 0 0 {name=MN_kp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 300 600 420 600 {lab=VDD}
N 420 600 820 600 {lab=VDD}
N 820 600 1220 600 {lab=VDD}
N 1220 600 1720 600 {lab=VDD}
C {lab_pin.sym} 300 600 0 0 {name=l70 lab=VDD}
N 420 600 420 670 {lab=VDD}
N 420 700 420 670 {lab=VDD}
N 820 600 820 670 {lab=VDD}
N 820 700 820 670 {lab=VDD}
N 1220 600 1220 620 {lab=VDD}
N 1220 650 1220 620 {lab=VDD}
N 1720 600 1720 670 {lab=VDD}
N 1720 700 1720 670 {lab=VDD}
N 1220 750 1270 750 {lab=VDD}
C {lab_pin.sym} 1270 750 0 1 {name=l71 lab=VDD}
N 300 1000 420 1000 {lab=VSS}
N 420 1000 500 1000 {lab=VSS}
N 500 1000 820 1000 {lab=VSS}
N 820 1000 900 1000 {lab=VSS}
N 900 1000 1220 1000 {lab=VSS}
N 1220 1000 1420 1000 {lab=VSS}
N 1420 1000 1720 1000 {lab=VSS}
C {lab_pin.sym} 300 1000 0 0 {name=l72 lab=VSS}
N 420 930 420 1000 {lab=VSS}
N 420 900 420 930 {lab=VSS}
N 820 930 820 1000 {lab=VSS}
N 820 900 820 930 {lab=VSS}
N 1220 930 1220 1000 {lab=VSS}
N 1220 900 1220 930 {lab=VSS}
N 1420 930 1420 1000 {lab=VSS}
N 1420 900 1420 930 {lab=VSS}
N 1720 930 1720 1000 {lab=VSS}
N 1720 900 1720 930 {lab=VSS}
N 300 800 360 800 {lab=NC}
C {lab_pin.sym} 300 800 0 0 {name=l73 lab=NC}
N 380 700 360 700 {lab=NC}
N 360 700 360 800 {lab=NC}
N 360 800 360 900 {lab=NC}
N 360 900 380 900 {lab=NC}
N 420 730 420 800 {lab=NCB}
N 420 800 420 870 {lab=NCB}
N 420 800 500 800 {lab=NCB}
N 500 800 760 800 {lab=NCB}
N 500 800 500 840 {lab=NCB}
C {sg13g2_pr/cap_cmim.sym} 500 870 0 0 {name=CB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 500 900 500 1000 {lab=VSS}
C {lab_wire.sym} 600 800 0 0 {name=l74 lab=NCB}
N 780 700 760 700 {lab=NCB}
N 760 700 760 800 {lab=NCB}
N 760 800 760 900 {lab=NCB}
N 760 900 780 900 {lab=NCB}
N 820 730 820 800 {lab=NCD}
N 820 800 820 870 {lab=NCD}
N 820 800 900 800 {lab=NCD}
N 900 800 960 800 {lab=NCD}
N 900 800 900 840 {lab=NCD}
C {sg13g2_pr/cap_cmim.sym} 900 870 0 0 {name=CD model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 900 900 900 1000 {lab=VSS}
C {lab_pin.sym} 960 800 0 1 {name=l75 lab=NCD}
N 1180 650 1140 650 {lab=NCD}
C {lab_pin.sym} 1140 650 0 0 {name=l76 lab=NCD}
N 1180 750 1140 750 {lab=TDB}
C {lab_pin.sym} 1140 750 0 0 {name=l77 lab=TDB}
N 1220 680 1220 700 {lab=K}
N 1220 700 1220 720 {lab=K}
N 1220 700 1320 700 {lab=K}
C {lab_wire.sym} 1270 700 0 0 {name=l78 lab=K}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 650 0 0 {name=MP_kk l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 680 1320 700 {lab=K}
N 1320 620 1320 590 {lab=VDD}
N 1320 650 1320 620 {lab=VDD}
C {lab_pin.sym} 1320 590 0 1 {name=l87 lab=VDD}
N 1280 650 1260 650 {lab=D}
N 1260 650 1260 620 {lab=D}
C {lab_pin.sym} 1260 620 0 0 {name=l88 lab=D}
N 1180 900 1140 900 {lab=TDB}
C {lab_pin.sym} 1140 900 0 0 {name=l79 lab=TDB}
N 1380 900 1340 900 {lab=NCD}
C {lab_pin.sym} 1340 900 0 0 {name=l80 lab=NCD}
N 1220 780 1220 840 {lab=PKN}
N 1220 840 1220 870 {lab=PKN}
N 1220 840 1420 840 {lab=PKN}
N 1420 840 1420 870 {lab=PKN}
N 1420 840 1660 840 {lab=PKN}
C {lab_wire.sym} 1540 840 0 0 {name=l81 lab=PKN}
N 1680 700 1660 700 {lab=PKN}
N 1660 700 1660 840 {lab=PKN}
N 1660 840 1660 900 {lab=PKN}
N 1660 900 1680 900 {lab=PKN}
N 1720 730 1720 800 {lab=PKP}
N 1720 800 1720 870 {lab=PKP}
N 1720 800 1860 800 {lab=PKP}
C {lab_pin.sym} 1860 800 0 1 {name=l82 lab=PKP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -300 0 0 {name=MP_pk l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -270 2600 -270 {lab=CCA1}
N 2480 -330 2480 -360 {lab=VDD}
C {lab_pin.sym} 2480 -360 0 0 {name=l83 lab=VDD}
N 2480 -300 2480 -330 {lab=VDD}
N 2440 -300 2400 -300 {lab=PKP}
C {lab_pin.sym} 2400 -300 0 0 {name=l84 lab=PKP}
T {park p: CCA1 (CCP) to VDD while S_cc is
open. ~2 kOhm at ss is ample for the Miller
cap's few uA; small, since its channel charge
lifts CCP when it opens.} 2200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -240 0 0 {name=MN_pk l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3040 -270 3140 -270 {lab=CCA2}
N 3040 -210 3040 -180 {lab=VSS}
C {lab_pin.sym} 3040 -180 0 0 {name=l85 lab=VSS}
N 3040 -240 3040 -210 {lab=VSS}
N 3000 -240 2970 -240 {lab=PKN}
C {lab_pin.sym} 2970 -240 0 0 {name=l86 lab=PKN}
T {park n: CCA2 (CCN) to VSS,
as the park p.} 2980 -360 0 0 0.2 0.2 {}
