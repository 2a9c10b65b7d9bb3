* power: receive mode with the calibration paths powered down
.include $ROOT/cells/daeweavercal.spice
.include $ROOT/benches/common/stimulus.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
venrx enrx 0 {vdd}
voff off 0 0

xlo lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn lo_quad lo2_error_deg=4
xrf rfp rfn rf_pair amp=40m fa=900e6 ta_on=0 ta_off=1

xdut rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn ifp ifn iref enrx off off off off vdd 0
+ daeweavercal iq_gain_err=0.005
xload ifp ifn if_load

.ic v(xdut.vcp)=1.1 v(xdut.vcn)=1.1

.control
set num_threads=1
save vdd#branch v(vdd)
tran 10p 0.5u 0 50p
meas tran idd_avg avg vdd#branch from=0.3u to=0.5u
let vdd_now = v(vdd)[0]
let rx_mw = -idd_avg*vdd_now*1e3
echo "rx_mw = $&rx_mw"
.endc
.end
