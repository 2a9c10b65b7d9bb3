* delay: I/Q phase correction at the IF mixer quad gates over the held control's reach
.include $ROOT/cells/daeweavercal.spice
.include $ROOT/benches/common/stimulus.spice

* HELD CONTROL'S REACH
* The hold reference is 8/13 of VDD. The plates reach these pairs about it, measured on
* detmix with its output resistance above 5 Mohm and, at 1.62 V, the track switches' overdrive
* at -40 C (signoff sim ... detmix_reach). The upper plate clips first, where the CMFB sense
* pairs leave their linear range.
.param vc_cm={8/13*vdd}
.param vc_high={vdd < 1.7 ? 0.100 : (vdd < 1.9 ? 0.117 : 0.078)}
.param vc_low={vdd < 1.7 ? -0.120 : (vdd < 1.9 ? -0.223 : -0.262)}

vdd vdd 0 {vdd}
iref0 vdd iref0 10u
irefp vdd irefp 10u
irefn vdd irefn 10u
venrx enrx 0 {vdd}
voff off 0 0

* LO2 ALONE
xlo2i lo2ip lo2in lo_pair period={1/115e6} tedge=200p delay=0
xlo2q lo2qp lo2qn lo_pair period={1/115e6} tedge=200p delay={(0.25+4/360)/115e6}
rrfp rfp 0 50
rrfn rfn 0 50
rlo1ip lo1ip 0 50
rlo1in lo1in 0 50
rlo1qp lo1qp 0 50
rlo1qn lo1qn 0 50

* CENTRE AND BOTH EXTREMES OF THE CONTROL
x0 rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn if0p if0n iref0 enrx off off off off vdd 0 daeweavercal
xp rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn ifpp ifpn irefp enrx off off off off vdd 0 daeweavercal
xn rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn ifnp ifnn irefn enrx off off off off vdd 0 daeweavercal
xl0 if0p if0n if_load
xlp ifpp ifpn if_load
xln ifnp ifnn if_load

.ic v(x0.vcp)={vc_cm} v(x0.vcn)={vc_cm}
.ic v(xp.vcp)={vc_cm+vc_high} v(xp.vcn)={vc_cm+vc_low}
.ic v(xn.vcp)={vc_cm+vc_low} v(xn.vcn)={vc_cm+vc_high}

.control
set num_threads=1
save v(x0.quadip) v(x0.quadin) v(x0.quadqp) v(x0.quadqn) v(xp.quadip) v(xp.quadin) v(xp.quadqp) v(xp.quadqn) v(xn.quadip) v(xn.quadin) v(xn.quadqp) v(xn.quadqn) v(xp.vcp) v(xp.vcn)
tran 10p 300n 0 100p

let period = 1/115e6
let icentre = v(x0.quadip) - v(x0.quadin)
let qcentre = v(x0.quadqp) - v(x0.quadqn)
let iup = v(xp.quadip) - v(xp.quadin)
let qup = v(xp.quadqp) - v(xp.quadqn)
let idown = v(xn.quadip) - v(xn.quadin)
let qdown = v(xn.quadqp) - v(xn.quadqn)

* Rising crossings after 200 ns, when the coupling networks have settled
meas tran ti0 when icentre=0 rise=1 td=200n
meas tran tq0 when qcentre=0 rise=1 td=ti0
meas tran tip when iup=0 rise=1 td=200n
meas tran tqp when qup=0 rise=1 td=tip
meas tran tin when idown=0 rise=1 td=200n
meas tran tqn when qdown=0 rise=1 td=tin

let phase0 = (tq0 - ti0)/period*360
let phasep = (tqp - tip)/period*360
let phasen = (tqn - tin)/period*360
let up_deg = abs(phasep - phase0)
let down_deg = abs(phasen - phase0)
let range_deg = up_deg
if down_deg lt up_deg
  let range_deg = down_deg
end
echo "iq_phase_deg = $&phase0"
echo "up_deg = $&up_deg"
echo "down_deg = $&down_deg"
echo "range_deg = $&range_deg"
.endc
.end
