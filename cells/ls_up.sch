v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ls_up: cross-coupled level shifter VDDL logic to VDD; lv input nMOS under hv cascode (R5); rests at OUT=0 without VDDL (R8) (typed out by tools/io_sch/ls_up.py)} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=IN}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=INB}
C {opin.sym} -280 -200 0 0 {name=p6 lab=OUT}
C {opin.sym} -280 -160 0 0 {name=p7 lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=XA}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
T {MN1: lv input; L min leaks least at ff 105 C (halo, ~2 nA/um); W 0.5u too weak at ss; drain kept below VDDL-Vth by MC1} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MC1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=OUTB}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=XA}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {MC1: hv cascode gated by VDDL: ~0.3 V Vov at ss 1.08 V, so wide: stack ~200 uA at ss vs MP1 80 uA} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 480 300 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 520 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l12 lab=VSS}
T {MN2: as MN1} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=MC2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 480 150 0 0 {name=l14 lab=VDDL}
C {lab_pin.sym} 520 180 0 1 {name=l15 lab=XB}
C {lab_pin.sym} 520 150 0 1 {name=l16 lab=VSS}
T {MC2: as MC1} 560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=OUTB}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VDD}
T {MP1: current-limited pull-up, L 1u: 80 uA at ss Vgs 3 V, under half the stack; 2x MP2 so OUTB wins the power-up race} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP2 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 520 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
T {MP2: weaker pull-up, L 1.5u: ~27 uA, charges 50 fF in ~6 ns at ss; loses to MP1 at power-up} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 780 150 0 0 {name=l26 lab=OUTB}
C {lab_pin.sym} 820 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l28 lab=VSS}
T {MK: one-sided keeper: holds OUT at 0 while OUTB is high (stacks off without VDDL); off once OUTB falls, no static path} 860 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MCP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=OUTB}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=OUTB}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=OUTB}
T {MCP: MOS capacitor, own n-well at OUTB: accumulated while OUTB lags VDD, ~20 fF pulls OUTB up with a VDD ramp; DC-free} 860 -50 0 0 0.2 0.2 {}
T {Power-up with VDDL absent: MCP, MP1 over MP2 and MK make OUT=0, OUTB=VDD; holds for C(OUTB) up to 4x C(OUT), not 50x} 0 420 0 0 0.2 0.2 {}
T {Known limit: if VDDL drops later while OUT=1, OUT stays 1 (both stacks off, no static detector at zero current)} 0 450 0 0 0.2 0.2 {}
