* stab_det: detmix offset, common-mode and reset-buffer loop gains through Tian probes
* Each loop opens at one of the cell's series kit resistors, altered to 1e15 ohm, and closes
* through a probe around it, so the deck runs unchanged on an extracted netlist.

vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
voc oc 0 {vdd}
vtrk trk 0 0
vrst rsth 0 0

* AUXILIARY OUTPUT, STATIC
* auxmix output levels and impedance, from benches/blocks/detmix_lodrive.sp at every corner
vlop lops 0 {vdd-0.12}
vlon lons 0 {vdd-1.08}
rlop lops lop 10k
rlon lons lon 10k
clop lop 0 15f
clon lon 0 15f

* IF SOURCE AND THE CONTROL GATES OF THE DELAY CELLS
vinp inps 0 {vdd-0.45}
vinn inns 0 {vdd-0.45}
rinp inps inp 900
rinn inns inn 900
cvcp vcp 0 20f
cvcn vcn 0 20f

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix

* PROBES
* offset loop, differential, at the sense-pair gates
vocp xdut.c1pg xdut.c1p dc 0 ac 0
vocn xdut.c1ng xdut.c1n dc 0 ac 0
iocp 0 xdut.c1pg dc 0 ac 0
iocn 0 xdut.c1ng dc 0 ac 0
* common-mode loop, at the NMOS load gates
vcmb xdut.vnlg xdut.vnl dc 0 ac 0
icmb 0 xdut.vnlg dc 0 ac 0
* reset buffer, at its inverting input
vrsb xdut.vcmf xdut.vcmb dc 0 ac 0
irsb 0 xdut.vcmf dc 0 ac 0

* SERVO GATES HELD ONCE OC ENDS
* With S1-S2 open, C1 and C2 keep the sense-pair gates where the offset loop left them, which a
* DC run cannot find, so the later cases hold them at the offset case's operating point.
vholdp holdp 0 dc 0
vholdn holdn 0 dc 0
rholdp holdp xdut.c1p 1e15
rholdn holdn xdut.c1n 1e15

.control
set num_threads=1
alter r.xdut.xrocp.rbody resistance = 1e15
alter r.xdut.xrocn.rbody resistance = 1e15
alter r.xdut.xrcmb.rbody resistance = 1e15
alter r.xdut.xrrst.rbody resistance = 1e15
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
let servo_p = v(xdut.c1p)
let servo_n = v(xdut.c1n)
set servo_p = "$&servo_p"
set servo_n = "$&servo_n"
print v(xdut.yp) v(xdut.yn) v(xdut.vref) v(xdut.fp) v(xdut.nbp) v(xdut.vnl)

* OFFSET CANCELLATION, S1-S2 CLOSED
* differential probe, half the unit injection on each side
alter vocp acmag = 0.5
alter vocn acmag = 0.5
alter vocn acphase = 180
ac dec 20 1 1g
let vx = v(xdut.c1pg) - v(xdut.c1ng)
let ix = i(vocp) - i(vocn)
alter vocp acmag = 0
alter vocn acmag = 0
alter iocp acmag = 0.5
alter iocn acmag = 0.5
alter iocn acphase = 180
ac dec 20 1 1g
let vy = v(xdut.c1pg) - v(xdut.c1ng)
let iy = i(vocp) - i(vocn)
alter iocp acmag = 0
alter iocn acmag = 0
let loop = -1/(1 - 1/(2*(ac1.ix*vy - ac1.vx*iy) + ac1.vx + iy))
let mag = db(loop)
let phase = 180*cph(loop)/pi
let oc_dc_gain = abs(loop[0])
if mag[0] gt 0 and vecmin(mag) lt 0
  meas ac oc_ugf when mag=0 fall=1
  meas ac oc_phase find phase at=oc_ugf
  let oc_pm_deg = 180 + oc_phase
  let oc_ugf_mhz = oc_ugf/1e6
  echo "oc_pm_deg = $&oc_pm_deg"
  echo "oc_dc_gain = $&oc_dc_gain"
  echo "oc_ugf_mhz = $&oc_ugf_mhz"
else
  echo "offset loop: no unity-gain crossing, dc gain $&oc_dc_gain"
end

* COMMON MODE IN OFFSET CANCELLATION, LIGHTEST LOAD
alter vcmb acmag = 1
ac dec 20 1 1g
let vx = v(xdut.vnlg)
let ix = i(vcmb)
alter vcmb acmag = 0
alter icmb acmag = 1
ac dec 20 1 1g
let vy = v(xdut.vnlg)
let iy = i(vcmb)
alter icmb acmag = 0
let loop = -1/(1 - 1/(2*(ac3.ix*vy - ac3.vx*iy) + ac3.vx + iy))
let mag = db(loop)
let phase = 180*cph(loop)/pi
let cmfb_oc_dc_gain = abs(loop[0])
let cmfb_oc_ok = 0
if mag[0] gt 0 and vecmin(mag) lt 0
  meas ac cmfb_oc_ugf when mag=0 fall=1
  meas ac cmfb_oc_phase find phase at=cmfb_oc_ugf
  let cmfb_oc_pm_deg = 180 + cmfb_oc_phase
  let cmfb_oc_ugf_mhz = cmfb_oc_ugf/1e6
  let cmfb_oc_ok = 1
  echo "cmfb_oc_pm_deg = $&cmfb_oc_pm_deg"
  echo "cmfb_oc_dc_gain = $&cmfb_oc_dc_gain"
  echo "cmfb_oc_ugf_mhz = $&cmfb_oc_ugf_mhz"
else
  echo "common-mode loop in OC: no unity-gain crossing, dc gain $&cmfb_oc_dc_gain"
end
set cmfb_oc_ok = "$&cmfb_oc_ok"
set cmfb_oc_pm = "$&cmfb_oc_dc_gain"
if $cmfb_oc_ok
  set cmfb_oc_pm = "$&cmfb_oc_pm_deg"
end
set cmfb_oc_gain = "$&cmfb_oc_dc_gain"

* COMMON MODE IN TRACKING, HOLD PLATES ON THE OUTPUTS
alter voc dc = 0
alter vtrk dc = $vsupply
alter vholdp dc = $servo_p
alter vholdn dc = $servo_n
alter rholdp resistance = 1
alter rholdn resistance = 1
echo "servo_p_v = $servo_p"
echo "servo_n_v = $servo_n"
alter vcmb acmag = 1
ac dec 20 1 1g
let vx = v(xdut.vnlg)
let ix = i(vcmb)
alter vcmb acmag = 0
alter icmb acmag = 1
ac dec 20 1 1g
let vy = v(xdut.vnlg)
let iy = i(vcmb)
alter icmb acmag = 0
let loop = -1/(1 - 1/(2*(ac5.ix*vy - ac5.vx*iy) + ac5.vx + iy))
let mag = db(loop)
let phase = 180*cph(loop)/pi
let cmfb_trk_dc_gain = abs(loop[0])
if mag[0] gt 0 and vecmin(mag) lt 0
  meas ac cmfb_trk_ugf when mag=0 fall=1
  meas ac cmfb_trk_phase find phase at=cmfb_trk_ugf
  let cmfb_trk_pm_deg = 180 + cmfb_trk_phase
  let cmfb_trk_ugf_mhz = cmfb_trk_ugf/1e6
  echo "cmfb_trk_pm_deg = $&cmfb_trk_pm_deg"
  echo "cmfb_trk_dc_gain = $&cmfb_trk_dc_gain"
  echo "cmfb_trk_ugf_mhz = $&cmfb_trk_ugf_mhz"
  if $cmfb_oc_ok
    let cmfb_pm_deg = min(cmfb_trk_pm_deg, $cmfb_oc_pm)
    let cmfb_dc_gain = min(cmfb_trk_dc_gain, $cmfb_oc_gain)
    echo "cmfb_pm_deg = $&cmfb_pm_deg"
    echo "cmfb_dc_gain = $&cmfb_dc_gain"
  end
else
  echo "common-mode loop in tracking: no unity-gain crossing, dc gain $&cmfb_trk_dc_gain"
end

* RESET BUFFER WHILE RSTH IS HIGH, LOADED BY THE PLATES, OUTPUTS AND INPUT GATES
alter vtrk dc = 0
alter vrst dc = $vsupply
alter vrsb acmag = 1
ac dec 20 1 1g
let vx = v(xdut.vcmf)
let ix = i(vrsb)
alter vrsb acmag = 0
alter irsb acmag = 1
ac dec 20 1 1g
let vy = v(xdut.vcmf)
let iy = i(vrsb)
alter irsb acmag = 0
let loop = -1/(1 - 1/(2*(ac7.ix*vy - ac7.vx*iy) + ac7.vx + iy))
let mag = db(loop)
let phase = 180*cph(loop)/pi
let rst_dc_gain = abs(loop[0])
if mag[0] gt 0 and vecmin(mag) lt 0
  meas ac rst_ugf when mag=0 fall=1
  meas ac rst_phase find phase at=rst_ugf
  let rst_pm_deg = 180 + rst_phase
  let rst_ugf_mhz = rst_ugf/1e6
  echo "rst_pm_deg = $&rst_pm_deg"
  echo "rst_dc_gain = $&rst_dc_gain"
  echo "rst_ugf_mhz = $&rst_ugf_mhz"
else
  echo "reset buffer: no unity-gain crossing, dc gain $&rst_dc_gain"
end
.endc
.end
