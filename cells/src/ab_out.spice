* ab_out: floating class-AB control (Monticelli), the output pair and the two Miller capacitors.
* Cascoded Miller compensation: CCP/CCN reach the summing stage's folding nodes DN2/DP2 (the
* cascodes' sources) through S_cc in trim_sw, not GP/GN, so the capacitors' feed-forward current
* lands in a low-impedance node and no nulling resistor is needed; S_cc opens in the decisions.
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
XMAP GN VABP GP VDD sg13_hv_pmos w=20u l=0.5u ng=2 m=1 ; class-AB control, low Vov: ~4 I0 each at balance
XMAN GP VABN GN VSS sg13_hv_nmos w=6u l=0.5u ng=1 m=1 ; class-AB control
XMOP OUT GP VDD VDD sg13_hv_pmos w=200u l=0.5u ng=10 m=1 ; Iq ~27 I0 (200 uA tt); L 0.5 um: at 1 um the GP capacitance cost 12 deg PM (doc/failures.md 25); wide for gain at VDD-0.15 V (triode, sourcing 150 uA)
XMON OUT GN VSS VSS sg13_hv_nmos w=60u l=0.5u ng=6 m=1 ; wide for gain at 0.15 V (triode, sinking 150 uA)
XCP CCP OUT cap_cmim w=17.6u l=17.6u m=1 ; Cc/2 ~0.47 pF: UGF >= 10 MHz at 3.0 V, 105 C (gm1 0.58x of typical), PM >= 55 deg at 3.6 V, -40 C
XCN CCN OUT cap_cmim w=17.6u l=17.6u m=1 ; = XCP
.ends
