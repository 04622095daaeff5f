v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmp_rd: reader of OUT during trim: gated hv inverter on OUT (VDD), then an hv inverter on VDDL; CMP = OUT above ~VDD/2 and TM (typed out by tools/io_sch/cmp_rd.py)} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=TM}
C {ipin.sym} -400 0 0 0 {name=p6 lab=TMB}
C {opin.sym} -280 60 0 0 {name=p7 lab=CMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MPH l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=SP}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=TMB}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {MPH: header, on at TM=1: Ron ~ 1/8 of MP1 so the trip stays set by MP1/MN1; off at TM=0} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=SP}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {MP1: reader p: L 4u limits the crossing current while OUT rests near VMID (reset phase); W/L 5x n puts the trip at ~VDD/2} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 lab=X1}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=SN}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
T {MN1: reader n: long L, ~8 uA at the trip point at ff; Vm = (VDD-|Vtp|+r Vtn)/(1+r), r~0.9} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=SN}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=TM}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {MNF: footer, on at TM=1: Ron small next to MN1; off at TM=0: no path from VDD} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=X1}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=TM}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=VDD}
T {MPU: holds X1 at VDD while TM=0 (reader off), so CMP is a defined 0; off in trim} 360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=CMP}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=X1}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=VDDL}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VDDL}
T {MP2: down-shifter p on VDDL (thick oxide takes X1 up to VDD): Vov only ~0.3 V at ss 1.08 V yet ~10 ns into 10 fF; small so its Cgd kicks CMP little above VDDL; own n-well at VDDL} 660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l25 lab=CMP}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=X1}
C {lab_pin.sym} 620 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l28 lab=VSS}
T {MN2: down-shifter n: gate up to VDD, strong even small; CMP swings 0..VDDL only, safe for the kit buffer gate} 660 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MCC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=CMP}
C {lab_pin.sym} 920 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l32 lab=VSS}
T {MCC: MOS capacitor ~20 fF on CMP (inverted at VDDL): X1 kicks CMP through MP2/MN2 Cgd by under ~15 mV above VDDL; costs ns of delay, budget is 300 ns} 960 100 0 0 0.2 0.2 {}
