* ifmix block testbench
.include ../../cells/ifmix.spice
.include ../../cells/vdelay.spice
.param vdd=1.8

.param fif=100meg flo=115meg
.param tlo={1/flo}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd}
Iib 0 ib dc 40u

* FIRST IF, 100 mV differential, Q lags I, on the rfmix output common mode and load resistance
Vip sip 0 dc {vdd-0.45} sin({vdd-0.45} 50m {fif} 0 0 90)
Vin sin 0 dc {vdd-0.45} sin({vdd-0.45} -50m {fif} 0 0 90)
Vqp sqp 0 dc {vdd-0.45} sin({vdd-0.45} 50m {fif} 0 0 0)
Vqn sqn 0 dc {vdd-0.45} sin({vdd-0.45} -50m {fif} 0 0 0)
Rip sip inip 1.6k
Rin sin inin 1.6k
Rqp sqp inqp 1.6k
Rqn sqn inqn 1.6k
Cip inip 0 100f
Cin inin 0 100f
Cqp inqp 0 100f
Cqn inqn 0 100f

* LO2 115 MHz THROUGH 50 OHM AND THE DELAY CELLS, Q lags I
* The delay cells sit at the centre of their control, 0.61 VDD on both plates, on a supply
* of their own so that idd_ma is the mixers' alone.
Vlo2ip slo2ip 0 pulse(0 0.8 0 200p 200p {tlo/2-200p} {tlo})
Vlo2in slo2in 0 pulse(0.8 0 0 200p 200p {tlo/2-200p} {tlo})
Vlo2qp slo2qp 0 pulse(0 0.8 {tlo/4} 200p 200p {tlo/2-200p} {tlo})
Vlo2qn slo2qn 0 pulse(0.8 0 {tlo/4} 200p 200p {tlo/2-200p} {tlo})
Rlo2ip slo2ip lo2ip 50
Rlo2in slo2in lo2in 50
Rlo2qp slo2qp lo2qp 50
Rlo2qn slo2qn lo2qn 50
Vddlo vddlo 0 {vdd}
Vvc vc 0 {0.61*vdd}
Iibdi 0 ibdi dc 10u
Iibdq 0 ibdq dc 10u
Xdli lo2ip lo2in loip loin vc vc ibdi en vddlo 0 vdelay
Xdlq lo2qp lo2qn loqp loqn vc vc ibdq en vddlo 0 vdelay
Cwip loip 0 30f
Cwin loin 0 30f
Cwqp loqp 0 30f
Cwqn loqn 0 30f

Xmix inip inin inqp inqn loip loin loqp loqn ifp ifn ib en vdd 0 ifmix

* NEXT STAGE AND DETECTION MIXER INPUT
Rnext ifp ifn 10k
Cnextp ifp 0 2.05p
Cnextn ifn 0 2.05p

.option method=gear
.save v(vdd) v(ifp) v(ifn) i(vdd) v(xmix.taili) v(xmix.xip) v(xmix.xin) v(xmix.gip)

.control
set num_threads=1

* SATURATION VOLTAGES
* From the operating point, against the averaged voltages of the transient below.
op
let pair_vdsat = @m.xmix.xmip.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vdsat = @m.xmix.xmtaili.msky130_fd_pr__nfet_01v8[vdsat]
let quad_vdsat = @m.xmix.xmi1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pair_vdsat = "$&pair_vdsat"
set tail_vdsat = "$&tail_vdsat"
set quad_vdsat = "$&quad_vdsat"

* OUTPUT AT 15 MHZ
* Every product sits on a 5 MHz grid, so the 200 ns window makes the fit exact.
tran 20p 400n 200n
linearize v(vdd) v(ifp) v(ifn) i(vdd) v(xmix.taili) v(xmix.xip) v(xmix.xin) v(xmix.gip)
let vout = v(ifp) - v(ifn)
let wt = 2*pi*15e6*time
let amp15 = 2*sqrt(mean(vout*sin(wt))^2 + mean(vout*cos(wt))^2)
let amp15_mv = 1e3*amp15
let gain_db = 20*log10(amp15/100e-3)
let idd_ma = -1e3*mean(i(vdd))
let vcm_v = mean(v(ifp) + v(ifn))/2

* BIAS POINT OF THE I CELL
let tail_v = mean(v(xmix.taili))
let pair_vgs_v = mean(v(xmix.gip)) - tail_v
let pair_vds_v = mean(v(xmix.xip) + v(xmix.xin))/2 - tail_v
let quad_vds_v = vcm_v - mean(v(xmix.xip) + v(xmix.xin))/2
let load_drop_v = mean(v(vdd)) - vcm_v
echo "amp15_mv = $&amp15_mv"
echo "gain_db = $&gain_db"
echo "idd_ma = $&idd_ma"
echo "out_cm_v = $&vcm_v"
echo "load_drop_v = $&load_drop_v"
echo "tail_v = $&tail_v"
echo "pair_vgs_v = $&pair_vgs_v"
echo "pair_vds_v = $&pair_vds_v"
echo "quad_vds_v = $&quad_vds_v"
let tail_margin_v = tail_v - $tail_vdsat
let pair_margin_v = pair_vds_v - $pair_vdsat
let quad_margin_v = quad_vds_v - $quad_vdsat
echo "tail_margin_v = $&tail_margin_v"
echo "pair_margin_v = $&pair_margin_v"
echo "quad_margin_v = $&quad_margin_v"

* POWER-DOWN
* EN low, no bias current
alter ven dc = 0
alter iib dc = 0
tran 1n 3u 2u
let idd_pd_ua = -1e6*mean(i(vdd))
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
