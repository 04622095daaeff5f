v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fc_sum: typed out by tools/spice2sch.py from cells/src/fc_sum.spice; edit that file} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=DN1}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=DN2}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=DP1}
C {iopin.sym} -400 0 0 0 {name=p6 lab=DP2}
C {ipin.sym} -400 40 0 0 {name=p7 lab=VPS}
C {ipin.sym} -400 80 0 0 {name=p8 lab=VCP}
C {ipin.sym} -400 120 0 0 {name=p9 lab=VCN}
C {ipin.sym} -400 160 0 0 {name=p10 lab=VABP}
C {ipin.sym} -400 200 0 0 {name=p11 lab=VABN}
C {opin.sym} -400 240 0 0 {name=p12 lab=GP}
C {opin.sym} -400 280 0 0 {name=p13 lab=GN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1 l=2u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=DN1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VPS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {top source 9 I0 (66 uA); L 2 um: L 4 um cost 0.7 dB gain margin in drain capacitance} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MT2 l=2u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=DN2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VPS}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {= MT1} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MC1 l=0.4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=L1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=DN1}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {cascode, wide and short: the folding node carries Cc, its pole sets the gain margin at ff, -40 C} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MC2 l=0.4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=GP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=DN2}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {= MC1} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MF1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=L2}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=VABP}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=L1}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {left branch's floating source: one pMOS.  A copy of MAP/MAN here hogged the branch in its nMOS (triode, L1 high-impedance) near VDD-1 V at 3.0 V and notched the UGF (doc/failures.md 26) MAP at twice the width, as it carries the whole left branch (MAP carries half the right's): L1 sits near GP} 60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MD1 l=0.5u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=L2}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=DP1}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=VSS}
T {bottom cascode, wide: small Vov under GN} 460 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MD2 l=0.5u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=GN}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 820 290 0 1 {name=l27 lab=DP2}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=VSS}
T {= MD1} 860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MB1 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=DP1}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=L2}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=SB1}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=VSS}
T {mirror input, up to 13 I0 (95 uA tt); L 2 um: at 4 um its gate capacitance put a doublet near the UGF (-12 deg)} 1260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MB2 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=DP2}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=L2}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=SB2}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {= MB1} 60 560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 520 0 0 {name=RB1 w=10u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 490 0 1 {name=l37 lab=SB1}
C {lab_pin.sym} 400 550 0 1 {name=l38 lab=VSS}
T {source degeneration of the bottom mirror: its current moves by 8 I0 over common mode, so its mismatch was the largest term of the offset's change over common mode (doc/failures.md 31) ~0.6 kOhm, 57 mV at 95 uA: 1.2 kOhm took THD over mismatch past -66 dBc on an ss sample (doc/failures.md 31)} 460 560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=RB2 w=10u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 1 {name=l39 lab=SB2}
C {lab_pin.sym} 800 550 0 1 {name=l40 lab=VSS}
T {= XRB1} 860 560 0 0 0.15 0.15 {}
