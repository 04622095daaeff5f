* model_follower: output limits and supply current of the follower
* cgm_buffer in normal mode as in the ac bench, OUT joined to FB, IN swept 0 to VDD in 50 mV
* steps; follower.dat holds IN, OUT and the current into VDD.
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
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
set wr_singlescale
set wr_vecnames
dc vin 0 $&vddc 50m
let idd = -i(vdd)
wrdata follower.dat v(out) idd
.endc
.end
