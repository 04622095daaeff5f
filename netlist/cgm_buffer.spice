* cgm_buffer: the whole analog IP (hand-written SPICE above the leaf cells).
* cgm_amp, trim_sw (input/feedback/Miller switches and VMID), 8 x ls_up (1.2 V -> VDD), cmp_rd
* (reader of OUT), and kit inverters (sg13g2_inv_1 on VDDL) that make the complements the
* differential level shifters need.  Estimated wire loads on the inter-block nets.
* Ports (architecture, 'Ports of cgm_buffer'): VDD VSS VDDL IREF IN OUT FB TRIM<5:0> TMODE TDEC CMP.
.subckt cgm_buffer VDD VSS VDDL IREF IN OUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TMODE TDEC CMP
xamp VDD VSS IREF VX INP INN OUT DN2 DP2 CCP CCN B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 TM TMB cgm_amp
xsw VDD VSS IN FB INP INN CCP DN2 CCN DP2 TM TMB TDB trim_sw
xrd VDD VDDL VSS OUT TM TMB CMP cmp_rd
* complements of the 1.2 V code for the differential level shifters
xn0 TRIMN0 TRIM0 VDDL VSS sg13g2_inv_1
xn1 TRIMN1 TRIM1 VDDL VSS sg13g2_inv_1
xn2 TRIMN2 TRIM2 VDDL VSS sg13g2_inv_1
xn3 TRIMN3 TRIM3 VDDL VSS sg13g2_inv_1
xn4 TRIMN4 TRIM4 VDDL VSS sg13g2_inv_1
xn5 TRIMN5 TRIM5 VDDL VSS sg13g2_inv_1
xnm TMODEN TMODE VDDL VSS sg13g2_inv_1
xnd TDECN TDEC VDDL VSS sg13g2_inv_1
xls0 VDD VDDL VSS TRIM0 TRIMN0 B0 BB0 ls_up
xls1 VDD VDDL VSS TRIM1 TRIMN1 B1 BB1 ls_up
xls2 VDD VDDL VSS TRIM2 TRIMN2 B2 BB2 ls_up
xls3 VDD VDDL VSS TRIM3 TRIMN3 B3 BB3 ls_up
xls4 VDD VDDL VSS TRIM4 TRIMN4 B4 BB4 ls_up
* bit 5's shifter is wired inverted (its resting output is BB5), so that without VDDL the code
* rests at 100000 like the SAR's reset code; resting at 000000 put the DAC's full scale on OUT
xls5 VDD VDDL VSS TRIMN5 TRIM5 BB5 B5 ls_up
xlsm VDD VDDL VSS TMODE TMODEN TM TMB ls_up
xlsd VDD VDDL VSS TDEC TDECN TD TDB ls_up
* estimated wire loads (Metal2, 0.2 fF/um): switches ~100 um from the core, shifters ~200 um
cw_inp INP VSS 20f
cw_inn INN VSS 20f
cw_ccp CCP VSS 10f
cw_dn2s DN2 VSS 20f
cw_dp2s DP2 VSS 20f
cw_ccn CCN VSS 10f
cw_tm TM VSS 40f
cw_tmb TMB VSS 40f
cw_td TD VSS 40f
cw_tdb TDB VSS 40f
cw_b0 B0 VSS 20f
cw_b1 B1 VSS 20f
cw_b2 B2 VSS 20f
cw_b3 B3 VSS 20f
cw_b4 B4 VSS 20f
cw_b5 B5 VSS 20f
cw_bb0 BB0 VSS 20f
cw_bb1 BB1 VSS 20f
cw_bb2 BB2 VSS 20f
cw_bb3 BB3 VSS 20f
cw_bb4 BB4 VSS 20f
cw_bb5 BB5 VSS 20f
.ends
