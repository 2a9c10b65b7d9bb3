* detmix_phase: in-phase and quadrature gain of detmix from the plates' slopes, and its own skew
.include ../../cells/detmix.spice

.param vdd=1.8
.param flo=14.8e6 tlo={1/flo}
.param edge=21.4n
.param amp=2m
.param tref={5n+edge/2}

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

* IF OUTPUT
* in phase with the auxiliary fundamental from 18 to 26 periods after tref, in quadrature from 30 to
* 38, each read over its last four periods once the output pole has settled
bif ifd 0 V = {amp}*sin(2*pi*flo*(time-tref))*u(time-tref-18*tlo)*u(tref+26*tlo-time)
+ + {amp}*cos(2*pi*flo*(time-tref))*u(time-tref-30*tlo)*u(tref+38*tlo-time)
bifp ifps 0 V = {vdd-0.45} + 0.5*v(ifd)
bifn ifns 0 V = {vdd-0.45} - 0.5*v(ifd)
rifp ifps inp 900
rifn ifns inn 900
rload inp inn 10k
cloadp inp 0 2p
cloadn inn 0 2p

cvcp vcp 0 20f
cvcn vcn 0 20f

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix
.ic v(vcp)=0 v(vcn)=0

.control
set num_threads=1
option method=gear
save v(vcp) v(vcn)
tran 0.1n 2.6u
let vd = v(vcp) - v(vcn)
let tr = 5n + 21.4n/2
let tl = 1/14.8e6
meas tran r0 find vd at=$&tr+14*tl
meas tran r1 find vd at=$&tr+18*tl
meas tran i0 find vd at=$&tr+22*tl
meas tran i1 find vd at=$&tr+26*tl
meas tran q0 find vd at=$&tr+34*tl
meas tran q1 find vd at=$&tr+38*tl
let base = r1 - r0
let inphase = (i1-i0) - base
let quadrature = (q1-q0) - base
let skew_deg = 180/pi*atan(quadrature/inphase)
let slope_mv_per_us_per_mv = 1e3*inphase/(4*tl*1e6)/2
echo "slope_mv_per_us_per_mv = $&slope_mv_per_us_per_mv"
echo "skew_deg = $&skew_deg"
.endc
.end
