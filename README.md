# cgm_buffer

A rail-to-rail, constant-gm, unity-gain buffer with power-up offset trim, at transistor level in
IHP SG13G2 (sg13_hv MOS, VDD 3.0-3.6 V, -40 to 105 C, 1.2 V logic). It drives the sampling
capacitor of the diagnostic-monitor ADC of an optical transceiver (5 pF || 10 kOhm to VDD/2),
with inputs anywhere between the rails. Its input stage's transconductance is held flat from
rail to rail by a modified-inverter current processor ("1.5 V Rail-to-Rail Constant Gm CMOS
Differential Amplifier", Banjevic and Tadic, sections 2 and 3), and a 6-bit SAR trims its offset
at enable. The requirement is the project's specification; its limits are
`signoff/buffer.limits.toml` (locked).

## Block diagram

```
 IREF 10uA -> bias ---- VB1, VB3 (replicas of M5/M13 at 4 I0), VX (I0), cascode, class-AB biases --+
                |  replica stack M1/M2: I0 = beta/8 (VDD - Vtn - |Vtp|)^2                          |
 IN --S_in--> INP -+   +------------- cgm_core ---------------+                                      |
                   +-->| processor M1/M2, degenerated mirrors |  tails k I1 (p), k I2 (n), k = 2      |
 FB --S_fb--> INN -+   | M3-M6, M11-M14, reversal M7-M10,     +--> n pair -> DN1/DN2, p pair -> DP1/DP2
   VMID -S_mid_p/n->   | M15-M18; pairs M19-M22               |                                     |
                       +--------------------------------------+                                     |
        trim_dac (6 bit + TMODE half-LSB unit, unit from a replica pair at V_u = IREF x rppd) -> DN1/DN2
        fc_sum (folded cascode, wide-swing mirrors) -> GP/GN -> ab_out (class AB, 2 x Cc + Rz) -> OUT
                                                              S_cc (trim_sw) on the Cc gate side --+
 TRIM<5:0>, TMODE, TDEC (1.2 V) -> kit inverters -> ls_up x 8 -> VDD-level code and switch drives
 OUT -> cmp_rd (gated hv inverter, down-shifter) -> CMP (1.2 V)
 CLK, RST_N, EN, CMP -> trim_sar (SystemVerilog; in benches through d_cosim, pins through kit cells)
```

Leaf cells (`cells/*.sch`, xschem, netlisted by `make`): bias, cgm_core, fc_sum, ab_out,
trim_dac (typed out from `cells/src/*.spice` by `tools/spice2sch.py`; trim_dac's source by
`tools/gen_trim_dac.py`), ls_up, trim_sw, cmp_rd (typed out by `tools/io_sch/*.py`). Levels above:
`netlist/cgm_amp.spice`, `netlist/cgm_buffer.spice` (hand-written, with estimated wire loads),
`netlist/sar_dig.spice` (the SAR in d_cosim). Logic: `rtl/trim_sar.sv`. Benches: `benches/`.
Design notes: `docs/design.md`; failures met: `docs/failures.md`; design review: `docs/review.md`
and `doc/design_review.rst`.

## Results

RESULTS_TABLE

## Tools and tests

The project needs `signoff`, the sign-off command installed on this kind of machine (`signoff
help`): it runs the benches at the corners and holds each figure to the specification. **Only a
last line `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that every failed item stands in
`signoff/pending`, which CI prints. It also needs ngspice 45 (with d_cosim), xschem, Icarus
Verilog, Yosys, OpenROAD-flow-scripts and the IHP SG13G2 kit under `$PDK_ROOT`, as this machine
kind has them, and tclsh with tcllib, make and python3.

- `make` netlists the leaf cells, builds the SAR image for d_cosim and runs the top bench
  (power-up, self-trim, buffering) at typical.
- `make test` is the test command (`.ci/run` calls it): the tests of the project's own
  measurement code (Tcl gm and THD post scripts with tcltest, the flow report reader), of the cell
  generators, then `signoff run signoff/buffer.toml`; it fails on SIGNOFF FAIL or ERROR.
- `make io-corners` runs the trim-interface cells' benches at ss and ff;
  `signoff sim tests/review/review.toml dac --corner C` the DAC step and range.
