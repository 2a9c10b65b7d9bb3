* detmix_hold: leakage of each hold plate with detmix powered down, plates forced either side of the common mode
.include ../../cells/detmix.spice

.param vdd=1.8
.param vcm={0.615*vdd} vdiff=0.1

vdd vdd 0 {vdd}
iib vdd ib 0
ven en 0 0
voc oc 0 0
vtrk trk 0 0
vrst rsth 0 0
vlop lop 0 0
vlon lon 0 0
vin ins 0 {vdd-0.45}
rinp ins inp 900
rinn ins inn 900

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix

* PLATES
vcp vcp 0 {vcm+vdiff/2}
vcn vcn 0 {vcm-vdiff/2}

.control
set num_threads=1
option gmin=1e-15
* ngspice puts gmin across every junction, which at 1e-12 S reads as tens of pA here
op
let leak_p_pa = -1e12*i(vcp)
let leak_n_pa = -1e12*i(vcn)
let leak_diff_pa = leak_p_pa - leak_n_pa
let leak_p_mag_pa = abs(leak_p_pa)
let leak_n_mag_pa = abs(leak_n_pa)
let leak_diff_mag_pa = abs(leak_diff_pa)
echo "leak_p_pa = $&leak_p_mag_pa"
echo "leak_n_pa = $&leak_n_mag_pa"
echo "leak_diff_pa = $&leak_diff_mag_pa"
print leak_p_pa leak_n_pa v(xdut.ytp) v(xdut.yp)
.endc
.end
