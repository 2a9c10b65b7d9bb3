* loop: closed calibration loop with a bench-driven sequence, for the loop sign and settling
.include ../../cells/rfmix.spice
.include ../../cells/ifmix.spice
.include ../../cells/vdelay.spice
.include ../../cells/auxmix.spice
.include ../../cells/detmix.spice
.include ../../cells/bias.spice
.include ../../cells/daeweavercal.spice
.include ../../benches/common/stimulus.spice

.param vdd=1.8
vdd vdd 0 {vdd}
iref vdd iref pwl(0 0 20n 0 22n 10u)

* SEQUENCE AS WAKE_SEQ DRIVES IT, EN AT 20 NS
venrx enrx 0 pwl(0 0 78n 0 78.2n {vdd})
vencal encal 0 pwl(0 0 78n 0 78.2n {vdd} 2.516u {vdd} 2.5162u 0)
vrsth rsth 0 pwl(0 0 78n 0 78.2n {vdd} 328n {vdd} 328.2n 0)
voc oc 0 pwl(0 0 328n 0 328.2n {vdd} 703n {vdd} 703.2n 0)
vtrk trk 0 pwl(0 0 703n 0 703.2n {vdd} 2.453u {vdd} 2.4532u 0)

xlo lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn lo_quad lo2_error_deg=4
xrf rfp rfn rf_pair amp=40m fa=1100.2e6 ta_on=250n ta_off=4u

xdut rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn ifp ifn iref enrx encal oc trk rsth vdd 0
+ daeweavercal iq_gain_err=0.005
xload ifp ifn if_load

.control
set num_threads=1
save v(ifp) v(ifn) v(xdut.vcp) v(xdut.vcn) v(xdut.auxp) v(xdut.auxn)
tran 10p 1.6u 0 25p uic
let vcd = v(xdut.vcp) - v(xdut.vcn)
let vcm = (v(xdut.vcp) + v(xdut.vcn))/2
wrdata loop_vc.txt vcd vcm
let vif = v(ifp) - v(ifn)
wrdata loop_if.txt vif
meas tran vcd_700 find vcd at=0.70u
meas tran vcd_900 find vcd at=0.90u
meas tran vcd_1100 find vcd at=1.1u
meas tran vcd_1300 find vcd at=1.3u
meas tran vcd_1600 find vcd at=1.6u
meas tran vcm_1600 find vcm at=1.6u
.endc
.end
