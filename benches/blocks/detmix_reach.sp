* detmix_reach: differential output resistance of detmix against the plate voltage, in tracking
.include ../../cells/detmix.spice

.param vdd=1.8

* SUPPLY, BIAS AND SEQUENCE
* OC first, then tracking as in CAL
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
voc oc 0 {vdd}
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

* OFFSET CORRECTION HELD
* Once S1-S2 open, C1 and C2 hold the sense-pair gates where OC left them. A DC solution would
* leave them to junction leakage instead, which moves the output common mode by tens of mV at
* 105 C, so each is tied through 1 Gohm to a source set from the OC operating point.
vholdp holdp 0 {0.615*vdd}
vholdn holdn 0 {0.615*vdd}
rholdp xdut.c1p holdp 1g
rholdn xdut.c1n holdn 1g

* DIFFERENTIAL PLATE VOLTAGE
* The common mode floats, so the CMFB holds it as in calibration.
vd vcp vcn 0

.control
set num_threads=1
op
let held_p = v(xdut.c1p)
let held_n = v(xdut.c1n)
alter vholdp dc = held_p
alter vholdn dc = held_n
alter voc dc = 0
dc vd -1.2 1.2 0.01
let gout = deriv(-i(vd))
let rout_mohm = 1/gout/1e6
let vcp_v = v(vcp)
let vcn_v = v(vcn)
let vcm = (v(vcp) + v(vcn))/2
meas dc rout_centre find rout_mohm at=0
* the detector keeps a static gain near 1000 while its output resistance stays above 5 Mohm
let half = 5
meas dc vd_low when rout_mohm=$&half rise=1
meas dc vd_high when rout_mohm=$&half fall=1
meas dc vcm_centre find vcm at=0
let reach_low_v = -vd_low/2
let reach_high_v = vd_high/2
let reach_v = min(reach_low_v, reach_high_v)
echo "rout_centre_mohm = $&rout_centre"
echo "vcm_centre_v = $&vcm_centre"
echo "reach_low_v = $&reach_low_v"
echo "reach_high_v = $&reach_high_v"
echo "reach_v = $&reach_v"
wrdata reach.txt rout_mohm vcp_v vcn_v
.endc
.end
