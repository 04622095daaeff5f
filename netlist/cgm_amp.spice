* cgm_amp: the amplifier of cgm_buffer (hand-written SPICE above the leaf cells).
* bias -> cgm_core (processor and pairs) -> fc_sum (summing) -> ab_out (class AB, Miller);
* trim_dac injects into fc_sum's top summing nodes DN1/DN2.
* Wire loads: estimated from the floorplan (core ~150 x 120 um, blocks abutting): 0.2 fF/um
* of Metal2 over 50-150 um per inter-block net; the drawn core's own routes are in its
* extraction, so only the share between the blocks stays here.
* DN2/DP2 (the folding nodes) and CCP/CCN are separate ports: S_cc (in trim_sw) joins them in
* normal operation (cascoded Miller compensation).
.subckt cgm_amp VDD VSS IREF VX INP INN OUT DN2 DP2 CCP CCN B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 TM TMB
xbias VDD VSS IREF VB1 VB3 VCN VCP VCNF VCPF VPS VABN VABP VX INP bias
xcore VDD VSS INP INN VB1 VB3 VCN VCP DN1 DN2 DP1 DP2 TP cgm_core
* p pair's n-well (on TP) to the substrate, which the extraction leaves out: the drawn well,
* 34.62 x 33.74 um (1168.1 um2, 136.72 um), at the kit's NWell-to-substrate junction at zero
* bias (diodes.lib, isolbox section, ddnwpsub: doutcaparea_mod cj 70.13 aF/um2, cjsw 471.3 aF/um
* at xd = 0): 1168.1 x 70.13 aF + 136.72 x 471.3 aF = 81.9 fF + 64.4 fF = 146 fF
cwell_tp TP VSS 146f
xsum VDD VSS DN1 DN2 DP1 DP2 VPS VCPF VCNF VABP VABN GP GN fc_sum
xout VDD VSS GP GN OUT VABP VABN CCP CCN ab_out
xdac VDD VSS IREF VX DN1 DN2 B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 TM TMB trim_dac
* estimated wire loads (Metal2, 0.2 fF/um)
* VB1 .. DP2: the routes between the drawn core and bias and fc_sum (100-150 um), which the
* core's extraction does not hold; they stay here until this level is drawn
cw_vb1 VB1 VSS 20f
cw_vb3 VB3 VSS 20f
cw_vcn VCN VSS 30f
cw_vcp VCP VSS 30f
cw_dn1 DN1 VSS 20f
cw_dn2 DN2 VSS 20f
cw_dp1 DP1 VSS 20f
cw_dp2 DP2 VSS 20f
cw_vcnf VCNF VSS 20f
cw_vcpf VCPF VSS 20f
cw_vps VPS VSS 20f
cw_vabn VABN VSS 20f
cw_vabp VABP VSS 20f
cw_vx VX VSS 20f
cw_gp GP VSS 15f
cw_gn GN VSS 15f
cw_out OUT VSS 30f
.ends
