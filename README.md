# cgm_buffer

A rail-to-rail, constant-gm, unity-gain buffer with power-up offset trim, at transistor level in
IHP SG13G2 (sg13_hv MOS, VDD 3.0-3.6 V, -40 to 105 C, 1.2 V logic). It drives the sampling
capacitor of the diagnostic-monitor ADC of an optical transceiver (5 pF || 10 kOhm to VDD/2) from
inputs anywhere between the rails. A current processor ("1.5 V Rail-to-Rail Constant Gm CMOS
Differential Amplifier", Banjevic and Tadic, sections 2 and 3) holds the input stage's
transconductance flat from rail to rail, and a 6-bit SAR in SystemVerilog trims the offset at
enable. The user guide is the [datasheet](doc/datasheet.md).

## Block diagram

```
 IREF 10uA -> bias ---- VB1, VB3 (replicas of M5/M13), VX (I0), cascode biases, class-AB refs ---+
                |  replica stack M1/M2: I0 = beta/8 (VDD - Vtn - |Vtp|)^2                          |
 IN --S_in--> INP -+   +------------- cgm_core (drawn) -------+                                      |
                   +-->| processor M1/M2, degenerated mirrors |  tails k I1 (p), k I2 (n), k = 2      |
 FB --S_fb--> INN -+   | M3-M6, M11-M14, reversal M7-M10,     +--> n pair -> DN1/DN2, p pair -> DP1/DP2
   VMID -S_mid_p/n->   | M15-M18, keep-alive MK1/MK2; pairs   |                                     |
                       | M19-M22 (4 units each), 4 MIM caps   |  cross-coupled: pairs' Cdg cancelled|
                       +--------------------------------------+                                     |
        bias: VCP/VCN from 1/8 replicas of the processor's branches (INP), so they follow I1, I2 --+
        trim_dac (6 bit + TMODE half-LSB unit, unit from a replica pair at V_u = IREF x rppd) -> DN1/DN2
        fc_sum (folded cascode, wide-swing mirrors, degenerated bottom mirror) -> GP/GN -> ab_out -> OUT
        ab_out: class AB (Monticelli), 2 x Cc from OUT to the folding nodes DN2/DP2 through S_cc
        trim_sw: S_cc's capacitor side (CCP, CCN) parked at VDD and VSS while S_cc is open
 TRIM<5:0>, TMODE, TDEC (1.2 V) -> kit inverters -> ls_up x 8 -> VDD-level code and switch drives
 OUT -> cmp_rd (gated hv inverter, down-shifter) -> CMP (1.2 V)
 CLK, RST_N, EN, CMP -> trim_sar (SystemVerilog; in benches through d_cosim)
```

Leaf cells are drawn xschem schematics (`cells/*.sch`); trim_dac, a regular array, is typed out
by `tools/gen_trim_dac.py` and `tools/spice2sch.py`. cgm_core is laid out by
`layout/cgm_core.tcl` (Magic). The levels above are hand-written SPICE (`netlist/`), the logic is
`rtl/trim_sar.sv`, the behavioural model `model/cgm_buffer.va` (OpenVAF), the benches `benches/`.

## Results

Every figure below comes from `signoff run signoff/buffer.toml` in the clean-clone `.ci/run` of
commit 3404027 (8 cores), which ended SIGNOFF FAIL for `signoff/buffer.toml` on the model and
3.6 V, -40 C rows that the table marks "not measured"; those rows now stand in `signoff/pending`. cgm_core is simulated from its extracted layout (capacitance only, with the
p pair's well capacitance added in cgm_amp), the other leaf cells as schematics with estimated
wire loads (signoff's table calls such a run "schematic", since not every cell is drawn); the
source column says which view made each figure ("extracted": that circuit; "model vs
extracted": the Verilog-A model fitted at the corner against it; RTL and gate level for the
logic). Mismatch rows draw 16 fixed seeds a corner. Corners: tt 3.3 V 27 C; ss 3.0 V -40 C (wcs
passives); ff 3.6 V 105 C (bcs passives). The rows at 3.0 V, 105 C and 3.6 V, -40 C take the ss
and ff process with that corner's passives.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| gm spread over Vcm 0.1 V .. VDD-0.1 V (%) | 15 tt, 20 | 6.66 | 6.45 | 7.18 | extracted |
| sqrt(I_n) + sqrt(I_p) spread (%, reported) | - | 3.7 | 3.88 | 2.89 | extracted |
| UGF, lowest over Vcm (MHz) | >= 10 | 19.5 | 16.7 | 18.8 | extracted |
| phase margin, lowest over Vcm (deg) | >= 55 | 93.3 | 97.5 | 87 | extracted |
| gain margin, lowest over Vcm (dB) | >= 10 | 20.9 | 16.8 | 24.9 | extracted |
| THD, 10 kHz, 0.15 V .. VDD-0.15 V, nominal (dBc) | <= -66 | -94 | -90.5 | -90.3 | extracted |
| THD after the trim, worst of 16 samples (dBc) | <= -66; -69 project | -76.2 | -72.5 | -79.9 | extracted |
| settling to 0.1 % of a 1 V step about VDD/2 (ns) | <= 1000 | 78.7 | 94.9 | 74.5 | extracted |
| supply current, no signal, IN at VDD/2 (uA) | <= 500 | 461 |  |  | extracted |
| abs(Vos) after trim, 16 samples (mV) | <= 0.6 | 0.174 | 0.212 | 0.201 | extracted |
| clocks from EN to DONE | <= 128 | 115 | 115 | 115 | extracted |
| offset before trim, 16 samples (mV, reported) | - | -7.5 .. 6.9 | -7.3 .. 6.4 | -7.9 .. 7.6 | extracted |
| offset change over Vcm after trim (mV, stretch) | 2 | 2.69 | 2.59 | 3.06 | extracted |
| whole circuit: worst abs(OUT - IN) (mV) | <= 2 | 0.178 | 0.216 | 0.218 | extracted |
| start-up with EN low, slower power-up (us) | <= 10 | 0.0306 | 0.14 | 0 | extracted |
| trim-mode node excursion beyond a rail, trim_sw and CCP/CCN during the decisions, IN at VDD/2 (mV, project) | <= 100 | 67.2 | 89.2 | 91 | extracted |
| model UGF against transistors, worst of 7 Vcm points (%) | <= 10 | not measured | not measured | not measured | model vs extracted |
| model SFDR, 16k-point full-swing record (dB, stretch) | >= 80 | not measured | not measured | not measured | model vs extracted |
| UGF at 3.0 V, 105 C (MHz) | >= 10 | | 11.5 | 15.2 | extracted |
| phase margin at 3.0 V, 105 C (deg) | >= 55 | | 103 | 88.4 | extracted |
| UGF at 3.6 V, -40 C (MHz) | >= 10 | | not measured | not measured | extracted |
| phase margin at 3.6 V, -40 C (deg) | >= 55 | | not measured | not measured | extracted |
| the same trim-mode node excursion at 3.6 V, -40 C (mV, project) | <= 100 | |  | 74 | extracted |
| SAR bench failures / reset unknown outputs | 0 / 0 | 0 / 0 | | | RTL (Icarus) |
| flow: routing violations, setup / hold slack (ns) | 0, >= 0 | 0, 78.5 / 0.108 | | | gate level |

The THD-after-trim rows trim each sample by a bisection of operating points in the thd deck, a
stand-in for the SAR, which runs in the trim and top benches; the project's row
thd_mismatch_margin holds those samples to -69 dBc, 3 dB inside the specification. The input
pairs are four times their former area, and cross-coupled MIM capacitors cancel their
drain-to-gate transcapacitance, which is why the phase margin now exceeds 80 deg. The Verilog-A model does not fit that loop yet, and at 3.6 V, -40 C the ac bench finds no operating point at two common-mode points (both listed in `signoff/pending`). The offset's
change over common mode after the trim (a stretch row) is still missed: the n and p pairs'
offsets differ at random and the trim cancels only their mix at mid-supply. The trim-mode rows
bound how far any node of trim_sw and the Miller capacitors' inner plates leave the rails during
railed decisions with IN at VDD/2; the datasheet names the nodes and moments they do not
bound. Start-up reads 0 us where OUT is already within 20 mV of IN when VDD reaches 90 %. The drawn core alone (`signoff/core.toml`, same run) passes DRC and LVS, with a gm spread
of 6.80 / 5.97 / 7.14 % at tt / ss / ff (limit 20 %) and an area of 9474 um2. Open items are listed in
`signoff/pending`.

## Build and test

The project needs `signoff`, the sign-off command installed on this kind of machine (`signoff
help`). It runs the benches at the corners and holds each figure to the specification (the
locked `signoff/buffer.limits.toml` and `signoff/core.limits.toml`). **Only a last line
`SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that every failed item stands in
`signoff/pending`, which CI prints. The project also needs ngspice 45 with d_cosim, OpenVAF,
xschem, Magic, Icarus Verilog, Yosys, OpenROAD-flow-scripts, Python with the klayout module and
the IHP SG13G2 kit under `$PDK_ROOT`, as this machine kind has them, and tclsh with tcllib.

- `make` netlists the leaf cells, draws the core, builds the SAR image for d_cosim and runs the
  top bench (power-up, self-trim, buffering) at typical.
- `make test` is the test command, which `.ci/run` calls. It runs the tests of the project's own
  measurement code (tcltest), of the cell generators, the layout script, the kit-rule script and
  the d_cosim wrapper, then `signoff run` on `signoff/buffer.toml` and `signoff/core.toml`, and
  fails on SIGNOFF FAIL or ERROR.
- `make plots` remakes the datasheet's plots (`doc/plots/`, gnuplot) from bench runs.
- `make population` runs the thd and trim benches at ss on 96 mismatch samples drawn with
  another seed (about 2.3 core-hours, outside CI); its figures are in `doc/design_review.rst`
  (R25).

The clean-clone `.ci/run` of commit 70e1629 (same circuit as 3404027; empty HOME, 8 cores, no
other work on the machine) ran for 54 minutes and took 4.66 core-hours of CPU (user + sys from
/usr/bin/time), more than the 3 core-hours that fit a 2-core machine in CI's 120 minutes; the
buffer's CPU share was not timed apart, but its `signoff run` took 52 of the 54 minutes of
wall time. It exited 0: `signoff/buffer.toml` ended SIGNOFF OPEN, its failed items (model_ugf,
the two loop rows at 3.6 V, -40 C, and the model pole fault) all in `signoff/pending`, with every
other figure as in the table above, and `signoff/core.toml` ended SIGNOFF PASS.

Design notes are in `doc/design.md`, the failures met and their fixes in `doc/failures.md`, and
the review findings with their tests in `doc/design_review.rst`.
