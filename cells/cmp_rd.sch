v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmp_rd} 100 -580 0 0 0.6 0.6 {}
T {Reader of OUT in trim: a gated hv inverter on VDD, then an hv inverter on VDDL.
CMP is 1 while TM = 1 and OUT is above ~VDD/2, and 0 while TM = 0.} 100 -520 0 0 0.2 0.2 {}
T {gated reader} 200 -460 0 0 0.3 0.3 {}
T {X1 hold} 840 -460 0 0 0.3 0.3 {}
T {down-shifter} 1240 -460 0 0 0.3 0.3 {}
C {iopin.sym} 100 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1160 -280 0 0 {name=p2 lab=VDDL}
C {iopin.sym} 100 400 0 0 {name=p3 lab=VSS}
C {ipin.sym} 100 0 0 0 {name=p4 lab=OUT}
C {ipin.sym} 100 240 0 0 {name=p5 lab=TM}
C {ipin.sym} 100 -240 0 0 {name=p6 lab=TMB}
C {opin.sym} 1720 0 0 0 {name=p7 lab=CMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -240 0 0 {name=MPH l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {header, on at TM = 1: Ron ~1/8 of MP1,
so MP1/MN1 set the trip; off at TM = 0} 440 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP1 l=4u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {L 4 um limits the crossing current while OUT
rests near VMID (reset phase);
W/L 5x MN1 puts the trip at ~VDD/2} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long L: ~8 uA at the trip at ff;
Vm = (VDD - |Vtp| + r Vtn)/(1 + r),
r = sqrt(beta_n/beta_p) ~0.8} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MNF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {footer, on at TM = 1: Ron small next to MN1;
off at TM = 0, no path from VDD} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds X1 at VDD while TM = 0
(reader off), so CMP is a defined 0;
off in trim} 960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on VDDL, own n-well at VDDL; thick oxide
takes X1 up to VDD. Vov only ~0.3 V at ss
1.08 V, yet ~10 ns into 10 fF; small, so its
Cgd kicks CMP little above VDDL} 1400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate up to VDD, strong even small;
CMP swings 0..VDDL only,
safe for the kit buffer's gate} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MCC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MOS capacitor ~20 fF on CMP
(inverted at VDDL): the X1 edge
kicks CMP through the Cgd of
MP2/MN2 by under ~15 mV above
VDDL; costs ns of delay,
the budget is 300 ns} 1580 160 0 0 0.2 0.2 {}
N 100 -400 320 -400 {lab=VDD}
N 320 -400 920 -400 {lab=VDD}
N 320 -400 320 -270 {lab=VDD}
N 320 -240 320 -270 {lab=VDD}
N 920 -400 920 -230 {lab=VDD}
N 920 -200 920 -230 {lab=VDD}
N 320 -100 390 -100 {lab=VDD}
C {lab_pin.sym} 390 -100 0 1 {name=l1 lab=VDD}
N 1160 -280 1320 -280 {lab=VDDL}
N 1320 -280 1320 -130 {lab=VDDL}
N 1320 -100 1320 -130 {lab=VDDL}
N 100 400 320 400 {lab=VSS}
N 320 400 1320 400 {lab=VSS}
N 1320 400 1520 400 {lab=VSS}
N 320 270 320 400 {lab=VSS}
N 320 240 320 270 {lab=VSS}
N 1320 130 1320 400 {lab=VSS}
N 1320 100 1320 130 {lab=VSS}
N 1520 70 1520 100 {lab=VSS}
N 1520 100 1520 130 {lab=VSS}
N 1520 130 1520 400 {lab=VSS}
N 320 100 390 100 {lab=VSS}
C {lab_pin.sym} 390 100 0 1 {name=l2 lab=VSS}
N 100 -240 280 -240 {lab=TMB}
N 100 240 280 240 {lab=TM}
N 880 -200 840 -200 {lab=TM}
C {lab_pin.sym} 840 -200 0 0 {name=l3 lab=TM}
N 100 0 240 0 {lab=OUT}
N 240 -100 240 0 {lab=OUT}
N 240 0 240 100 {lab=OUT}
N 240 -100 280 -100 {lab=OUT}
N 240 100 280 100 {lab=OUT}
N 320 -210 320 -130 {lab=SP}
C {lab_wire.sym} 320 -170 0 0 {name=l4 lab=SP}
N 320 130 320 210 {lab=SN}
C {lab_wire.sym} 320 170 0 0 {name=l5 lab=SN}
N 320 -70 320 0 {lab=X1}
N 320 0 320 70 {lab=X1}
N 320 0 920 0 {lab=X1}
N 920 -170 920 0 {lab=X1}
N 920 0 1240 0 {lab=X1}
N 1240 -100 1240 0 {lab=X1}
N 1240 0 1240 100 {lab=X1}
N 1240 -100 1280 -100 {lab=X1}
N 1240 100 1280 100 {lab=X1}
C {lab_wire.sym} 700 0 0 0 {name=l6 lab=X1}
N 1320 -70 1320 0 {lab=CMP}
N 1320 0 1320 70 {lab=CMP}
N 1320 0 1460 0 {lab=CMP}
N 1460 0 1720 0 {lab=CMP}
N 1460 0 1460 100 {lab=CMP}
N 1460 100 1480 100 {lab=CMP}
