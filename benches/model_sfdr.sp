* model_sfdr: full-swing coherent record of the Verilog-A model in unity gain
* IN swings 0.15 V to VDD-0.15 V at 163 cycles in 16384 samples of 1 MS/s (9.949 kHz); load
* 5 pF || 10 kOhm to VDD/2.  The record starts at 20 us; steps of at most 62.5 ns keep the
* interpolation onto the sample grid below -110 dBc.  sfdr.dat holds OUT.
.param fin={163/16384*1e6}
vdd vdd 0 {vdd}
vin ins 0 sin({vdd/2} {vdd/2-0.15} {fin} 0 0 0)
rin ins in 50
ndut vdd 0 in out out cgm_buffer_fit
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
.control
save v(out)
tran 62.5n 16.41m 0 62.5n
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat v(out)
.endc
.end
