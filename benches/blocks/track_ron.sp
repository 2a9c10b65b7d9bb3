* track_ron: on-resistance of the detmix track switches over the control range
.include ../../cells/detmix.spice

.param vdd=1.8

* SUPPLY, BIAS AND SEQUENCE IN TRACKING
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
voc oc 0 0
vtrk trk 0 {vdd}
vrst rsth 0 0

* AUXILIARY OUTPUT AND IF, STATIC
* the auxmix output's levels at typical, from detmix_lodrive.sp
vlop lop 0 {vdd-0.1025}
vlon lon 0 {vdd-1.0775}
vin ins 0 {vdd-0.45}
rinp ins inp 1k
rinn ins inn 1k

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix

* FORCED PLATES
* Each switch node sits 1 mV above its plate, so the switch current gives R_on directly.
vctl ctl 0 1
vcp vcp ctl 0
vcn vcn ctl 0
vyp xdut.ytp ctl 1m
vyn xdut.ytn ctl 1m

* SWITCH REPLICAS
* The extracted netlist renumbers the cell's devices, so the overdrive is read on one finger of
* each half, as drawn, at the switch's own gate, channel and body voltages.
xrepn ctl vdd ctl 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepp ctl 0 ctl vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58

.control
set num_threads=1
* The held range at ss_cold starts at 0.885 V, where the PMOS half keeps 0.15 V of overdrive.
let ron_worst = 0
echo "vc_v,ron_vcp_kohm,ron_vcn_kohm,vov_nmos_v,vov_pmos_v"
foreach vnow 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40
  alter vctl dc = $vnow
  op
  let ron_p = 1e-3/abs(i(vcp))/1e3
  let ron_n = 1e-3/abs(i(vcn))/1e3
  let vov_n = @m.xrepn.msky130_fd_pr__nfet_01v8[vgs] - @m.xrepn.msky130_fd_pr__nfet_01v8[vth]
  let vov_p = @m.xrepp.msky130_fd_pr__pfet_01v8_lvt[vgs] - @m.xrepp.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo "$vnow,$&ron_p,$&ron_n,$&vov_n,$&vov_p"
  let vc_now = $vnow
  if vc_now ge 0.9
    if ron_p gt ron_worst
      let ron_worst = ron_p
    end
    if ron_n gt ron_worst
      let ron_worst = ron_n
    end
  end
end
echo "ron_worst_kohm = $&ron_worst"
.endc
.end
