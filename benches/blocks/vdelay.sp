* vdelay block testbench: delay against control, control-path headroom, power-down
.include ../../cells/vdelay.spice
.param vdd=1.8
.param per=8.69565n

* The hold reference is 0.61 VDD and each plate may sit 0.3 V either way of it.
.param vc_cm={0.61*vdd} vc_reach=0.3

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IIB vdd ib 10u

* LO2 THROUGH 50 OHM
VLP srcp 0 pulse(0.1 0.9 0 200p 200p {per/2-200p} {per})
VLN srcn 0 pulse(0.9 0.1 0 200p 200p {per/2-200p} {per})
RSP srcp inp 50
RSN srcn inn 50

* CONTROL
VCM vcm 0 {vc_cm}
VREACH reach 0 {vc_reach}
VCP vcp 0 {vc_cm}
VCN vcn 0 {vc_cm}

XDUT inp inn outp outn vcp vcn ib en vdd 0 vdelay

* NEXT STAGE
CLP outp 0 60f
CLN outn 0 60f

.options method=gear
.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"
let cm = v(vcm)
let reach = v(reach)
set cm = "$&cm"
set reach = "$&reach"
echo "vc_cm_v = $cm"

* CONTROL-PATH HEADROOM
* Vds less Vdsat at the centre and at both extremes of the plates, least of the three.
* A control device carrying under 2 uA is steered off and is not counted.
foreach group 1 2 3
  if $group = 1
    set devices = ( xmc7 xmc8 xmts xmtf )
    set model = nfet_01v8
  end
  if $group = 2
    set devices = ( xm7 xm8 )
    set model = nfet_01v8_lvt
  end
  if $group = 3
    set devices = ( xp7m xp8m )
    set model = pfet_01v8
  end
  foreach dev $devices
    set least = 10
    foreach side 0 1 -1
      let vp = $cm + $side*$reach
      let vn = $cm - $side*$reach
      alter vcp dc = $&vp
      alter vcn dc = $&vn
      op
      let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__{$model}[vds])
      let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__{$model}[vdsat])
      let id = abs(@m.xdut.{$dev}.msky130_fd_pr__{$model}[id])
      let margin = vds - vdsat
      if id gt 2e-6 and margin lt $least
        set least = "$&margin"
      end
    end
    echo "{$dev}_margin_v = $least"
  end
end

* DELAY AGAINST CONTROL
* lag is the output delay at VCP - VCN = dv against dv = 0, in degrees of 115 MHz
set lag0 = 0
foreach dv 0 -0.1 0.1 -0.6 0.6
  let vp = $cm + $dv/2
  let vn = $cm - $dv/2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  tran 5p 96n 60n
  let od = v(outp) - v(outn)
  let oc = (v(outp) + v(outn))/2
  meas tran tr1 when od=0 rise=1
  meas tran tr2 when od=0 rise=2
  meas tran tf1 when od=0 fall=1
  meas tran tf2 when od=0 fall=2
  meas tran ti1 when v(srcp)=0.5 rise=1
  meas tran tj1 when v(srcp)=0.5 fall=1
  meas tran odmax max od
  meas tran odmin min od
  meas tran ocm avg oc
  let d = ((tr1 - ti1) + (tr2 - ti1 - 8.69565e-9) + (tf1 - tj1) + (tf2 - tj1 - 8.69565e-9))/4
  let lag = (d - $lag0)*115e6*360
  if $dv = 0
    set lag0 = "$&d"
    let swing = odmax - odmin
    let delay_ps = d*1e12
    echo "delay_ps = $&delay_ps"
    echo "swing_vpp = $&swing"
    echo "out_cm_v = $&ocm"
  end
  if $dv = -0.1
    set lag_m01 = "$&lag"
  end
  if $dv = 0.1
    set lag_p01 = "$&lag"
  end
  if $dv = -0.6
    set lag_m06 = "$&lag"
  end
  if $dv = 0.6
    set lag_p06 = "$&lag"
  end
end
let slope = ($lag_p01 - $lag_m01)/0.2
echo "slope_deg_per_v = $&slope"
echo "lag_reach_up_deg = $lag_p06"
echo "lag_reach_down_deg = $lag_m06"

* POWER-DOWN
* EN low and IB open
alter ven dc = 0
alter iib dc = 0
tran 1n 2u 1u
meas tran ioff avg vdd#branch
let ioff_ua = -ioff*1e6
echo "idd_pd_ua = $&ioff_ua"
.endc
.end
