* ab_out: floating class-AB control (Monticelli), the output pair and the two Miller capacitors,
* each with an rppd nulling resistor; CCP/CCN are the capacitors' gate-side ends, which reach
* GP/GN through S_cc in trim_sw (open during the trim decisions).
.subckt ab_out VDD VSS GP GN OUT VABP VABN CCP CCN
*.iopin VDD
*.iopin VSS
*.ipin GP
*.ipin GN
*.opin OUT
*.ipin VABP
*.ipin VABN
*.iopin CCP
*.iopin CCN
XMAP GN VABP GP VDD sg13_hv_pmos w=20u l=0.5u ng=2 m=1 ; class-AB control, low Vov: Iq insensitive to the branch current
XMAN GP VABN GN VSS sg13_hv_nmos w=6u l=0.5u ng=1 m=1 ; class-AB control
XMOP OUT GP VDD VDD sg13_hv_pmos w=200u l=0.5u ng=10 m=1 ; Iq 130 uA; wide so that at VDD-0.15 V (triode, 150 uA into 10 kOhm) gm_out keeps the UGF >= 10 MHz
XMON OUT GN VSS VSS sg13_hv_nmos w=60u l=0.5u ng=6 m=1 ; Iq 130 uA; wide for gm at 0.15 V (triode, sinking 150 uA)
XCP CCP OUTc1 cap_cmim w=20u l=20u m=1 ; Cc/2 ~0.6 pF: UGF = gm1/(2 pi Cc) ~16 MHz
XRP OUTc1 OUT VSS rppd w=1u l=17u m=1 b=0 ; Rz ~4.6 kOhm > 1/gm_out: the zero moves into the LHP, below 70 MHz (13 um, 3.5 kOhm, put it near 70 MHz); 17 um buys back the ~3 deg that the larger n pair's tail capacitance costs
XCN CCN OUTc2 cap_cmim w=20u l=20u m=1 ; = XCP
XRN OUTc2 OUT VSS rppd w=1u l=17u m=1 b=0 ; = XRP
.ends
