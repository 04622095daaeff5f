v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ls_up} 320 -500 0 0 0.6 0.6 {}
T {Cross-coupled level shifter from VDDL logic to VDD: lv input nMOS under hv cascodes gated by VDDL.
Without VDDL it rests at OUT = 0, OUTB = VDD.} 320 -440 0 0 0.2 0.2 {}
C {iopin.sym} 320 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} 320 50 0 0 {name=p2 lab=VDDL}
C {iopin.sym} 320 320 0 0 {name=p3 lab=VSS}
C {ipin.sym} 320 200 0 0 {name=p4 lab=IN}
C {ipin.sym} 1400 200 2 0 {name=p5 lab=INB}
C {opin.sym} 1760 -130 0 0 {name=p6 lab=OUT}
C {opin.sym} 360 -100 2 0 {name=p7 lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lv input, L minimum: leaks least at ff, 105 C
(halo, ~2 nA/um); W 0.5 um too weak at ss;
MC1 keeps its drain below VDDL - Vth} 700 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 50 0 0 {name=MC1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv cascode gated by VDDL: ~0.3 V Vov
at ss, 1.08 V, so wide: the stack
~200 uA at ss against 80 uA of MP1} 780 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 1 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {= MN1} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 50 0 1 {name=MC2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= MC1} 1320 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -200 0 1 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {current-limited pull-up, L 1 um: 80 uA at ss,
Vgs 3 V, under half the stack; 3x the W/L of
MP2, so OUTB wins the power-up race} 700 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -200 0 0 {name=MP2 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weaker pull-up, L 1.5 um: ~27 uA,
charges 50 fF in ~6 ns at ss;
loses to MP1 at power-up} 1320 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 50 0 0 {name=MK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one-sided keeper: holds OUT at 0
while OUTB is high (both stacks off
without VDDL); off once OUTB falls,
no static path} 1680 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -30 0 0 {name=MCP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MOS capacitor, own n-well at OUTB:
accumulated while OUTB lags VDD,
~20 fF pulls OUTB up with a VDD
ramp; no DC current} 330 -260 0 0 0.2 0.2 {}
T {Power-up without VDDL: MCP, MP1 over MP2 and MK set OUT = 0, OUTB = VDD. This holds for C(OUTB) up to 4x C(OUT), not 50x.
If VDDL is lost later while OUT = 1, OUT stays 1: both stacks are off, and no detector works at zero current.} 320 380 0 0 0.2 0.2 {}
N 320 -320 640 -320 {lab=VDD}
N 640 -320 1240 -320 {lab=VDD}
N 640 -320 640 -230 {lab=VDD}
N 640 -200 640 -230 {lab=VDD}
N 1240 -320 1240 -230 {lab=VDD}
N 1240 -200 1240 -230 {lab=VDD}
N 460 -30 420 -30 {lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=VDD}
N 320 320 640 320 {lab=VSS}
N 640 320 1240 320 {lab=VSS}
N 1240 320 1620 320 {lab=VSS}
N 640 230 640 320 {lab=VSS}
N 640 200 640 230 {lab=VSS}
N 1240 230 1240 320 {lab=VSS}
N 1240 200 1240 230 {lab=VSS}
N 1620 80 1620 320 {lab=VSS}
N 1620 50 1620 80 {lab=VSS}
N 640 50 710 50 {lab=VSS}
C {lab_pin.sym} 710 50 0 1 {name=l2 lab=VSS}
N 1240 50 1170 50 {lab=VSS}
C {lab_pin.sym} 1170 50 0 0 {name=l3 lab=VSS}
N 320 50 600 50 {lab=VDDL}
N 1280 50 1320 50 {lab=VDDL}
C {lab_pin.sym} 1320 50 0 1 {name=l4 lab=VDDL}
N 320 200 600 200 {lab=IN}
N 1400 200 1280 200 {lab=INB}
N 640 80 640 170 {lab=XA}
C {lab_wire.sym} 640 130 0 0 {name=l5 lab=XA}
N 1240 80 1240 170 {lab=XB}
C {lab_wire.sym} 1240 130 0 0 {name=l6 lab=XB}
N 640 -170 640 -100 {lab=OUTB}
N 640 -100 640 20 {lab=OUTB}
N 640 -100 1120 -100 {lab=OUTB}
N 1120 -100 1120 -200 {lab=OUTB}
N 1120 -200 1200 -200 {lab=OUTB}
N 640 -100 500 -100 {lab=OUTB}
N 500 -100 360 -100 {lab=OUTB}
N 500 -100 500 -60 {lab=OUTB}
N 500 -60 500 -30 {lab=OUTB}
N 500 -30 500 0 {lab=OUTB}
N 1580 50 1540 50 {lab=OUTB}
C {lab_pin.sym} 1540 50 0 0 {name=l7 lab=OUTB}
N 1240 -170 1240 -130 {lab=OUT}
N 1240 -130 1240 20 {lab=OUT}
N 1240 -130 800 -130 {lab=OUT}
N 800 -130 800 -200 {lab=OUT}
N 800 -200 680 -200 {lab=OUT}
N 1240 -130 1620 -130 {lab=OUT}
N 1620 -130 1760 -130 {lab=OUT}
N 1620 -130 1620 20 {lab=OUT}
