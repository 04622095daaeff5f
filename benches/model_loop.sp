* model_loop: loop gain of the transistor follower at seven common-mode points
* The probe and load of the ac bench (Middlebrook's double injection between OUT and FB), from
* 10 Hz so that the dominant pole is inside the record.  Points 0.15 V, 0.25 V, 0.4 V, VDD/2,
* VDD-0.4 V, VDD-0.25 V and VDD-0.15 V; loop_points.dat lists them and loop_K.dat holds Tv and Ti
* of point K.  The fit takes the poles at VDD/2 and the loss near each rail from the two points
* nearest it; 0.4 V and VDD-0.4 V feed no fit.
.param vcm=1.65
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
iiref 0 iref 10u
riref iref 0 10meg
vin ins 0 {vcm}
rin ins in 50
vlo lo 0 0
xdut vdd 0 vddl iref in out fb lo lo lo lo lo vddl lo lo cmp cgm_buffer
rcmp cmp 0 1meg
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
