* main signal path testbench: rfmix I and Q into ifmix
.include ../../cells/rfmix.spice
.include ../../cells/ifmix.spice

.param tlo1=1n tlo2={1/115meg}

* SUPPLY AND BIAS
Vdd vdd 0 1.8
Ven en 0 dc 1.8
Iibi 0 ibi dc 10u
Iibq 0 ibq dc 10u
Iibif 0 ibif dc 10u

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

* LO2 115 MHz AT THE DELAY CELL LEVELS, Q lags I
Vlo2ip slo2ip 0 dc 1.35 pulse(1.175 1.525 0 200p 200p {tlo2/2-200p} {tlo2})
Vlo2in slo2in 0 dc 1.35 pulse(1.525 1.175 0 200p 200p {tlo2/2-200p} {tlo2})
Vlo2qp slo2qp 0 dc 1.35 pulse(1.175 1.525 {tlo2/4} 200p 200p {tlo2/2-200p} {tlo2})
Vlo2qn slo2qn 0 dc 1.35 pulse(1.525 1.175 {tlo2/4} 200p 200p {tlo2/2-200p} {tlo2})
Rlo2ip slo2ip lo2ip 200
Rlo2in slo2in lo2in 200
Rlo2qp slo2qp lo2qp 200
Rlo2qn slo2qn lo2qn 200

* MIXERS
Xrfi rfp rfn lo1ip lo1in ifip ifin ibi en vdd 0 rfmix gain_trim=0
Xrfq rfp rfn lo1qp lo1qn ifqp ifqn ibq en vdd 0 rfmix gain_trim=0
Xif ifip ifin ifqp ifqn lo2ip lo2in lo2qp lo2qn ifp ifn ibif en vdd 0 ifmix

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
print wanted_mv gain_db idd_ma vcm_v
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
print image_uv irr_db
.endc
.end
