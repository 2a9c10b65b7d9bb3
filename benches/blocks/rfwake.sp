* rfmix pair and ifmix bias after a wake-up from the bias cell
.include ../../cells/bias.spice
.include ../../cells/rfmix.spice
.include ../../cells/ifmix.spice
.param vdd=1.8

* SUPPLY AND ENABLE
* EN and IREF arrive together at 100 ns, as from the host.
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 0 100n 0 100.2n {vdd})
Vencal encal 0 dc 0
Iref vdd iref PWL(0 0 100n 0 101n 10u)
Xbias iref en encal ibrf ibif ibdi ibdq ibaux ibdet vdd 0 bias
Cwibrf ibrf 0 20f
Cwibif ibif 0 10f

* UNUSED BIAS OUTPUTS
XMldi ibdi ibdi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMldq ibdq ibdq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlaux ibaux ibaux 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMldet ibdet ibdet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF AND LO1 AT REST THROUGH 50 OHM
Rrfp rfp 0 50
Rrfn rfn 0 50
Rlo1ip lo1ip 0 50
Rlo1in lo1in 0 50
Rlo1qp lo1qp 0 50
Rlo1qn lo1qn 0 50
Rlo2ip lo2ip vlo2 50
Rlo2in lo2in vlo2 50
Rlo2qp lo2qp vlo2 50
Rlo2qn lo2qn vlo2 50
Vlo2 vlo2 0 {0.72*vdd}

Xrfi rfp rfn lo1ip lo1in ifip ifin ibrf vlo vrf pble pstr en vdd 0 rfmix gain_trim=0
Xrfq rfp rfn lo1qp lo1qn ifqp ifqn ibrf vlo vrf pble pstr en vdd 0 rfmix gain_trim=0
Xif ifip ifin ifqp ifqn lo2ip lo2in lo2qp lo2qn ifp ifn ibif en vdd 0 ifmix
Cip ifip 0 70f
Cin ifin 0 70f
Cqp ifqp 0 70f
Cqn ifqn 0 70f
Rnext ifp ifn 10k
Cnextp ifp 0 2.05p
Cnextn ifn 0 2.05p

.option method=gear
.save v(ibrf) v(ibif) v(ifip) v(xrfi.tail) v(xif.taili)

.control
set num_threads=1
tran 1n 1.5u

* SETTLING FROM EN
* Each node within 1 mV of its value at 1.5 us, the tail gates within 0.5 mV (about 0.6 %).
let n = length(time) - 1
let ibrf_end = v(ibrf)[n]
let ibif_end = v(ibif)[n]
let if1_end = v(ifip)[n]
let tail_end = v(xrfi.tail)[n]
let dev_ibrf = abs(v(ibrf) - ibrf_end)
let dev_ibif = abs(v(ibif) - ibif_end)
let dev_if1 = abs(v(ifip) - if1_end)
let dev_tail = abs(v(xrfi.tail) - tail_end)
meas tran t_ibrf when dev_ibrf=0.5m fall=last
meas tran t_ibif when dev_ibif=0.5m fall=last
meas tran t_if1 when dev_if1=1m fall=last
meas tran t_tail when dev_tail=1m fall=last
let ibrf_settle_us = 1e6*(t_ibrf - 100n)
let ibif_settle_us = 1e6*(t_ibif - 100n)
let if1_settle_us = 1e6*(t_if1 - 100n)
let tail_settle_us = 1e6*(t_tail - 100n)
echo "ibrf_settle_us = $&ibrf_settle_us"
echo "ibif_settle_us = $&ibif_settle_us"
echo "rf_out_settle_us = $&if1_settle_us"
echo "rf_tail_settle_us = $&tail_settle_us"
.endc
.end
