# Design review: findings R1..R8 and the tests that show them handled

The findings are those of the plan's design review (three reviewers, before any circuit). Each row
names the test or run that shows the fix, and its latest result with the run that made it. All
figures here are from the schematic (xschem leaf cells, estimated wire loads), not from a layout.

| id | finding | test or run | latest result |
|---|---|---|---|
| R1 | The open-loop decision cannot recover from a rail | Each bit starts from balance (3 clocks TDEC = 0, 13 open loop) in rtl/trim_sar.sv; benches/decide.sp (`signoff sim tests/review/review.toml decide --corner tt`): code 63 (OUT at the low rail), then code 31; code 0 (high rail), then code 33 | Run before the n pair's last change (16/4 um; gm moved under 1 %). tt, ss, ff: after the railed slots CMP ended 1 for a residual of about +1 LSB as decided (+0.66, +0.71, +0.60 mV in unity gain) and 0 for about -1 LSB (-0.06, -0.06, -0.10 mV): flips = 1 at each. The +-1/2 LSB case is **not shown** (listed in signoff/pending). Each decision has a threshold of its own: a residual of ~+0.25 to +0.4 mV is needed before CMP reads 1 (the switches' kick at the TDEC edge), cancelled by 1 LSB of the TMODE pre-bias (docs/failures.md 17). |
| R2 | Phase margin budget too thin | ac bench (benches/ac.sp), 7 common modes, rows ugf, phase_margin, gain_margin; `signoff sim signoff/buffer.toml ac --corner C` | CI (`signoff run`, this session): tt: UGF 11.6 MHz, PM 64.5 deg, GM 16.3 dB; ss: 11.3 MHz, 67.3 deg, 16.0 dB; ff: 10.6 MHz, 59.6 deg, 17.6 dB. At ss, Vcm 2.5 and 2.85 V, the operating point came only from ngspice's transient fallback (listed in signoff/pending). The crossings (slow-hot 3.0 V, fast-cold 3.6 V) are **not run yet**. |
| R3 | One-sided SAR residual | Extra DAC unit in TMODE (trim_dac); tests/sar/tb_trim_sar.sv sweeps the injected offset in 0.05 LSB steps; trim bench row vos_trimmed | SAR bench: 1264 cases, 0 failures (residual within +-1/2 LSB in the logic). Transistors, 16 samples a corner after the 1.5 LSB pre-bias (docs/failures.md 17), CI this session: abs(Vos) 0.013-0.18 mV tt, 0.005-0.29 ss, 0.011-0.25 ff. |
| R4 | Start-up row against the power-up trim | top bench: supplies and IREF ramp with EN low, IN at 0.5 V and then at VDD-0.5 V (second review, case 3); EN after start-up | CI this session: function 0.22 / 0.17 / 0.40 mV, start-up 2.9 / 0.10 / 2.9 us at tt / ss / ff |
| R5 | Level shifters at slow-cold low supply | benches/ls_up.sp at ss and ff: `make io-corners` | ss: tplh 7.6 ns, tphl 1.0 ns; ff: static 3.2 nA; without VDDL OUT rests at 0 (ss, ff) |
| R6 | Trim step follows IREF, not gm1 | benches/dac.sp: `signoff sim tests/review/review.toml dac --corner C` (nominal, no mismatch) | Run before the n pair's last change (gm moved under 1 %): LSB 0.365 / 0.384 / 0.349 mV and range +-11.5 / +-12.1 / +-11.0 mV at tt / ss / ff. The crossings are **not run yet**. |
| R7 | Summing stage dominates the untrimmed offset | trim bench, vos_untrimmed over 16 samples at each corner (CI) | CI this session, 16 samples a corner: -3.2..+1.4 mV tt (sigma 1.3), -3.7..+1.7 ss, -2.8..+1.3 ff; all inside the +-11 mV range |
| R8 | Power-up leaves logic and shifters unknown | tests/sar/tb_reset.sv (row sar_reset) in RTL and on the Yosys gate netlist; top bench power-up 2 with VDDL rising 2 us after VDD | sar_reset: 0 unknown outputs; 0 unreset flops of 23 |
