* main path from the bias cell: rfmix I and Q into ifmix, every IB from bias
.include ../../cells/bias.spice
.include ../../cells/rfmix.spice
.include ../../cells/ifmix.spice
.include ../../cells/vdelay.spice
.param vdd=1.8

.param tlo1=1n tlo2={1/115meg}

* SUPPLY AND BIAS
* The delay cells sit on a supply of their own, so idd_ma is the mixers' and the bias cell's.
Vdd vdd 0 {vdd}
Vddlo vddlo 0 {vdd}
Ven en 0 dc {vdd}
Vencal encal 0 dc 0
Iref vdd iref dc 10u
Xbias iref en encal ibrf ibif ibdi ibdq ibaux ibdet vdd 0 bias
Cwibrf ibrf 0 20f
Cwibif ibif 0 10f
Cwibdi ibdi 0 10f
Cwibdq ibdq 0 10f

* CALIBRATION OUTPUTS, OFF
XMlaux ibaux ibaux 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMldet ibdet ibdet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF 900 MHz, 40 mV differential open circuit
Vrfp rfsp 0 dc 0 sin(0 20m 900meg)
Vrfn rfsn 0 dc 0 sin(0 -20m 900meg)
Rrfp rfsp rfp 50
Rrfn rfsn rfn 50

* LO1 1 GHz, Q lags I by a quarter period
Vlo1ip slo1ip 0 dc 0 pulse(0 0.8 0 60p 60p {tlo1/2-60p} {tlo1})
Vlo1in slo1in 0 dc 0 pulse(0.8 0 0 60p 60p {tlo1/2-60p} {tlo1})
Vlo1qp slo1qp 0 dc 0 pulse(0 0.8 {tlo1/4} 60p 60p {tlo1/2-60p} {tlo1})
Vlo1qn slo1qn 0 dc 0 pulse(0.8 0 {tlo1/4} 60p 60p {tlo1/2-60p} {tlo1})
Rlo1ip slo1ip lo1ip 50
Rlo1in slo1in lo1in 50
Rlo1qp slo1qp lo1qp 50
Rlo1qn slo1qn lo1qn 50

* LO2 115 MHz THROUGH 50 OHM AND THE DELAY CELLS, Q lags I
Vlo2ip slo2ip 0 pulse(0 0.8 0 200p 200p {tlo2/2-200p} {tlo2})
Vlo2in slo2in 0 pulse(0.8 0 0 200p 200p {tlo2/2-200p} {tlo2})
Vlo2qp slo2qp 0 pulse(0 0.8 {tlo2/4} 200p 200p {tlo2/2-200p} {tlo2})
Vlo2qn slo2qn 0 pulse(0.8 0 {tlo2/4} 200p 200p {tlo2/2-200p} {tlo2})
Rlo2ip slo2ip lo2ip 50
Rlo2in slo2in lo2in 50
Rlo2qp slo2qp lo2qp 50
Rlo2qn slo2qn lo2qn 50
Vvc vc 0 {0.61*vdd}
Xdli lo2ip lo2in lo2dip lo2din vc vc ibdi en vddlo 0 vdelay
Xdlq lo2qp lo2qn lo2dqp lo2dqn vc vc ibdq en vddlo 0 vdelay
Cwip lo2dip 0 30f
Cwin lo2din 0 30f
Cwqp lo2dqp 0 30f
Cwqn lo2dqn 0 30f

* MIXERS
Xrfi rfp rfn lo1ip lo1in ifip ifin ibrf vlo vrf pble pstr en vdd 0 rfmix gain_trim=0
Xrfq rfp rfn lo1qp lo1qn ifqp ifqn ibrf vlo vrf pble pstr en vdd 0 rfmix gain_trim=0
Xif ifip ifin ifqp ifqn lo2dip lo2din lo2dqp lo2dqn ifp ifn ibif en vdd 0 ifmix

* AUXMIX INPUTS AND WIRING ON THE FIRST IF
Cauxip ifip 0 70f
Cauxin ifin 0 70f
Cauxqp ifqp 0 70f
Cauxqn ifqn 0 70f

* NEXT STAGE AND DETECTION MIXER INPUT
Rnext ifp ifn 10k
Cnextp ifp 0 2.05p
Cnextn ifn 0 2.05p

.option method=gear
.save v(ibrf) v(ibif) v(ifp) v(ifn) i(vdd) v(vdd) v(ifip) v(ifin) v(xrfi.tail) v(xrfi.stail) v(xrfi.xp) v(xrfi.xn) v(xrfi.gp) v(xif.taili) v(xif.xip) v(xif.xin) v(xif.gip)

.control
set num_threads=1

* BIAS POINT
op
let rf_tail_ua = 1e6*@m.xrfi.xmtail.msky130_fd_pr__nfet_01v8[id]
let if_tail_ua = 1e6*(@m.xif.xmtaili.msky130_fd_pr__nfet_01v8[id] + @m.xif.xmtaili2.msky130_fd_pr__nfet_01v8[id])
let rf_tail_vdsat = @m.xrfi.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let if_tail_vdsat = @m.xif.xmtaili.msky130_fd_pr__nfet_01v8[vdsat]
let quad_vdsat = @m.xrfi.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ibrf_v = v(ibrf)
let ibif_v = v(ibif)
echo "rf_tail_ua = $&rf_tail_ua"
echo "if_tail_ua = $&if_tail_ua"
echo "ibrf_v = $&ibrf_v"
echo "ibif_v = $&ibif_v"
set rf_tail_vdsat = "$&rf_tail_vdsat"
set if_tail_vdsat = "$&if_tail_vdsat"
set quad_vdsat = "$&quad_vdsat"

* WANTED
* Every product sits on a 5 MHz grid, so the 200 ns window makes the fit exact.
tran 10p 300n 100n
linearize v(ifp) v(ifn) i(vdd) v(vdd) v(ifip) v(ifin) v(xrfi.tail) v(xrfi.stail) v(xrfi.xp) v(xrfi.xn) v(xrfi.gp) v(xif.taili) v(xif.xip) v(xif.xin) v(xif.gip)
let vout = v(ifp) - v(ifn)
let wt = 2*pi*15e6*time
let awanted = 2*sqrt(mean(vout*sin(wt))^2 + mean(vout*cos(wt))^2)
let gain_db = 20*log10(awanted/40e-3)
let idd_ma = -1e3*mean(i(vdd))
let wanted_mv = 1e3*awanted
let vcm_v = mean(v(ifp) + v(ifn))/2
echo "wanted_mv = $&wanted_mv"
echo "gain_db = $&gain_db"
echo "idd_ma = $&idd_ma"
echo "out_cm_v = $&vcm_v"

* FIRST STAGE
let vif1 = v(ifip) - v(ifin)
let wt1 = 2*pi*100e6*time
let aif1 = 2*sqrt(mean(vif1*sin(wt1))^2 + mean(vif1*cos(wt1))^2)
let rf_gain_db = 20*log10(aif1/40e-3)
echo "rf_gain_db = $&rf_gain_db"

* HEADROOM
* Averages over the window, against the operating point's saturation voltages.
let rf_cm_v = mean(v(ifip) + v(ifin))/2
let rf_load_drop_v = mean(v(vdd)) - rf_cm_v
let rf_tail_v = mean(v(xrfi.tail) - v(xrfi.stail))
let rf_pair_vgs_v = mean(v(xrfi.gp) - v(xrfi.tail))
let rf_quad_vds_v = rf_cm_v - mean(v(xrfi.xp) + v(xrfi.xn))/2
let rf_tail_margin_v = rf_tail_v - $rf_tail_vdsat
let rf_quad_margin_v = rf_quad_vds_v - $quad_vdsat
let if_tail_v = mean(v(xif.taili))
let if_tail_margin_v = if_tail_v - $if_tail_vdsat
let if_quad_vds_v = vcm_v - mean(v(xif.xip) + v(xif.xin))/2
echo "rf_load_drop_v = $&rf_load_drop_v"
echo "rf_tail_v = $&rf_tail_v"
echo "rf_pair_vgs_v = $&rf_pair_vgs_v"
echo "rf_quad_vds_v = $&rf_quad_vds_v"
echo "rf_tail_margin_v = $&rf_tail_margin_v"
echo "rf_quad_margin_v = $&rf_quad_margin_v"
echo "if_tail_v = $&if_tail_v"
echo "if_tail_margin_v = $&if_tail_margin_v"
echo "if_quad_vds_v = $&if_quad_vds_v"
.endc
.end
