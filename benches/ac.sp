* ac: loop gain of the follower (Tian probe between OUT and FB) over common mode
* cgm_buffer in normal mode (code 100000, TMODE = TDEC = 0), load 5 pF || 10 kOhm to VDD/2, IN
* through 50 Ohm.  The probe sits between OUT and FB (the Kelvin sense, which the follower joins
* to OUT at the load): a 0 V source vpr in series and a current source ipr into the FB side.
* Two ac runs give the loop gain by Middlebrook's double injection: with the voltage injected,
* Tv = -v(OUT)/v(FB side); with the current injected, Ti = -i(vpr)/(1 + i(vpr)) (the current
* returned by the output over the current into the FB side).  The deck writes Tv and Ti of each
* point (loop_K.dat) and the list of points (loop_points.dat); tools/loop_post.tcl takes T,
* the crossings, the margins and the worst over common mode from them.
* Vcm from 0.15 V to VDD-0.15 V (the output's range) in 0.1 V steps, and in 0.05 V steps through
* the two handovers (0.35-0.85 V and VDD-1.0 to VDD-0.45 V), where a pair reaches its limit.
* 1 MHz to 1 GHz, 30 points a decade: the loop gain is above 15 dB at 1 MHz at every corner.
* Each point starts its operating point afresh (alterparam and reset): stepped with alter from
* the last point's solution, the point at VDD - 0.25 V took ngspice's transient fallback at tt.
.include ../netlist/cgm_amp.spice
.include ../netlist/cgm_buffer.spice
.param vdd=3.3 vddl=1.2 vcm=1.65
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* IREF: 10 uA source with its 10 MOhm output resistance across it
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
* 500 Newton iterations for each operating point, not 100: in trials of this circuit, gmin
* stepping gave up at single points near Vcm 2.5 V at ss, and the extra iterations converged them
* directly (doc/failures.md 58)
.options itl1=500
.control
* common-mode points: every other 0.05 V step, and every step in the handovers
let nstep = floor((vddc - 0.3)/0.05 + 0.5)
let points = vector(nstep + 1)
let np = 0
let i = 0
while i le nstep
  let v = 0.15 + 0.05*i
  let keep = (i - 2*floor(i/2) eq 0) + (i eq nstep)
  let keep = keep + (v ge 0.349)*(v le 0.851) + (v ge vddc-1.001)*(v le vddc-0.449)
  if keep gt 0
    let points[np] = v
    let np = np + 1
  end
  let i = i + 1
end
set wr_singlescale
set wr_vecnames

* list the points
let k = 0
setplot new
let index = vector(np)
let vcm = const.points[0,np-1]
setscale index
wrdata loop_points.dat vcm

* inject voltage, then current, at each point
while k < np
  let v = const.points[k]
  alterparam vcm = $&v
  reset
  alter vpr acmag = 1
  alter ipr acmag = 0
  ac dec 30 1meg 1g
  let tv = -v(out)/v(x)
  set first = "$curplot"
  alter vpr acmag = 0
  alter ipr acmag = 1
  ac dec 30 1meg 1g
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
