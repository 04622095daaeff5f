* iq: supply current with no signal, input at VDD/2, from a transient
* cgm_buffer in normal mode (code 100000, TMODE = TDEC = 0), load 5 pF || 10 kOhm to VDD/2.
* The mean VDD current over 2-4 us (after the bias has settled) is idd_ua; the VDDL current
* (level shifters, inverters, reader) is iddl_ua, and the load's share is printed as iload_ua.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
iiref 0 iref 10u
riref iref 0 10meg
vin ins 0 {vdd/2}
rin ins in 50
vlo lo 0 0
xdut vdd 0 vddl iref in out out lo lo lo lo lo vddl lo lo cmp cgm_buffer
rcmp cmp 0 1meg
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
.control
tran 2n 4u 0 10n
meas tran idd avg i(vdd) from=2u to=4u
meas tran iddl avg i(vddl) from=2u to=4u
meas tran iload avg i(vmid) from=2u to=4u
let idd_ua = -idd*1e6
let iddl_ua = -iddl*1e6
let iload_ua = iload*1e6
echo "idd_ua = $&idd_ua"
echo "iddl_ua = $&iddl_ua"
echo "iload_ua = $&iload_ua"
.endc
.end
