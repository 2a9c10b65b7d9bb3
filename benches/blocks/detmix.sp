* detmix block testbench: reset, offset cancellation, then tracking with in-phase and quadrature inputs
.include ../../cells/detmix.spice

.param vdd=1.8
.param flo=14.8e6
.param tlo={1/flo}
.param tref=13.75e-9
.param amp=0.01

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib 10u

* SEQUENCE
* BIAS 1 to 251 ns, OC 251 to 563.5 ns, TRK from 626 ns
Ven en 0 PULSE(0 {vdd} 1n 0.2n 0.2n 10u 20u)
Vrst rsth 0 PWL(0 0 1n 0 1.2n {vdd} 251n {vdd} 251.2n 0)
Voc oc 0 PWL(0 0 251n 0 251.2n {vdd} 563.5n {vdd} 563.7n 0)
Vtrk trk 0 PWL(0 0 626n 0 626.2n {vdd})

* AUXILIARY TONE
* auxmix output levels, edges and impedance from detmix_lodrive.sp, fundamental in sine phase from tref
Vlop lops 0 PULSE({vdd-1.08} {vdd-0.12} 5n 17.5n 17.5n {tlo/2-17.5n} {tlo})
Vlon lons 0 PULSE({vdd-0.12} {vdd-1.08} 5n 17.5n 17.5n {tlo/2-17.5n} {tlo})
Rlop lops lop 10k
Rlon lons lon 10k
Clop lop 0 15f
Clon lon 0 15f

* INPUT
* in phase from 13 to 18 LO periods after tref, in quadrature from 18 to 22
Bvd vd 0 V = {amp}*sin(2*pi*flo*(time-tref))*u(time-tref-13*tlo)*u(tref+18*tlo-time)
+ - {amp}*cos(2*pi*flo*(time-tref))*u(time-tref-18*tlo)*u(tref+22*tlo-time)
Binp inps 0 V = {vdd-0.45} + 0.5*v(vd)
Binn inns 0 V = {vdd-0.45} - 0.5*v(vd)
Rinp inps inp 900
Rinn inns inn 900

* CLAMP
* holds the plates at the control common mode during tracking so the pin currents can be read
* a 0.2 V differential step from 1500 ns gives the output resistance
Vclp clps 0 PWL(0 {0.615*vdd} 1500n {0.615*vdd} 1501n {0.615*vdd+0.1})
Vcln clns 0 PWL(0 {0.615*vdd} 1500n {0.615*vdd} 1501n {0.615*vdd-0.1})
Vcls cls 0 PWL(0 0 600n 0 601n 1)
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
tran 0.2n 1750n

* RESET OF THE PLATES FROM 0 V
meas tran vcm_rst find v(x1.vcmb) at=250n
let thr = vcm_rst - 5e-3
meas tran t_rst_p when v(vcp)=$&thr rise=1
meas tran t_rst_n when v(vcn)=$&thr rise=1
meas tran vcp_rst find v(vcp) at=250n
meas tran vcn_rst find v(vcn) at=250n

* OFFSET CANCELLATION
meas tran ycm_oc avg v(x1.yp) from=500n to=560n
let c1d = v(x1.c1p) - v(x1.c1n)
meas tran c1d_300 find c1d at=300n
meas tran c1d_400 find c1d at=400n
meas tran c1d_500 find c1d at=500n
meas tran c1d_563 find c1d at=563n

* TRACKING, TWO WHOLE LO PERIODS A WINDOW
meas tran ip_res avg i(vclp) from=700n to=835.135n
meas tran in_res avg i(vcln) from=700n to=835.135n
meas tran ip_inph avg i(vclp) from=1000n to=1135.135n
meas tran in_inph avg i(vcln) from=1000n to=1135.135n
meas tran ip_quad avg i(vclp) from=1330n to=1465.135n
meas tran in_quad avg i(vcln) from=1330n to=1465.135n
meas tran ip_step avg i(vclp) from=1600n to=1735.135n
meas tran in_step avg i(vcln) from=1600n to=1735.135n
meas tran idd_bias avg i(vdd) from=150n to=250n
meas tran idd_trk avg i(vdd) from=700n to=835.135n
meas tran vref avg v(x1.vref) from=700n to=835.135n

let amp = 0.01
let gdet_ms = 1e3*(ip_inph - ip_res)/amp
let gdet_n_ms = -1e3*(in_inph - in_res)/amp
let quad_na = 1e9*(ip_quad - ip_res)
let rout_mohm = 1e-6*0.2/((in_step - ip_step) - (in_res - ip_res))
let loop_dc = 1e-3*gdet_ms*1e6*rout_mohm
echo "RESULTS"
print gdet_ms gdet_n_ms quad_na rout_mohm loop_dc
print ycm_oc vref vcm_rst t_rst_p t_rst_n vcp_rst vcn_rst
print c1d_400 c1d_500 c1d_563 ip_res in_res
let idd_bias_ua = -1e6*idd_bias
let idd_trk_ua = -1e6*idd_trk
print idd_bias_ua idd_trk_ua
.endc
.end
