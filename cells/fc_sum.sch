v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fc_sum} 100 -940 0 0 0.6 0.6 {}
T {Folded-cascode summing stage of wide-swing cascode mirrors. The n pair's drains fold at DN1/DN2 (top),
the p pair's at DP1/DP2 (bottom). The bottom mirror takes the left branch as its input, so the right branch
delivers (I19 - I20) + (I22 - I21) to GP/GN. DN1/DN2 are also the summing nodes of the trim DAC.} 100 -880 0 0 0.2 0.2 {}
T {left branch} 300 -790 0 0 0.3 0.3 {}
T {right branch} 740 -790 0 0 0.3 0.3 {}
C {iopin.sym} 100 -720 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 100 -550 0 0 {name=p3 lab=DN1}
C {iopin.sym} 1000 -550 2 0 {name=p4 lab=DN2}
C {iopin.sym} 100 -110 0 0 {name=p5 lab=DP1}
C {iopin.sym} 1000 -110 2 0 {name=p6 lab=DP2}
C {ipin.sym} 600 -680 1 0 {name=p7 lab=VPS}
C {ipin.sym} 600 -540 1 0 {name=p8 lab=VCP}
C {ipin.sym} 640 -240 1 0 {name=p9 lab=VCN}
C {ipin.sym} 560 -360 2 0 {name=p10 lab=VABP}
C {ipin.sym} 100 260 0 0 {name=p11 lab=VABN}
T {VABN connects to nothing here: the left branch's floating source is one pMOS (MF1)} 100 290 0 0 0.2 0.2 {}
C {opin.sym} 1000 -400 0 0 {name=p12 lab=GP}
C {opin.sym} 1000 -260 0 0 {name=p13 lab=GN}
T {class-AB control
in ab_out} 850 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -620 0 1 {name=MT1 l=2u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MT1, MT2: top sources at 9 I0 (66 uA). L 2 um:
at 4 um the drain capacitance cost 0.7 dB of gain margin} 1100 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -620 0 0 {name=MT2 l=2u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 1 {name=MC1 l=0.4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MC1, MC2: cascodes, wide and short. The folding node
carries Cc, and its pole sets the gain margin at ff, -40 C} 1100 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=MC2 l=0.4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -360 0 1 {name=MF1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MF1: the left branch's floating source, MAP at twice the width,
as it carries the whole left branch; L1 sits near GP. A copy of
MAP/MAN here hogged the branch in its nMOS (triode, L1 high-impedance)
near VDD - 1 V at 3.0 V and notched the UGF.} 1100 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -180 0 1 {name=MD1 l=0.5u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD1, MD2: bottom cascodes, wide: small Vov under GN} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -180 0 0 {name=MD2 l=0.5u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -40 0 1 {name=MB1 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB1, MB2: mirror, input MB1 up to 13 I0 (95 uA tt). L 2 um:
at 4 um its gate capacitance put a doublet near the UGF (-12 deg)} 1100 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -40 0 0 {name=MB2 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 80 0 0 {name=RB1 w=10u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RB1, RB2: ~0.6 kOhm, 57 mV at 95 uA. The mirror's current moves by 8 I0
over common mode, so its mismatch was the largest term of the offset's
change over common mode. 1.2 kOhm took THD over mismatch past -66 dBc
on an ss sample.} 1100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 80 0 0 {name=RB2 w=10u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 100 -720 380 -720 {lab=VDD}
N 380 -720 820 -720 {lab=VDD}
N 380 -720 380 -650 {lab=VDD}
N 380 -620 380 -650 {lab=VDD}
N 820 -720 820 -650 {lab=VDD}
N 820 -620 820 -650 {lab=VDD}
N 380 -480 310 -480 {lab=VDD}
C {lab_pin.sym} 310 -480 0 0 {name=l1 lab=VDD}
N 380 -360 310 -360 {lab=VDD}
C {lab_pin.sym} 310 -360 0 0 {name=l2 lab=VDD}
N 820 -480 890 -480 {lab=VDD}
C {lab_pin.sym} 890 -480 0 1 {name=l3 lab=VDD}
N 100 180 380 180 {lab=VSS}
N 380 180 820 180 {lab=VSS}
N 380 110 380 180 {lab=VSS}
N 820 110 820 180 {lab=VSS}
N 380 -180 310 -180 {lab=VSS}
C {lab_pin.sym} 310 -180 0 0 {name=l4 lab=VSS}
N 380 -40 310 -40 {lab=VSS}
C {lab_pin.sym} 310 -40 0 0 {name=l5 lab=VSS}
N 820 -180 890 -180 {lab=VSS}
C {lab_pin.sym} 890 -180 0 1 {name=l6 lab=VSS}
N 820 -40 890 -40 {lab=VSS}
C {lab_pin.sym} 890 -40 0 1 {name=l7 lab=VSS}
N 420 -620 600 -620 {lab=VPS}
N 600 -620 780 -620 {lab=VPS}
N 600 -680 600 -620 {lab=VPS}
N 420 -480 600 -480 {lab=VCP}
N 600 -480 780 -480 {lab=VCP}
N 600 -540 600 -480 {lab=VCP}
N 420 -180 640 -180 {lab=VCN}
N 640 -180 780 -180 {lab=VCN}
N 640 -240 640 -180 {lab=VCN}
N 560 -360 420 -360 {lab=VABP}
N 380 -590 380 -550 {lab=DN1}
N 380 -550 380 -510 {lab=DN1}
N 100 -550 380 -550 {lab=DN1}
N 820 -590 820 -550 {lab=DN2}
N 820 -550 820 -510 {lab=DN2}
N 1000 -550 820 -550 {lab=DN2}
N 380 -450 380 -390 {lab=L1}
C {lab_wire.sym} 380 -420 0 0 {name=l8 lab=L1}
N 380 -330 380 -270 {lab=L2}
N 380 -270 380 -210 {lab=L2}
N 380 -270 480 -270 {lab=L2}
N 480 -270 480 -40 {lab=L2}
N 420 -40 480 -40 {lab=L2}
N 480 -40 780 -40 {lab=L2}
C {lab_wire.sym} 380 -300 0 0 {name=l9 lab=L2}
N 820 -450 820 -400 {lab=GP}
N 820 -400 1000 -400 {lab=GP}
N 820 -210 820 -260 {lab=GN}
N 820 -260 1000 -260 {lab=GN}
N 380 -150 380 -110 {lab=DP1}
N 380 -110 380 -70 {lab=DP1}
N 100 -110 380 -110 {lab=DP1}
N 820 -150 820 -110 {lab=DP2}
N 820 -110 820 -70 {lab=DP2}
N 1000 -110 820 -110 {lab=DP2}
N 380 -10 380 50 {lab=SB1}
C {lab_wire.sym} 380 20 0 0 {name=l10 lab=SB1}
N 820 -10 820 50 {lab=SB2}
C {lab_wire.sym} 820 20 0 0 {name=l11 lab=SB2}
