* bias: IREF mirror, the current processor's replica stack (I0), VB1/VB3 from diode replicas of
* M5/M13 at 4 I0, cascode biases, the fc_sum source bias and the class-AB references.
* Design values measured on the kit (sg13_hv, tt, 27 C, L = 2 um, square-law fit 5-80 uA at
* W/L = 5): Vtn = 0.58 V, |Vtp| = 0.63 V, beta'n = 91.5 uA/V2, beta'p = 26.4 uA/V2, mun/mup = 3.47.
.subckt bias VDD VSS IREF VB1 VB3 VCN VCP VCNF VCPF VPS VABN VABP VX
*.iopin VDD
*.iopin VSS
*.ipin IREF
*.opin VB1
*.opin VB3
*.opin VCN
*.opin VCP
*.opin VCNF
*.opin VCPF
*.opin VPS
*.opin VABN
*.opin VABP
*.opin VX
* IREF (10 uA into the pin) enters a diode-connected nMOS; L = 4 um for copy accuracy
XMB0 IREF IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
* replica stack of M1 over M2 across VDD: I0 = beta/8 (VDD - Vtn - |Vtp|)^2 = 7.5 uA at 3.3 V
* (Banjevic and Tadic, section 2, equation 9); VX = (VDD + Vtn - |Vtp|)/2
XMR1 VX VX VDD VDD sg13_hv_pmos w=5.2u l=10u ng=1 m=1 ; = M1: (W/L)p = 3.47 (W/L)n, beta 13.7 uA/V2
XMR2 VX VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; = M2: beta 13.7 uA/V2, long L for square law
* VB1: diode replica of M5 carrying 4 I0, so M5 limits at Imax = 4 I0 = VDD/(2R) (equation 17)
XMQ1 VB1 VX VDD VDD sg13_hv_pmos w=5.2u l=10u ng=1 m=1 ; copy of MR1: I0
XMV1 VB1 VB1 VSS VSS sg13_hv_nmos w=3.5u l=2u ng=1 m=1 ; M5 at a quarter of its width: the current density of M5 at 4 I0
* VB3: diode replica of M13 carrying 4 I0 (equation 18)
XMQ3 VB3 VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; copy of MR2: I0
XMV3 VB3 VB3 VDD VDD sg13_hv_pmos w=12u l=2u ng=1 m=1 ; M13 at a quarter of its width
* cascode biases from IREF: weak diodes (small W/L) put VCN ~1.5 V and VCP ~VDD-1.9 V so the
* bottom devices of every wide-swing mirror keep >= 0.3 V across them at their largest current
XMI1 VCP IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 ; IREF copy
XMCP VCP VCP VDD VDD sg13_hv_pmos w=7u l=4u ng=1 m=1 ; W/L 2.2: Vsg ~1.22 V at 10 uA, the wide-swing window of M8/M10 at 0 to 4 I0
XMI2 vpb IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 ; IREF copy
XMPB vpb vpb VDD VDD sg13_hv_pmos w=16u l=4u ng=1 m=1 ; pMOS mirror of IREF
XMPC VCN vpb VDD VDD sg13_hv_pmos w=16u l=4u ng=1 m=1 ; sources 10 uA into the VCN diode
XMCN VCN VCN VSS VSS sg13_hv_nmos w=1.8u l=4u ng=1 m=1 ; W/L 0.39: Vgs ~1.33 V at 10 uA, the wide-swing window of M16/M18 at 0 to 4 I0
* fc_sum cascode biases: the folding nodes sit ~0.3 V from the rails, so the cascodes keep
* Vds >= 0.2 V down to GP = VDD - Vsg(MOP) and GN = Vgs(MON) (0.6-0.7 V at ff, 105 C)
XMI3 VCPF IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 ; IREF copy
XMCPF VCPF VCPF VDD VDD sg13_hv_pmos w=8.4u l=4u ng=1 m=1 ; W/L 2.1: Vsg ~1.25 V at 10 uA
XMPD VCNF vpb VDD VDD sg13_hv_pmos w=16u l=4u ng=1 m=1 ; sources 10 uA into the VCNF diode
XMCNF VCNF VCNF VSS VSS sg13_hv_nmos w=2.4u l=4u ng=1 m=1 ; W/L 0.9: Vgs ~1.1 V at 10 uA
* fc_sum top sources: diode = 1/4 of a top source at I0 + IREF/2, so each source carries
* 4 I0 (the largest n half-tail) + 20 uA (the branch floor)
XMS VPS VPS VDD VDD sg13_hv_pmos w=42.68u l=4u ng=4 m=1 ; 2/9 of MT1/MT2: each top source 9 I0
XMS1 VPS VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; copy of MR2: I0
XMS2 VPS VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; copy of MR2: I0
* class-AB references at 2 I0: VABN = Vgs(MON / 8.7) + Vgs(MAN), VABP likewise, so the output
* quiescent current is 8.7 x 2 I0 = 130 uA and follows I0 (gm_out tracks gm1)
XMA1 VABN VX VDD VDD sg13_hv_pmos w=5.2u l=10u ng=1 m=1 ; copy of MR1: I0
XMA2 VABN VX VDD VDD sg13_hv_pmos w=5.2u l=10u ng=1 m=1 ; copy of MR1: I0
XMA3 VABN VABN an VSS sg13_hv_nmos w=3u l=0.5u ng=1 m=1 ; = MAN
XMA4 an an VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1 m=1 ; = MON / 8.7
XMA5 VABP VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; copy of MR2: I0
XMA6 VABP VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; copy of MR2: I0
XMA7 VABP VABP ap VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1 ; = MAP
XMA8 ap ap VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1 m=1 ; = MOP / 8.7
.ends
