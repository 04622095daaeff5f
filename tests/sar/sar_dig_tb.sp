sar_dig_tb: trim_sar in d_cosim behind its kit-cell pins; one search with a fixed CMP pattern
* Stimulus (bench only, not IP): 10 MHz CLK, RST_N, EN and CMP from PWL/PULSE sources through
* 1 kOhm with 2 ns edges. RST_N releases at 0.35 us; EN rises at 1.05 us, half a clock before
* the edge at 1.1 us (edge 1). Slots start on edges 19 + 16 s (2.9 + 1.6 s us) and decide on
* edges 35 + 16 s (4.5 + 1.6 s us); CMP takes the slot's decision in mid-slot (3.7 + 1.6 s us):
* 1 0 1 1 0 1 for bits 5..0, so the codes after each decision are 110000 101000 101100 101110
* 101101 101101 and DONE rises on edge 115 (12.5 us): done_clocks = (12.5 - 1.05) / 0.1 = 114.5.
* Each figure is compared with its expected value below: times within 0.1 clock (the pins' kit
* buffers add ~2 ns), codes and levels exactly. A wrong one prints a FAIL line; the deck prints
* sar_dig_errors = N last and quits with status 1 when N > 0. A measure that fails leaves its
* figure at -1, which no expected value matches.

.param vddl=1.2
.param tclk=100n
.csparam vddlc={vddl} tclkc={tclk}

.include $ROOT/netlist/sar_dig.spice

VDDL vddl 0 {vddl}
VSS  vss  0 0

* clock: first rising edge centred at 1 ns (edges 0 .. 2 ns), period 100 ns
VCLK  clk_s  0 PULSE(0 {vddl} 0 2n 2n {tclk/2-2n} {tclk})
RCLK  clk_s  clk 1k
VRST  rst_s  0 PWL(0 0 0.35u 0 0.352u {vddl})
RRST  rst_s  rst_n 1k
VEN   en_s   0 PWL(0 0 1.05u 0 1.052u {vddl})
REN   en_s   en 1k
* CMP: the decision of each slot, set in mid-slot: bits 5..0 = 1 0 1 1 0 1
VCMP  cmp_s  0 PWL(0 0 3.7u 0 3.702u {vddl} 5.3u {vddl} 5.302u 0 6.9u 0 6.902u {vddl}
+ 10.1u {vddl} 10.102u 0 11.7u 0 11.702u {vddl})
RCMP  cmp_s  cmp 1k

XSAR vddl vss clk rst_n en cmp trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 tmode tmodeb tdec tdecb done sar_dig

* loads: a level-shifter input each (~2 fF of gate) plus routing, 10 fF
C0 trim0 0 10f
C1 trim1 0 10f
C2 trim2 0 10f
C3 trim3 0 10f
C4 trim4 0 10f
C5 trim5 0 10f
C6 tmode 0 10f
C7 tdec  0 10f
C8 done  0 10f
CB0 trimb0 0 10f
CB1 trimb1 0 10f
CB2 trimb2 0 10f
CB3 trimb3 0 10f
CB4 trimb4 0 10f
CB5 trimb5 0 10f
CB6 tmodeb 0 10f
CB7 tdecb  0 10f

* the code as a number, for the measures only
BCODE code 0 V = 32*u(v(trim5)-vddl/2) + 16*u(v(trim4)-vddl/2) + 8*u(v(trim3)-vddl/2)
+ + 4*u(v(trim2)-vddl/2) + 2*u(v(trim1)-vddl/2) + u(v(trim0)-vddl/2)
* complements: 0 when every TRIMBk, TMODEB, TDECB is the inverse of its pin
BCOMP compl 0 V = abs(u(v(trim0)-vddl/2) - 1 + u(v(trimb0)-vddl/2))
+ + abs(u(v(trim1)-vddl/2) - 1 + u(v(trimb1)-vddl/2)) + abs(u(v(trim2)-vddl/2) - 1 + u(v(trimb2)-vddl/2))
+ + abs(u(v(trim3)-vddl/2) - 1 + u(v(trimb3)-vddl/2)) + abs(u(v(trim4)-vddl/2) - 1 + u(v(trimb4)-vddl/2))
+ + abs(u(v(trim5)-vddl/2) - 1 + u(v(trimb5)-vddl/2)) + abs(u(v(tmode)-vddl/2) - 1 + u(v(tmodeb)-vddl/2))
+ + abs(u(v(tdec)-vddl/2) - 1 + u(v(tdecb)-vddl/2))

.control
save v(en) v(done) v(code) v(tmode) v(tdec) v(compl)
tran 0.5n 13.5u
let half = vddlc/2

* figures; -1 stands until a measure sets one
let t_en = -1
let t_done = -1
let t_tmode = -1
let t_tdec_up = -1
let t_tdec_dn = -1
let code_reset = -1
let tmode_reset = -1
let code_slot0 = -1
let code_slot1 = -1
let code_slot2 = -1
let code_slot3 = -1
let code_slot4 = -1
let code_slot5 = -1
let code_final = -1
let tmode_final = -1
let done_final = -1
let compl_mid = -1
let compl_end = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_tmode when v(tmode)=$&half rise=1
meas tran t_tdec_up when v(tdec)=$&half rise=1
meas tran t_tdec_dn when v(tdec)=$&half fall=1
meas tran code_reset find v(code) at=1.0u
meas tran tmode_reset find v(tmode) at=1.0u
meas tran code_slot0 find v(code) at=4.45u
meas tran code_slot1 find v(code) at=4.55u
meas tran code_slot2 find v(code) at=6.15u
meas tran code_slot3 find v(code) at=7.75u
meas tran code_slot4 find v(code) at=9.35u
meas tran code_slot5 find v(code) at=10.95u
meas tran code_final find v(code) at=13.4u
meas tran tmode_final find v(tmode) at=13.4u
meas tran done_final find v(done) at=13.4u
meas tran compl_mid find v(compl) at=4.0u
meas tran compl_end find v(compl) at=13.4u
let done_clocks = -1
let tmode_clocks = -1
let tdec_up_clocks = -1
let tdec_dn_clocks = -1
if t_en > 0
  let done_clocks = (t_done - t_en) / tclkc
  let tmode_clocks = (t_tmode - t_en) / tclkc
  let tdec_up_clocks = (t_tdec_up - t_en) / tclkc
  let tdec_dn_clocks = (t_tdec_dn - t_en) / tclkc
end
* logic levels as 0/1 for the comparison
let tmode_reset = tmode_reset gt half
let tmode_final = tmode_final gt half
let done_final = done_final gt half

* compare with the expected values
* clocks from EN: TMODE on edge 3, TDEC up on edge 22 (slot clock 4), down on edge 35, DONE on 115
compose expect values 2.5 21.5 34.5 114.5
let errors = 0
let k = 0
foreach name tmode_clocks tdec_up_clocks tdec_dn_clocks done_clocks
  let got = $name
  let want = expect[k]
  if abs(got - want) > 0.1
    echo "FAIL $name = $&got, expected $&want (within 0.1)"
    let errors = errors + 1
  end
  let k = k + 1
end
* codes and levels: reset 100000 with TMODE 0, the trial before the first decision, the code
* after each decision, then TMODE 0 and DONE 1; complements inverse of their pins (0)
compose expect values 32 0 32 48 40 44 46 45 45 0 1 0 0
let k = 0
foreach name code_reset tmode_reset code_slot0 code_slot1 code_slot2 code_slot3 code_slot4 code_slot5 code_final tmode_final done_final compl_mid compl_end
  let got = $name
  let want = expect[k]
  if abs(got - want) > 1e-3
    echo "FAIL $name = $&got, expected $&want"
    let errors = errors + 1
  end
  let k = k + 1
end

echo "done_clocks = $&done_clocks"
echo "tmode_clocks = $&tmode_clocks"
echo "tdec_up_clocks = $&tdec_up_clocks"
echo "tdec_dn_clocks = $&tdec_dn_clocks"
foreach name code_reset tmode_reset code_slot0 code_slot1 code_slot2 code_slot3 code_slot4 code_slot5 code_final tmode_final done_final compl_mid compl_end
  let got = $name
  echo "$name = $&got"
end
echo "sar_dig_errors = $&errors"
if errors > 0
  quit 1
end
.endc
.end
