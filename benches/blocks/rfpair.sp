* rfmix I and Q from the bias cell: first-IF amplitude ratio under mismatch
.include ../../cells/bias.spice
.include ../../cells/rfmix.spice
.param vdd=1.8

.param tlo1=1n
.param iq_gain_err=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd}
Vencal encal 0 dc 0
Iref vdd iref dc 10u
Xbias iref en encal ibrf ibif ibdi ibdq ibaux ibdet vdd 0 bias
Cwibrf ibrf 0 20f

* UNUSED BIAS OUTPUTS
XMlif ibif ibif 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMldi ibdi ibdi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMldq ibdq ibdq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* GAIN TRIM AS THE TOP CELL SETS IT
Xrfi rfp rfn lo1ip lo1in ifip ifin ibrf vlo vrf pble pstr en vdd 0 rfmix gain_trim={iq_gain_err*0.64}
Xrfq rfp rfn lo1qp lo1qn ifqp ifqn ibrf vlo vrf pble pstr en vdd 0 rfmix gain_trim={-iq_gain_err*0.64}

* IFMIX AND AUXMIX INPUTS WITH WIRING
Cip ifip 0 125f
Cin ifin 0 125f
Cqp ifqp 0 125f
Cqn ifqn 0 125f

.option method=gear
.save v(ifip) v(ifin) v(ifqp) v(ifqn)

.control
set num_threads=1

* The 100 ns window holds whole periods of every product, so the sin/cos fit is exact.
tran 5p 150n 50n
linearize v(ifip) v(ifin) v(ifqp) v(ifqn)
let wt = 2*pi*100e6*time
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let ampi = 2*sqrt(mean(vi*sin(wt))^2 + mean(vi*cos(wt))^2)
let ampq = 2*sqrt(mean(vq*sin(wt))^2 + mean(vq*cos(wt))^2)
let ampi_mv = 1e3*ampi
let ratio_err_pct = 100*(ampi/ampq - 1)
echo "ampi_mv = $&ampi_mv"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
