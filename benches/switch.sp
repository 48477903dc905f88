TODRA switched-capacitor network: switch resistance and Cs

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* HELD CLOCKS
* p1 and p2 both on for the series path vin -> cf -> vout
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1e p1e 0 {vdd}
Vp1eb p1eb 0 0
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

* TERMINALS
* 5 mV either side of mid-rail; vout equal on both sides, so no reset current
Vinp vinp 0 {vdd/2+0.005}
Vinn vinn 0 {vdd/2+0.005}
Vrefp vrefp 0 {vdd/2-0.005} ac 1
Vrefn vrefn 0 {vdd/2-0.005}
Voutp voutp 0 {vdd/2-0.005}
Voutn voutn 0 {vdd/2-0.005}
Vxp xp 0 0.4
Vxn xn 0 0.4
Vicm vicm 0 0.3

.include cells/todra_sc.spice
XDUT vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd vss todra_sc

.save v(vdd) v(vinp) v(voutp) v(voutn) v(vrefp) v(xdut.cf_p) v(xdut.cs_p) i(Voutp) i(Vrefp) i(Vicm)

.control
set num_threads=1
option method=gear reltol=1e-4

* FEEDBACK AND INPUT SWITCHES
* one current runs from vinp through the input TG, cf_p and the feedback TG into voutp
op
let iq = i(Voutp)
let vcf = v(xdut.cf_p)
let vi = v(vinp)
let vo = v(voutp)
if iq > 1e-9
  let rfb = (vcf - vo)/iq
  let rin = (vi - vcf)/iq
  if rfb > 0
    echo "ron_fb_ohm = $&rfb"
  end
  if rin > 0
    echo "ron_in_ohm = $&rin"
  end
end

* OVER THE OUTPUT AND REFERENCE RANGE
* The same currents with every terminal moved together, vdd/2 - 0.25 V to vdd/2 + 0.25 V in
* 25 mV steps: a TG is weakest where neither device has much overdrive, at ss_cold near
* 0.6 V, above mid-rail, where the outputs and references of a 0.4 Vppd step end
* (doc/failures.md). The reference TG carries the input TG's current into vrefp.
let vd0 = v(vdd)
set vdcs = "$&vd0"
setplot const
let vdc = $vdcs
let rfbx = 0
let rrfx = 0
let vfbx = 0
let vrfx = 0
let nbad = 0
let dv = -0.25
while dv < 0.2501
  let va = vdc/2 + dv
  let vh = va + 0.005
  let vl = va - 0.005
  set vhs = "$&vh"
  set vls = "$&vl"
  alter Vinp dc = $vhs
  alter Vinn dc = $vhs
  alter Vrefp dc = $vls
  alter Vrefn dc = $vls
  alter Voutp dc = $vls
  alter Voutn dc = $vls
  op
  let io = i(Voutp)
  let ir = i(Vrefp)
  if (io > 1e-12) & (ir > 1e-12)
    let rf = (v(xdut.cf_p) - v(voutp))/io
    let rr = (v(xdut.cs_p) - v(vrefp))/ir
    if rf > const.rfbx
      let const.rfbx = rf
      let const.vfbx = const.va
    end
    if rr > const.rrfx
      let const.rrfx = rr
      let const.vrfx = const.va
    end
  else
    let const.nbad = const.nbad + 1
  end
  setplot const
  let dv = dv + 0.025
end
if nbad = 0
  echo "ron_fb_max_ohm = $&rfbx"
  echo "ron_fb_max_v = $&vfbx"
  echo "ron_ref_max_ohm = $&rrfx"
  echo "ron_ref_max_v = $&vrfx"
else
  echo "switch: $&nbad points of the range carried no current"
end
let vh = vdc/2 + 0.005
let vl = vdc/2 - 0.005
set vhs = "$&vh"
set vls = "$&vl"
alter Vinp dc = $vhs
alter Vinn dc = $vhs
alter Vrefp dc = $vls
alter Vrefn dc = $vls
alter Voutp dc = $vls
alter Voutn dc = $vls
op

* CS
* p1 off: vrefp drives cs_p alone, and the top-plate charge leaves through vicm
let vd = v(vdd)
let vh = vd/2 + 0.005
let vl = vd/2 - 0.005
set vds = "$&vd"
set vhs = "$&vh"
set vls = "$&vl"
alter Vp1 dc = 0
alter Vp1b dc = $vds
ac lin 1 1meg 1meg
let csf = mag(i(Vicm))/(2*pi*1e6*mag(v(xdut.cs_p)))
if csf > 1e-15
  let x = csf*1e12
  echo "cs_pf = $&x"
end

* OUTPUT RESET SWITCH
* p1 on and p2 off, so vout current flows only through the reset TG
alter Vp1 dc = $vds
alter Vp1b dc = 0
alter Vp2 dc = 0
alter Vp2b dc = $vds
alter Voutp dc = $vhs
alter Voutn dc = $vls
op
let ir = -i(Voutp)
if ir > 1e-9
  let rr = (v(voutp) - v(voutn))/ir
  echo "ron_rst_ohm = $&rr"
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end
