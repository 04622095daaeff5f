Design review
=============

This is the project's review table. It holds every finding of the reviews: the plan's review
before any circuit (R1 to R8), the second review of the plan (cases 1 to 3), the review of the
first cut (R9 to R23), the review of the drawn core, the model and the logic (R24 to R35), the
review of the robustness plan (P1 to P5), the review of the neutralized design (R36 to R40) and
the review of the datasheet's conditions (D1). Each row gives the failing case, its severity, the fix or the reason for none, the test or run that
covers it, and its latest result with the run that made it.

Figures marked CI come from ``signoff run`` in the clean-clone ``.ci/run`` of commit 3404027,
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
       at ff_hot_3v0; MB2 -35.6 mV at ff_cold_3v6. A fourth attempt (tracking biases) and its
       reason for not being kept are in R27.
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
       ff_hot_3v0, M15 -44.8 mV at ff_cold_3v6. Superseded by R27's replica biases (kept).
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
   * - R24
     - The Miller-capacitor nodes float in every trim decision and leave the rails (CCP 4.06 V,
       CCN -0.48 V at ff, 3.6 V, -40 C; 4.06-4.08 V across the S_cc devices).
     - high
     - Park switches hold CCP at VDD and CCN at VSS while S_cc is open, break-before-make from
       the TDB chain (a NOR of TDB and a late copy of NC); S_fb closes over 20-40 ns so that the
       pairs' neutralization capacitors do not carry the reclosing step of INN into DP2 and DN2
       (doc/failures.md 47-48, 54).
     - ratings bench, project rows trim_node_excursion (tt, ss, ff) and
       trim_node_excursion_cold_high_supply (ff, 3.6 V, -40 C); decide bench (review) at
       +-1/2 and +-1/4 LSB.
     - sim (``signoff sim signoff/buffer.toml ratings --corner tt,ss,ff``, commit 4eed559): 67.2 /
       89.2 / 91.0 mV at tt / ss / ff (NF at ff), 67.7-74.0 mV at 3.6 V, -40 C on every process,
       against 464 / 562 / 341 mV before the parks; the decide bench flips right at +-1/2 LSB (tt,
       ss, ff, ff_cold_3v6) and +-1/4 LSB (tt, ss, ff). CI: 67.2 / 89.2 / 91.0 mV at tt / ss / ff, 74.0 mV at ff, 3.6 V, -40 C (met).
   * - R25
     - THD after the trim has 0.4 dB of margin over mismatch at ss (-66.37 dBc), from the n-to-p
       pair offset difference that the mid-supply trim leaves.
     - high
     - Pairs at four times their area (n 32/8 um, p 56/4 um, 0.75 mV sigma of the difference),
       their drain-to-gate transcapacitance neutralized by cross-coupled MIM capacitors (the
       larger pairs alone took the phase margin at ff, 3.6 V, -40 C from 58.5 to 27.1 deg);
       fc_sum's share stays 0.90 mV with the kept bottom mirror, so P2's 0.45 mV budget is unmet
       and the pairs' area carries the margin (doc/failures.md 42, 45, 52, 58).
     - project row thd_mismatch_margin (-69 dBc on the CI's 16 samples a corner);
       ``make population`` (thd and trim at ss, 96 samples, seed 96).
     - CI: thd_mismatch_margin worst -76.2 / -72.5 / -79.9 dBc at tt / ss / ff (met); thd_mismatch the same. ``make population`` (commit 4eed559, ss, 96 samples,
       seed 96): THD after the trim -90.5 to -67.95 dBc, 1 of 96 above -69 dBc and none above
       -66 dBc; the trim bench's 96 samples were not run (time).
   * - R26
     - The UGF at 3.0 V, 105 C is set by one point at the top rail (10.54 MHz, ss).
     - medium
     - Output pMOS MOP and its reference MA8 at L 0.4 um.
     - ac bench, rows ugf_hot_low_supply and pm_cold_high_supply.
     - sim: UGF at ss, 3.0 V, 105 C 11.17 MHz with the former pairs (10.54 before). CI: 11.51 MHz (ss) and 15.21 MHz (ff) at 3.0 V, 105 C, lowest UGF 19.54 / 16.73 / 18.78 MHz at tt / ss / ff.
   * - R27
     - The reversal cascodes' pending reason was wrong, and the headroom bench sampled 5 points.
     - medium
     - The reversal mirrors' cascode biases come from low-voltage diodes fed by 1/8 replicas of
       the processor's branches with a 1 uA floor from IREF (doc/failures.md 57). fc_sum's from
       replica stacks fed by I0 saturated every summing device (doc/failures.md 51) but were not
       kept, since with the neutralized core the ac bench's operating points fell back
       (doc/failures.md 58). The headroom bench sweeps the ac bench's points. Open in part
       (reversal_cascodes: the tails' cascodes between the points; summing_headroom).
     - headroom bench (review) at tt, ss, ff and the four crossings, --schematic.
     - sim (commit b89d4ef-f483b5d, five points): least margin of M7-M18 148.8 / 125.0 / 63.0 mV
       at tt / ss / ff, 89.7 to 125.0 mV at the crossings (before: -20.4 mV at ss, -104.4 mV at
       ss_hot_3v0). Between the points (0.05 V hand sweep) M18 reaches -151 mV at tt and M16
       -65 mV at ff. fc_sum as before: MC2 -65.1 mV at ff_hot_3v0, MB2 -35.6 mV at ff_cold_3v6.
   * - R28
     - The model's output is a 1 Ohm source.
     - medium
     - Open: the next issue (model output stage).
     - -
     - Not run in this issue.
   * - R29
     - The model is compared on UGF alone; a factor of 2 in its poles passes.
     - medium
     - Open: the next issue (phase margin rows, a pole-pair fault).
     - -
     - Not run in this issue.
   * - R30
     - The model has no offset and no offset change over common mode.
     - low
     - Open: the next issue.
     - -
     - Not run in this issue.
   * - R31
     - The SAR bench's decision model is faster than the circuit.
     - low
     - Open: the next issue (ramp constant from the slowest corner).
     - -
     - Not run in this issue.
   * - R32
     - No bench notices ngspice's transient fallback for the operating point.
     - low
     - tools/oplog.tcl fails a run whose ngspice log shows source stepping or the transient
       fallback; loop_post.tcl, thd_post.tcl and gm_post.tcl read the run's log, headroom_post.tcl
       its own (the headroom deck's operating points). It caught ``.options noopiter`` sending an
       ss point of the ac bench to the transient fallback (doc/failures.md 55).
     - tests/tcl/oplog.test and a case of each post script's tests with a clean, a
       source-stepping and a transient log, a missing and a garbled one.
     - CI: every ac, thd and gm run of the configuration passed the check (a fallback would have
       failed the run); 243 Tcl cases pass.
   * - R33
     - The schematic's pairs are not the drawn pairs (ng=2 against four units).
     - low
     - ng=4 in the schematic, equal to the four drawn units; no pair exception in the layout
       test.
     - gm bench, schematic against extracted.
     - sim: gm spread 6.78 / 6.48 / 7.25 % at tt / ss / ff both ways (doc/failures.md 42).
   * - R34
     - The loads between the blocks were dropped with the core's wire loads; the p pair's well
       has no capacitance.
     - low
     - 20-30 fF on DN1/DN2/DP1/DP2, VB1, VB3, VCN and VCP back in cgm_amp until that level is
       drawn; TP is a port of the core and cgm_amp adds the well's 146 fF (drawn area and
       perimeter at the kit's n-well junction figures, doc/failures.md 44).
     - ac rows.
     - See R9 and R25.
   * - R35
     - The p pair's routing is not symmetric (DP2-TP 7.16 fF, DP1-TP 6.01 fF).
     - low
     - A trunk on each side of each tail, the neutralization capacitors side by side with their
       bottom plates on the inputs (doc/failures.md 43, 46).
     - extracted capacitances of the core (signoff/core.toml's run).
     - sim: DP1-TP 14.42 / DP2-TP 14.37 fF, DN1-TN 7.14 / DN2-TN 7.05 fF, DP1-DP2 2.09 fF,
       DN1-DN2 2.12 fF (before the plates moved 0.1 um apart, doc/failures.md 56).
   * - P1
     - Four-times pairs lose phase margin through S_fb's pole.
     - high
     - The loss was larger and elsewhere: the pairs' transcapacitance (R25), neutralized in the
       core. S_fb at 32/64 um (168 Ohm at ss) was not kept (it tipped an operating point at ss,
       3.6 V, -40 C into a failing fallback, doc/failures.md 59); it stays at 20/40 um (272 Ohm).
     - ac at ff, 3.6 V, -40 C, by hand before the core was redrawn, then the rows.
     - CI: PM 93.3 / 97.5 / 87.0 deg at tt / ss / ff, 103.0 / 88.4 deg at 3.0 V, 105 C; at 3.6 V, -40 C not measured (the ac operating point fails at Vcm 3.0 and 3.25 V on ss and ff; pending).
   * - P2
     - The 0.75 mV target was the pairs' share alone; the summing stage adds ~1 mV.
     - high
     - Measured term by term (doc/design.md): the kept mirror gives 0.90 mV at tt and 0.78 mV at
       ss; 1.2 kOhm bypassed by 2 pF gave 0.53 / 0.47 mV but needed the tracking VCNF that was
       not kept (doc/failures.md 52, 58). The 0.45 mV target is missed; the pairs' area carries
       THD after the trim.
     - hand-run term decks (doc/design.md); row thd_mismatch_margin.
     - See R25.
   * - P3
     - A trim of each pair cannot meet the 128-clock row.
     - high
     - That route is closed; the area route carries the target.
     - -
     - -
   * - P4
     - A bias that follows its branch current has no operating point at the keep-alive current.
     - high
     - The reversal mirrors' tracking biases have a floor of about 1 uA from IREF and keep-alive
       copies in their replicas (0.5 uA lost an ac operating point, doc/failures.md 57).
     - ac bench logs at every point (tools/oplog.tcl in CI); top bench with rail_gap 0.1
       (IN at 0.1 V and VDD - 0.1 V in the power-ups).
     - sim (``signoff sim signoff/buffer.toml top --corner tt --at rail_gap=0.1``): start-up
       0.047 us and tracking 0.164 mV with the neutralized core before the bias changes, 0.058 us
       and 0.18 mV with the reversal replicas (their branch, commit f483b5d). CI: the ac runs at
       tt, ss, ff and the four 3.0 V, 105 C and 3.6 V, -40 C conditions took no fallback.
   * - P5
     - The supply budget was stale; the new copies could spend the rest.
     - medium
     - Copies at most 1/8 of their branch.
     - iq bench, row supply_current.
     - CI: supply current 461 uA at tt (limit 500).
   * - R36
     - A full-range input step forward-biases the summing stage's junctions in normal mode; a
       sampling kick puts CCP above VDD.
     - high
     - Not fixed yet: clamps that stay off in normal swing, or a summing stage that sources the
       neutralization capacitors' current, keeping every loop margin.
     - Planned: a full-range step and sampling-kick bench with a project row (100 mV beyond a rail).
     - Open: not built (signoff/pending full_range_step).
   * - R37
     - Two loop rows met before (UGF and PM at 3.6 V, -40 C) stand in pending: every point's
       operating point starts cold and gmin stepping tips trim_sw's drivers.
     - high
     - Not fixed yet: warm-start each point's operating point from one dc sweep of Vcm.
     - ac rows at 3.6 V, -40 C with no fallback (tools/oplog.tcl).
     - CI (commit 8985879): still no operating point at ss and ff, Vcm 3.0 and 3.25 V; both rows
       in signoff/pending.
   * - R38
     - The pending reason of reversal_cascodes said no cascode bias prevents the tails' cascodes
       leaving saturation; the 1 uA floor sets VCN there.
     - low
     - Reason corrected in signoff/pending; the lower floor (0.1-0.2 uA) is not built.
     - Headroom deck in 0.05 V steps at the seven corners.
     - Open: reason corrected, circuit unchanged (reversal_cascodes pending).
   * - R39
     - R25 credited fc_sum with a cut to 0.53 mV that was taken out.
     - low
     - R25 states the kept share (0.90 mV) and that the 0.45 mV budget is unmet.
     - Reading R25 against doc/failures.md 52 and 58.
     - Fixed in R25.
   * - R40
     - The locked model_ugf, met before, stands in pending; model SFDR unmeasured, the model pole
       fault unjudged.
     - medium
     - Not fixed yet: the model's loop to carry the fitted zero (and R28's output stage).
     - Model rows; the pole fault caught.
     - CI (commit 8985879): model_ugf gives no value at tt, ss, ff (signoff/pending).
   * - D1
     - Five datasheet figures held under narrower conditions than stated.
     - low
     - Rows and text name their conditions.
     - Datasheet and README text.
     - Excursion, settling and supply rows name their conditions; trimmed offset and sampling after
       DONE stated (commit 8985879).
