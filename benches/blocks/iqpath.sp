* iqpath block testbench: I/Q gain error of the delay cells and IF mixers, each path alone
.include ../../cells/ifmix.spice
.include ../../cells/vdelay.spice
.param vdd=1.8

.param fif=100meg flo=115meg
.param tlo={1/flo}
.param swing_i=0.8 swing_q=0 ib_delay_i=10u

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd}
Iib 0 ib dc 40u

* FIRST IF, 100 mV differential on both paths, on the rfmix output common mode and load resistance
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

* LO2 THROUGH 50 OHM
* A held pair sits at 0 V on both legs, so its delay cell rests balanced.
Vlo2ip slo2ip 0 pulse(0 {swing_i} 0 200p 200p {tlo/2-200p} {tlo})
Vlo2in slo2in 0 pulse(0 {swing_i} {tlo/2} 200p 200p {tlo/2-200p} {tlo})
Vlo2qp slo2qp 0 pulse(0 {swing_q} {tlo/4} 200p 200p {tlo/2-200p} {tlo})
Vlo2qn slo2qn 0 pulse(0 {swing_q} {3*tlo/4} 200p 200p {tlo/2-200p} {tlo})
Rlo2ip slo2ip lo2ip 50
Rlo2in slo2in lo2in 50
Rlo2qp slo2qp lo2qp 50
Rlo2qn slo2qn lo2qn 50

* DELAY CELLS AT THE CENTRE OF THEIR CONTROL
Vvc vc 0 {8/13*vdd}
Iibdi 0 ibdi dc {ib_delay_i}
Iibdq 0 ibdq dc 10u
Xdli lo2ip lo2in loip loin vc vc ibdi en vdd 0 vdelay
Xdlq lo2qp lo2qn loqp loqn vc vc ibdq en vdd 0 vdelay
Cwip loip 0 30f
Cwin loin 0 30f
Cwqp loqp 0 30f
Cwqn loqn 0 30f

Xmix inip inin inqp inqn loip loin loqp loqn ifp ifn ib en vdd 0 ifmix

* NEXT STAGE
Rnext ifp ifn 10k
Cnextp ifp 0 2.05p
Cnextn ifn 0 2.05p

.option method=gear
.save v(ifp) v(ifn) v(loip) v(loin) v(loqp) v(loqn)

.control
set num_threads=1

* Each run lets the LO2 coupling settle for 300 ns, then fits over 200 ns, which holds a whole
* number of periods of every product on the 5 MHz grid.
foreach run 1 2 3
  if $run = 2
    alterparam swing_i=0
    alterparam swing_q=0.8
  end
  if $run = 3
    alterparam swing_i=0.8
    alterparam swing_q=0
    alterparam ib_delay_i=10.5u
  end
  reset
  tran 20p 500n 300n
  linearize v(ifp) v(ifn) v(loip) v(loin) v(loqp) v(loqn)
  let vout = v(ifp) - v(ifn)
  let wt = 2*pi*15e6*time
  let wl = 2*pi*115e6*time
  let amp = 2*sqrt(mean(vout*sin(wt))^2 + mean(vout*cos(wt))^2)
  if $run = 2
    let vlo = v(loqp) - v(loqn)
  else
    let vlo = v(loip) - v(loin)
  end
  let lo = 2*sqrt(mean(vlo*sin(wl))^2 + mean(vlo*cos(wl))^2)
  set amp_{$run} = "$&amp"
  set lo_{$run} = "$&lo"
  destroy all
end

let amp_i_mv = 1e3*$amp_1
let amp_q_mv = 1e3*$amp_2
let lo_i_mv = 1e3*$lo_1
let iq_error_pct = ($amp_1/$amp_2 - 1)*100
let lo_error_pct = ($lo_1/$lo_2 - 1)*100
echo "amp_i_mv = $&amp_i_mv"
echo "amp_q_mv = $&amp_q_mv"
echo "lo_i_mv = $&lo_i_mv"
echo "iq_error_pct = $&iq_error_pct"
echo "lo_error_pct = $&lo_error_pct"

* GAIN AGAINST LO2 SWING
* A 5 % larger delay-cell bias raises the I cell's swing, and the ratio of the two changes is
* the gain's sensitivity to a swing mismatch between the cells.
let gain_per_swing = ln($amp_3/$amp_1)/ln($lo_3/$lo_1)
echo "gain_per_swing = $&gain_per_swing"
.endc
.end
