Design review
=============

This is the project's review table. It holds every finding of the reviews: the plan's review
before any circuit (R1 to R8), the second review of the plan (cases 1 to 3), the review of the
first cut (R9 to R23), the review of the drawn core, the model and the logic (R24 to R35) and the
review of the robustness plan (P1 to P5). Each row gives the failing case, its severity, the fix
or the reason for none, the test or run that covers it, and its latest result with the run that
made it.

Figures marked CI come from ``signoff run`` in the clean-clone ``.ci/run`` of commit @CI@,
with cgm_core extracted from its layout and the other cells as schematics; rows that still name
commit 75bbe7c give that earlier design's figures, where this issue's changes (larger pairs,
neutralization, parks) did not touch the finding. Figures marked sim come from single runs of
``signoff sim`` in the session that made the change (command given).
Review benches run with ``signoff sim tests/review/review.toml BENCH --corner C``; that file also
defines the crossings ss_cold_3v0, ff_hot_3v0, ss_hot_3v0 and ff_cold_3v6 (transistors at one
extreme, passives at the other).

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 18 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Latest result
   * - R1
     - A railed trial leaves OUT at a rail; the next residual of 0.5 LSB of the other sign needs
       4 to 6 us to cross back, so later bits go wrong.
     - high
     - Each bit starts from balance: 3 clocks in unity gain about VMID (TDEC = 0), 13 open loop.
     - decide bench (review): code 63 then +1/2 LSB, code 0 then -1/2 LSB.
     - sim: CMP right for +-1/2 LSB after each rail at tt, ss and ff (flips = 1; LSB 0.366,
       0.385, 0.349 mV); also right at +-1/4 LSB.
   * - R2
     - Phase margin budget of 44 to 50 deg at tt and ~35 deg at ff, hot.
     - high
     - Superseded by R9: cascoded Miller compensation, Iq from I0, wide short summing cascodes.
     - ac bench, rows ugf, phase_margin, gain_margin and the four rows at 3.0 V, 105 C and
       3.6 V, -40 C.
     - CI: see R9.
   * - R3
     - Keep/clear search leaves a one-sided residual up to one LSB.
     - medium
     - One DAC unit on in TMODE shifts the comparison by -1/2 LSB.
     - SAR bench (row sar_bench); trim bench (row vos_trimmed, 16 samples a corner).
     - CI: abs(Vos) at most 0.275 / 0.230 / 0.294 mV over 16 samples at tt / ss / ff; SAR bench 0 failures.
   * - R4
     - With EN high during power-up the output is a comparator for 11 us, so start-up fails.
     - medium
     - Start-up is judged with EN low; EN rises after the supplies and IREF.
     - top bench (rows startup, function_tt, function).
     - CI: function 0.176 / 0.213 / 0.212 mV, start-up 0 / 0.105 / 0 us at tt / ss / ff
   * - R5
     - Level shifters do not flip at ss, -40 C, VDDL 1.08 V, VDD 3.0 V.
     - high
     - lv input nMOS under an hv cascode gated by VDDL, current-limited pull-ups.
     - ``make io-corners`` (ls_up bench at ss and ff).
     - sim: every io bench passes at tt, ss and ff (io-corners run of the trim-interface cut).
   * - R6
     - The trim step follows IREF while gm1 follows the processor.
     - medium
     - DAC unit from a replica pair driven by V_u = IREF x rppd.
     - dac bench (review).
     - sim: LSB 0.366 / 0.385 / 0.349 mV at tt / ss / ff (decide bench's calibration). Crossings (review, commit 9c2a836): LSB 0.32 to 0.41 mV, range +-9.9 (ss_cold_3v0) to +-13.0 mV.
   * - R7
     - The summing stage dominates the untrimmed offset (sigma ~6.7 mV).
     - medium
     - Long-L summing sources; since this cut the bottom mirror is source-degenerated.
     - trim bench, row vos_untrimmed (16 samples a corner).
     - CI: untrimmed offset -7.3 .. 3.3 / -6.9 .. 3.0 / -7.7 .. 3.7 mV over 16 samples at tt / ss / ff, inside the +-11 mV range.
   * - R8
     - Power-up leaves the SAR and the shifters in unknown states.
     - medium
     - rst_n resets every flop; without VDDL the code shifters rest at 100000 (bit 5's shifter
       wired inverted) and TMODE at 0.
     - Icarus reset test (row sar_reset); top bench power-up 2 with VDDL 2 us after VDD.
     - CI: sar_reset 0 unknown outputs; start-up 2 no longer waits for VDDL (function 0.176 / 0.213 / 0.212 mV, start-up 0 / 0.105 / 0 us at tt / ss / ff).
   * - Case 1
     - The DAC replica's drive (5.6 mV) was as small as its own offset.
     - medium
     - V_u ~47 mV, a large replica at 1/8 of the n pair's W/L, its difference current divided by
       16.
     - dac bench (review).
     - sim: see R6.
   * - Case 2
     - THD judged without mismatch; the n-to-p offset difference ramps in at the handover.
     - high
     - thd bench trims each sample by bisection (the deck's stand-in for the SAR), row
       thd_mismatch on 16 samples a corner.
     - thd bench, row thd_mismatch.
     - CI: worst of 16 samples -69.5 / -66.4 / -73.5 dBc at tt / ss / ff (met; ss sample 7 has 0.4 dB of margin).
   * - Case 3
     - With IN at VDD/2 the load alone brings OUT to IN, so start-up reads zero.
     - medium
     - Power-ups with IN at 0.5 V and at VDD - 0.5 V; the slower counts.
     - top bench.
     - CI: function 0.176 / 0.213 / 0.212 mV, start-up 0 / 0.105 / 0 us at tt / ss / ff
   * - R9
     - UGF 7.4 / 8.5 / 9.1 MHz at 3.0 V, 105 C on ss / tt / ff.
     - high
     - Cascoded Miller compensation into the folding nodes, Cc 2 x 0.47 pF, no nulling resistor;
       Iq ~27 I0; summing cascodes 96/0.4 um; left floating source one pMOS
       (doc/failures.md 25-27).
     - ac bench; rows ugf_hot_low_supply, pm_hot_low_supply, ugf_cold_high_supply,
       pm_cold_high_supply (ss and ff).
     - CI: lowest UGF 18.6 / 16.4 / 17.3 MHz, PM 65.9 / 68.1 / 63.0 deg, GM 13.3 / 13.6 / 12.5 dB at tt / ss / ff (the gain margin now interpolated at the
       -180 deg crossing; 12.5 / 12.8 / 11.8 dB read at the sample before it in the CI of bf94836); at 3.0 V, 105 C UGF 10.5 (ss) and 14.7 (ff) MHz; at 3.6 V, -40 C PM 66.9 (ss) and 58.1 (ff) deg.
   * - R10
     - Seven common-mode points missed the worst; a UGF notch at ff near 2.75 V.
     - medium
     - 0.1 V steps, 0.05 V through the handovers, the worst's Vcm printed. The notch's cause (the
       left branch's nMOS floating source in triode) is removed (doc/failures.md 26).
     - ac bench.
     - CI: the worst figures' Vcm are in the ac bench's output (ugf_vcm_v, pm_vcm_v, gain_margin_vcm_v).
   * - R11
     - The ac bench's operating point needed the transient fallback (ss) or failed (3.6 V,
       -40 C, singular matrix in the divider).
     - medium
     - Keep-alive devices MK1/MK2 in the processor; a clamp on the VMID divider's top node.
     - ac bench logs at every corner and crossing.
     - CI of de52fc0: two points took the transient fallback (tt at VDD - 0.25 V; ss, 3.6 V, -40 C at
       VDD - 0.15 V) while the deck stepped the common mode with alter from the last point's
       solution; the deck is back to alterparam and reset for each point, with which no run of
       the CI of bf94836 took it. In the CIs of d71cdfc and 75bbe7c no ac run took it (logs of the seven runs).
   * - R12
     - Class-AB idle current 49 to 180 uA over the corners; the idle device at 203 uA at the top.
     - medium
     - Top sources 9 I0 and references at the branch's density; L = 1 um for the output pair was
       tried and not kept (PM -12 deg). The idle device stays near Iq at the top: the branch
       current falls by 4 I0 there; a copy of the n half-tail would hold it but adds an offset
       that moves with common mode (doc/failures.md 29).
     - iq bench; opx runs of the follower's operating point.
     - sim: Iq/I0 22 to 32 over tt, ss, ff and ss at 3.0 V, 105 C; supply 462 uA at tt (CI).
   * - R13
     - MC2 in triode at OUT = 0.15 V at 105 C; MB1/MB2 in triode at ff, Vcm 0.1 V.
     - medium
     - VCNF and VCPF re-set; bottom mirror 80/2 um with 0.6 kOhm degeneration. Three later
       attempts were not kept (doc/failures.md 39): VCPF's diode at 5.6/4 um went into a CI that
       failed with item 38's change; VCNF from I0 broke the ac bench's operating point at ss,
       3.6 V, -40 C; wider bottom cascodes alone moved the miss from the cold to the hot end.
       Open in part (listed as summing_headroom).
     - headroom bench (review), least Vds - Vdsat of the devices that must be saturated.
     - sim (review headroom bench, --schematic, commit d71cdfc): MC2 -65.1 mV and MD1 -44.7 mV
       at ff_hot_3v0; MB2 -35.6 mV at ff_cold_3v6.
   * - R14
     - The reversal mirrors worked as simple mirrors (cascodes at 8 to 119 mV).
     - medium
     - VCP and VCN in the wide-swing window from IREF/2. Biases from IREF/2 plus a copy of I0
       saturated every device at the bench's points (doc/failures.md 38) but were not kept: the
       clean-clone CI of 7663f12 with them failed thd_mismatch at ss (-65.04 dBc) on the
       samples that the new devices drew, and took the transient fallback at four ac points.
       Open in part (listed as reversal_cascodes).
     - headroom bench (review); a 30-point hand run of its deck at tt.
     - sim (same runs): M18 -20.8 mV at ss and -106.7 mV at ss_hot_3v0, M16 -74.6 mV at
       ff_hot_3v0, M15 -44.8 mV at ff_cold_3v6.
   * - R15
     - Start-up timed from a fixed 2.97 V.
     - low
     - Timed from 0.9 VDD of the corner.
     - top bench.
     - CI: function 0.176 / 0.213 / 0.212 mV, start-up 0 / 0.105 / 0 us at tt / ss / ff
   * - R16
     - IREF an ideal current source in eight benches.
     - low
     - A 10 uA source with 10 MOhm across it in every bench.
     - bench decks.
     - Done in every deck of benches/.
   * - R17
     - The SAR bench cannot tell when the decision is sampled.
     - medium
     - The bench's decision model puts a decision on CMP 28 ns + 60 ns LSB / abs(margin) after
       TDEC rises (fitted to the decide deck at tt: 351 ns at 1/4 LSB, 35 ns at 8 LSB) and holds
       the last rail until then. The early-sampling SAR is the planted logic fault
       (tests/faults/sar_early_sample.patch).
     - sar bench; [[fault]] on sar_bench.
     - CI: 1264 cases, 0 failures; the planted early-sampling SAR caught (faults 4 of 4 in
       signoff/buffer.toml). sim: the fault fails 802 cases.
   * - R18
     - CI costs ~4.4 core-hours.
     - medium
     - The SAR stand-in's input pins are their input capacitance (the input buffers drove only
       the bridges and took half of each trim run); trim windows 15.3 us instead of 20.5 us; the
       thd and ac decks step with alter instead of alterparam and reset; the ac sweep starts at
       1 MHz; saved nodes and step limits as before.
     - /usr/bin/time around the clean-clone .ci/run.
     - CI: 2.02 core-hours, 22 min on 8 cores (commit 75bbe7c); 2.05 for d3db1ef, 2.36 for de52fc0,
       2.52 for d71cdfc with other jobs on the machine; within 3.
   * - R19
     - The SAR bench does not report code against injected offset.
     - low
     - The bench writes code and residual against injected offset over 1241 points
       (trim_sweep.txt in its run folder) and prints the largest residual in LSB and the codes at
       -20, -10.3, 0, 10.3 and 20 LSB; doc/plots/trim.png plots it.
     - sar bench.
     - CI: largest residual 0.50 LSB; codes 12 / 22 / 32 / 42 / 52 at -20 / -10.3 / 0 / 10.3 /
       20 LSB.
   * - R20
     - The d_cosim wrapper deck cannot fail on a wrong answer and is not in CI.
     - low
     - tests/sar/sar_dig_tb.sp compares every figure with its expected value and prints
       sar_dig_errors; make sar-dig-check fails on an error, an ngspice error or a missing .vvp,
       and runs in make test. Copies with TDEC and TMODE swapped or the bits reversed gave 3 and
       6 FAIL lines (hand runs).
     - make sar-dig-check (CI).
     - CI: sar_dig_errors = 0, every figure as expected.
   * - R21
     - Measurement code inside the decks has no known-answer tests.
     - medium
     - The decks write their records; Tcl measures them: tools/loop_post.tcl (ac: loop gain,
       crossings, margins, worst; 15 cases), tools/settle_post.tcl (24), tools/startup_post.tcl
       (top: start-up rules, tracking, trim time; 12), tools/trim_post.tcl (offsets, code,
       vos_cm_delta; 9), with tools/wave.tcl. The trim_sw review bench keeps its in-deck skew
       measure, which checks itself on two ramps of known skew in both orders.
     - tests/tcl (make test-tcl, CI).
     - CI: the Tcl tests pass (199 cases in that run; the -bode option and tools/wave.tcl
       brought 210 since).
   * - R22
     - Irregular leaf schematics typed out as grids of labels.
     - medium
     - cgm_core, bias, fc_sum, ab_out, ls_up, trim_sw and cmp_rd are drawn xschem schematics with
       the size reasons beside the devices; their netlists are identical to the typed-out ones
       they replace. trim_dac stays typed out by tools/gen_trim_dac.py and tools/spice2sch.py.
     - tests/tools/run.sh; LVS of the core in signoff/core.toml.
     - CI: the netlists build from the drawn schematics and every bench runs on them; LVS of the
       core matches (28 devices).
   * - R23
     - The decision bias (+0.25 to +0.5 mV) was calibrated away by a 1.5 LSB pre-bias.
     - medium
     - Cause: the TDB edge led TD by 5 to 7 ns, so the switches' n and p halves switched apart
       and kicked INN while S_cc had left the loop open. Decision switches now driven from TDB
       alone through matched local drivers; S_cc one gate behind S_fb; pre-bias back to 1/2 LSB
       (doc/failures.md 22-23).
     - decide bench (review).
     - sim: see R1.
