# Design failures

What failed on the way, its cause and its fix; newest last. Runs are `signoff sim
signoff/buffer.toml BENCH --corner C` on the schematic unless a line says otherwise.

## First cut (issue 2)

1. **THD at ff was -55 dBc** (limit -66). Cause: at ff, 3.6 V, 105 C the processor's I0 grows
   ~1.25x, so fc_sum's top sources (W/L 12) and bottom mirror (W/L 2.5) needed Vov 0.7-0.9 V and
   sat in triode under their cascodes; the offset moved by 16 mV over common mode. Fix: top
   sources W/L 48 (192/4 um), bottom mirror W/L 20 (80/4 um); THD ff -64 dBc.
2. **THD at ff was still -64 dBc**, with a 1.8 mV offset step where the p pair turns off. Cause:
   fc_sum's cascodes shared the processor mirrors' biases (VCP = VDD-1.9 V, VCN = 1.5 V), so at ff
   the right-branch cascodes had 0.05-0.1 V across them (GP = VDD-0.62 V, GN = 0.66 V) and DP1/DP2
   differed by 75 mV, which the p pair and the bottom mirror turned into an offset. Fix: own
   cascode biases VCPF/VCNF for fc_sum (folding nodes ~0.3 V from the rails) and wider cascodes;
   THD tt -84, ss -88, ff -82 dBc.
3. **UGF 9.0 MHz at ff at VDD-0.15 V** (limit 10). Cause: the output pMOS is in triode there
   (150 uA into the load at 0.15 V from the rail) and the second stage's gain collapses. Fix:
   output pair 200/0.5 um and 60/0.5 um with the class-AB replicas scaled to keep Iq; 10.7 MHz.
4. **Phase margin fell to 51 deg at ff** after fix 2. Cause: the wider cascodes and top sources
   load the folding nodes (lower folding poles). Fix: nulling resistor 0.8 -> 3.5 kOhm, which
   puts the Miller zero in the left half-plane near 70 MHz; PM tt 64, ff 60 deg.
5. **Trimmed offset +0.4 to +0.65 mV on all 16 samples at tt** (limit 0.6). Cause: opening S_cc
   for each decision injected the switches' channel charge into GP/GN, which are high-impedance in
   open loop; the decisions were biased by ~+0.3-0.5 mV (seen at nominal: code 31 with +0.29 mV
   read as low). Fix: S_cc sized for R_on ~0.5 kOhm instead of 0.1 kOhm (Rz is 3.5 kOhm), the
   pMOS of S_cc1 (GP side) and the nMOS of S_cc2 (GN side) chosen so their charges cancel at OUT.
6. **The ac bench's first loop-gain formula** (a form of Tian's) gave no unity-gain crossing.
   Cause: its current sign convention did not match the probe's. Fix: Middlebrook's double
   injection written out in the deck (Tv from the voltage run, Ti from the current run); its
   results agree with an L/C loop break run by hand (UGF 15 MHz, PM 66-72 deg at typical).
7. **Benches printed no figures**: `.meas` results are not vectors in the control section of this
   ngspice, a `>` in a control `if` is read as an output redirect, and a deck with `.tran` and a
   control `run` simulated twice. Fix: measures in the control section, `gt`/`lt`, no `.tran` line.

## Trim interface, logic and measurement code (first cut, helpers' blocks)

8. **The first decision model of the SAR bench had the half-LSB shift with the wrong sign**, so
   every search ended 0.5-1.5 LSB off (1249 of 1264 cases). Cause: the brief wrote the extra unit
   as +1/2 LSB of code. Fix: it acts as -1/2 LSB of code (it raises OUT); trim_dac's extra unit
   pulls from DN2 in TMODE.
9. **The reset test missed an unknown EN after a mid-run reset pulse** in RTL (an unknown
   condition takes the else branch). Fix: the reset test also runs on the Yosys gate netlist and
   counts unreset flops.
10. **d_cosim with a missing .vvp does not stop ngspice** (all outputs stay low). Fix: the hand-run
    check fails on that message; in signoff the DONE measure fails.
11. **ls_up did not rest at OUT = 0 without VDDL** (symmetric latch settled high at ff). Fix: a
    built-in power-up imbalance (unequal pull-ups, a keeper on OUT, a MOS capacitor OUTB-VDD). It
    holds for load ratios C(OUTB)/C(OUT) up to 4; a later loss of VDDL with OUT high keeps OUT high.
12. **ls_up did not flip at ss** with a 10 um cascode (0.3 V overdrive at VDDL 1.08 V). Fix: 20 um
    cascode, pull-up L = 1 um; tplh 7.6 ns at ss.
13. **VMID divider floated** (singular matrix) with a header and a footer both off. Fix: header only.
14. **CMP rose 127 mV above VDDL** at ss on a fast OUT edge (Miller coupling). Fix: smaller
    down-shifter devices and a 20 fF MOS capacitor on CMP.
15. **The tcltest runner read the error text instead of the script's stdout** for a non-zero exit.
    Fix: stdout and stderr to files.
16. **The flow's first floorplan was moved by the floorplanner** (IFP-0028): core edges must sit on
    the row height as well as the site width. Fix: edges on both grids.
17. **Each trim decision is biased by ~+0.25 mV** (nominal tt, hand run of benches/trim.sp with
    OUT, CMP and INP/INN written out). Cause: at the TDEC edge S_fb opens and S_mid_n closes while
    the level shifter's TDB edge leads TD by ~2 ns; their gate charge kicks INP - INN by up to
    -79 mV for ~10 ns (~-0.5 mV us in all), which GP/GN integrate while S_cc is open, so OUT starts
    each decision ~0.5 V low and a +0.29 mV residual barely reaches the reader's trip in the slot.
    Tried: S_cc resized and charge-balanced (item 5) and a half-size dummy of S_fb on INP; neither
    moved the bias by more than ~0.02 mV. With it the 16 tt samples trim to +0.12 .. +0.43 mV
    (limit 0.6), one-sided. Open: balanced input switching (matched edges, switches on both inputs
    with the same impedance behind them) or S_cc opening after S_fb.
    At ss the same bias grew to +0.3-0.5 mV and 2 of 16 samples trimmed to 0.65 and 0.84 mV
    (limit 0.6; trim bench, `signoff sim signoff/buffer.toml trim --corner ss`). Fix (attempt 2):
    the TMODE pre-bias of the DAC from 1 unit (1/2 LSB) to 3 units (1.5 LSB), the added LSB
    cancelling the comparison's measured offset; this cancels a measured systematic error and
    leaves its spread over corners and mismatch (about 0.3 mV) in the residual.
18. **The first decide bench expected CMP = 0 for code 32 and read 1.** Cause: its code choice
    left out the TMODE pre-bias (1.5 LSB), so code 32 was +0.30 mV in unity gain, at the
    comparison's threshold. Fix: code 33 in that slot (-0.06 mV in unity gain, ~-1 LSB as decided).

## Second review, case 2: THD over mismatch (issue 4)

19. **THD after trim -64.8 dBc on one of 16 samples at tt** (limit -66; row thd_mismatch,
    `signoff sim signoff/buffer.toml thd --corner tt --samples 16`; h3 -65.0 dBc; 16 values
    -83.5 to -64.8 dBc). Cause: the n pair (8/2 um, 16 um2) had sigma 2.5 mV of dVt a pair, the
    largest term of the n-to-p offset difference that the mid-supply trim leaves and the handover
    ramps in (p pair 0.85 mV, bottom mirror ~0.7 mV, top sources ~0.3 mV, estimated from the
    kit's mismatch parameters). Attempts, all at tt unless named:
    - a: n pair 24/6 um and p pair 56/4 um (same W/L): PM fell from 64.1 to 50.9 deg (limit 55)
      from the pairs' tail and drain capacitance; not kept.
    - b: n pair 24/6 um alone: THD worst -72.3 dBc over the 16 samples, but PM 57.5 deg at tt,
      so about 53 deg at ff (ff ran 4 deg below tt); not kept.
    - c: b with the zero resistor 13 -> 17 um of rppd (~4.6 kOhm): PM 60.1 deg at tt, gain
      margin 13.5 dB; ff would sit near the 55 deg limit; not kept.
    - d (kept): n pair 16/4 um (64 um2, 1.24 mV) and the 17 um zero resistor: PM 64.5 tt,
      59.6 ff deg; gm spread 6.6 % tt; settling 86 ns tt; THD worst over 16 samples -71.2 tt,
      -69.9 ss, -68.4 ff dBc (ff sample 2, h2 -69.0 dBc). The margin at ff is 2.4 dB; the next
      step would be a larger n pair with the phase bought back in the summing stage's mirror pole.

## Offset change over common mode after trim (stretch row)

20. **vos_cm_delta 5.06 mV at tt sample 8** (stretch limit 2 mV; CI's `signoff run` this session,
    schematic; 48 values 0.15 to 5.06 mV, 21 above 2 mV; worst 5.02 ss, 4.84 ff). Cause: the trim
    cancels the offset at mid-supply only; near the rails one pair alone works, and the n and p
    pairs' random offsets differ (the same difference that second review case 2 names). The
    16/4 um n pair of item 19 lowered its share, yet 1.2 mV of n-pair sigma with 0.85 mV of
    p pair and the mirrors leaves a difference of sigma ~1.7 mV (estimated from the kit's
    mismatch parameters, as in item 19), so 2 mV is not met at 16 samples. No attempt aimed at this row yet (the row gates nothing); it stays in
    signoff/pending. The next step would be larger pairs and mirrors with the phase bought back,
    or a second trim at one rail.

## Trim interface, second cut (first-cut review R11, R23, R8)

21. **The ac bench hit a singular matrix at an inner node of a divider rppd** (ss process at
    3.6 V, -40 C, Vcm 1.0 V: `check node n.xdut.xsw.xr7.nr1#i2`, with r3_cmc vmax warnings on
    the chain; `signoff sim signoff/buffer.toml ac --corner ss --at vdd=3.6 --at temp=-40`).
    Cause: in normal mode the VMID divider's top node RT hung on the off header alone. Fix: an
    nMOS clamp from RT to VSS on TMB, so the header and the clamp form an inverter that drives RT
    to VSS in normal mode. Those warnings are gone at that crossing, but the chain nodes still
    draw singular-matrix and vmax warnings at other points (ff nominal, ff 3.0 V 105 C, tt 3.6 V
    -40 C), as does the node between Cc and Rz in ab_out (outc1, outc2), each time followed by a
    successful gmin stepping. The transient fallback that the
    bench needs at cold for Vcm VDD - 0.5 V and VDD - 0.15 V (ss, ss and tt at 3.6 V -40 C) is not
    in the trim interface: with trim_sw, cmp_rd and the shifters replaced by ideal parts and
    trim_dac removed (hand runs of the bench's own deck at ss, Vcm 2.5 V, and at ss 3.6 V -40 C,
    Vcm 3.1 V), the operating point still came only from the fallback. Its cause lies in the
    amplifier (bias, cgm_core, fc_sum, ab_out) and is open.
22. **Each trim decision had a threshold of its own of about +0.25 mV** (items 17, 18; design
    review R23). Cause: the shifter of TDEC pulls TDB down at once and lets TD rise through its
    current-limited pull-up, 5.0 ns later at tt and 6.8 ns at ss (hand run of the shifter with
    its wire load), and the switches' gates hung on those two nodes, so S_fb, S_mid_n and S_cc
    switched their n and p halves apart and kicked INN while S_cc left GP and GN
    high-impedance. The decide bench with a residual of +1/2 LSB after the low rail read CMP = 0
    (tt, old design, +0.19 mV in unity gain). Fix: trim_sw drives every decision switch from TDB
    alone, through local inverters sized so that the n and p gates cross mid-rail within 0.24 ns
    of each other on both edges at tt, ss and ff (`make io-corners IO_CORNERS="tt ss ff"`, TDB
    from a 2 ns edge; a hand run with the shifter driving TDB gave up to 0.86 ns at ss), with
    S_cc 0.28 to 0.34 ns behind S_fb. The decide
    bench now reads CMP right at +1/2 and -1/2 LSB at tt, ss and ff, and at +1/4 and -1/4 LSB
    too (`--at frac=0.25`: +-0.09 to +-0.11 mV), so any threshold left is under 1/4 LSB. The
    TMODE pre-bias of trim_dac is back to one unit (1/2 LSB).
23. **A 40 ns delay of S_cc stopped decide runs with a time step too small.** The first fix of
    item 22 opened S_cc ~40 ns after S_fb (a starved inverter on a capacitor and a NAND), so that
    the input kick would decay while GP and GN were still on the Miller capacitors; it cut the
    jump of OUT at the decision start from +170 mV to +43 mV (hand runs of the decide deck at tt).
    But 6 of 8 decide runs at tt and ss (`signoff sim tests/review/review.toml decide`) stopped
    as S_cc opened (`Timestep too small ... trouble with node "iref"`), with a MOS or a MIM delay
    capacitor and with one 20 um or two 10 um starved devices alike (ff passed 3 of 3); with S_cc
    one gate behind S_fb, 3 of 3 hand runs of the same deck and the decide runs at tt, ss and ff
    passed. The cause was not found. S_cc now switches one gate (~1 ns) behind S_fb.
24. **Start-up 2 of the top bench waited for VDDL** (2.9 us at tt and ff; power-up 2 with VDDL
    2 us after VDD). Cause: without VDDL all six code shifters rest at 0, so the code sits at
    000000, not at the SAR's reset code 100000. The DAC's reference node keeps its charge through
    the 0.5 us power cycle (0.41 V against 0.53 V settled), so the DAC acts at once and OUT sat
    +9.6 mV from IN at VDD - 0.5 V; when VDDL came up the code jumped to 100000 and kicked OUT
    out of the 20 mV band (hand run of the top bench's power cycle at tt, old design). Fix:
    bit 5's shifter is wired inverted in cgm_buffer, so that the code rests at 100000 without
    VDDL.

## Corners and the ends of the range (first-cut review R9-R14)

Runs are `signoff sim signoff/buffer.toml ac --corner C [--at vdd=V --at temp=T]` unless a line
says otherwise; "3.0 V, 105 C" is the slow or fast process at that point with the corner's own
passives (ss: wcs, ff: bcs).

25. **UGF 7.4 to 9.1 MHz at 3.0 V, 105 C** (first cut, every process; design review R9). Cause:
    gm1 follows the processor's I0, which follows mobility: at 3.0 V, 105 C it is 0.58x of
    typical (78 against 134 uS, gm bench), while Cc was fixed at 2 x 0.6 pF. Attempts:
    - a: Miller with Rz kept, Cc 2 x 0.4 pF, output pair and its references at L = 1 um (R12):
      PM fell to 40 deg at tt (the output pair's gate capacitance on GP/GN), and the lowest UGF,
      at Vcm = VDD - 0.15 V, did not move (11.5 MHz at tt). There the output pMOS is in triode
      sourcing the load and the idle current, so the output stage's gain A2 is small and the
      loop gain falls by A2 / (1 + A2 + C_GP/Cc); not kept.
    - b: L back to 0.5 um and the bottom mirror of fc_sum at L = 2 um instead of 4 um (its gate
      capacitance made a doublet worth ~12 deg at the UGF): PM 64 deg at tt, but the gain margin
      at ff, 3.6 V, -40 C was 8.7 dB, and the nulling resistor only traded phase margin against
      gain margin (13, 17, 22 um of rppd: PM 54.6/57.0/58.9 deg, GM 9.9/8.7/7.3 dB there).
    - c (kept): cascoded Miller compensation. Cc reaches the folding nodes DN2/DP2 (the
      cascodes' sources) through S_cc, with no nulling resistor. The UGF at VDD - 0.15 V rose
      from ~11 to ~14 MHz at 3.0 V, 105 C (bcs), since the output stage's low gain there no
      longer divides the loop gain as much. With Cc 2 x 0.55 pF the slow process at 3.0 V,
      105 C (wcs) still gave 8.4 MHz, at a notch near Vcm = 1.95 V (item 26).
    Final (after items 26 and 27): Cc 2 x 0.47 pF; UGF 10.6 MHz at ss, 3.0 V, 105 C (Vcm
    2.85 V) and 14.9 MHz at ff there; PM 59.5 deg and GM 10.7 dB at ff, 3.6 V, -40 C (extracted
    core, this session's runs).
26. **A UGF notch of ~12 % over 0.2 V of common mode** (design review R10: at ff near 2.75 V in
    the first cut; here at ss, 3.0 V, 105 C near 1.95 V, 8.5 against 9.8 MHz beside it, while
    the gm bench was flat there). Cause: the left branch's floating source was a copy of the
    class-AB pair, biased by VABP/VABN. Its nMOS has its Vgs set by VABN and the bottom mirror's
    diode, so it took the whole branch current and went into triode while its pMOS turned off,
    which left L1 at a high impedance; 0.3 pF added at L1 moved the notch UGF from 9.9 to
    7.3 MHz, while 0.3 pF on TP, TN, DP1, DP2, DN1, L2, GP, GN, r1, r2, t1a, t2a or n2 moved it
    by 0.2 MHz at most (schematic core, points 1.75, 2.05, 2.3 V). Fix: the floating source is
    one pMOS at twice MAP's width; the UGF there is 12.8 MHz (same run).
27. **Gain margin 8.5 dB at ff, 3.6 V, -40 C** with Cc 2 x 0.42 pF. The phase falls fast above
    the UGF while the magnitude still falls at 20 dB/dec. Measured one change at a time there:
    fc_sum's top cascodes 48/0.5 -> 96/0.4 um +0.8 dB; top sources 192/4 -> 96/2 um +0.7 dB;
    output Iq +50 % +0.9 dB; a half-size n pair +1.7 dB (not taken: it sets the THD over
    mismatch, item 19); the DAC's steering switches 0 dB. Fix: the first two, Iq from 20 to
    ~27 I0 (bias branches at IREF/2 and references at I0 pay for it: supply 462 uA at tt), and
    Cc 2 x 0.47 pF.
28. **The ac bench's operating point needed the transient fallback** at ss for Vcm 2.5-2.9 V
    (design review R11), and with the new amplifier also at tt near the top. Cause: with the
    input near VDD, M1 is off and the whole p side of the processor (n1, r1, r1b, t1a, t1b, TP)
    carries only leakage, so Newton's iterates have nothing to hold on to; 1 GOhm from n1 and r1
    to VSS (a diagnosis, not kept) made the op converge, either one alone did not. Fix:
    keep-alive devices MK1 (45-65 nA into n1, gate VB3) and MK2 (40-100 nA out of n2, gate VB1)
    in cgm_core; the op converges by gmin stepping at every Vcm at tt, ss and 3.0 V, 105 C; the
    gm spread moved by under 0.3 points.
29. **Class-AB idle current did not follow I0** (R12: 49 to 180 uA over the corners, with the
    idle MON at 203 uA at OUT = VDD - 0.15 V, tt). Cause: fc_sum's top sources had a 20 uA floor
    from IREF, so the class-AB branch current and the references at 2 I0 drifted apart over
    PVT. Fix: top sources 9 I0, references at the branch's density; Iq/I0 is 22-32 over tt, ss,
    ff and 3.0 V, 105 C (opx runs). Left as it is: the branch current still falls by 4 I0 from
    the bottom to the top of the common-mode range (the n pair's half-tail), so at the top the
    class-AB control keeps the idle device near Iq instead of lowering it (MON 240 uA at
    OUT = 3.0 V, tt). A copy of the n half-tail into the top sources would hold the branch
    constant but adds an offset that moves with common mode (~1 mV sigma, estimated); not done.
    L = 1 um for the output pair (attempt 25a) was not kept.
30. **Reversal mirrors worked as simple mirrors** (R14: M8, M10, M16, M18 at 8-119 mV). Fix:
    VCP and VCN moved to the wide-swing window (VDD - 1.3 V and 1.25 V at tt, from IREF/2);
    headroom bench: every listed device saturated at tt and ff. Left: over 0 to 4 I0 the window
    that keeps both devices of the nMOS mirror saturated closes at the slow and hot ends with
    the core's sizes (Vov15 + Vov16 at 4 I0 exceeds Vtn less margins), so VCN keeps the bottom
    devices saturated and the cascodes M16/M18 sit in triode at mid-supply (ss -18 mV,
    ss 3.0 V 105 C -99 mV). Widening M16/M18 alone did not help (ss 3.0 V 105 C -115 mV).
31. **vos_cm_delta 3.7 mV on a tt sample** after items 25-27 (stretch limit 2 mV; 4 samples,
    0.19 to 3.69 mV; untrimmed offset sigma 3.6 mV), the attempt aimed at this row. Cause: the
    bottom mirror of fc_sum carries 13 I0 at the bottom of the common-mode range and 5 I0 at
    the top, so its mismatch gives an offset that moves by ~8 I0 x (dI/I) / gm1 over common
    mode, and at 80/2 um (item 25b) it became the largest term (~2 mV sigma, estimated from the
    kit's mismatch figures). Fix: rppd source degeneration of MB1/MB2 (1.2 kOhm, gm R ~0.5) and
    VCNF 0.11 V higher for its drop; same 4 seeds at tt on the schematic core: vos_cm_delta 0.78
    to 1.23 mV, untrimmed sigma 0.96 mV. 2 kOhm gave 0.75 to 2.0 mV but cost 3 deg more phase
    margin at 3.6 V, -40 C (56 deg); MB at 40/2 um with 2 kOhm left MB in triode at ff, Vcm 0.1 V.
    The n-to-p pair offset difference (item 20) remains. In the clean-clone CI of commit
    9c2a836 (1.2 kOhm) vos_cm_delta was 0.015 to 4.67 mV over the 48 samples (13 above 2 mV)
    and thd_mismatch missed: -65.98 dBc at ss sample 7. That sample's THD got worse with more
    degeneration (2 kOhm -65.65, 1.2 kOhm -65.98, 0.6 kOhm -66.37, none -66.56 dBc; `signoff sim
    signoff/buffer.toml thd --corner ss --samples 16` on variants), so its mirror mismatch had
    partly cancelled the pairs' difference. Kept: 0.6 kOhm (thd_mismatch -69.5 / -66.4 / -73.5 dBc
    at tt / ss / ff over 16 samples each, the same runs).
32. **The bottom mirror of fc_sum leaves saturation at ff, 3.6 V, -40 C with wcs passives**
    (crossing ff_cold_3v6, `signoff sim tests/review/review.toml headroom --corner ff_cold_3v6
    --schematic`): MB2 at Vds 0.09 V against Vdsat 0.28 V with 165 uA (13 I0) at Vcm 0.1-0.15 V,
    and the gm spread there is 15.7 % (gm bench, within the 20 % of every corner; 12.8 % with bcs
    passives, 9.0 % before item 31). Cause: item 31's degeneration drops ~0.2 V more at the
    largest current, while VCNF comes from IREF and does not follow I0 up at the fast, cold end.
    Not mended in this cut: a wider MB (lower Vdsat) costs phase margin in the mirror pole, and a
    VCNF from I0 moves the other crossings; listed in signoff/pending. At ff, 3.0 V, 105 C MC2
    sits 65 mV into triode at Vcm 0.1 V (same bench), as in design review R13's case.

## SAR bench and measurement code (design review R17, R20, R21)

33. **The SAR bench passed a SAR that captured CMP 100 ns into the open loop** (design review
    R17; the capture on slot clock 4, written into the code at clock 16, so every output's
    timing stayed right). Cause: the bench's decision model put the decision on CMP by the next
    falling clock edge, while the real path needs 350 ns for 1/4 LSB and about 1.3 us for the
    smallest residuals (decide bench at tt, residuals of 1/4 to 8 LSB). Fix: the model lands
    each decision 28 ns + 60 ns LSB / |margin| after TDEC rises and holds the last rail until
    then. The early-sampling SAR (tests/faults/sar_early_sample.patch) now fails 802 of 1264
    cases and the RTL passes (`signoff sim signoff/buffer.toml sar --corner tt`, this session).
34. **The SAR bench's first figure line was lost in signoff's log.** Cause: tests/sar/run.sh
    wrote the unknown-output names through `tee /dev/stderr`, which reopens the log that holds
    both streams and truncates it, so the lines printed before it became NUL bytes and the
    first figure after them was not read. Fix: the names go to the open stderr descriptor.

## Verilog-A model

35. **The model missed the transistor UGF by 23 % at VDD-0.15 V** (tt, model bench, first
    form: GBW in proportion to the gm sweep, poles fitted at mid-supply). Cause: within about
    0.2 V of either rail the follower's loop gain falls below what the input stage's gm gives
    (0.93 at 0.15 V, 0.83 at VDD-0.15 V, against 0.97 to 1.02 elsewhere over the ac bench's 42
    points), as the output device runs out of headroom, and the gm bench, with GP and GN held,
    cannot show it. Fix: a loss term 1 - a exp(-d/w) on each side, d the output's distance from
    the rail, with a and w fitted from the two loop points nearest that rail; the model's worst
    error became 3.6 % (tt), at VDD-0.4 V, a point that feeds no fit.
36. **The fit stopped at ss and ff** ("the gm rows do not reach both ends of the window"). Cause:
    the model bench's deck fragments kept `.param vdd=3.3` after the included signoff header, so
    every transistor run of the bench was at 3.3 V whatever the corner. Fix: the fragments set no
    supply; the fit's checks that the gm sweep reaches VDD-0.1 V and that the follower sweep ends
    at VDD caught it.

## Offset change over common mode (stretch row vos_cm_delta)

37. **vos_cm_delta stays near 4 mV after the bottom mirror's degeneration** (item 31; worst of
    48 samples: 3.83 mV in the clean-clone CI of commit bf94836, 4.03 mV in that of de52fc0,
    whose trim bench draws other samples since the SAR stand-in lost its input buffers). Cause, from the kit's mismatch figures
    (sg13g2_moshv_mismatch.lib: delvto 7 mV um for nMOS, 4.5 mV um for pMOS, one sigma): the n
    pair (16/4 um) has a sigma of 1.24 mV and the p pair (28/2 um) 0.85 mV, so the n-to-p offset
    difference that the single mid-supply trim cannot cancel has a sigma of 1.5 mV, and its
    largest magnitude over 48 samples is about 3.4 mV before any other device. No fix in this
    design: 2 mV needs both pairs at about four times their area, a new core with new
    capacitances and a new layout. The row stays in the pending list with its figure.

## Reversal mirrors (design review R14)

38. **The reversal mirrors' cascode biases from IREF/2 did not follow the mirror current**
    (item 30; headroom review bench with --schematic, commit d71cdfc: M18 -106.7 mV at ss,
    3.0 V, 105 C; M16 -74.6 mV at ff, 3.0 V, 105 C; M16 -5.1 mV at ff; M15 -44.8 mV and M7
    -41.0 mV at ff, 3.6 V, -40 C). Cause: the window that keeps both devices of each mirror
    saturated is open at every corner (110 mV wide for the nMOS mirror at ss, 3.0 V, 105 C and
    36 mV at ff), but VCN and VCP were diode voltages at a fixed 5 uA while the mirrors carry 0
    to 4 I0, and I0 runs from 4.1 uA (ss, 3.0 V, 105 C) to 13.0 uA (ff, 3.6 V, -40 C). VCN
    sat 162 mV above the window's centre at the slow, hot end and 150 mV below it at the fast,
    cold end. Fix: a copy of I0 (MCI, MPI) is added to each IREF/2 branch, and MCN (2.5/4 um)
    and MCP (9/4 um) are resized to put the biases inside every corner's window. A diode carrying I0 alone, or a diode
    over a triode device, followed I0 too strongly and missed by 20 to 60 mV at ff
    (hand-run scans of the bias cell at the seven corners). Headroom review bench with
    --schematic, least margin of the reversal mirrors in mV:

    | corner | before | after |
    |---|---|---|
    | tt | 65.2 (M7) | 43.6 (M15) |
    | ss (either set of passives) | -20.8 (M18) | 54.5 (M18) |
    | ff | -5.1 (M16) | 0.9 (M16) |
    | ss, 3.0 V, 105 C | -106.7 (M18) | 15.5 (M18) |
    | ff, 3.0 V, 105 C | -74.6 (M16) | 12.6 (M16) |
    | ff, 3.6 V, -40 C | -44.8 (M15) | 10.7 (M15) |

    The bench's least margin is now set by fc_sum (MC2 -65.1 mV at ff, 3.0 V, 105 C; MB2
    -35.5 mV at ff, 3.6 V, -40 C; MC2 -2.6 mV at ff), unchanged by this fix. The margin of
    M16 at ff is thin. Between the bench's points the tails' cascodes still leave saturation as
    the pair's common source follows the input, which no cascode bias can prevent: at tt, over
    30 points of Vcm (hand run of the headroom deck), M18 is in triode from 0.85 V to 1.38 V
    (0.5 to 4.4 uA, worst -287 mV, -318 mV before) and M10 from 2.02 V to 2.34 V (worst
    -190 mV, -192 mV before). The other rows stay met with the new biases, all from the
    schematic (`signoff sim ... --schematic`): gm spread 6.43 % at tt, 6.43 % at ss, 6.82 % at
    ff, and 6.85 % (ss, 3.0 V, 105 C), 7.16 % (ff, 3.0 V, 105 C), 6.42 % (ss, bcs passives)
    and 10.1 % (ff, 3.6 V, -40 C) at the crossings of the review configuration (within 0.05 % of a hand run with the old biases); the ac bench at ss gives a UGF of
    16.5 MHz, a phase margin of 68.5 deg and a gain margin of 14.0 dB (10.6 MHz and 70.9 deg at
    3.0 V, 105 C; 22.8 MHz and 67.2 deg at 3.6 V, -40 C), and at ff 17.5 MHz, 63.3 deg and
    12.9 dB (14.9 MHz and 64.1 deg; 32.0 MHz and 58.4 deg). The two copies of I0 add 14.6 uA
    at tt: the supply current is 477 uA at tt (iq bench, schematic), against a limit of 500 uA.

    Not kept. The clean-clone CI of commit 7663f12, with this change and item 39's, failed
    thd_mismatch at ss sample 4 (-65.04 dBc against -66; the two new devices draw their own
    mismatch, so every later device draws another sample, and THD over mismatch at ss had only
    0.4 dB of margin), and four ac operating points at ff, 3.6 V, -40 C took ngspice's transient
    fallback. The bias cell went back to the circuit of commit d71cdfc. In that run vos_cm_delta
    was 2.92 mV at worst (48 samples), against 4.03 mV with the old samples.

## Summing stage headroom (design review R13)

39. **fc_sum's devices left saturation at the fast corners** (headroom review bench on the
    schematic core, `signoff sim tests/review/review.toml headroom --corner C --schematic`, commit
    d71cdfc): MC2 65.1 mV into triode at ff, 3.0 V, 105 C (Vcm 0.1 V), MD1 44.7 mV there at
    Vcm 2.9 V, and MB2 35.6 mV at ff, 3.6 V, -40 C (Vcm 0.15 V, 166 uA; item 32). Cause: VCPF
    and VCNF came from single diodes at IREF/2 with about 0.6 V of overdrive, so they hardly
    moved with temperature, while the windows they must sit in move by ~0.2 V from -40 to 105 C.
    Hot, GP comes nearer VDD and MD1's limit (2 Vt + Vov(MB) at 5 I0) falls; at 3.6 V, -40 C the
    bottom mirror needs more VCNF for 13 I0 of a large I0. Each attempt ran the bench at tt, ss,
    ff and the crossings ss_hot_3v0, ss_cold_3v0, ff_hot_3v0, ff_cold_3v6; a margin below is the
    least Vds - Vdsat of fc_sum's eight devices there.
    - a: MCPF 4.2/4 -> 5.6/4 um, which lowers its Vsg most where mobility is lowest, at 105 C.
      Least margins (mV): tt 97.2 (MT2), ss 135.4 (MT2), ff 27.3 (MD1), ss_hot_3v0 2.0 (MD1),
      ss_cold_3v0 135.3 (MT2), ff_hot_3v0 -45.0 (MD1, Vcm 2.9 V), ff_cold_3v6 -33.7 (MB2).
      MC2 at ff, 3.0 V, 105 C went from -65.1 to -4.3 mV and MT2 at ff, 3.6 V, -40 C from 75.7
      to 28.1 mV; the bottom did not move. Worst -65.1 -> -45.0 mV. Kept (after b): gm spread
      (extracted core) 5.86 / 6.67 / 6.08 % at tt / ss / ff and 7.13 / 6.66 / 6.66 / 9.27 % at
      ss_hot_3v0 / ss_cold_3v0 / ff_hot_3v0 / ff_cold_3v6; ac at ff: UGF 17.3 MHz, PM 63.0 deg,
      GM 12.5 dB, at 3.0 V, 105 C 14.8 MHz and 63.7 deg, at 3.6 V, -40 C 31.7 MHz and
      58.0 deg (GM 11.4 dB); ac at ss: 16.4 MHz, 68.0 deg, 13.6 dB, at 3.0 V, 105 C 10.5 MHz
      and 70.5 deg, at 3.6 V, -40 C 22.6 MHz and 66.8 deg. The bottom mirror is unchanged, so
      thd_mismatch was not rerun.
    - Hand runs of the bias cell at the seven corners, checked against the bench's margins: no
      single nMOS diode for VCNF, at IREF/2 or I0 and of any width, left MB and MD1 both
      saturated at all seven corners (best -42 mV), nor did two stacked nMOS diodes with the
      body at VSS (best -34 mV, too steep in Vt at ss, -40 C).
    - b (not kept): MCPF 6.2/4 um; VCNF from I0 (MPD a copy of MR1) through a pMOS diode
      (168/2 um, body at its source) over an nMOS diode (56/2 um), both near Vt, so that VCNF
      falls with temperature and rises with I0; MD1/MD2 24/0.5 -> 48/0.5 um, whose lower Vgs
      gives MB ~50 mV more Vds at 13 I0. Least margins (mV): tt 79.2 (MT2), ss 81.6 (MD2), ff
      19.1 (MB2), ss_hot_3v0 112.7 (MC2), ss_cold_3v0 81.4 (MD2), ff_hot_3v0 15.9 (MC2),
      ff_cold_3v6 13.0 (MT2); worst +13.0 mV. gm spread (extracted core): 5.69 / 6.78 / 6.18 %
      at tt / ss / ff, 7.08 / 6.77 / 6.78 / 7.84 % at ss_hot_3v0 / ss_cold_3v0 / ff_hot_3v0 /
      ff_cold_3v6. ac at ff: UGF 17.2 MHz, PM 63.4 deg, GM 12.7 dB; at 3.0 V, 105 C 14.8 MHz
      and 63.8 deg; at 3.6 V, -40 C 31.3 MHz, 58.8 deg, 11.3 dB. ac at ss: 16.4 MHz, 68.1 deg,
      13.7 dB; at 3.0 V, 105 C 10.5 MHz and 70.5 deg. thd_mismatch at ss, 16 samples: worst
      -69.05 dBc (sample 7, from -66.37 dBc). But at ss, 3.6 V, -40 C the ac bench's operating
      point at Vcm 0.75 V failed (gmin and source stepping, then the transient fallback:
      timestep too small), so that corner's UGF and PM rows were not measured. A hand op at
      0.75 V on the bench's deck failed in the same way, and a hand sweep of its operating
      points in 0.05 V steps met the same transient-fallback error near 0.65 V. At 0.75 V the
      circuit of commit d71cdfc converged by gmin stepping, and so did each half of b alone
      (its bias with the old fc_sum, its fc_sum with the old bias). Not kept for that failure;
      the cause of the non-convergence was not found.
    In the hand runs the VCPF that balances MT2 against MC2 sat 0.49 to 0.57 V below GP's
    highest level at every one of the seven corners, which favours a VCPF from a replica of
    MOP at its least current (the review's suggestion) over any diode at IREF/2 or I0.

    Not kept either: it went into the same CI as item 38 (commit 7663f12), which failed, and the
    bias cell went back to the circuit of commit d71cdfc, with MCPF at 4.2/4 um.

    Attempt c: the bottom cascodes MD1/MD2 alone at 48/0.5 um (from 24/0.5 um), with the
    biases of commit d71cdfc (headroom review bench with --schematic at ff_hot_3v0 and
    ff_cold_3v6). The wider cascodes take less Vgs, which lifts the bottom mirror at the cold
    end (MB2 from -35.6 to +9.2 mV, MB1 +12.7 mV at ff, 3.6 V, -40 C) but lowers their own Vds
    at the hot end (MD1 from -44.7 to -64.1 mV, MD2 -33.1 mV at ff, 3.0 V, 105 C, Vcm 2.9 V);
    MC2 stays at -65.1 mV. Not kept: it trades one end for the other, and VCNF from IREF/2 is
    what cannot serve both.

## Benches

40. **Two ac operating points took ngspice's transient fallback after the common mode was
    stepped with alter** (clean-clone CI of commit de52fc0: tt at VDD - 0.25 V, and ss, 3.6 V,
    -40 C at VDD - 0.15 V). Cause: with alter and no reset, each point's operating point starts
    from the previous point's solution; near the top rail that start is worse than a fresh one,
    and gmin and source stepping both gave up. Fix: the deck is back to alterparam and reset for
    each point (about 20 % more time for the ac bench); no ac run of the CIs of d71cdfc and
    75bbe7c took the fallback. The thd deck keeps alter for its trim bits, whose operating points
    all converge directly.
41. **The ac bench understated the gain margin by up to 1 dB** (found when its measure moved to
    tools/loop_post.tcl). Cause: the deck's control code took |T| at the last sample before the
    -180 deg crossing instead of interpolating to it. Fix: loop_post.tcl interpolates in log f;
    the lowest gain margin at tt went from 12.45 to 13.26 dB on the same simulation, and the
    three-equal-pole test case checks it against its analytic value.

## Input pairs at four times their area (design review R25, R33-R35, P1)

42. **Phase margin 27.08 deg at ff, 3.6 V, -40 C with the pairs at 32/8 um (n) and 56/4 um (p)**
    (limit 55; gain margin 2.86 dB, limit 10; schematic core, `signoff sim signoff/buffer.toml ac
    --corner ff --at vdd=3.6 --at temp=-40 --schematic`, worst at Vcm 2.15 V). The old pairs gave
    58.48 deg and 11.72 dB in the same run. The review's estimate (P1) was about 5 deg from the
    gate capacitance on INN through S_fb; the loss is about 31 deg and spreads over the whole
    common-mode range (55.1 deg at Vcm 0.15 V, where the p pair alone conducts, against 68.9).
    Other crossings with the schematic core: tt 42.65 deg (4.87 dB), ss, 3.0 V, 105 C 54.19 deg
    (7.06 dB). With the extracted core and the well's capacitance (item 44) ff, 3.6 V, -40 C gives
    25.42 deg and 2.57 dB. Each pair alone at its new size, the other at its old one (same run,
    schematic): n pair 40.09 deg, p pair 46.21 deg, so both share the loss. Cause, estimated and
    not simulated separately: at the same W/L the doubled L quarters each pair's transit
    frequency, which for the n pair at L 8 um falls to the order of the 30-45 MHz UGF. Not
    re-compensated in this change; the recovery is open (item P1 of the review asks for it at
    S_fb and the output pole, which covers only a part of this loss). Item 45 measures the cause
    and recovers the margins.
43. **The p pair's drains saw different tail capacitances** (design review R35: DP2-TP 7.16 fF,
    DP1-TP 6.01 fF). Cause: the one TP trunk ran beside DP2's trunk only (TN's mirror column
    lies below the p pair). Fix: each tail has a trunk on each side, TP at +-2.8 um and TN at
    +-3.6 um. Extracted (Magic, capacitance only): DP1-TP 13.49 fF, DP2-TP 13.46 fF, DN1-TN
    6.64 fF, DN2-TN 6.67 fF.
44. **The p pair's well had no capacitance in the extracted netlist** (design review R34; the
    kit's Magic rules leave well capacitance unset). Fix: TP is a port of cgm_core and cgm_amp
    carries 146 fF from TP to VSS, from the drawn well (1168.1 um2, 136.72 um) and the kit's
    NWell-to-substrate junction at zero bias. It costs 0.44 deg at ff, 3.6 V, -40 C (schematic
    core, 27.08 to 26.64 deg).
45. **The pairs' drain-to-gate transcapacitance put a right-half-plane zero near the UGF** (the
    cause of item 42). In saturation the drain takes about 0.4 of the channel charge, so the drain
    current gets a term -s cdg vg (with cgd near zero) that acts like a gate-to-drain capacitor.
    At the same W/L it grows as L^2, which the review's estimate (gate load on INN only) left out.
    Measured in an operating point of the hand-run ac deck (ff, 3.6 V, -40 C, schematic core, PSP
    op values of XM19 and XM21): cdg 0.281 pF and gm 157 uS for the n device at Vcm 2.15 V,
    0.252 pF and 229 uS for the p device at 0.15 V; at ss, 3.0 V, 105 C 0.245 pF (n) and
    0.207 pF (p). The zero gm/(2 pi cdg) lies at 75-145 MHz against a 33-45 MHz UGF. Fix:
    cross-coupled cap_cmim from each input to the other device's drain (INN to DN2 and DP2, INP
    to DN1 and DP1). Sized to cdg (n 13.6 x 13.6 um, p 12.8 x 12.8 um), the hand-run deck gave 61.7 deg and 20.9 dB at ff, 3.6 V, -40 C but a UGF of
    10.22 MHz at ss, 3.0 V, 105 C (10.71 MHz without the capacitors, whose right-half-plane zero
    lifts the loop gain's magnitude). The capacitors are 18 x 18 um (n) and 16 x 16 um (p), 1.5
    to 2 times cdg (typical MIM), so that the excess leaves a left-half-plane zero. Schematic core,
    `signoff sim signoff/buffer.toml ac --corner ff --at vdd=3.6 --at temp=-40 --schematic`:
    80.19 deg, 22.67 dB, UGF 30.54 MHz; `--corner ss --at vdd=3.0 --at temp=105`: UGF 10.94 MHz,
    101.68 deg, 20.86 dB; `--corner tt`: 93.08 deg, 21.97 dB, UGF 18.62 MHz. The phase margin
    now exceeds 90 deg over most of the common-mode range: the loop gain's phase at the UGF is
    set by the left-half-plane zero, not by the Miller pole split. Extracted core (item 46's
    drawing, with the well's capacitance), the same commands without `--schematic`: ff, 3.6 V,
    -40 C 79.25 deg, 21.65 dB, UGF 30.31 MHz; ss, 3.0 V, 105 C UGF 10.83 MHz (at VDD - 0.15 V),
    100.68 deg, 20.17 dB; tt (`--corner tt`) 92.08 deg, 21.14 dB, UGF 18.46 MHz. Settling
    (`signoff sim signoff/buffer.toml settle --corner tt`, then `--corner ss,ff`, extracted):
    78.1 ns tt, 96.4 ns ss, 73.9 ns ff, against 47.8, 59.2 and 59.3 ns with the old pairs and no
    capacitors; how much of the increase comes from the pairs and how much from the capacitors'
    zero was not separated.
46. **The first drawings of the neutralization capacitors unbalanced the tails' capacitances**
    (extracted, capacitance only). A column of the four from the top of the p pair down gave
    DP1-TP 16.52 fF against DP2-TP 18.12 fF; stacked in pairs on each quad's centre line they
    gave DN1-TN 9.66 fF against DN2-TN 8.36 fF. Cause: a plate on one drain reached over rows or
    rings that the other drain's plate did not (the lower n capacitor's plate, DN1, over the next
    row's TN track). Fix: each pair of capacitors lies side by side over its quad with the bottom plates
    (Metal5) on INN and INP, so that each plate covers the same half of every track of the
    quad. Extracted: DP1-TP 14.42 / DP2-TP 14.37 fF, DN1-TN 7.14 / DN2-TN 7.05 fF, DN1-INN
    20.43 / DN2-INP 20.45 fF, DN1-INP 5.07 / DN2-INN 5.11 fF, DP1-INN 14.29 / DP2-INP 14.30 fF,
    DP1-INP 6.36 / DP2-INN 6.27 fF, DN1-DN2 2.12 fF and DP1-DP2 2.09 fF; the drains' totals are
    42.00 / 41.83 fF (n) and 39.58 / 39.59 fF (p).

## Trim switches' ratings (design review R24)

47. **CCP and CCN left the rails in every trim decision** (design review R24; ratings bench,
    `signoff sim signoff/buffer.toml ratings --corner C`, extracted core, code 63 then code 0):
    464 mV at tt, 562 mV at ss, 341 mV at ff and 473 mV at ff, 3.6 V, -40 C, each time CCN below
    VSS ~50 ns after S_cc opened. Cause: with S_cc open the Miller capacitors' inner plates had no
    DC path and followed OUT to its rail. Fix: park switches in trim_sw hold CCP at VDD (pMOS
    3/0.4 um) and CCN at VSS (nMOS 3/0.45 um) while S_cc is open. PKN = NOR(TDB, NCD), with NCD
    a copy of NC two gates late, turns them on after S_cc opens and off as TDB rises, before NC
    does; PKP = not PKN. The largest excursion is then 70 mV at tt, 78 mV at ss, 78 mV at ff and
    77 mV at ff, 3.6 V, -40 C (with S_fb of item 49).
48. **The first park drivers kicked their own nodes past the rails** (ratings bench at tt and ff,
    minimum inverters and NOR): NCD rose 146 mV above VDD at tt and PKN fell 146 mV below VSS at
    ff. Cause: lightly loaded, their edges took ~0.1 ns, and each output, undriven while its
    input switched, followed that input through the gate-drain capacitance. Tried: the second
    delay inverter and kp at L = 1 um (NCD 589 mV above VDD, the larger gate-drain capacitance
    of a weak driver); wider stages (PKN 125-131 mV); a ~30 fF cap_cmim on PKN as well as on NCD
    (70 mV at ff, but PKN was still at 1.3 V when NC rose on reclosing, so the parks overlapped
    S_cc); TDB on the NOR's upper p (its middle node floated and drifted to 140 mV above VDD at
    ss). An 8 um p park lifted CCP 105 mV above VDD with its channel charge as it opened. Fix:
    cap_cmim on NCB (4 x 4 um) and NCD (6 x 6 um), none on PKN, NCD on the upper p, the NOR's
    TDB n at 2 um so that PKN falls ~0.5 ns before NC rises at ff, and both parks at 3 um.
    With S_fb of item 49 the NOR's middle node K, which floats while TDB is high, was kicked to
    118 mV above VDD at ss and stayed there. A 4 x 4 um cap_cmim on K held it to 74 mV, but the
    operating point at ff, 3.6 V, -40 C then failed (gmin and source stepping, then "timestep
    too small", trouble with node iref; removing the capacitor alone brought it back), as MIM
    delay capacitors did in item 23; an upper p of 2 um with NCD's capacitor at 8 x 8 um left K
    at 159 mV. Fix: a long pMOS (1/2 um) gated by D holds K at VDD while TDB is high (78 mV at
    ss).
49. **S_fb's on-resistance was 272 Ohm at ss** (io bench, `make io-trim_sw-ss`), against the
    ~190 Ohm that the 4x input pairs need (design review P1). Fix: S_fb at 32/0.45 um (n) and
    64/0.4 um (p), its dummy at half of that, nf and pf at 1.6x: 122 / 168 / 99 Ohm at tt / ss /
    ff. The wider gates made PF fall 0.30 ns after NF rose at ss (skew 0.23 ns before); with
    d1's n at 0.7 um (from 1 um), D falls later on reclosing, and with the keeper of item 48 on
    D the skew is 0.08 / 0.08 / 0.10 ns at tt / ss / ff (`make io-corners IO_CORNERS="tt ss
    ff"`). Tried first: nf's p at 12 and 14 um (skew 0.32-0.33 ns at ss: a lighter D made NF
    earlier) and at 28 um (0.26 ns).
50. **The ratings deck's transient operating point fails at tt, 3.6 V, -40 C** (not a row's
    condition; `signoff sim signoff/buffer.toml ratings --corner tt` runs it for the cold row):
    gmin and source stepping fail, then "timestep too small", trouble with node iref, with the
    final trim_sw; it converged with the parks alone and in the first cut. An `op` alone on the
    same deck converges directly (and fails with the keeper MP_kk taken out). Open: like
    items 21 and 23 it sits in the operating point near the rppd divider at 3.6 V, -40 C, and
    its cause was not found; every row's condition (tt, ss, ff, and ff at 3.6 V, -40 C) passes.

## Summing stage biases and offset change over common mode (design review R13, R27, P2, P4, P5)

51. **fc_sum's cascode biases did not follow their branch** (item 39; headroom review bench on
    the schematic core at the ac bench's 44 common-mode points, `signoff sim
    tests/review/review.toml headroom --corner C --schematic`, circuits of commit eb2cc31): MC2
    -65.1 mV (Vcm 0.1 V) and MD1 -44.7 mV (Vcm 2.9 V) at ff_hot_3v0, MB2 -35.6 mV at ff_cold_3v6
    (Vcm 0.25 V), MC2 -2.6 mV at ff. Cause: VCPF and VCNF were diode voltages at IREF/2, while the
    windows they must sit in follow I0, Vt and mobility. Fix: each is a low-voltage cascode bias,
    a replica stack at 1/9 of its branch's density fed by a copy of I0 (the branch's 9 I0 from
    I0) with a 0.5 uA floor from IREF: MC/9 (10.67/0.4 um, diode) over a triode MT replica
    (4.5/2 um) for VCPF, and MD/9 (2.67/0.5 um, diode) over a triode MB replica and RB x 9 for
    VCNF. The first MB replica (2.13/2 um) put VCNF ~0.1 V low (MB1/MB2 -30 mV at ff_hot_3v0 and
    ff_cold_3v6, MD 155-305 mV); 1.25/2 um centres it. With item 52's 1.2 kOhm the replica at
    RB x 9 left MD2 -10.4 mV at ff (Vcm 3.5 V, where the mirror carries 5 I0); RB x 7.5 (rppd
    2.67/92 um) gives every summing device a positive margin at the seven corners (least 6.1 mV,
    MD2 at ff, Vcm 3.5 V; 9.0 mV, MB2 at ff_cold_3v6, Vcm 0.25 V; no operating point of the
    headroom deck takes the transient or source-stepping fallback). The copies add 6 uA net at tt (468 uA,
    iq bench, schematic). The finer sweep also shows the tails' cascode M18a up to 365 mV in
    triode between the former points (ff, Vcm 0.75 V; item 38). With the old biases one
    operating point of the headroom deck at ss_cold_3v0 (Vcm 2.55 V) took the transient
    fallback; with the new ones none does.
52. **fc_sum's share of the offset change over common mode was 0.90 mV sigma at tt** (0.78 mV at
    ss; design review P2, which allows 0.45 mV). Cause: the bottom mirror's current moves by 8 I0
    over common mode, and MB's Vt error gives an error current that moves with gm/(1 + gm R);
    MB1/MB2 gave 0.60 mV each, RB1/RB2 0.18 mV, MD1/MD2 0.12 mV, the top sources ~0 (hand-run term
    decks, doc/design.md). Attempts, each checked on the ac bench at ff, 3.6 V, -40 C (phase
    margin 58.94 deg with item 51 alone) and ss, 3.0 V, 105 C (UGF 10.65 MHz), schematic core:
    - a: RB 2 kOhm (10/76.7 um): MD2 -51.4 mV (Vcm 3.5 V) and MB2 -4.8 mV at ff_cold_3v6, where
      GN = Vgs(MON) caps DP2 from above. Not kept.
    - b: RB 1.2 kOhm (10/46 um) with MD1/MD2 at 48/1 um for their term: phase margin 55.90 deg,
      the larger cascodes loading DP1/DP2. Not kept.
    - c: RB 1.2 kOhm alone: 57.61 deg (10.61 MHz). The degeneration lowers the mirror pole.
    - d: c with a 2 pF cap_cmim across each RB: 59.49 deg, 10.57 MHz.
    - e: d with MB at 96/2.4 um and RB at 20/92 um: 0.45 mV at tt and 0.40 mV at ss, but
      56.80 deg and 10.34 MHz, since the bypass does not reach the mirror pole that MB's gate
      sets at the slow, hot end. Not kept.
    Kept: MB 80/2 um, RB 1.2 kOhm at 20/92 um, 2 pF bypass: phase margin 59.60 deg and UGF
    10.57 MHz; with item 51's final VCNF 0.53 mV at tt and 0.47 mV at ss (measured terms; 0.54
    and 0.48 mV with the mobility terms estimated). The 0.45 mV target is not met: more degeneration or mirror area costs
    headroom or phase at the fast, cold end, and a bottom current held constant over common mode
    needs a copy of the pairs' tails from the processor side of cgm_core.
53. **The ac bench's operating point at tt, 3.6 V, -40 C, Vcm 2.15 V takes the transient
    fallback** (`signoff sim signoff/buffer.toml ac --corner tt --at vdd=3.6 --at temp=-40
    --schematic`, a setting that no row of signoff/buffer.toml runs). With the circuit of commit
    a11b3c9 gmin and source stepping failed there and the transient operating point converged;
    with item 51's final VCNF (commit 111cad6) the transient operating point failed too (timestep
    too small), so that run gave no figures. Every other ac point converged by gmin stepping at
    tt, ss, ff, the four crossings of tests/review/review.toml and ss and ff at 3.6 V, -40 C and
    3.0 V, 105 C. The cause was not found, and the circuit of commit eb2cc31 was not run at that
    setting. Open.

## Integration of the larger pairs with the trim switches

54. **The reclosing kicked DP2 307 mV below VSS** (row trim_node_excursion; `signoff sim
    signoff/buffer.toml ratings --corner tt,ss,ff`, extracted core with the neutralization
    capacitors of item 45 and the parks of items 47-48): 226 / 307 / 174 mV at tt / ss / ff (DP2
    at tt and ss, CCP above VDD at ff), 270 mV at ss, 3.6 V, -40 C, against 70-78 mV on the former
    core. Cause: when S_fb recloses after a slot that railed OUT low, INN steps from VMID to OUT
    (1.49 V to 0.1 V at ss) in about 0.3 ns, and the cross-coupled capacitors (INN to DP2 and DN2,
    0.38-0.49 pF) carry the step into the folding nodes faster than their cascodes can follow.
    Fix: the closing edge of S_fb is slowed in its drivers (the p of nf at 1/2 um and the n of
    pf at 0.5/2 um), so S_fb closes over ~20-40 ns while its opening edge, which sets the
    decision, is unchanged. Same runs: 67.0 / 89.0 / 70.7 mV at tt / ss / ff (the NOR's middle
    node K at ss), 67.6-85.1 mV at 3.6 V, -40 C on every process; the decide bench still flips
    right at +-1/2 LSB (tt, ss, ff, ff_cold_3v6) and +-1/4 LSB (tt, ss, ff). The ratings deck's
    operating point at tt, 3.6 V, -40 C (item 50) converges with this circuit.
55. **The ac bench's operating point took the transient fallback with `.options noopiter`**
    (`signoff run signoff/buffer.toml` on a clone of commit 4f10cab, ss, Vcm 2.55 V; found by the
    new check in tools/oplog.tcl). The option sends
    ngspice straight to gmin stepping, which saved a third of the ac bench's time and gave the
    same loop gains to 1e-7 at two points at ff, 3.6 V, -40 C; at that ss point the direct
    iteration converges and the gmin ramp does not. Fix: the option is gone from the deck.
56. **The neutralization capacitors' Metal5 plates stood 0.5 um apart** (`make rules-core` in the
    clean-clone CI of commit d6128ee: M5.f, 2 violations of the 0.6 um space beside lines wider
    and longer than 10 um; the kit's KLayout deck passed them, as the pending row
    kit_drc_wide_metal says it does). Fix: the plates are 0.6 um apart; the INN and INP trunks then
    lie under the plates' inner edges, so each bottom plate drops through Metal4 stubs 0.22 um
    in from its trunk (the first stubs, ending at the vias, failed the kit's Via4 endcap rule
    V4.c1). `make rules-core` passes and `signoff run signoff/core.toml` ends SIGNOFF PASS.

## Reversal cascode biases from the branch replicas (design review R14, R27, P4, P5)

57. **VCP and VCN from IREF left the reversal mirrors' devices in triode at the slow, hot and
    fast ends** (items 30 and 38; headroom review bench with --schematic at commit a5c8b3f: M18
    -104.4 mV at ss, 3.0 V, 105 C and -20.4 mV at ss (Vcm 1.5 V), M16 -74.6 mV at ff, 3.0 V,
    105 C and -5.1 mV at ff, M15 -44.8 mV and M7 -41 mV at ff, 3.6 V, -40 C). Cause: a bias from
    IREF cannot fit a window that moves with a mirror current running from the keep-alive current
    to 4 I0. Fix: each bias is a low-voltage cascode bias diode fed by a copy of its own branch's
    current. Since n1 and n2 are internal to the drawn core, bias holds a 1/8 replica of each
    processor branch on a new INP port (MRP1, MRP3/MRP5, MRP4/MRP6 for I1; MRN2, MRN11/MRN13,
    MRN12/MRN14 for I2), which follows both the square law and the 4 I0 limit (3.78 uA for
    29.6 uA in M7 at tt, Vcm 0.1 V). MI1 and MPC became the floors. Diodes MCP 1.9/4 um and MCN
    0.6/4 um. Each step below ran the headroom review bench with --schematic at tt, ss, ff,
    ss_hot_3v0, ss_cold_3v0, ff_hot_3v0 and ff_cold_3v6; a margin is the least Vds - Vdsat of
    M7-M18 over the bench's five points.
    - a: floor 0.5 uA, MCP 3.5/4 um and MCN 0.9/4 um (the old sizes): every device saturated,
      least 12.5 mV (M17 at ff, 3.6 V, -40 C, Vcm 1.8 V), the bottom devices at 12-41 mV and the
      cascodes at 140-600 mV. MCP 2.4/4 and MCN 0.6/4 um: least 75.1 mV. MCP 1.9/4 and MCN
      0.55/4 um: M16 67.8 mV at ff, 3.6 V, 105 C (Vcm 3.5 V), so MCN went back to 0.6/4 um (least 75.1 mV).
    - b: the ac bench (`signoff sim signoff/buffer.toml ac --corner ss,ff --at vdd=3.6 --at
      temp=-40`, extracted core) took the transient fallback at ss, 3.6 V, -40 C at Vcm 3.15 and
      3.25 V, where I1 is the keep-alive current and the replica's M1 copy is off, so rp1 had no
      defined current. Keep-alive copies of MK1 and MK2 (MRK1, MRK2, at full size) fixed 3.15 V,
      but 3.25 V still fell back. A hand op run of that deck did not reproduce the failure at
      3.25 V, so each change was judged by the bench itself.
    - c (kept): floors at IREF/10 (MI1 0.8/8 um, MPC 1.6/4 um, about 1 uA). No operating point
      took source stepping or the transient fallback in the ac bench at ss and ff, 3.6 V, -40 C,
      at ss and ff, 3.0 V, 105 C, and at tt, ss and ff.

    Headroom review bench with --schematic, least margin of M7-M18 in mV:

    | corner | before | after |
    |---|---|---|
    | tt | 65.2 (M7) | 148.8 (M17) |
    | ss, 3.0 V, -40 C | -20.4 (M18) | 125.0 (M18) |
    | ff, 3.6 V, 105 C | -5.1 (M16) | 63.0 (M16) |
    | ss, 3.0 V, 105 C | -104.4 (M18) | 89.7 (M18) |
    | ss_cold_3v0 | -20.4 (M18) | 125.0 (M18) |
    | ff, 3.0 V, 105 C | -74.6 (M16) | 90.5 (M16) |
    | ff, 3.6 V, -40 C | -44.8 (M15) | 121.9 (M17) |

    The replicas' output devices MRP4 and MRN12 were added to the bench; the least of them is
    70.7 mV (MRP4 at ss, Vcm 0.1 V). The bench's least margin is still set by fc_sum (MC2
    -106.0 mV at ff, 3.0 V, 105 C; MB2 -35.4 mV at ff, 3.6 V, -40 C; item 39), which this change
    does not touch. Between the bench's points (hand runs of the headroom deck in 0.05 V steps,
    schematic core, at the seven corners) two groups of devices leave saturation, all at the
    low-current end (0.5-1.4 uA; the deck leaves out devices under 0.5 uA):
    - The tails' cascodes while a pair turns on, which no cascode bias prevents: M18 from Vcm
      0.75-0.95 V to 1.2-1.3 V at every corner (worst -182.6 mV at ff, 3.6 V, 105 C; -151.0 mV
      at tt, where item 38's run gave -287 mV) and M10 over 0.2-0.3 V near the upper handover
      (2.2-2.4 V at tt; worst -135.5 mV at ff).
    - The input cascodes M16 and M8 at the fast, hot corners: M16 at Vcm 0.75-0.95 V (worst
      -65.5 mV at ff, 3.6 V, 105 C and -65.2 mV at ff, 3.0 V, 105 C, at 0.59 and 0.54 uA) and M8
      at Vcm 2.75-2.8 V (-33.2 mV) and 2.15-2.2 V (-35.6 mV) there. Cause: the 1 uA floor holds
      each diode at the density of a mirror carrying about 8 uA, so below a few uA VCN and VCP
      sit above the window's upper edge. The 0.5 uA floor of step a halves that current but lost
      the ac operating point (step b). Not fixed in this change.

    The same hand sweep with the circuit of commit a5c8b3f at ff, 3.6 V, 105 C gave M16 in triode
    from 0.75 to 1.8 V (worst -213.1 mV), M8 from 2.15 to 2.8 V (-151.9 mV), M18 from 0.75 to
    1.5 V (-360.9 mV) and M10 from 2.35 to 2.8 V (-243.5 mV). In the hand sweeps with the
    replicas some operating points near the top of the range took source stepping (ff, 3.6 V,
    105 C, near Vcm 2.7, 2.8, 2.9 and 3.05 V) and one the transient fallback (ss_cold_3v0, near
    2.55 V), where I1 falls to the keep-alive current; the circuit of commit a5c8b3f took none
    at ff. The ac bench's own points converged at the seven corners above, but the margin of its
    operating points near the top of the range is thin.

    Loop figures, extracted core, least over the ac bench's points (UGF, phase margin, gain
    margin): tt 19.54 MHz, 93.29 deg, 20.62 dB (18.46 MHz, 92.08 deg, 21.14 dB in item 45); ss
    (3.0 V, -40 C) 16.72 MHz, 97.51 deg, 16.80 dB; ff (3.6 V, 105 C) 18.78 MHz, 87.02 deg,
    24.78 dB; ss, 3.0 V, 105 C 11.51 MHz, 103.06 deg, 20.26 dB (10.83 MHz, 100.68 deg, 20.17 dB in item 45); ff, 3.0 V, 105 C
    15.21 MHz, 88.40 deg, 27.03 dB; ss, 3.6 V, -40 C 23.73 MHz, 94.70 deg, 17.69 dB; ff, 3.6 V,
    -40 C 31.89 MHz, 80.64 deg, 20.49 dB (30.31 MHz, 79.25 deg, 21.65 dB in item 45). The gain
    margin fell by 0.5 dB at tt and 1.2 dB at ff, 3.6 V, -40 C. gm spread (`signoff sim
    signoff/buffer.toml gm --corner tt,ss,ff`, extracted core): 6.66 / 6.45 / 7.18 %, against
    6.78 / 6.48 / 7.25 % with the circuit of commit a5c8b3f in the same run. Supply current (iq
    bench, tt): 460.95 uA, against 464.93 uA before (the two IREF/2 branches gave way to the
    copies and the floors). Top bench at tt with `--at rail_gap=0.1`: function 0.18 mV, start-up
    0.058 us, both met. thd_mismatch was not rerun: the 12 new devices draw their own mismatch,
    so every later device draws another sample (item 38).

## Integration of the tracking biases with the neutralized core

58. **The ac bench's operating points took the fallbacks with the tracking biases and the
    neutralized core together** (`signoff run signoff/buffer.toml` on a clone of commit
    fba7724, pairs of item 45 with item 51's biases: source stepping at five points at ff
    (Vcm 0.55-1.05 V) and the transient fallback at ss, Vcm 2.55 V; `signoff sim
    signoff/buffer.toml ac` with item 57's reversal biases added: the transient operating point
    failed (timestep too small) at ss and tt, Vcm 2.55-2.7 V, and at tt, 3.6 V, -40 C). Each part
    had passed alone: item 51 on the former core, item 57 on the neutralized core, and the
    neutralized core with the former biases (items 45, 54). `.options itl1=500` in the ac deck
    (500 Newton iterations for an operating point, not 100) converged the failing ss points by
    direct iteration in a hand-run copy, but the whole bench at tt still failed at 2.7 V. Not
    kept: fc_sum and its biases go back to the circuit before item 51 (the summing stage's
    headroom is pending again, with item 51 as its fourth recorded attempt), and item 57's
    reversal biases stay. The itl1 option stays in the ac and headroom decks. The cause of the
    non-convergence was not found.
59. **The ac bench's operating point at ss, 3.6 V, -40 C took the transient fallback, which
    failed** (Vcm 2.65-2.75 V; `signoff sim signoff/buffer.toml ac --corner ss,ff`, after item
    58). Hand-run operating points of that deck at Vcm 2.65-2.8 V converged with the trim_sw of
    the first cut and failed with the final one of items 47-49; within the final cell they
    converged with S_fb at its former 20/40 um or without the keeper MP_kk, and still failed
    without the parks or without the MIM capacitors, and with itl1=2000, abstol=1e-11, gmin=1e-11
    or rshunt=1e12. The failure tips on small changes, and its cause was not found. Fix: S_fb and
    its dummy back to 20/40 um and 10/20 um (272 Ohm at ss, against the 190 Ohm of design review
    P1); with the neutralized pairs the phase margin no longer needs the faster switch.

