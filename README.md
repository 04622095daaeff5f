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
commit 75bbe7c (8 cores), which ended SIGNOFF PASS for `signoff/buffer.toml` and
`signoff/core.toml`; the runs of d71cdfc and de52fc0 gave the same figures. cgm_core is
simulated from its extracted layout (capacitance only), the other leaf cells as schematics with
estimated wire loads (signoff's table calls such a run "schematic", since not every cell is
drawn); the source column says which view made each figure ("extracted": that circuit; "model
vs extracted": the Verilog-A model fitted at the corner against it; RTL and gate level for the
logic). Mismatch rows draw 16 fixed seeds a corner. Corners:
tt 3.3 V 27 C; ss 3.0 V -40 C (wcs passives); ff 3.6 V 105 C (bcs passives). The rows at 3.0 V,
105 C and 3.6 V, -40 C take the ss and ff process with that corner's passives.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| gm spread over Vcm 0.1 V .. VDD-0.1 V (%) | 15 tt, 20 | 5.92 | 6.66 | 6.21 | extracted |
| sqrt(I_n) + sqrt(I_p) spread (%, reported) | - | 3.79 | 4.02 | 2.95 | extracted |
| UGF, lowest over Vcm (MHz) | >= 10 | 18.6 | 16.4 | 17.3 | extracted |
| phase margin, lowest over Vcm (deg) | >= 55 | 65.9 | 68.1 | 63.0 | extracted |
| gain margin, lowest over Vcm (dB) | >= 10 | 13.3 | 13.6 | 12.5 | extracted |
| THD, 10 kHz, 0.15 V .. VDD-0.15 V, nominal (dBc) | <= -66 | -94.6 | -93.2 | -91.4 | extracted |
| THD after the trim, worst of 16 samples (dBc) | <= -66 | -69.5 | -66.4 | -73.5 | extracted |
| settling to 0.1 % of 1 V (ns) | <= 1000 | 47.8 | 59.2 | 59.3 | extracted |
| supply current, no signal (uA) | <= 500 | 462 | - | - | extracted |
| abs(Vos) after trim, 16 samples (mV) | <= 0.6 | 0.275 | 0.23 | 0.294 | extracted |
| clocks from EN to DONE | <= 128 | 115 | 115 | 115 | extracted |
| offset before trim, 16 samples (mV, reported) | - | -7.3 .. 3.3 | -6.9 .. 3.0 | -7.7 .. 3.7 | extracted |
| offset change over Vcm after trim (mV, stretch) | 2 | 3.72 | 3.55 | 4.03 | extracted |
| whole circuit: worst abs(OUT - IN) (mV) | <= 2 | 0.176 | 0.213 | 0.212 | extracted |
| start-up with EN low, slower power-up (us) | <= 10 | 0 | 0.105 | 0 | extracted |
| model UGF against transistors, worst of 7 Vcm points (%) | <= 10 | 3.6 | 3.14 | 2.54 | model vs extracted |
| model SFDR, 16k-point full-swing record (dB, stretch) | >= 80 | 99.1 | 95.1 | 103 | model vs extracted |
| UGF at 3.0 V, 105 C (MHz) | >= 10 | | 10.5 | 14.7 | extracted |
| phase margin at 3.0 V, 105 C (deg) | >= 55 | | 70.5 | 63.6 | extracted |
| UGF at 3.6 V, -40 C (MHz) | >= 10 | | 22.6 | 31.8 | extracted |
| phase margin at 3.6 V, -40 C (deg) | >= 55 | | 66.9 | 58.1 | extracted |
| SAR bench failures / reset unknown outputs | 0 / 0 | 0 / 0 | | | RTL (Icarus) |
| flow: routing violations, setup / hold slack (ns) | 0, >= 0 | 0, 78.5 / 0.108 | | | gate level |

The THD-after-trim row trims each sample by a bisection of operating points in the thd deck, a
stand-in for the SAR, which runs in the trim and top benches. The offset's change over common
mode after the trim (a stretch row) is missed: the n and p pairs' offsets differ at random and the
trim cancels only their mix at mid-supply (doc/failures.md 31, 37). Start-up reads 0 us where OUT
is already within 20 mV of IN when VDD reaches 90 %. The model rows compare the Verilog-A model,
fitted at each corner, with the transistors. The drawn core alone (`signoff/core.toml`, same run)
passes DRC and LVS, with a gm spread of 5.92 / 6.66 / 6.21 % at tt / ss / ff (limit 20 %), an
area of 6833 um2 and 611 fF of wiring capacitance. Open items are listed in `signoff/pending`.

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

The clean-clone `.ci/run` of commit 75bbe7c took 22 minutes on 8 cores and 2.02 core-hours of
CPU (user + sys from /usr/bin/time), inside the 3 core-hours that fit a 2-core machine in CI's
120 minutes (2.36 for de52fc0, and 2.52 for d71cdfc with other jobs sharing the machine). The
run of d3db1ef, whose post scripts share their file handling, gave the same figures in 22 minutes
and 2.05 core-hours.

Design notes are in `doc/design.md`, the failures met and their fixes in `doc/failures.md`, and
the review findings with their tests in `doc/design_review.rst`.
