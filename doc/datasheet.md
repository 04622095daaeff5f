# cgm_buffer datasheet

cgm_buffer is a unity-gain buffer for the diagnostic-monitor ADC of an optical transceiver, built
in IHP SG13G2 with sg13_hv MOS for a 3.0 to 3.6 V supply and -40 to 105 C. It accepts inputs
anywhere between the rails and drives the ADC's sampling capacitor (5 pF || 10 kOhm returned to
VDD/2). Its input stage is a pair of complementary differential pairs whose tail currents come
from a current processor ("1.5 V Rail-to-Rail Constant Gm CMOS Differential Amplifier", Banjevic
and Tadic, sections 2 and 3), so the input transconductance stays flat within a few percent from
rail to rail and the loop gain, bandwidth and settling do not change as the input crosses
mid-supply. A folded-cascode summing stage and a class-AB output stage with cascoded Miller
compensation follow. At enable, a 6-bit successive-approximation search run by a small
SystemVerilog block (trim_sar, 1.2 V logic) trims the offset to below 0.6 mV at the temperature
and supply of the trim.

```
 IREF 10uA -> bias -- VB1, VB3, cascode biases, class-AB references -------------------+
 IN --S_in--> INP -+   +-- cgm_core: current processor + n and p input pairs --+       |
                   +-->|  tails follow sqrt(I_n) + sqrt(I_p) = const           |--> DN1/DN2, DP1/DP2
 FB --S_fb--> INN -+   +-------------------------------------------------------+       |
   VMID -S_mid-> (trim only)                                                           |
        trim_dac (6 bit, LSB ~0.35 mV, range ~+-11 mV) -> DN1/DN2                      |
        fc_sum (folded cascode) -> GP/GN -> ab_out (class AB, 2 x Cc to DN2/DP2) -> OUT
 TRIM<5:0>, TMODE, TDEC (1.2 V) -> level shifters -> code and switch drives
 OUT -> cmp_rd -> CMP (1.2 V)
 CLK, RST_N, EN, CMP -> trim_sar -> TRIM<5:0>, TMODE, TDEC, DONE
```

## Pins

The analog macro is cgm_buffer (`netlist/cgm_buffer.spice`); the trim logic is trim_sar
(`rtl/trim_sar.sv`), placed beside it in the 1.2 V domain and connected pin to pin.

| pin | cell | direction | domain | range | function |
|---|---|---|---|---|---|
| VDD | cgm_buffer | supply | analog | 3.0 to 3.6 V | analog supply |
| VSS | both | supply | ground | 0 V | ground and substrate |
| VDDL | both | supply | logic | 1.08 to 1.32 V | logic supply, level shifters, comparator reader |
| IREF | cgm_buffer | input | analog | 10 uA into the pin | reference current, source impedance 10 MOhm or more |
| IN | cgm_buffer | input | analog | 0 to VDD | buffer input |
| OUT | cgm_buffer | output | analog | 0.15 V to VDD - 0.15 V | buffer output |
| FB | cgm_buffer | input | analog | tied to OUT | Kelvin sense of the output, joined to OUT at the load |
| TRIM<5:0> | both | trim_sar to cgm_buffer | logic | 0 / VDDL | trim code (100000 at reset) |
| TMODE | both | trim_sar to cgm_buffer | logic | 0 / VDDL | 1 selects the trim configuration |
| TDEC | both | trim_sar to cgm_buffer | logic | 0 / VDDL | in trim: 0 unity gain about VMID, 1 open-loop decision |
| CMP | both | cgm_buffer to trim_sar | logic | 0 / VDDL | 1 when OUT is above the reader's threshold |
| CLK | trim_sar | input | logic | 10 MHz | trim clock |
| RST_N | trim_sar | input | logic | active low | power-on reset, asynchronous assertion |
| EN | trim_sar | input | logic | active high | starts the trim; hold high to keep the code |
| DONE | trim_sar | output | logic | active high | the trim has finished |

Without VDDL the level shifters rest at code 100000 and TMODE = 0, so the buffer works as a
follower with its untrimmed offset before the logic supply is up.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 105 | C |
| IREF | | 10 | | uA |
| load | | 5 pF parallel with 10 kOhm, returned to VDD/2 | | |
| CLK frequency | | 10 | | MHz |

## Offset trim

Assert RST_N low at power-up and release it once VDDL is up. The buffer follows IN as soon as VDD
and IREF are present. To trim, raise EN at least 10 us after VDD has reached 90 % (the DAC's
reference node settles in about 8 us after a cold start) with IN anywhere and the clock running.
trim_sar then:

1. sets TMODE, which disconnects IN, ties the non-inverting input to mid-supply (VMID) with
   the loop still closed and adds half an LSB to the DAC, then waits 16 clocks;
2. for each bit from 5 to 0, sets the trial bit and spends 16 clocks on it: 3 clocks at unity
   gain about VMID (TDEC = 0), then 13 clocks open loop (TDEC = 1: the feedback switch and the
   compensation capacitors open and the inverting input is held at VMID), and samples CMP on
   the 16th clock, keeping the bit when OUT is still above the reader's threshold;
3. clears TMODE, raises DONE and holds the code.

DONE rises on the 115th rising clock edge after EN (11.5 us at 10 MHz). The code is held while EN
stays high; lowering EN returns the code to 100000 and clears DONE. IN is not buffered while TMODE
is high, so keep the ADC from sampling until OUT has settled after DONE.

The trimmed offset holds at the temperature and supply of the trim. The code does not follow
temperature, so trim again (EN low, then high) after a large change of temperature.

## Performance

The table gives every row of the specification and the project's own rows at the three corners:
tt (3.3 V, 27 C), ss (3.0 V, -40 C, worst-case passives) and ff (3.6 V, 105 C, best-case
passives). All figures come from `signoff run` in the clean-clone CI of commit 3404027.
"Extracted core" means the transistor circuit with cgm_core simulated from its extracted layout
(capacitance only) and the other cells from their schematics with estimated wire loads. Rows
over mismatch give the worst of 16 fixed-seed samples a corner. The rows at 3.0 V, 105 C and
3.6 V, -40 C run the ss and ff process with that corner's passives.

| row | limit | tt | ss | ff | source |
| --- | --- | --- | --- | --- | --- |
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
| SAR bench failures / reset unknown outputs | 0 / 0 | 0 / 0 |  |  | RTL (Icarus) |
| flow: routing violations, setup / hold slack (ns) | 0, >= 0 | 0, 78.5 / 0.108 |  |  | gate level (OpenROAD) |

The reader's internal node during the decisions, and CCP at the hand-back with IN near a rail, go
more than 100 mV beyond the rails. A 1 V step falling from near VDD takes longer to settle. With
IN at VDD/2 the load draws no current; the buffer's own current rises as IN goes above mid-supply.

THD after the trim uses a bisection of operating points in place of the SAR, which runs in the
trim and top benches. On 96 further samples at ss (`make population`, seed 96) THD after the trim
was at worst -67.95 dBc (1 of 96 samples above -69 dBc, none above -66 dBc) and the trimmed offset at worst not measured (the trim bench's 96 samples were not run). The drawn core alone passes DRC
and LVS in the same run, with a gm spread of 6.80 / 5.97 / 7.14 % at tt / ss / ff.

### Known limitations

These items are missed or only partly met; each stays in `signoff/pending` with its figure.
None of them moves a row of the specification out of its limit.

| item | figure | cause |
|---|---|---|
| offset change over the common-mode range after trim (stretch, 2 mV) | 3.06 mV worst of 48 samples | the n and p pairs' offsets differ at random, and one mid-supply trim cannot cancel both; the summing stage adds 0.9 mV sigma |
| tails' cascodes of the reversal mirrors in saturation (design review R14) | M18 to -151 mV at tt between the headroom bench's points (Vcm 0.85-1.2 V); M16 and M8 to -65 and -36 mV at ff at 0.5-1.4 uA | the tail node follows the input while a pair turns on; the cascode biases' 1 uA floor sits above the window at the least currents |
| summing-stage devices in saturation (design review R13) | MC2 65 mV and MD1 45 mV into triode at ff, 3.0 V, 105 C; MB2 36 mV at ff, 3.6 V, -40 C | fc_sum's cascode biases are diodes at IREF/2; biases that follow the branch took the ac bench's operating points into ngspice's fallbacks with the neutralized core |

## Typical curves

![gm against common mode](plots/gm.png)

![THD spectrum](plots/thd.png)

![Settling](plots/settle.png)

![Trim code against offset](plots/trim.png)

![Loop gain](plots/loop_gain.png)

The plots are made by `make plots` (`tools/plots/plots.sh` and its gnuplot scripts) from the
benches named under each plot; each plot names its corner, whether the core was simulated from
its extracted layout, and the commit it was made from. They show the circuit before the larger,
neutralized pairs and were not remade for commit 3404027; the table above is current.

## Behavioural model

`model/cgm_buffer.va` is a continuous-time Verilog-A model of the buffer in its normal mode, for
system simulation. Compile it with OpenVAF (`openvaf model/cgm_buffer.va`), load the .osdi file
in ngspice with `osdi`, and place it as an N element with ports VDD, VSS, IN, OUT and FB (tie FB
to OUT as on the macro). It models the input transconductance as a sixth-order polynomial in
common mode, the summing stage's transimpedance and dominant pole, a pole pair, a zero and a
third pole above it, the loss of loop gain within about 0.2 V of each rail, slew through a
tanh-limited input current, soft output limits, the quiescent current, and the offset as the
parameter `vos`.

The parameters are fitted at each corner by the model bench (`benches/model.tcl`, run by
signoff): it simulates the transistor blocks (gm over common mode, the follower's transfer and
quiescent current, the loop gain at seven common-mode points), fits the parameters
(`tools/model_fit.tcl`), compiles the model and compares its unity-gain frequency with the
transistors' at the same seven points. It also measures the model's SFDR on a 16384-point
coherent record swinging 0.15 V to VDD - 0.15 V (`tools/sfdr.tcl`). The default parameters in
the file are placeholders. The model bench writes the fitted `.model cgm_buffer_fit cgm_buffer`
card of each corner to `cgm_buffer_fit.mod` in its run folder
(`signoff sim signoff/buffer.toml model --corner C`); include that card in your deck. The model does not follow the strong change of the transistors' DC
loop gain over common mode, and its slew rate (about 31 V/us at tt) has not been compared with
the transistors'.

## Layout of the core

![cgm_core layout](cgm_core_layout.png)

The current processor and both input pairs (cgm_core) are drawn in Magic by
`layout/cgm_core.tcl`. The pairs are common-centroid quads of four units with end dummies and
guard rings, the p pair sits in its own n-well, and the mirrors are interdigitated. The four
neutralization capacitors (cap_cmim, 18 x 18 um for the n pair and 16 x 16 um for the p pair)
lie over the pairs, side by side, with their bottom plates on INN and INP, so that both drains
of each pair see the same neighbours. The core measures 60.1 um by 157.7 um (9474 um2). The
other cells are schematics with estimated wire loads.
