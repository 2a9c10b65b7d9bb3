* rfmix block testbench
.include ../../cells/rfmix.spice

* SUPPLY AND BIAS
Vdd vdd 0 1.8
Ven en 0 dc 1.8
Iib 0 ib dc 10u

* RF 900 MHz, 40 mV differential open circuit
Vrfp rfsp 0 dc 0 sin(0 20m 900meg)
Vrfn rfsn 0 dc 0 sin(0 -20m 900meg)
Rrfp rfsp rfp 50
Rrfn rfsn rfn 50

* LO1 1 GHz, 0.8 V per leg
Vlop losp 0 dc 0 pulse(0 0.8 0 60p 60p 440p 1n)
Vlon losn 0 dc 0 pulse(0.8 0 0 60p 60p 440p 1n)
Rlop losp lop 50
Rlon losn lon 50

Xmix rfp rfn lop lon outp outn ib en vdd 0 rfmix gain_trim=0

* IFMIX AND AUXMIX INPUTS WITH WIRING
Cloadp outp 0 100f
Cloadn outn 0 100f

.option method=gear
.save v(outp) v(outn) i(vdd)

.control
set num_threads=1

* OUTPUT AT 100 MHZ
* The 100 ns window holds whole periods of every product, so the sin/cos fit is exact.
tran 5p 150n 50n
linearize v(outp) v(outn) i(vdd)
let vout = v(outp) - v(outn)
let wt = 2*pi*100e6*time
let amp100 = 2*sqrt(mean(vout*sin(wt))^2 + mean(vout*cos(wt))^2)
let amp100_mv = 1e3*amp100
let gain = amp100/40e-3
let idd_ma = -1e3*mean(i(vdd))
let vcm_v = mean(v(outp) + v(outn))/2
print amp100_mv gain idd_ma vcm_v

* POWER-DOWN
* EN low, no bias current, LO stopped
alter ven dc = 0
alter iib dc = 0
alter @vlop[pulse] = [ 0 0 0 60p 60p 440p 1n ]
alter @vlon[pulse] = [ 0 0 0 60p 60p 440p 1n ]
tran 1n 3u 2u
let idd_pd_ua = -1e6*mean(i(vdd))
print idd_pd_ua
.endc
.end
