* cgm_core: the modified-inverter current processor (M1-M18) and the complementary input pairs
* (M19-M22); Banjevic and Tadic, "1.5 V Rail-to-Rail Constant Gm CMOS Differential Amplifier",
* sections 2 and 3.  sqrt(I1) + sqrt(I2) = 2 sqrt(I0) from rail to rail; the tails are k = 2
* times I1 (p pair) and I2 (n pair).  The drawn core.
.subckt cgm_core VDD VSS INP INN VB1 VB3 VCN VCP DN1 DN2 DP1 DP2
*.iopin VDD
*.iopin VSS
*.ipin INP
*.ipin INN
*.ipin VB1
*.ipin VB3
*.ipin VCN
*.ipin VCP
*.opin DN1
*.opin DN2
*.opin DP1
*.opin DP2
* the modified inverter: equal beta (W/L)p/(W/L)n = mun/mup = 3.47, long L so the square law holds
XM1 n1 INP VDD VDD sg13_hv_pmos w=5.2u l=10u ng=1 m=1 ; beta 13.7 uA/V2: I0 = 7.5 uA at 3.3 V
XM2 n2 INP VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; beta 13.7 uA/V2
* degenerated mirror of I1 (M3-M6): M5/M6 at VB1 limit at 4 I0 and degenerate below it (eq. 17)
XM3 n1 n1 n3 VSS sg13_hv_nmos w=16u l=2u ng=2 m=1 ; Vov 0.2 V at 4 I0 keeps M1 saturated longer
XM5 n3 VB1 VSS VSS sg13_hv_nmos w=14u l=2u ng=2 m=1 ; = MV1 in bias: saturates at 4 I0
XM4 r1 n1 n4 VSS sg13_hv_nmos w=16u l=2u ng=2 m=1 ; = M3
XM6 n4 VB1 VSS VSS sg13_hv_nmos w=14u l=2u ng=2 m=1 ; = M5
* degenerated mirror of I2 (M11-M14): M13/M14 at VB3 limit at 4 I0 (eq. 18)
XM11 n2 n2 n13 VDD sg13_hv_pmos w=56u l=2u ng=4 m=1 ; Vov 0.25 V at 4 I0
XM13 n13 VB3 VDD VDD sg13_hv_pmos w=48u l=2u ng=4 m=1 ; = MV3 in bias
XM12 r2 n2 n14 VDD sg13_hv_pmos w=56u l=2u ng=4 m=1 ; = M11
XM14 n14 VB3 VDD VDD sg13_hv_pmos w=48u l=2u ng=4 m=1 ; = M13
* wide-swing cascode mirror M7-M10 reverses I1 into the p tail, 1:2 by repeated output devices
XM7 r1b r1 VDD VDD sg13_hv_pmos w=40u l=2u ng=4 m=1 ; Vsd,sat ~0.25 V at 4 I0
XM8 r1 VCP r1b VDD sg13_hv_pmos w=40u l=1u ng=4 m=1 ; cascode
XM9a t1a r1 VDD VDD sg13_hv_pmos w=40u l=2u ng=4 m=1 ; output half 1 of k = 2
XM10a TP VCP t1a VDD sg13_hv_pmos w=40u l=1u ng=4 m=1 ; cascode
XM9b t1b r1 VDD VDD sg13_hv_pmos w=40u l=2u ng=4 m=1 ; output half 2
XM10b TP VCP t1b VDD sg13_hv_pmos w=40u l=1u ng=4 m=1 ; cascode
* wide-swing cascode mirror M15-M18 reverses I2 into the n tail, 1:2
XM15 r2b r2 VSS VSS sg13_hv_nmos w=12u l=2u ng=2 m=1 ; Vds,sat ~0.25 V at 4 I0
XM16 r2 VCN r2b VSS sg13_hv_nmos w=12u l=1u ng=2 m=1 ; cascode
XM17a t2a r2 VSS VSS sg13_hv_nmos w=12u l=2u ng=2 m=1 ; output half 1 of k = 2
XM18a TN VCN t2a VSS sg13_hv_nmos w=12u l=1u ng=2 m=1 ; cascode
XM17b t2b r2 VSS VSS sg13_hv_nmos w=12u l=2u ng=2 m=1 ; output half 2
XM18b TN VCN t2b VSS sg13_hv_nmos w=12u l=1u ng=2 m=1 ; cascode
* input pairs with equal beta: n W/L 4, p W/L 14 (x 3.47); Vov 0.2 V at I0 per device.
* Area is set by the n-to-p offset difference, which the mid-supply trim leaves and the handover
* turns into harmonics: kit mismatch 7 mV um (n) and 4.5 mV um (p) for dVt of one device.
XM19 DN1 INN TN VSS sg13_hv_nmos w=16u l=4u ng=2 m=1 ; n pair, inverting side: 64 um2, sigma dVt 1.24 mV a pair (8u/2u gave 2.5 mV and THD -64.8 dBc on a sample); 24u/6u cost 6 deg PM in tail capacitance
XM20 DN2 INP TN VSS sg13_hv_nmos w=16u l=4u ng=2 m=1 ; n pair, non-inverting side
XM21 DP1 INN TP TP sg13_hv_pmos w=28u l=2u ng=2 m=1 ; p pair in its own well (no body effect); 56 um2, sigma dVt 0.85 mV a pair
XM22 DP2 INP TP TP sg13_hv_pmos w=28u l=2u ng=2 m=1 ; p pair
.ends
