* sar_dig: trim_sar (rtl/trim_sar.sv, Icarus through XSPICE d_cosim) with its 1.2 V pins;
* the outputs buffered by kit standard cells at transistor level, powered from VDDL.
* in:  CLK RST_N EN CMP -> a kit gate's input capacitance -> adc_bridge (VDDL/2)
* out: d_cosim -> dac_bridge (0 / vddl) -> sg13g2_buf_2 -> TRIMk TMODE TDEC DONE
*                                       -> sg13g2_inv_2 -> TRIMBk TMODEB TDECB
*      (complements for the differential level shifters; inv_2 has buf_2's output stage, so both
*      rails of a pair have the same drive, and both leave the bridge node: ~one gate of skew)
* The .vvp is built by make (mk/sar.mk: build/sar/trim_sar.vvp); $ROOT is the project's root,
* replaced by signoff, or by the sar-dig-check target for hand runs.
* Needs the parameter vddl (the 1.2 V supply, as in every deck) and the kit's lv MOS models.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sar_dig VDDL VSS CLK RST_N EN CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TMODE TMODEB TDEC TDECB DONE

* input pins: sg13g2_buf_1's input capacitance (2.26 fF, typical Liberty)
* Input buffers at transistor level drove only the bridges from an ideal VDDL, so they set no
* analog figure; their fast inner edges at each clock edge took over half of a trim run's time.
CI_CLK CLK   VSS 2.26f
CI_RST RST_N VSS 2.26f
CI_EN  EN    VSS 2.26f
CI_CMP CMP   VSS 2.26f

* threshold VDDL/2, a kit gate's switching point at every corner
AIN [CLK RST_N EN CMP] [d_clk d_rstn d_en d_cmp] sar_in
.model sar_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* the SAR: ports in the module's order, vectors MSB first
ASAR [d_clk d_rstn d_en d_cmp] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_tmode d_tdec d_done] sar_cosim
.model sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/trim_sar.vvp"]

* back to analog: 0 / vddl, 1 ns edges into the kit buffers (an unknown output sits at vddl/2)
AOUT [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_tmode d_tdec d_done]
+ [a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_tmode a_tdec a_done] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n

* output drivers: buf_2 for the true rails (8 level-shifter inputs and routing)
XBO_T0    TRIM0 a_t0    VDDL VSS sg13g2_buf_2
XBO_T1    TRIM1 a_t1    VDDL VSS sg13g2_buf_2
XBO_T2    TRIM2 a_t2    VDDL VSS sg13g2_buf_2
XBO_T3    TRIM3 a_t3    VDDL VSS sg13g2_buf_2
XBO_T4    TRIM4 a_t4    VDDL VSS sg13g2_buf_2
XBO_T5    TRIM5 a_t5    VDDL VSS sg13g2_buf_2
XBO_TMODE TMODE a_tmode VDDL VSS sg13g2_buf_2
XBO_TDEC  TDEC  a_tdec  VDDL VSS sg13g2_buf_2
XBO_DONE  DONE  a_done  VDDL VSS sg13g2_buf_2

* complements: inv_2, same output stage as buf_2
XIO_T0    TRIMB0 a_t0    VDDL VSS sg13g2_inv_2
XIO_T1    TRIMB1 a_t1    VDDL VSS sg13g2_inv_2
XIO_T2    TRIMB2 a_t2    VDDL VSS sg13g2_inv_2
XIO_T3    TRIMB3 a_t3    VDDL VSS sg13g2_inv_2
XIO_T4    TRIMB4 a_t4    VDDL VSS sg13g2_inv_2
XIO_T5    TRIMB5 a_t5    VDDL VSS sg13g2_inv_2
XIO_TMODE TMODEB a_tmode VDDL VSS sg13g2_inv_2
XIO_TDEC  TDECB  a_tdec  VDDL VSS sg13g2_inv_2

.ends sar_dig
