* model_va_loop: loop gain of the Verilog-A model at the seven points of model_loop
* The same probe, load and points as model_loop, with the fitted model in place of the
* transistors (the command script adds its .model card and loads the compiled model).
.param vcm=1.65
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vin ins 0 {vcm}
rin ins in 50
ndut vdd 0 in out fb cgm_buffer_fit
vpr out x dc 0 ac 0
ipr 0 x dc 0 ac 0
rfb x fb 1m
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
.control
let points = vector(7)
let points[0] = 0.15
let points[1] = 0.25
let points[2] = 0.4
let points[3] = vddc/2
let points[4] = vddc - 0.4
let points[5] = vddc - 0.25
let points[6] = vddc - 0.15
let np = 7
let k = 0
set wr_singlescale
set wr_vecnames

* list the points
setplot new
let index = vector(np)
let vcm = const.points
setscale index
wrdata loop_points.dat vcm

* inject voltage, then current, at each point
while k < np
  let v = const.points[k]
  alterparam vcm = $&v
  reset
  alter vpr acmag = 1
  alter ipr acmag = 0
  ac dec 30 10 1g
  let tv = -v(out)/v(x)
  set first = "$curplot"
  alter vpr acmag = 0
  alter ipr acmag = 1
  ac dec 30 10 1g
  let tv = {$first}.tv
  let ti = -i(vpr)/(1 + i(vpr))
  set name = loop_$&k
  wrdata {$name}.dat tv ti
  destroy $first
  destroy $curplot
  let k = k + 1
end
.endc
.end
