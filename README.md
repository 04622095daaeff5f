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

Every figure below is from the schematic (xschem leaf cells with estimated wire loads; the core
is not drawn yet), made by `signoff run signoff/buffer.toml` in this session's `.ci/run` on a
clean clone (mismatch rows: 16 fixed seeds a corner). The verdict of a run is the last line of
its output. Corners: tt 3.3 V 27 C; ss 3.0 V -40 C; ff 3.6 V 105 C.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| gm spread over Vcm 0.1 V .. VDD-0.1 V | 15 % tt, 20 % | 6.6 % | 6.6 % | 7.8 % | gm |
| sqrt(I_n) + sqrt(I_p) spread (reported) | - | 3.3 % | 3.6 % | 2.4 % | gm |
| unity-gain frequency, lowest of 7 Vcm | >= 10 MHz | 11.6 | 11.3 | 10.6 | ac (1) |
| phase margin, lowest of 7 Vcm | >= 55 deg | 64.5 | 67.3 | 59.6 | ac (1) |
| gain margin, lowest of 7 Vcm | >= 10 dB | 16.3 | 16.0 | 17.6 | ac (1) |
| THD, 10 kHz, 0.15 V .. VDD-0.15 V, nominal | <= -66 dBc | -85.4 | -89.3 | -82.2 | thd |
| THD as above after the trim, worst of 16 samples | <= -66 dBc | -71.2 | -69.9 | -68.4 | thd |
| settling to 0.1 % of 1 V | <= 1000 ns | 86 | 94 | 76 | settle |
| supply current, no signal | <= 500 uA | 436 | - | - | iq |
| abs(Vos) after trim, 16 samples | <= 0.6 mV | <= 0.18 | <= 0.29 | <= 0.25 | trim |
| clocks from EN to DONE | <= 128 | 114.5 | 114.5 | 114.5 | trim |
| offset before trim, 16 samples (reported) | - | -3.2 .. 1.4 mV | -3.7 .. 1.7 mV | -2.8 .. 1.3 mV | trim |
| offset change over Vcm after trim (stretch) | 2 mV | 5.1 (unmet) | 5.0 (unmet) | 4.8 (unmet) | trim |
| whole circuit: worst abs(OUT - IN) at 0.5 V, VDD/2, VDD-0.5 V | <= 2 mV | 0.22 | 0.17 | 0.40 | top |
| start-up with EN low (slower of two power-ups) | <= 10 us | 2.9 (2) | 0.10 | 2.9 (2) | top |
| SAR bench failures / reset unknown outputs | 0 / 0 | 0 / 0 | | | sar (Icarus, no corner) |
| flow: routing violations, setup / hold slack | 0, >= 0 | 0, 78.5 ns / 0.108 ns | | | flow (slow and fast libraries) |
| model UGF error, model SFDR | 10 %, 80 dB | not built | | | model (pending) |

(1) At ss, for Vcm 2.5 V and 2.85 V, ngspice found the operating point only through its
transient fallback (signoff notes this for the ac bench); the figures there (12.6 and 11.3 MHz,
69.9 and 71.8 deg) lie in line with their neighbours, and the lowest margins are at other points.
The bench's operating point is listed in signoff/pending. (2) The second power-up has VDDL rising
2 us after VDD; OUT reached IN only once VDDL was up (listed in signoff/pending).

The offset's change over common mode after trim (stretch row) is unmet: the n and p pairs'
offsets differ at random and the trim cancels only their mix at mid-supply (second review,
case 2). What that difference does to distortion is held by the THD row over the 16 trimmed
samples; the n pair was made 16/4 um for it (docs/failures.md 19). Offsets before trim have sigma
1.3 mV at tt over the 16 samples (design review R7 budget: 3 mV). The trim's input-referred step
measured 0.37 / 0.38 / 0.35 mV and its range +-11.5 / +-12.1 / +-11.0 mV at tt / ss / ff
(`signoff sim tests/review/review.toml dac --corner C`, nominal, run before the n pair's last
change, which moved gm by under 1 %).
Items not built yet and rows not met are in `signoff/pending`, which CI prints.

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
  `signoff sim tests/review/review.toml dac --corner C` the DAC step and range, and
  `... decide --corner C` the decision after a railed slot (design review R1).

Run time: in this session's run of `.ci/run` on a clean clone of commit 0df1b44 (8 cores),
`signoff run` spent 1988 s in its spec group (the 48 trim samples and the 48 trimmed THD samples
dominate) and `.ci/run` 33 minutes in all, above the issue's aim of 30 minutes (an earlier run of
the same benches took 43 minutes on the same kind of machine); on a 2-core machine expect about
four times as long. The stretch row model_sfdr is not measured (no model yet) and gates
nothing.
