* ifmix block testbench
.include ../../cells/ifmix.spice

.param fif=100meg flo=115meg
.param tlo={1/flo}

* SUPPLY AND BIAS
Vdd vdd 0 1.8
Ven en 0 dc 1.8
Iib 0 ib dc 10u

* FIRST IF, 100 mV differential, Q lags I, through the rfmix load resistance
Vip sip 0 dc 1.35 sin(1.35 50m {fif} 0 0 90)
Vin sin 0 dc 1.35 sin(1.35 -50m {fif} 0 0 90)
Vqp sqp 0 dc 1.35 sin(1.35 50m {fif} 0 0 0)
Vqn sqn 0 dc 1.35 sin(1.35 -50m {fif} 0 0 0)
Rip sip inip 1.6k
Rin sin inin 1.6k
Rqp sqp inqp 1.6k
Rqn sqn inqn 1.6k
Cip inip 0 100f
Cin inin 0 100f
Cqp inqp 0 100f
Cqn inqn 0 100f

* LO2 AT THE DELAY CELL LEVELS, 0.7 V pp differential around 1.35 V, Q lags I
Vloip sloip 0 dc 1.35 pulse(1.175 1.525 0 200p 200p {tlo/2-200p} {tlo})
Vloin sloin 0 dc 1.35 pulse(1.525 1.175 0 200p 200p {tlo/2-200p} {tlo})
Vloqp sloqp 0 dc 1.35 pulse(1.175 1.525 {tlo/4} 200p 200p {tlo/2-200p} {tlo})
Vloqn sloqn 0 dc 1.35 pulse(1.525 1.175 {tlo/4} 200p 200p {tlo/2-200p} {tlo})
Rloip sloip loip 200
Rloin sloin loin 200
Rloqp sloqp loqp 200
Rloqn sloqn loqn 200

Xmix inip inin inqp inqn loip loin loqp loqn ifp ifn ib en vdd 0 ifmix

* NEXT STAGE AND DETECTION MIXER INPUT
Rnext ifp ifn 10k
Cnextp ifp 0 2.05p
Cnextn ifn 0 2.05p

.option method=gear
.save v(ifp) v(ifn) i(vdd)

.control
set num_threads=1

* OUTPUT AT 15 MHZ
* Every product sits on a 5 MHz grid, so the 200 ns window makes the fit exact.
tran 20p 400n 200n
linearize v(ifp) v(ifn) i(vdd)
let vout = v(ifp) - v(ifn)
let wt = 2*pi*15e6*time
let amp15 = 2*sqrt(mean(vout*sin(wt))^2 + mean(vout*cos(wt))^2)
let amp15_mv = 1e3*amp15
let gain = amp15/100e-3
let idd_ma = -1e3*mean(i(vdd))
let vcm_v = mean(v(ifp) + v(ifn))/2
print amp15_mv gain idd_ma vcm_v

* POWER-DOWN
* EN low, no bias current
alter ven dc = 0
alter iib dc = 0
tran 1n 3u 2u
let idd_pd_ua = -1e6*mean(i(vdd))
print idd_pd_ua
.endc
.end
