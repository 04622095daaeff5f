* bias: IREF mirror, the current processor's replica stack (I0), VB1/VB3 from diode replicas of
* M5/M13 at their limit density, cascode biases, the fc_sum source bias and the class-AB references.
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
* VB1: diode replica of M5 at the density of 4 I0, so M5 limits at Imax = 4 I0 = VDD/(2R)
* (equation 17); a quarter-width replica at I0 saves 3 I0 against a full one at 4 I0
XMQ1 VB1 VX VDD VDD sg13_hv_pmos w=5.2u l=10u ng=1 m=1 ; copy of MR1: I0
XMV1 VB1 VB1 VSS VSS sg13_hv_nmos w=3.5u l=2u ng=1 m=1 ; M5 at a quarter of its width: the current density of M5 at 4 I0
* VB3: diode replica of M13 at the density of 4 I0 (equation 18)
XMQ3 VB3 VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; copy of MR2: I0
XMV3 VB3 VB3 VDD VDD sg13_hv_pmos w=12u l=2u ng=1 m=1 ; M13 at a quarter of its width
* wide-swing cascode biases of the reversal mirrors (M8/M10, M16/M18) from IREF/2.  Over 0 to 4 I0
* the window that keeps both devices saturated closes at ff, 105 C; VCP and VCN keep the bottom
* devices saturated at 4 I0 at every corner and leave the cascodes in triode at I0 where it
* closes (headroom bench: ss -18 mV, M18 at mid-supply)
XMI1 VCP IREF VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 ; IREF/2
XMCP VCP VCP VDD VDD sg13_hv_pmos w=3.5u l=4u ng=1 m=1 ; Vsg ~1.3 V at 5 uA: M7/M9 keep their Vdsat at 4 I0, ff
XMI2 vpb IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 ; IREF copy
XMPB vpb vpb VDD VDD sg13_hv_pmos w=16u l=4u ng=1 m=1 ; pMOS mirror of IREF
XMPC VCN vpb VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1 ; sources 5 uA into the VCN diode
XMCN VCN VCN VSS VSS sg13_hv_nmos w=0.9u l=4u ng=1 m=1 ; Vgs ~1.25 V at 5 uA: M15/M17 keep their Vdsat at 4 I0, ff
* fc_sum cascode biases: the folding nodes sit ~0.3 V from the rails, so the cascodes keep
* Vds >= 0.2 V down to GP = VDD - Vsg(MOP) and GN = Vgs(MON) (0.6-0.7 V at ff, 105 C)
XMI3 VCPF IREF VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 ; IREF/2
XMCPF VCPF VCPF VDD VDD sg13_hv_pmos w=4.2u l=4u ng=1 m=1 ; W/L 1.05: Vsg ~1.25 V at 5 uA
XMPD VCNF vpb VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1 ; sources 5 uA into the VCNF diode
XMCNF VCNF VCNF VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1 m=1 ; W/L 0.26: Vgs ~1.25 V at 5 uA, 0.11 V above the first cut's for the bottom mirror's degeneration
* fc_sum top sources at 9 I0: the largest n half-tail (4 I0) and a branch floor of 5 I0 (>= 20 uA
* at 3.0 V, 105 C), all from I0 so that the class-AB branch current tracks its references
XMS VPS VPS VDD VDD sg13_hv_pmos w=10.67u l=2u ng=1 m=1 ; 1/9 of MT1/MT2: each top source 9 I0
XMS1 VPS VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; copy of MR2: I0
* class-AB references at I0: VABN = Vgs(MON / 30) + Vgs(MAN / 4), VABP likewise.  MAN and MAP carry
* ~4 I0 each at balance, so the references match their density and the output quiescent current
* is ~27 I0 (200 uA at tt), following I0 so that gm_out tracks gm1
XMA1 VABN VX VDD VDD sg13_hv_pmos w=5.2u l=10u ng=1 m=1 ; copy of MR1: I0
XMA3 VABN VABN an VSS sg13_hv_nmos w=1.5u l=0.5u ng=1 m=1 ; MAN / 4
XMA4 an an VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; MON / 30
XMA5 VABP VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; copy of MR2: I0
XMA7 VABP VABP ap VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1 ; MAP / 4
XMA8 ap ap VDD VDD sg13_hv_pmos w=6.67u l=0.5u ng=1 m=1 ; MOP / 30
.ends
