* detmix_ripple: control ripple from the IF spurs while detmix tracks, trend removed
.include ../../cells/detmix.spice

.param vdd=1.8
.param flo=14.8e6 tlo={1/flo}
.param edge=21.4n
.param aspur=0.53 aspur2=0.08 again=0.54m

* SUPPLY, BIAS AND SEQUENCE
* wake_seq at 32 MHz from ENCAL: RSTH for the 8 BIAS cycles, OC for 18 of the 20 OC cycles, TRK
* from the end of OC
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 pwl(0 0 1n 0 1.2n {vdd})
vrst rsth 0 pwl(0 0 1n 0 1.2n {vdd} 251n {vdd} 251.2n 0)
voc oc 0 pwl(0 0 251n 0 251.2n {vdd} 813.5n {vdd} 813.7n 0)
vtrk trk 0 pwl(0 0 876n 0 876.2n {vdd})

* AUXILIARY OUTPUT AT THE AUXMIX LEVELS AND IMPEDANCE
* at typical from detmix_lodrive.sp: common mode 0.59 V below VDD, 1.95 V peak to peak
* differential, 17 ns from 10 to 90 %
vlop lops 0 pulse({vdd-1.0775} {vdd-0.1025} 5n {edge} {edge} {tlo/2-edge} {tlo})
vlon lons 0 pulse({vdd-0.1025} {vdd-1.0775} 5n {edge} {edge} {tlo/2-edge} {tlo})
rlop lops lop 10k
rlon lons lon 10k
clop lop 0 15f
clon lon 0 15f

* IF OUTPUT DURING CALIBRATION
* ifmix load of 900 ohm a side, the next stage's 10 kohm and 2 pF. The sources are set so that
* the pins carry the 215.2 MHz sum product at the wanted tone's 216 mV and the 244.8 MHz product
* at 28 mV, with the gain term in quadrature with the auxiliary tone, whose fundamental crosses
* zero rising at 5 ns plus half an edge.
bif ifd 0 V = {aspur}*sin(2*pi*215.2e6*time) + {aspur2}*sin(2*pi*244.8e6*time)
+ + {again}*cos(2*pi*{flo}*(time-5n-{edge}/2))
bifp ifps 0 V = {vdd-0.45} + 0.5*v(ifd)
bifn ifns 0 V = {vdd-0.45} - 0.5*v(ifd)
rifp ifps inp 900
rifn ifns inn 900
rload inp inn 10k
cloadp inp 0 2p
cloadn inn 0 2p

* HOLD PLATES AND THE CONTROL GATES OF THE DELAY CELLS
cvcp vcp 0 20f
cvcn vcn 0 20f

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix
.ic v(vcp)=0 v(vcn)=0

.control
set num_threads=1
option method=gear
save v(vcp) v(vcn) v(inp) v(inn)
tran 0.1n 2.18u 1.15u
linearize v(vcp) v(vcn) v(inp) v(inn)
let vd = v(vcp) - v(vcn)
let t = time
let tm = mean(t)
let vm = mean(vd)
let slope = mean((t-tm)*(vd-vm))/mean((t-tm)*(t-tm))
let rest = vd - vm - slope*(t-tm)
let ripple_pp_mv = 1e3*(vecmax(rest) - vecmin(rest))
let drift_mv_per_us = slope*1e-3
let vif = v(inp) - v(inn)
let if_pp_mv = 1e3*(vecmax(vif) - vecmin(vif))
echo "ripple_pp_mv = $&ripple_pp_mv"
echo "drift_mv_per_us = $&drift_mv_per_us"
echo "if_pp_mv = $&if_pp_mv"
wrdata ripple.txt rest
.endc
.end
