* stab_det: detmix common-mode and offset-cancellation loop gains, Middlebrook voltage injection
* the cell's own 0 V loop-breaking sources sit between a diode or RC node and a gate

vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
voc oc 0 {vdd}
vtrk trk 0 0
vrst rsth 0 0

* static auxiliary tone at its switching levels
vlop lops 0 1.4
vlon lons 0 1.0
rlop lops lop 1k
rlon lons lon 1k
clop lop 0 50f
clon lon 0 50f

* IF source and the control gates of the delay cells
vinp inps 0 1.35
vinn inns 0 1.35
rinp inps inp 1k
rinn inns inn 1k
cvcp vcp 0 20f
cvcn vcn 0 20f

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix

.control
set num_threads=1

* OFFSET CANCELLATION, S1-S2 CLOSED
alter @v.xdut.vocbrkp[acmag] = 0.5
alter @v.xdut.vocbrkn[acmag] = 0.5
alter @v.xdut.vocbrkn[acphase] = 180
ac dec 40 1k 1g
let t_oc = -(v(xdut.c1p) - v(xdut.c1n))/(v(xdut.c1pg) - v(xdut.c1ng))
let mag_oc = abs(t_oc)
let ph_oc = 180/pi*cph(t_oc)
if mag_oc[0] > 1 and vecmin(mag_oc) < 1
  meas ac f_oc when mag_oc=1 fall=1
  meas ac p_oc find ph_oc at=f_oc
  let oc_pm_deg = 180 + p_oc
  let dc_oc = mag_oc[0]
  print dc_oc f_oc
  echo "oc_pm_deg = $&oc_pm_deg"
else
  echo "no unity crossing in the offset loop"
end
alter @v.xdut.vocbrkp[acmag] = 0
alter @v.xdut.vocbrkn[acmag] = 0

* COMMON MODE, IN OFFSET CANCELLATION (LIGHTEST LOAD) AND IN TRACKING
alter @v.xdut.vcmbrk[acmag] = 1
ac dec 40 1k 1g
let t_a = -v(xdut.vnl)/v(xdut.vnlg)
let mag_a = abs(t_a)
let ph_a = 180/pi*cph(t_a)
let pm_a = -1
if mag_a[0] > 1 and vecmin(mag_a) < 1
  meas ac f_a when mag_a=1 fall=1
  meas ac p_a find ph_a at=f_a
  let pm_a = 180 + p_a
  let dc_a = mag_a[0]
  print dc_a f_a pm_a
end
set pm_open = "$&pm_a"

alter voc dc = 0
alter vtrk dc = {vdd}
ac dec 40 1k 1g
let t_b = -v(xdut.vnl)/v(xdut.vnlg)
let mag_b = abs(t_b)
let ph_b = 180/pi*cph(t_b)
let pm_b = -1
if mag_b[0] > 1 and vecmin(mag_b) < 1
  meas ac f_b when mag_b=1 fall=1
  meas ac p_b find ph_b at=f_b
  let pm_b = 180 + p_b
  let dc_b = mag_b[0]
  print dc_b f_b pm_b
end

let pm_a = $pm_open
if pm_a > 0 and pm_b > 0
  let cmfb_pm_deg = pm_a
  if pm_b < pm_a
    let cmfb_pm_deg = pm_b
  end
  echo "cmfb_pm_deg = $&cmfb_pm_deg"
else
  echo "no unity crossing in the common-mode loop"
end
.endc
.end
