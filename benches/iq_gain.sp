* iq_gain: I/Q gain error at the IF, each path alone with the other's LO2 held
.include $ROOT/cells/daeweavercal.spice
.include $ROOT/benches/common/stimulus.spice

.param vc_cm={8/13*vdd}
.param swing_i=0.8 swing_q=0
.param t_rf=250n

* SUPPLY AND HOST
vdd vdd 0 {vdd}
iref vdd iref 10u
venrx enrx 0 {vdd}
voff off 0 0

* STIMULUS
* A held LO2 pair sits at 0 V on both legs, so its delay cell rests balanced and the quads of
* that path pass nothing to the IF. The running pair's mean steps by 0.4 V at the start, which
* its delay cell's input coupling takes about 250 ns to settle, so LO1 and the RF tone start
* only then and the costly 1 GHz edges are simulated from 50 ns before the fit window.
xlo1i lo1ip lo1in lo_pair period=1n tedge=60p delay={t_rf}
xlo1q lo1qp lo1qn lo_pair period=1n tedge=60p delay={t_rf+250p}
xlo2i lo2ip lo2in lo_pair period={1/115e6} tedge=200p delay=0 swing={swing_i}
xlo2q lo2qp lo2qn lo_pair period={1/115e6} tedge=200p delay={(0.25+4/360)/115e6} swing={swing_q}
xrf rfp rfn rf_pair amp=40m fa=1100.2e6 ta_on=1 ta_off=1 fb=900e6 tb_on={t_rf} tb_off=1

* MACRO IN RECEIVE MODE
xdut rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn ifp ifn iref enrx off off off off
+ vdd 0 daeweavercal iq_gain_err=0
xload ifp ifn if_load

* The plates float with detmix off, so both start at the control common mode.
.ic v(xdut.vcp)={vc_cm} v(xdut.vcn)={vc_cm}

.control
set num_threads=1
save v(ifp) v(ifn)

* I PATH ALONE
tran 10p 500n 0 100p
let vif = v(ifp) - v(ifn)
wrdata iq_i.txt vif

* Q PATH ALONE
alterparam swing_i=0
alterparam swing_q=0.8
reset
tran 10p 500n 0 100p
let vif = v(ifp) - v(ifn)
wrdata iq_q.txt vif
.endc
.end
