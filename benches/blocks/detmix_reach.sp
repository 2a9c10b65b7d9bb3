* detmix_reach: differential output resistance of detmix against the plate voltage, in tracking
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
vlop lop 0 {vdd-0.12}
vlon lon 0 {vdd-1.08}
vin ins 0 {vdd-0.45}
rinp ins inp 1k
rinn ins inn 1k

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix

* DIFFERENTIAL PLATE VOLTAGE
* The common mode floats, so the CMFB holds it as in calibration.
vd vcp vcn 0

.control
set num_threads=1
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
