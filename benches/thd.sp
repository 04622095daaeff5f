* thd: harmonic distortion of the follower at 10 kHz, 0.15 V to VDD-0.15 V
* cgm_buffer in normal mode (code 100000), IN from a sine source through 50 Ohm, load
* 5 pF || 10 kOhm to VDD/2.  Three periods; tools/thd_post.tcl takes the last two (coherent,
* whole periods) from thd.dat and prints thd_dbc (harmonics 2 to 9).
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
riref iref_s iref 10meg
iiref 0 iref_s 10u
vin ins 0 sin({vdd/2} {vdd/2-0.15} 10k 0 0 0)
rin ins in 50
vlo lo 0 0
xdut vdd 0 vddl iref in out out lo lo lo lo lo vddl lo lo cmp cgm_buffer
rcmp cmp 0 1meg
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
.control
tran 10n 300u 0 40n
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(out)
.endc
.end
