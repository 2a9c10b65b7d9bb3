auxmix CMFB loop gain

* SUPPLY, BIAS AND ENABLE
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IIB vdd ib 10u

* INPUTS AT THEIR CALIBRATION BIAS
VIN rfcm 0 {vdd-0.45}
RAP rfcm inap 750
RAN rfcm inan 750
RBP rfcm inbp 750
RBN rfcm inbn 750
VLO locm 0 {vdd-0.45}
RLAP locm loap 875
RLAN locm loan 875
RLBP locm lobp 875
RLBN locm lobn 875

XDUT inap inan inbp inbn loap loan lobp lobn auxp auxn ib en vdd 0 auxmix
CLP auxp 0 50f
CLN auxn 0 50f

* TIAN PROBE
* Inserted between the sense midpoint and the CMFB amplifier gate. The cell's series
* resistor there is opened in .control, so the loop closes through VPROBE alone.
VPROBE xdut.cmsg xdut.cms dc 0 ac 0
IPROBE 0 xdut.cmsg dc 0 ac 0

.control
set num_threads=1
alter r.xdut.xrx.rbody resistance = 1e15
op
print v(auxp) v(auxn) v(xdut.cms)

alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 10k 10g
let vx = v(xdut.cmsg)
let ix = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10k 10g
let vy = v(xdut.cmsg)
let iy = i(vprobe)
let loop = -1/(1 - 1/(2*(ac1.ix*vy - ac1.vx*iy) + ac1.vx + iy))
let mag = db(loop)
let phase = 180*cph(loop)/pi
let dc_gain_db = mag[0]
echo "dc_loop_gain_db = $&dc_gain_db"

* the crossing must exist, since meas keeps an old value when it fails
let above = mag[0] gt 0
let below = vecmin(mag) lt 0
if above and below
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase at=ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "no unity-gain crossing in the swept band"
end
.endc
.end
