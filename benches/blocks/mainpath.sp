* main signal path testbench: rfmix I and Q into ifmix
.include ../../cells/rfmix.spice
.include ../../cells/ifmix.spice
.include ../../cells/vdelay.spice
.param vdd=1.8

.param tlo1=1n tlo2={1/115meg}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd}
Iibi 0 ibi dc 40u
Iibq 0 ibq dc 40u
Iibif 0 ibif dc 40u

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
* The delay cells sit at the centre of their control, 0.61 VDD on both plates, on a supply
* of their own so that idd_ma is the mixers' alone.
Vlo2ip slo2ip 0 pulse(0 0.8 0 200p 200p {tlo2/2-200p} {tlo2})
Vlo2in slo2in 0 pulse(0.8 0 0 200p 200p {tlo2/2-200p} {tlo2})
Vlo2qp slo2qp 0 pulse(0 0.8 {tlo2/4} 200p 200p {tlo2/2-200p} {tlo2})
Vlo2qn slo2qn 0 pulse(0.8 0 {tlo2/4} 200p 200p {tlo2/2-200p} {tlo2})
Rlo2ip slo2ip lo2ip 50
Rlo2in slo2in lo2in 50
Rlo2qp slo2qp lo2qp 50
Rlo2qn slo2qn lo2qn 50
Vddlo vddlo 0 {vdd}
Vvc vc 0 {0.61*vdd}
Iibdi 0 ibdi dc 10u
Iibdq 0 ibdq dc 10u
Xdli lo2ip lo2in lo2dip lo2din vc vc ibdi en vddlo 0 vdelay
Xdlq lo2qp lo2qn lo2dqp lo2dqn vc vc ibdq en vddlo 0 vdelay
Cwip lo2dip 0 30f
Cwin lo2din 0 30f
Cwqp lo2dqp 0 30f
Cwqn lo2dqn 0 30f

* MIXERS
Xrfi rfp rfn lo1ip lo1in ifip ifin ibi vlo vrf pble pstr en vdd 0 rfmix gain_trim=0
Xrfq rfp rfn lo1qp lo1qn ifqp ifqn ibq vlo vrf pble pstr en vdd 0 rfmix gain_trim=0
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
.save v(ifp) v(ifn) i(vdd)

.control
set num_threads=1

* WANTED
* Every product sits on a 5 MHz grid, so the 200 ns window makes the fit exact.
tran 10p 300n 100n
linearize v(ifp) v(ifn) i(vdd)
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
set wanted = "$&awanted"

* IMAGE
* 1100 MHz lands on the same 15 MHz
alter @vrfp[sin] = [ 0 20m 1100meg ]
alter @vrfn[sin] = [ 0 -20m 1100meg ]
tran 10p 300n 100n
linearize v(ifp) v(ifn)
let vout = v(ifp) - v(ifn)
let wt = 2*pi*15e6*time
let aimage = 2*sqrt(mean(vout*sin(wt))^2 + mean(vout*cos(wt))^2)
let irr_db = 20*log10($wanted/aimage)
let image_uv = 1e6*aimage
echo "image_uv = $&image_uv"
echo "irr_db = $&irr_db"
.endc
.end
