* vdelay block bench
.include ../../cells/vdelay.spice
.param per=8.69565n

* SUPPLIES AND BIAS
VDD vdd 0 1.8
VEN en 0 1.8
IIB vdd ib 10u

* LO2 THROUGH 50 OHM
VLP srcp 0 pulse(0.1 0.9 0 200p 200p {per/2-200p} {per})
VLN srcn 0 pulse(0.9 0.1 0 200p 200p {per/2-200p} {per})
RSP srcp inp 50
RSN srcn inn 50

* CONTROL
VCP vcp 0 1.1
VCN vcn 0 1.1

XDUT inp inn outp outn vcp vcn ib en vdd 0 vdelay

* NEXT STAGE
CLP outp 0 60f
CLN outn 0 60f

.options method=gear
.control
set num_threads=1
save outp outn srcp srcn vdd#branch
let freq = 1/8.69565e-9
let lag0 = 0
foreach dv 0 -0.8 -0.4 -0.2 -0.1 0.1 0.2 0.4 0.8
  let vp = 1.1 + $dv/2
  let vn = 1.1 - $dv/2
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
  meas tran idd avg vdd#branch
  let tin = ti1
  let tin2 = tj1
  let d = ((tr1 - tin) + (tr2 - tin - 8.69565e-9) + (tf1 - tin2) + (tf2 - tin2 - 8.69565e-9))/4
  if $dv = 0
    let lag0 = d
  end
  let lag = (d - lag0)*freq*360
  echo "vcp_minus_vcn = $dv  delay_ps = $&d  lag_deg = $&lag"
  let swing = odmax - odmin
  echo "  swing_vpp = $&swing  cm_v = $&ocm  idd_a = $&idd"
end

* power-down leakage with EN low and IB open
alter ven dc = 0
alter iib dc = 0
tran 1n 2u 1u
meas tran ioff avg vdd#branch
let ioff_ua = -ioff*1e6
echo "power_down_ua = $&ioff_ua"
.endc
.end
