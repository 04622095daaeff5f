* fc_sum: folded-cascode summing stage of wide-swing cascode mirrors.  The n pair's drains fold at
* DN1/DN2 (top), the p pair's at DP1/DP2 (bottom); the bottom mirror takes the left branch as its
* input, so the right branch delivers (I19 - I20) + (I22 - I21) to GP/GN, which the class-AB
* control of ab_out joins.  DN1/DN2 are also the summing nodes of the trim DAC.
.subckt fc_sum VDD VSS DN1 DN2 DP1 DP2 VPS VCP VCN VABP VABN GP GN
*.iopin VDD
*.iopin VSS
*.iopin DN1
*.iopin DN2
*.iopin DP1
*.iopin DP2
*.ipin VPS
*.ipin VCP
*.ipin VCN
*.ipin VABP
*.ipin VABN
*.opin GP
*.opin GN
XMT1 DN1 VPS VDD VDD sg13_hv_pmos w=192u l=4u ng=16 m=1 ; top source 4 I0 + 20 uA = 50 uA; Vov 0.2 V (0.35 V at ff 3.6 V, where I0 grows) keeps it saturated; 768 um2 for offset
XMT2 DN2 VPS VDD VDD sg13_hv_pmos w=192u l=4u ng=16 m=1 ; = MT1
XMC1 L1 VCP DN1 VDD sg13_hv_pmos w=48u l=0.5u ng=4 m=1 ; cascode, short L: folding pole far above the UGF; wide: small Vov above GP
XMC2 GP VCP DN2 VDD sg13_hv_pmos w=48u l=0.5u ng=4 m=1 ; = MC1
* floating current source of the left branch, a copy of the class-AB control pair
XMF1 L2 VABP L1 VDD sg13_hv_pmos w=20u l=0.5u ng=2 m=1 ; = MAP
XMF2 L1 VABN L2 VSS sg13_hv_nmos w=6u l=0.5u ng=1 m=1 ; = MAN
XMD1 L2 VCN DP1 VSS sg13_hv_nmos w=24u l=0.5u ng=2 m=1 ; bottom cascode, wide: small Vov under GN
XMD2 GN VCN DP2 VSS sg13_hv_nmos w=24u l=0.5u ng=2 m=1 ; = MD1
XMB1 DP1 L2 VSS VSS sg13_hv_nmos w=80u l=2u ng=8 m=1 ; mirror input, up to 80 uA (ff: 100 uA): Vov <= 0.35 V keeps it saturated under the cascode; 320 um2 for offset
XMB2 DP2 L2 VSS VSS sg13_hv_nmos w=80u l=2u ng=8 m=1 ; = MB1
.ends
