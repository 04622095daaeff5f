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
* reference bank: 16 units carry I(A) - I(B), so one unit carries 1/16 of it
XMU0 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU1 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU2 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU3 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU4 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU5 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU6 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU7 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU8 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU9 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU10 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU11 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU12 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU13 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU14 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
XMU15 X X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; reference unit
* bit 0: 1 unit(s) and a steering pair (gates at VDD level from ls_up)
XMB0_0 s0 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMS0a DN1 B0 s0 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN1 (bit 1)
XMS0b DN2 BB0 s0 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN2 (bit 0)
* bit 1: 2 unit(s) and a steering pair (gates at VDD level from ls_up)
XMB1_0 s1 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB1_1 s1 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMS1a DN1 B1 s1 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN1 (bit 1)
XMS1b DN2 BB1 s1 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN2 (bit 0)
* bit 2: 4 unit(s) and a steering pair (gates at VDD level from ls_up)
XMB2_0 s2 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB2_1 s2 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB2_2 s2 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB2_3 s2 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMS2a DN1 B2 s2 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN1 (bit 1)
XMS2b DN2 BB2 s2 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN2 (bit 0)
* bit 3: 8 unit(s) and a steering pair (gates at VDD level from ls_up)
XMB3_0 s3 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB3_1 s3 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB3_2 s3 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB3_3 s3 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB3_4 s3 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB3_5 s3 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB3_6 s3 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB3_7 s3 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMS3a DN1 B3 s3 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN1 (bit 1)
XMS3b DN2 BB3 s3 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN2 (bit 0)
* bit 4: 16 unit(s) and a steering pair (gates at VDD level from ls_up)
XMB4_0 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_1 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_2 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_3 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_4 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_5 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_6 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_7 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_8 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_9 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_10 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_11 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_12 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_13 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_14 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB4_15 s4 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMS4a DN1 B4 s4 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN1 (bit 1)
XMS4b DN2 BB4 s4 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN2 (bit 0)
* bit 5: 32 unit(s) and a steering pair (gates at VDD level from ls_up)
XMB5_0 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_1 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_2 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_3 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_4 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_5 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_6 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_7 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_8 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_9 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_10 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_11 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_12 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_13 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_14 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_15 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_16 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_17 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_18 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_19 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_20 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_21 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_22 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_23 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_24 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_25 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_26 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_27 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_28 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_29 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_30 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMB5_31 s5 X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMS5a DN1 B5 s5 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN1 (bit 1)
XMS5b DN2 BB5 s5 VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; steer to DN2 (bit 0)
* the extra unit of TMODE (1/2 LSB)
XMXU0 se X VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1 ; unit
XMXa DN2 TM se VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; to DN2 in TMODE
XMXb VDD TMB se VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; dumped to VDD otherwise
.ends
