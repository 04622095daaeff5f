* ac: loop gain of the follower (Tian probe between OUT and FB) over common mode
* cgm_buffer in normal mode (code 100000, TMODE = TDEC = 0), load 5 pF || 10 kOhm to VDD/2, IN
* through 50 Ohm.  The probe sits between OUT and FB (the Kelvin sense, which the follower joins
* to OUT at the load): a 0 V source vpr in series and a current source ipr into the FB side.
* Two ac runs give the loop gain by Middlebrook's double injection: with the voltage injected,
* Tv = -v(OUT)/v(FB side); with the current injected, Ti = -i(vpr)/(1 + i(vpr)) (the current
* returned by the output over the current into the FB side); T = (Tv Ti - 1)/(Tv + Ti + 2).
* Gain margin: -|T| in dB where the phase of T first reaches -180 deg; where it does not within
* 1 GHz, -|T| at 1 GHz (a lower bound).
* Vcm from 0.15 V to VDD-0.15 V (the output's range) in 0.1 V steps, and in 0.05 V steps through
* the two handovers (0.35-0.85 V and VDD-1.0 to VDD-0.45 V), where a pair reaches its limit.
* Prints per point vcm_v_N, ugf_mhz_N, pm_deg_N, gm_db_N, the worst as ugf_mhz, pm_deg,
* gain_margin_db, and the common mode of each worst as ugf_vcm_v, pm_vcm_v, gain_margin_vcm_v.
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
let ugfs = vector(np)
let pms = vector(np)
let gms = vector(np)
let k = 0
while k < np
  let v = points[k]
  alterparam vcm = $&v
  reset
  alter vpr acmag = 1
  alter ipr acmag = 0
  ac dec 30 100k 1g
  let tv = -v(out)/v(x)
  set first = "$curplot"
  alter vpr acmag = 0
  alter ipr acmag = 1
  ac dec 30 100k 1g
  let ti = -i(vpr)/(1 + i(vpr))
  let t = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  let f = frequency
  let n = length(f)
  let j = 0
  let iu = -1
  let ip = -1
  while j < n - 1
    if iu < 0
      if mag[j] >= 0
        if mag[j+1] < 0
          let iu = j
        end
      end
    end
    if ip < 0
      if ph[j] > -180
        if ph[j+1] <= -180
          let ip = j
        end
      end
    end
    let j = j + 1
  end
  if iu < 0
    echo "ac: no unity-gain crossing at vcm = $&v"
    quit 1
  end
  let fu = f[iu] + (f[iu+1]-f[iu]) * mag[iu]/(mag[iu]-mag[iu+1])
  let pu = ph[iu] + (ph[iu+1]-ph[iu]) * mag[iu]/(mag[iu]-mag[iu+1])
  let ugfs[k] = real(fu)/1e6
  let pms[k] = 180 + real(pu)
  if ip < 0
    let gms[k] = -real(mag[n-1])
  else
    let gms[k] = -real(mag[ip])
  end
  echo "vcm_v_$&k = $&v"
  let tmp = ugfs[k]
  echo "ugf_mhz_$&k = $&tmp"
  let tmp = pms[k]
  echo "pm_deg_$&k = $&tmp"
  let tmp = gms[k]
  echo "gm_db_$&k = $&tmp"
  let k = k + 1
end
* worst of each figure and its common mode
let iu = 0
let ip = 0
let ig = 0
let k = 1
while k < np
  if ugfs[k] lt ugfs[iu]
    let iu = k
  end
  if pms[k] lt pms[ip]
    let ip = k
  end
  if gms[k] lt gms[ig]
    let ig = k
  end
  let k = k + 1
end
let worst = ugfs[iu]
echo "ugf_mhz = $&worst"
let worst = points[iu]
echo "ugf_vcm_v = $&worst"
let worst = pms[ip]
echo "pm_deg = $&worst"
let worst = points[ip]
echo "pm_vcm_v = $&worst"
let worst = gms[ig]
echo "gain_margin_db = $&worst"
let worst = points[ig]
echo "gain_margin_vcm_v = $&worst"
.endc
.end
