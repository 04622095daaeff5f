# Design notes (first cut)

## Kit figures designed with
Measured on the kit with diode-connected sg13_hv devices, W/L = 10/2 um, square-law fit of
sqrt(I) against Vgs over 5-80 uA (hand run, ngspice 45, `.lib cornerMOShv.lib mos_C`):

| corner, temp | Vtn (V) | \|Vtp\| (V) | beta'n (uA/V2) | beta'p (uA/V2) |
|---|---|---|---|---|
| tt, 27 C | 0.581 | 0.632 | 91.5 | 26.4 |
| ss, -40 C | 0.684 | 0.756 | 110 | 32.8 |
| ff, 105 C | 0.455 | 0.482 | 70.9 | 20.7 |

mun/mup = 91.5/26.4 = 3.47 at tt (3.4-3.5 at every corner).

## Current processor (cgm_core, bias)
- M1 (p) and M2 (n) with equal beta: (W/L)p/(W/L)n = 3.47; beta = 13.7 uA/V2 (M2 1.5/10 um,
  M1 5.2/10 um), so I0 = beta/8 (VDD - Vtn - |Vtp|)^2 = 13.7/8 x 2.09^2 = 7.5 uA at 3.3 V.
- Imax = 4 I0 = VDD/(2R): beta R = VDD/(VDD - Vtn - |Vtp|)^2 = 3.3/2.09^2 = 0.76 /V at 3.3 V,
  i.e. R = 55 kOhm. R is not a resistor: M5/M6 (M13/M14) limit at 4 I0 because VB1 (VB3) is the
  gate voltage of a diode replica of M5 (M13) carrying 4 I0 from the replica stack, and below it
  they act as the degeneration of the mirror M3/M4 (M11/M12) (equations 17 and 18).
- The replica stack (a copy of M1 over a copy of M2 across VDD) carries I0 and obeys the same
  equation, so Imax = 4 I0 follows supply and process: the sum of square roots of the tails is
  flat within 2.4-3.6 % over common mode at all three corners (gm bench, sqrt_sum_spread_pct).
- Tails: k = 2, by repeated output devices of the wide-swing mirrors M9/M10 and M17/M18.
- Pairs: n 8/2 um, p 28/2 um (W/L x 3.47), Vov ~0.2 V at I0 per device.

## Summing, output, compensation
- fc_sum top sources carry 4 I0 + IREF x 2 (the largest n half-tail plus a 20 uA floor); own
  cascode biases VCPF/VCNF keep the folding nodes ~0.3 V from the rails so the right branch's
  cascodes stay saturated down to GP = VDD - Vsg(MOP) and GN = Vgs(MON) (docs/failures.md 1-2).
- Output pair 200/0.5 um (p) and 60/0.5 um (n); Iq = 8.7 x 2 I0 ~ 130 uA from replica stacks in
  bias (Monticelli class-AB control MAP/MAN, its copy MF1/MF2 in fc_sum's left branch).
- Two cap_cmim of 20 x 20 um (~0.6 pF each) from OUT to GP and GN through Rz = 13 squares of rppd
  (~3.5 kOhm) and S_cc.

## Trim
- DAC: Iu = gm1 V_u / 256 with V_u = IREF x 18 squares of rppd (~47 mV): a replica n pair at 1/8
  of the mid-supply density-matched n pair drives 16 reference units; bit k is 2^k units steered
  to DN1 (1) or DN2 (0); in TMODE three extra units pull from DN2 (+1.5 LSB on OUT): 1/2 LSB
  centres the search, 1 LSB cancels the open-loop comparison's own offset (docs/failures.md 17).
- Trim sequence: architecture, 'Trim sequence'; logic in rtl/trim_sar.sv (DONE on the 115th clock
  edge after EN).
