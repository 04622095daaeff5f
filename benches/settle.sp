* settle: settling to 0.1 % of 1 V steps up and down about VDD/2
* cgm_buffer in normal mode, IN from a 50 Ohm source with 5 ns edges: VDD/2 - 0.5 V -> VDD/2 +
* 0.5 V at 2 us, back at 4 us; load 5 pF || 10 kOhm to VDD/2.  Settling time: from the middle
* of the input edge to the last time |OUT - final| exceeds 1 mV, the final value being the mean
* of OUT over the last 100 ns before the next edge.  Prints rise_ns, fall_ns and time_ns (worst).
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref 0 iref 10u
riref iref 0 10meg
vin ins 0 pwl(0 {vdd/2-0.5} 2u {vdd/2-0.5} 2.005u {vdd/2+0.5} 4u {vdd/2+0.5} 4.005u {vdd/2-0.5})
rin ins in 50
vlo lo 0 0
xdut vdd 0 vddl iref in out out lo lo lo lo lo vddl lo lo cmp cgm_buffer
rcmp cmp 0 1meg
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
.control
tran 1n 6u 0 2n
meas tran vfin_r avg v(out) from=3.9u to=4.0u
meas tran vfin_f avg v(out) from=5.9u to=6.0u
let er = abs(v(out) - vfin_r)
let ef = abs(v(out) - vfin_f)
meas tran tr_last when er=1m cross=last from=2.0025u to=3.9u
meas tran tf_last when ef=1m cross=last from=4.0025u to=5.9u
let rise_ns = (tr_last - 2.0025u)*1e9
let fall_ns = (tf_last - 4.0025u)*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
if rise_ns > fall_ns
  echo "time_ns = $&rise_ns"
else
  echo "time_ns = $&fall_ns"
end
.endc
.end
