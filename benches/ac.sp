* ac: loop gain of the follower (Tian probe between OUT and FB), 7 common modes
* cgm_buffer in normal mode (code 100000, TMODE = TDEC = 0), load 5 pF || 10 kOhm to VDD/2, IN
* through 50 Ohm.  The probe sits between OUT and FB (the Kelvin sense, which the follower joins
* to OUT at the load): a 0 V source vpr in series and a current source ipr into the FB side.
* Two ac runs give the loop gain by Middlebrook's double injection: with the voltage injected,
* Tv = -v(OUT)/v(FB side); with the current injected, Ti = -i(vpr)/(1 + i(vpr)) (the current
* returned by the output over the current into the FB side); T = (Tv Ti - 1)/(Tv + Ti + 2).
* Gain margin: -|T| in dB where the phase of T first reaches -180 deg; where it does not within
* 2 GHz, -|T| at 2 GHz (a lower bound).
* at Vcm = 0.15, 0.5, 1.0, VDD/2, VDD-1.0, VDD-0.5, VDD-0.15 V (the output's range).
* Prints per point ugf_mhz_N, pm_deg_N, gm_db_N and the worst as ugf_mhz, pm_deg, gain_margin_db.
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
let ugfs = vector(7)
let pms = vector(7)
let gms = vector(7)
let points = vector(7)
let points[0] = 0.15
let points[1] = 0.5
let points[2] = 1.0
let points[3] = vddc/2
let points[4] = vddc-1.0
let points[5] = vddc-0.5
let points[6] = vddc-0.15
let k = 0
while k < 7
  let v = points[k]
  alterparam vcm = $&v
  reset
  alter vpr acmag = 1
  alter ipr acmag = 0
  ac dec 50 1k 2g
  let tv = -v(out)/v(x)
  set first = "$curplot"
  alter vpr acmag = 0
  alter ipr acmag = 1
  ac dec 50 1k 2g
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
  let tmp = ugfs[k]
  echo "ugf_mhz_$&k = $&tmp"
  let tmp = pms[k]
  echo "pm_deg_$&k = $&tmp"
  let tmp = gms[k]
  echo "gm_db_$&k = $&tmp"
  let k = k + 1
end
let worst = vecmin(ugfs)
echo "ugf_mhz = $&worst"
let worst = vecmin(pms)
echo "pm_deg = $&worst"
let worst = vecmin(gms)
echo "gain_margin_db = $&worst"
.endc
.end
