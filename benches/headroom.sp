* headroom: least Vds - Vdsat of the devices that must stay saturated
* cgm_buffer as a follower in normal mode (code 100000), load 5 pF || 10 kOhm to VDD/2, IN through
* 50 Ohm.  Vcm at the ac bench's points (0.15 V to VDD - 0.15 V in 0.1 V steps, 0.05 V through the
* handovers 0.35-0.85 V and VDD - 1.0 to VDD - 0.45 V) and at the input range's ends (0.1 V,
* VDD - 0.1 V).  Each point's operating point prints one line a device: hd VCM DEVICE IDS VDS VDSS.
* Left out by design: M1/M2 and M5/M6, M13/M14 (triode at the limit, equations 17 and 18), the
* output pair (triode at the output's ends), diode-connected devices (saturated by connection).
* tools/headroom_post.tcl prints the least margin of the devices that conduct, in all and for each
* group.  Run it with --schematic: an extracted core's devices are renumbered.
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
xdut vdd 0 vddl iref in out out lo lo lo lo lo vddl lo lo cmp cgm_buffer
rcmp cmp 0 1meg
rl out mid 10k
cl out mid 5p
vmid mid 0 {vdd/2}
* 500 Newton iterations for each operating point, as in the ac deck
.options itl1=500
.control
* common-mode points: the ends of the input range, then the ac bench's points
let nstep = floor((vddc - 0.3)/0.05 + 0.5)
let points = vector(nstep + 3)
let points[0] = 0.1
let np = 1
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
let points[np] = vddc - 0.1
let np = np + 1
echo "headroom: $&np common-mode points"

* one operating point a point, started afresh
let k = 0
while k < np
  let v = points[k]
  alterparam vcm = $&v
  reset
  op
  foreach dev xbias.xmi1 xbias.xmrp4 xbias.xmi3 xbias.xmq3 xbias.xms1 xbias.xma5 xcore.xm4 xcore.xm15 xcore.xm16 xcore.xm17a xcore.xm17b xcore.xm18a xcore.xm18b xcore.xm19 xcore.xm20 xsum.xmd1 xsum.xmd2 xsum.xmb1 xsum.xmb2
    let ids = @n.xdut.xamp.{$dev}.nsg13_hv_nmos[ids]
    let vds = @n.xdut.xamp.{$dev}.nsg13_hv_nmos[vds]
    let vdss = @n.xdut.xamp.{$dev}.nsg13_hv_nmos[vdss]
    echo "hd $&v $dev $&ids $&vds $&vdss"
  end
  foreach dev xbias.xmpc xbias.xmrn12 xbias.xmpd xbias.xmq1 xbias.xma1 xcore.xm12 xcore.xm7 xcore.xm8 xcore.xm9a xcore.xm9b xcore.xm10a xcore.xm10b xcore.xm21 xcore.xm22 xsum.xmt1 xsum.xmt2 xsum.xmc1 xsum.xmc2
    let ids = @n.xdut.xamp.{$dev}.nsg13_hv_pmos[ids]
    let vds = @n.xdut.xamp.{$dev}.nsg13_hv_pmos[vds]
    let vdss = @n.xdut.xamp.{$dev}.nsg13_hv_pmos[vdss]
    echo "hd $&v $dev $&ids $&vds $&vdss"
  end
  let k = k + 1
end
.endc
.end
