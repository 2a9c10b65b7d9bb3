* hold: leakage of the hold plates once TRK opens and EN falls, from the plates' slopes
* The deck runs twice on the same mismatch sample, the second time with a 200 pA test current
* into each plate. The change of slope gives each plate's whole capacitance, and the leakage is
* that capacitance times the first slope, from 1 us to 21 us after EN falls.

* The default gmin of 1 pS across every junction would add about 1 pA per device on the plates,
* and the slopes are a few hundred microvolts over the window, so the tolerances are tighter too.
.options gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-9 chgtol=1e-18

.param itest=0
.param hold=300n

* SUPPLY
vdd vdd 0 {vdd}

* BIAS CURRENT
* the bias cell gates IB with ENCAL, so it stops when EN falls
iib vdd ib PWL(0 10u {hold} 10u {hold+1n} 0)

* SEQUENCER OUTPUTS
* RSTH with TRK closed sets the plates and the integrator outputs to the control common mode, and
* then RSTH, TRK and EN fall together. In a wake-up EN falls one cycle after TRK, once the loop has
* brought the integrator current to zero. This bench has no loop, so EN falls with TRK to keep the
* outputs where TRK left them.
ven en 0 PWL(0 0 10n 0 10.2n {vdd} {hold} {vdd} {hold+0.2n} 0)
vrst rsth 0 PWL(0 0 10n 0 10.2n {vdd} {hold} {vdd} {hold+0.2n} 0)
voc oc 0 0
vtrk trk 0 PWL(0 0 10n 0 10.2n {vdd} {hold} {vdd} {hold+0.2n} 0)

* AUXILIARY OUTPUT, STATIC
* auxmix output levels and impedance, as in stab_det
vlop lops 0 {vdd-0.12}
vlon lons 0 {vdd-1.10}
rlop lops lop 30k
rlon lons lon 30k
clop lop 0 15f
clon lon 0 15f

* IF SOURCE AND THE CONTROL GATES OF THE DELAY CELLS
vinp inps 0 {vdd-0.45}
vinn inns 0 {vdd-0.45}
rinp inps inp 1k
rinn inns inn 1k
cvcp vcp 0 20f
cvcn vcn 0 20f

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix

* TEST CURRENTS
* zero in the first run and 200 pA from before the window in the second
itp 0 vcp PWL(0 0 0.8u 0 0.9u {itest})
itn 0 vcn PWL(0 0 0.8u 0 0.9u {itest})

.control
set num_threads=1
save v(vcp) v(vcn)

* LEAKAGE ALONE
tran 10n 21.5u 0 20n
meas tran vp_a find v(vcp) at=1.3u
meas tran vp_b find v(vcp) at=21.3u
meas tran vn_a find v(vcn) at=1.3u
meas tran vn_b find v(vcn) at=21.3u
let slope_p = (vp_b - vp_a) / 20e-6
let slope_n = (vn_b - vn_a) / 20e-6
set slope_p = "$&slope_p"
set slope_n = "$&slope_n"
set vcp_held = "$&vp_a"
set vcn_held = "$&vn_a"

* WITH THE TEST CURRENTS
alterparam itest=200p
reset
tran 10n 21.5u 0 20n
meas tran vp_c find v(vcp) at=1.3u
meas tran vp_d find v(vcp) at=21.3u
meas tran vn_c find v(vcn) at=1.3u
meas tran vn_d find v(vcn) at=21.3u

let slope_p = $slope_p
let slope_n = $slope_n
let cap_p = 200e-12 / ((vp_d - vp_c) / 20e-6 - slope_p)
let cap_n = 200e-12 / ((vn_d - vn_c) / 20e-6 - slope_n)
let current_p = cap_p * slope_p
let current_n = cap_n * slope_n

* FIGURES
* leakage into a plate is positive, and the per-side figures are magnitudes
let hold_cap_p_pf = cap_p * 1e12
let hold_cap_n_pf = cap_n * 1e12
let leak_p_pa = abs(current_p) * 1e12
let leak_n_pa = abs(current_n) * 1e12
let leak_side_pa = 0.5 * (leak_p_pa + leak_n_pa + abs(leak_p_pa - leak_n_pa))
let leak_diff_pa = (current_p - current_n) * 1e12
let vcp_held = $vcp_held
let vcn_held = $vcn_held
echo "hold_cap_p_pf = $&hold_cap_p_pf"
echo "hold_cap_n_pf = $&hold_cap_n_pf"
echo "vcp_held = $&vcp_held"
echo "vcn_held = $&vcn_held"
echo "leak_p_pa = $&leak_p_pa"
echo "leak_n_pa = $&leak_n_pa"
echo "leak_side_pa = $&leak_side_pa"
echo "leak_diff_pa = $&leak_diff_pa"
.endc
.end
