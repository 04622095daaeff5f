Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification; nothing had been simulated then. Each
case below held for the plan as written. Where it stands now is in ``docs/review.md``.

Case 1 - the trim DAC's replica drive was as small as the replica's own offset
-------------------------------------------------------------------------------
The plan drove the DAC's replica pair with V_u = 5.6 mV (2 V_u / 32 = 0.35 mV). A replica pair
has an offset of about 1.5 mV sigma (more when it is scaled down), so the LSB would have moved by
~27 % sigma and could even reverse sign; the residual budget had no term for it.
In the first cut V_u is ~47 mV (IREF x 18 squares of rppd), the replica is 1/8 of the n pair in
W/L at 1/8 of its mid-supply current but large in area (8 x 16 um per device, sigma ~1.3 mV,
~3 % of V_u), and its difference current is divided by 16 (16 reference units, unit current
~25 nA): LSB = V_u / 128.

Case 2 - THD was judged without mismatch
----------------------------------------
The offsets of the n and p pairs differ at random; the trim cancels only their mix at
mid-supply, so the offset ramps between the two as the input crosses the handover region and
adds harmonics that the nominal thd bench never sees. The thd bench now trims each sample
first (a bisection at mid-supply in the deck, the SAR's order of bits), and the project's row
``thd_mismatch`` judges THD on the 16 fixed-seed samples at tt, ss and ff at the -66 dBc limit.
The case held: with the 8/2 um n pair (sigma of dVt 2.5 mV a pair, the largest term of the
difference) one tt sample gave -64.8 dBc. The n pair is now 16/4 um (1.24 mV), and a longer
zero resistor buys back the phase that its tail capacitance costs; runs and attempts are in
docs/failures.md.

Case 3 - start-up could pass with a dead amplifier
--------------------------------------------------
With IN at VDD/2 during the ramp, the 10 kOhm load returned to VDD/2 alone brings OUT to IN
within 50 ns, so start-up would read near zero whatever the bias did. The top bench ramps the
supplies with IN at 0.5 V (first run) and at VDD - 0.5 V (second run) and reports the slower.
