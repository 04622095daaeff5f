# Design notes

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
- Tails: k = 2, by repeated output devices of the wide-swing mirrors M9/M10 and M17/M18. Their
  cascode biases VCP and VCN come from low-voltage cascode bias diodes (MCP 1.9/4 um, MCN
  0.6/4 um) that carry a copy of their own mirror's current. Since n1 and n2 are internal to the
  drawn core, bias holds a 1/8 replica of each processor branch (M1, M3/M5, M4/M6 and MK1 on INP
  and VB1 for I1; M2, M11/M13, M12/M14 and MK2 for I2), so the copy follows both the square law
  and the 4 I0 limit. A floor of about 1 uA from IREF (MI1, MPC) keeps each diode conducting
  when its branch carries only the keep-alive current near a rail (doc/failures.md 57).
- Keep-alive devices MK1 and MK2 (tens of nA, gates VB3 and VB1) keep each side of the processor
  conducting when M1 or M2 is off near a rail, so the operating point is well defined there.
- Pairs: n 32/8 um, p 56/4 um (W/L x 3.47 for equal beta at the n pair's density), Vov ~0.2 V at
  I0 per device, each drawn as four units (ng=4 in the schematic). Their areas set the n-to-p
  offset difference that the trim leaves (sigma 0.62 mV n, 0.43 mV p, 0.75 mV together from the
  kit's mismatch figures). The p pair's well on TP carries 146 fF to the substrate, which
  cgm_amp adds because the extraction leaves it out.
- Neutralization: a cap_cmim from each input to the drain of the pair's other device (INN to DN2
  and DP2, INP to DN1 and DP1), 18 x 18 um for the n pair and 16 x 16 um for the p pair. They
  cancel the pairs' drain-to-gate transcapacitance (cdg 0.2-0.3 pF at these lengths), whose
  right-half-plane zero lay near the UGF, and their excess of 1.5 to 2 times cdg keeps the UGF
  at 3.0 V, 105 C, ss above 10.7 MHz (doc/failures.md 45). Each pair of them lies side by side
  over its quad in Metal5 and TopMetal1, with the bottom plates on INN and INP (doc/failures.md
  46).
- VB1 and VB3 come from quarter-width replicas of M5 and M13 carrying I0, which is the density
  of M5 and M13 at 4 I0.

## Summing, output, compensation
- fc_sum's top sources carry 9 I0: the largest n half-tail (4 I0) and a floor of 5 I0 (20 uA at
  3.0 V, 105 C). Everything that sets the class-AB branch current comes from I0, so the output
  quiescent current follows I0: Iq/I0 is 22 to 32 over tt, ss, ff and the slow, hot, 3.0 V end.
- Own cascode biases VCPF/VCNF keep the folding nodes ~0.3 V from the rails so the right branch's
  cascodes stay saturated down to GP = VDD - Vsg(MOP) and GN = Vgs(MON) (doc/failures.md 1-2).
  They are diodes at IREF/2, so the fast ends leave MC2, MD1 and MB1/MB2 in triode (pending row
  summing_headroom). Biases that follow the branch (replica stacks fed by I0, doc/failures.md
  51) saturated every summing device but were not kept: with the neutralized core the ac
  bench's operating points took source stepping or the transient fallback (doc/failures.md 58).
  The cascodes are 96/0.4 um, short and wide, because the folding node carries the
  compensation current and its pole sets the gain margin at the fast, cold end.
- The left branch's floating source is one pMOS at twice MAP's width. A copy of the class-AB pair
  there notched the UGF at the slow, hot end (doc/failures.md 26).

### Offset change over common mode from fc_sum
The trim cancels the offset at mid-supply. What is left is the change of offset over common
mode, which sets THD after the trim. In fc_sum it comes from the bottom mirror, whose current
moves from 13 I0 (Vcm low, 94 uA at tt) to 5 I0 (Vcm high, 35 uA), while the top sources carry a
constant 9 I0 and give almost none. A Vt error of MB gives an error current of Vt x gm/(1 + gm R),
which moves with the mirror's current; the degeneration flattens gm/(1 + gm R) over that range.
The kit's mismatch figures (sg13g2_moshv_mismatch.lib, resistors_mod_mismatch.lib) give one
sigma of Vt as 7 mV um/sqrt(WL) for nMOS and 4.5 mV um/sqrt(WL) for pMOS, of mobility 0.5 and
0.4 % um/sqrt(WL), and of rppd 1.5 % um/sqrt(WL).

Each term is the change of OUT - IN between Vcm 0.2 V and VDD - 0.2 V, with the code fixed, for
a 1-sigma Vt shift on one device or a 1-sigma change of one resistor, measured in hand-run
copies of the headroom deck on the schematic of the former core (doc/failures.md 52). The kept
mirror (80/2 um over 0.6 kOhm of 10/23 um rppd) measured 0.60 mV a device for MB and 0.18 mV for
RB, 0.90 mV in all at tt and 0.78 mV at ss. A 1.2 kOhm degeneration (20/92 um) bypassed by
2 pF cap_cmim measured 0.53 mV at tt and 0.47 mV at ss, but needed the tracking VCNF of item 51
and was not kept with it. Neither meets the 0.45 mV that the robustness plan gives the summing
stage; the pairs' larger area carries THD after the trim instead.

- Output pair 200/0.4 um (p) and 60/0.5 um (n), Iq ~27 I0 (200 uA at tt) from references at I0
  (Monticelli class-AB control MAP/MAN; the references MA3/MA7 at a quarter of MAN/MAP and
  MA4/MA8 at 1/30 of MON/MOP).
- Cascoded Miller compensation: two cap_cmim of 17.6 x 17.6 um (~0.47 pF each) from OUT to the
  folding nodes DN2 and DP2 through S_cc, with no nulling resistor. gm1 moves 0.59x to 1.66x of
  typical over the range (gm bench minima at 3.0 V, 105 C, ss and 3.6 V, -40 C, ff: mobility and
  supply), and Cc balances the UGF at 3.0 V, 105 C against the phase
  and gain margins at 3.6 V, -40 C (doc/failures.md 25-27).

## Trim
- DAC: Iu = gm1 V_u / 256 with V_u = IREF x 18 squares of rppd (~47 mV): a replica n pair at 1/8
  of the mid-supply density-matched n pair drives 16 reference units; bit k is 2^k units steered
  to DN1 (1) or DN2 (0); in TMODE one extra unit pulls from DN2 (+1/2 LSB on OUT), which centres
  the keep/clear search.
- Decision switches (S_fb, S_mid_n, S_cc) are driven from TDB alone through matched local
  drivers, so their n and p halves switch together and the decision has no threshold of its own
  (doc/failures.md 22); S_cc follows S_fb by one gate. Without VDDL the code shifters rest at
  100000 (bit 5's shifter is wired inverted), the SAR's reset code.
- While S_cc is open, park switches hold CCP at VDD and CCN at VSS, so that no node of trim_sw
  leaves the rails by more than 100 mV during the decisions (row trim_node_excursion,
  doc/failures.md 47-48). They turn on two gates after S_cc opens and off as TDB rises, before
  S_cc closes. The drivers' light nodes carry kit MIM capacitors (NCB, NCD) against the gate-drain
  kick of fast edges; keep MIM capacitors off nodes that float in DC, since one on the NOR's
  middle node stopped the operating point at 3.6 V, -40 C. On reclosing DN2 and DP2 step by ~0.3 V
  and recover within the unity-gain phase.
- S_fb (20/0.45 um n, 40/0.4 um p) has 272 Ohm over 0..VDD at ss; its pole with the input
  pairs' capacitance on INN lies near 0.5 GHz, and the neutralized pairs leave the loop 80 deg
  or more of phase margin. The faster switch of doc/failures.md 49 (168 Ohm) was not kept
  (doc/failures.md 59). It opens fast, with its n and p halves together, and closes over ~20-40 ns, so that the
  step of INN from VMID to a railed OUT does not reach the folding nodes through the pairs'
  neutralization capacitors (doc/failures.md 54).
- The DAC's reference node settles ~8 us after a cold power-up: raise EN no earlier than 10 us
  after VDD.
- Trim sequence: architecture, 'Trim sequence'; logic in rtl/trim_sar.sv (DONE on the 115th clock
  edge after EN).
