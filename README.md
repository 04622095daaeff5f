# cgm_buffer

A rail-to-rail, constant-gm, unity-gain buffer with power-up offset trim, at transistor level in
IHP SG13G2 (sg13_hv MOS, VDD 3.0-3.6 V, -40 to 105 C, 1.2 V logic). It drives the sampling
capacitor of the diagnostic-monitor ADC of an optical transceiver (5 pF || 10 kOhm to VDD/2),
with inputs anywhere between the rails. Its input stage's transconductance is held flat from
rail to rail by a modified-inverter current processor ("1.5 V Rail-to-Rail Constant Gm CMOS
Differential Amplifier", Banjevic and Tadic, sections 2 and 3), and a 6-bit SAR trims its offset
at enable. The requirement is the project's specification; its limits are
`signoff/buffer.limits.toml` and `signoff/core.limits.toml` (locked).

## Block diagram

```
 IREF 10uA -> bias ---- VB1, VB3 (replicas of M5/M13), VX (I0), cascode biases, class-AB refs ---+
                |  replica stack M1/M2: I0 = beta/8 (VDD - Vtn - |Vtp|)^2                          |
 IN --S_in--> INP -+   +------------- cgm_core (drawn) -------+                                      |
                   +-->| processor M1/M2, degenerated mirrors |  tails k I1 (p), k I2 (n), k = 2      |
 FB --S_fb--> INN -+   | M3-M6, M11-M14, reversal M7-M10,     +--> n pair -> DN1/DN2, p pair -> DP1/DP2
   VMID -S_mid_p/n->   | M15-M18, keep-alive MK1/MK2; M19-M22 |                                     |
                       +--------------------------------------+                                     |
        trim_dac (6 bit + TMODE half-LSB unit, unit from a replica pair at V_u = IREF x rppd) -> DN1/DN2
        fc_sum (folded cascode, wide-swing mirrors, degenerated bottom mirror) -> GP/GN -> ab_out -> OUT
        ab_out: class AB (Monticelli), 2 x Cc from OUT to the folding nodes DN2/DP2 through S_cc
 TRIM<5:0>, TMODE, TDEC (1.2 V) -> kit inverters -> ls_up x 8 -> VDD-level code and switch drives
 OUT -> cmp_rd (gated hv inverter, down-shifter) -> CMP (1.2 V)
 CLK, RST_N, EN, CMP -> trim_sar (SystemVerilog; in benches through d_cosim, pins through kit cells)
```

Leaf cells are xschem schematics (`cells/*.sch`, netlisted by `make`), wired by signal flow
with the reasons for their sizes beside the devices. cgm_core is laid out by `layout/cgm_core.tcl`
(Magic, the kit's devices; `make layout` writes `build/layout/cgm_core.gds`). trim_dac, a regular
array, is the one cell typed out: `tools/gen_trim_dac.py` writes `cells/src/trim_dac.spice`, and
`tools/spice2sch.py` turns it into `cells/trim_dac.sch`. Levels above:
`netlist/cgm_amp.spice`, `netlist/cgm_buffer.spice` (hand-written, with estimated wire loads on
the nets outside the drawn core), `netlist/sar_dig.spice` (the SAR in d_cosim). Logic:
`rtl/trim_sar.sv`. Benches: `benches/`. Design notes: `doc/design.md`; failures met:
`doc/failures.md`; the review table: `doc/design_review.rst`.

## Core layout

![cgm_core layout](doc/cgm_core_layout.png)

The pairs are common-centroid quads (ABBA over BAAB) with end dummies and guard rings, the p pair
in its own n-well tied to TP, the mirrors interdigitated with end dummies, and the routes of
INP/INN, DN1/DN2 and DP1/DP2 mirror images. Area 6833 um2 (50.3 x 135.8 um), wiring
capacitance 611 fF (capacitance-only extraction, `signoff run signoff/core.toml`). DRC
(the kit's KLayout deck) and LVS (28 devices) pass in signoff; the project's own measure of LU.b
and the wide-metal spacing rules (`tools/rules/kit_rules.py`, `make rules-core`) finds no
violation.

## Results

Every figure below comes from `signoff run signoff/buffer.toml` in the clean-clone `.ci/run` of
commit bf94836 (8 cores). cgm_core is simulated from its extracted layout (capacitance only), the
other leaf cells as schematics with estimated wire loads (signoff's table calls such a run
"schematic", since not every cell is drawn). Mismatch rows draw 16 fixed seeds a corner. Corners:
tt 3.3 V 27 C; ss 3.0 V -40 C (wcs passives); ff 3.6 V 105 C (bcs passives). The rows at 3.0 V,
105 C and 3.6 V, -40 C take the ss and ff process with that corner's passives.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| gm spread over Vcm 0.1 V .. VDD-0.1 V (%) | 15 tt, 20 | 5.92 | 6.66 | 6.21 |
| sqrt(I_n) + sqrt(I_p) spread (%, reported) | - | 3.79 | 4.02 | 2.95 |
| UGF, lowest over Vcm (MHz) | >= 10 | 18.6 | 16.4 | 17.3 |
| phase margin, lowest over Vcm (deg) | >= 55 | 65.9 | 68.1 | 63.0 |
| gain margin, lowest over Vcm (dB) | >= 10 | 12.5 | 12.8 | 11.8 |
| THD, 10 kHz, 0.15 V .. VDD-0.15 V, nominal (dBc) | <= -66 | -94.6 | -93.2 | -91.4 |
| THD after the trim, worst of 16 samples (dBc) | <= -66 | -69.5 | -66.4 | -73.5 |
| settling to 0.1 % of 1 V (ns) | <= 1000 | 47.8 | 59.2 | 59.3 |
| supply current, no signal (uA) | <= 500 | 462 | - | - |
| abs(Vos) after trim, 16 samples (mV) | <= 0.6 | 0.197 | 0.214 | 0.252 |
| clocks from EN to DONE | <= 128 | 115 | 115 | 115 |
| offset before trim, 16 samples (mV, reported) | - | -6.5 .. 2.6 | -6.5 .. 2.6 | -6.7 .. 2.8 |
| offset change over Vcm after trim (mV, stretch) | 2 | 3.6 | 3.54 | 3.83 |
| whole circuit: worst abs(OUT - IN) (mV) | <= 2 | 0.176 | 0.213 | 0.212 |
| start-up with EN low, slower power-up (us) | <= 10 | 0 | 0.105 | 0 |
| UGF at 3.0 V, 105 C (MHz) | >= 10 | | 10.5 | 14.7 |
| phase margin at 3.0 V, 105 C (deg) | >= 55 | | 70.5 | 63.6 |
| UGF at 3.6 V, -40 C (MHz) | >= 10 | | 22.7 | 31.8 |
| phase margin at 3.6 V, -40 C (deg) | >= 55 | | 66.9 | 58.1 |
| SAR bench failures / reset unknown outputs | 0 / 0 | 0 / 0 | | |
| flow: routing violations, setup / hold slack (ns) | 0, >= 0 | 0, 78.5 / 0.108 | | |

The THD-after-trim row trims each sample by a bisection of operating points in the thd deck, a
stand-in for the SAR; the SAR itself runs in the trim and top benches. The offset's change over
common mode after trim (stretch row) is unmet: the n and p pairs' offsets differ at random and
the trim cancels only their mix at mid-supply (doc/failures.md 20, 31). Start-up reads 0 us where
OUT is already within 20 mV of IN when VDD reaches 90 %.

On the extracted core alone (`signoff run signoff/core.toml`, same CI): DRC and LVS pass and the
gm spread is 5.92 / 6.66 / 6.21 % at tt / ss / ff (limit 20 %). At the crossings (`signoff sim tests/review/review.toml
BENCH --corner C`, this session, commit 9c2a836's amplifier with the bottom mirror at 1.2 kOhm),
the loop's lowest UGF / PM / GM were 19.2 MHz / 61.7 deg / 11.5 dB at ss_cold_3v0, 12.7 / 68.1 /
14.8 at ff_hot_3v0, 12.2 / 65.0 / 12.6 at ss_hot_3v0 and 21.1 / 58.5 / 15.0 at ff_cold_3v6;
settling 47 to 76 ns; the DAC's LSB 0.32 to 0.41 mV with a range of +-9.9 to +-13.0 mV; the gm
spread 6.7 to 7.1 %, and 15.7 % at ff_cold_3v6, where the bottom mirror leaves saturation
(doc/failures.md 32).

Items not built yet and rows not met are in `signoff/pending`, which CI prints.

## Tools and tests

The project needs `signoff`, the sign-off command installed on this kind of machine (`signoff
help`): it runs the benches at the corners and holds each figure to the specification. **Only a
last line `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that every failed item stands in
`signoff/pending`, which CI prints. It also needs ngspice 45 (with d_cosim), xschem, Magic,
Icarus Verilog, Yosys, OpenROAD-flow-scripts, Python with the klayout module and the IHP SG13G2
kit under `$PDK_ROOT`, as this machine kind has them, and tclsh with tcllib, make and python3.

- `make` netlists the leaf cells, draws the core, builds the SAR image for d_cosim and runs the
  top bench (power-up, self-trim, buffering) at typical.
- `make test` is the test command (`.ci/run` calls it): the tests of the project's own
  measurement code (Tcl gm, THD and headroom post scripts with tcltest, the flow report reader),
  of the cell generators and the core's netlist, of the layout script's procedures, of the
  kit-rule script on planted, clean and broken layouts, the kit-rule measure on the core's GDS,
  then `signoff run` on signoff/buffer.toml and signoff/core.toml; it fails on SIGNOFF FAIL or
  ERROR.
- `make io-corners` runs the trim-interface cells' benches at ss and ff;
  `signoff sim tests/review/review.toml BENCH --corner C` runs the review benches (dac, decide,
  headroom, and gm, ac, settle, iq at the crossings ss_cold_3v0, ff_hot_3v0, ss_hot_3v0,
  ff_cold_3v6).

Run time: the clean-clone `.ci/run` of commit bf94836 took 41 minutes on 8 cores and 4.8
core-hours of CPU (user + sys from /usr/bin/time; 5.0 for the commit before it). This is above
the 3 core-hours that fit a 2-core machine in CI's 120 minutes; the 48 trim samples take most of
it. The excess is listed in signoff/pending (ci_cost).
