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
XMT1 DN1 VPS VDD VDD sg13_hv_pmos w=96u l=2u ng=8 m=1 ; top source 9 I0 (66 uA); L 2 um: L 4 um cost 0.7 dB gain margin in drain capacitance
XMT2 DN2 VPS VDD VDD sg13_hv_pmos w=96u l=2u ng=8 m=1 ; = MT1
XMC1 L1 VCP DN1 VDD sg13_hv_pmos w=96u l=0.4u ng=8 m=1 ; cascode, wide and short: the folding node carries Cc, its pole sets the gain margin at ff, -40 C
XMC2 GP VCP DN2 VDD sg13_hv_pmos w=96u l=0.4u ng=8 m=1 ; = MC1
* left branch's floating source: one pMOS.  A copy of MAP/MAN here hogged the branch in its
* nMOS (triode, L1 high-impedance) near VDD-1 V at 3.0 V and notched the UGF (doc/failures.md 26)
XMF1 L2 VABP L1 VDD sg13_hv_pmos w=40u l=0.5u ng=4 m=1 ; MAP at twice the width, as it carries the whole left branch (MAP carries half the right's): L1 sits near GP
XMD1 L2 VCN DP1 VSS sg13_hv_nmos w=24u l=0.5u ng=2 m=1 ; bottom cascode, wide: small Vov under GN
XMD2 GN VCN DP2 VSS sg13_hv_nmos w=24u l=0.5u ng=2 m=1 ; = MD1
XMB1 DP1 L2 SB1 VSS sg13_hv_nmos w=80u l=2u ng=8 m=1 ; mirror input, up to 13 I0 (95 uA tt); L 2 um: at 4 um its gate capacitance put a doublet near the UGF (-12 deg)
XMB2 DP2 L2 SB2 VSS sg13_hv_nmos w=80u l=2u ng=8 m=1 ; = MB1
* source degeneration of the bottom mirror: its current moves by 8 I0 over common mode, so its
* mismatch was the largest term of the offset's change over common mode (doc/failures.md 31)
XRB1 SB1 VSS VSS rppd w=10u l=23u m=1 b=0 ; ~0.6 kOhm, 57 mV at 95 uA: 1.2 kOhm took THD over mismatch past -66 dBc on an ss sample (doc/failures.md 31)
XRB2 SB2 VSS VSS rppd w=10u l=23u m=1 b=0 ; = XRB1
.ends
