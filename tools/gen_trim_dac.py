#!/usr/bin/env python3
"""Type out cells/src/trim_dac.spice: the 6-bit binary current DAC of the offset trim.

    tools/gen_trim_dac.py > cells/src/trim_dac.spice

The DAC's unit banks are regular (16 reference units, 2^k units for bit k, one extra unit), so
this script writes them; the rest of the cell is written out below as it stands in the output.
"""

HEAD = """\
* trim_dac: 6-bit binary current DAC into the summing nodes DN1/DN2 (typed out by
* tools/gen_trim_dac.py; edit that script).  Bit k steers 2^k units to DN1 (bit 1) or DN2 (bit 0):
* I(DN1) - I(DN2) = (2 code - 63) Iu.  Pulling from DN1 acts like INN rising, so a higher code
* moves OUT down.  Iu follows gm1: a scaled replica of the n input pair (W/L 1/8 of M19/M20 at
* 1/8 of the mid-supply n tail, I0/4) is driven by V_u = IREF x rppd (~47 mV, far above the
* replica's own offset), its difference current gm1/16 x V_u is divided by 16:
* Iu = gm1 V_u / 256 ~ 25 nA, LSB = 2 Iu / gm1 = V_u / 128 ~ 0.36 mV, range +-63 Iu/gm1 ~ +-11 mV.
* In TMODE one extra unit pulls from DN2 (OUT up by 1/2 LSB), which centres the keep/clear
* search (design review R3); out of TMODE it is dumped to VDD.
.subckt trim_dac VDD VSS IREF VX DN1 DN2 B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 TM TMB
*.iopin VDD
*.iopin VSS
*.ipin IREF
*.ipin VX
*.iopin DN1
*.iopin DN2
*.ipin B0
*.ipin B1
*.ipin B2
*.ipin B3
*.ipin B4
*.ipin B5
*.ipin BB0
*.ipin BB1
*.ipin BB2
*.ipin BB3
*.ipin BB4
*.ipin BB5
*.ipin TM
*.ipin TMB
XMG GA GA VDD VDD sg13_hv_pmos w=40u l=2u ng=1 m=1 ; drops ~0.7 V: the replica's tail keeps > 1 V
XRU GA GB VSS rppd w=1u l=18u m=1 b=0 ; V_u = IREF x R ~47 mV (issue: a 5.6 mV drive is as small as the replica's offset)
XMI GB IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 ; IREF copy through XRU
* replica tail I0/4: four copies of MR2 in series (gate VX)
XMT0 TR VX t1 VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; series copy of MR2
XMT1 t1 VX t2 VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; series copy of MR2
XMT2 t2 VX t3 VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; series copy of MR2
XMT3 t3 VX VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1 ; series copy of MR2
XMRA PA GA TR VSS sg13_hv_nmos w=8u l=16u ng=1 m=1 ; replica pair W/L 0.5 = 1/8 of M19, large area: sigma ~1.3 mV of 47 mV
XMRB PB GB TR VSS sg13_hv_nmos w=8u l=16u ng=1 m=1 ; = XMRA
* subtract: X receives I(A) - I(B) = gm_rep x V_u
XMPA PA PA VDD VDD sg13_hv_pmos w=2u l=10u ng=1 m=1 ; long L: 1 uA mirrors matched to ~1 %
XMPB PB PB VDD VDD sg13_hv_pmos w=2u l=10u ng=1 m=1 ; = XMPA
XMPA2 X PA VDD VDD sg13_hv_pmos w=2u l=10u ng=1 m=1 ; I(A) into X
XMPB2 NB PB VDD VDD sg13_hv_pmos w=2u l=10u ng=1 m=1 ; I(B) into NB
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=10u ng=1 m=1 ; turns I(B) into a sink
XMNB2 X NB VSS VSS sg13_hv_nmos w=2u l=10u ng=1 m=1 ; I(B) out of X
* unit devices: W 4 um, L 10 um (40 um2: ~4 % per unit in weak inversion, DNL ~0.15 LSB at the MSB)
"""


def main():
    lines = [HEAD.rstrip("\n")]
    lines.append("* reference bank: 16 units carry I(A) - I(B), so one unit carries 1/16 of it")
    lines += [f"XMU{u} X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit" for u in range(16)]
    for k in range(6):
        lines.append(f"* bit {k}: {2 ** k} unit(s) and a steering pair (gates at VDD level from ls_up)")
        lines += [f"XMB{k}_{u} s{k} X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit" for u in range(2 ** k)]
        lines.append(f"XMS{k}a DN1 B{k} s{k} VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN1 (bit 1)")
        lines.append(f"XMS{k}b DN2 BB{k} s{k} VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN2 (bit 0)")
    lines.append("* the extra unit of TMODE (1/2 LSB)")
    lines.append("XMXU0 se X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit")
    lines.append("XMXa DN2 TM se VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; to DN2 in TMODE")
    lines.append("XMXb VDD TMB se VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; dumped to VDD otherwise")
    lines.append(".ends")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
