* detmix block testbench: reset, offset cancellation, then tracking with in-phase and quadrature inputs
.include ../../cells/detmix.spice

.param vdd=1.8
.param flo=14.8e6
.param tlo={1/flo}
.param edge=21.4n
.param tref={5n+edge/2}
.param amp=0.01

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib 10u

* SEQUENCE
* wake_seq at 32 MHz from ENCAL: RSTH for the 8 BIAS cycles, OC for 18 of the 20 OC cycles, TRK
* from the end of OC
Ven en 0 PULSE(0 {vdd} 1n 0.2n 0.2n 10u 20u)
Vrst rsth 0 PWL(0 0 1n 0 1.2n {vdd} 251n {vdd} 251.2n 0)
Voc oc 0 PWL(0 0 251n 0 251.2n {vdd} 813.5n {vdd} 813.7n 0)
Vtrk trk 0 PWL(0 0 876n 0 876.2n {vdd})

* AUXILIARY TONE
* auxmix output at typical from detmix_lodrive.sp, common mode 0.59 V below VDD, 1.95 V peak to
* peak differential and 17 ns from 10 to 90 %, fundamental in sine phase from tref
Vlop lops 0 PULSE({vdd-1.0775} {vdd-0.1025} 5n {edge} {edge} {tlo/2-edge} {tlo})
Vlon lons 0 PULSE({vdd-0.1025} {vdd-1.0775} 5n {edge} {edge} {tlo/2-edge} {tlo})
Rlop lops lop 10k
Rlon lons lon 10k
Clop lop 0 15f
Clon lon 0 15f

* INPUT
* in phase from 21 to 29 LO periods after tref, in quadrature from 29 to 37, all within CAL
Bvd vd 0 V = {amp}*sin(2*pi*flo*(time-tref))*u(time-tref-21*tlo)*u(tref+29*tlo-time)
+ - {amp}*cos(2*pi*flo*(time-tref))*u(time-tref-29*tlo)*u(tref+37*tlo-time)
Binp inps 0 V = {vdd-0.45} + 0.5*v(vd)
Binn inns 0 V = {vdd-0.45} - 0.5*v(vd)
Rinp inps inp 900
Rinn inns inn 900

* CLAMP
* holds the plates at the control common mode during tracking so the pin currents can be read
Vclp clps 0 {0.615*vdd}
Vcln clns 0 {0.615*vdd}
Vcls cls 0 PWL(0 0 850n 0 851n 1)
Sclp vcp clps cls 0 clamp
Scln vcn clns cls 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e13
Cvcp vcp 0 20f
Cvcn vcn 0 20f

X1 inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix
.ic v(vcp)=0 v(vcn)=0

.control
set num_threads=1
option method=gear
save v(vcp) v(vcn) v(x1.yp) v(x1.yn) v(x1.vcmb) v(x1.c1p) v(x1.c1n) i(vdd) i(vclp) i(vcln) v(x1.vref)
tran 0.2n 2520n

* RESET OF THE PLATES FROM 0 V
meas tran vcm_rst find v(x1.vcmb) at=250n
let thr = vcm_rst - 5e-3
meas tran t_rst_p when v(vcp)=$&thr rise=1
meas tran t_rst_n when v(vcn)=$&thr rise=1
meas tran vcp_rst find v(vcp) at=250n
meas tran vcn_rst find v(vcn) at=250n

* OFFSET CANCELLATION
meas tran ycm_oc avg v(x1.yp) from=750n to=810n
let c1d = v(x1.c1p) - v(x1.c1n)
meas tran c1d_300 find c1d at=300n
meas tran c1d_500 find c1d at=500n
meas tran c1d_700 find c1d at=700n
meas tran c1d_813 find c1d at=813n

* TRACKING, TWO WHOLE LO PERIODS A WINDOW
* The clamp currents settle with a time constant near 110 ns, so each window closes a segment of
* at least 400 ns. The output resistance is detmix_reach's, because a step read here takes
* microseconds to settle.
meas tran ip_res avg i(vclp) from=1299.5n to=1434.6n
meas tran in_res avg i(vcln) from=1299.5n to=1434.6n
meas tran ip_inph avg i(vclp) from=1840.1n to=1975.2n
meas tran in_inph avg i(vcln) from=1840.1n to=1975.2n
meas tran ip_quad avg i(vclp) from=2380.6n to=2515.7n
meas tran in_quad avg i(vcln) from=2380.6n to=2515.7n
meas tran idd_bias avg i(vdd) from=150n to=250n
meas tran idd_trk avg i(vdd) from=1299.5n to=1434.6n
meas tran vref avg v(x1.vref) from=1299.5n to=1434.6n

let amp = 0.01
* The clamps hold the plates above the common mode that the CMFB settles at, so each side also
* carries a common-mode current that changes with the input. The gains are taken differentially.
let dres = ip_res - in_res
let gdet_ms = 1e3*((ip_inph - in_inph) - dres)/(2*amp)
let quad_na = 1e9*((ip_quad - in_quad) - dres)/2
let skew_deg = 180/pi*atan(-quad_na*1e-9/(gdet_ms*1e-3*amp))
let clamp_cm_na = -1e9*(ip_res + in_res)/2
echo "RESULTS"
print gdet_ms quad_na skew_deg clamp_cm_na
print ycm_oc vref vcm_rst t_rst_p t_rst_n vcp_rst vcn_rst
print c1d_500 c1d_700 c1d_813 ip_res in_res
let idd_bias_ua = -1e6*idd_bias
let idd_trk_ua = -1e6*idd_trk
print idd_bias_ua idd_trk_ua
.endc
.end
