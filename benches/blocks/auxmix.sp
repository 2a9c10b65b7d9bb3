* auxmix block bench
.include ../../cells/auxmix.spice
.param fin=100.2e6 flo=115e6
.param tlo={1/flo} ton=50n

* SUPPLIES, BIAS AND ENABLE
VDD vdd 0 1.8
VEN en 0 pwl(0 0 {ton} 0 {ton+0.2n} 1.8)
IIB vdd ib pwl(0 0 {ton} 0 {ton+0.2n} 10u)

* RFMIX OUTPUTS IN QUADRATURE
* 100 mV differential amplitude on a 1.35 V common mode through the rfmix load
VAP sap 0 sin(1.35 0.05 {fin} 0 0 0)
VAN san 0 sin(1.35 -0.05 {fin} 0 0 0)
VBP sbp 0 sin(1.35 0.05 {fin} 0 0 90)
VBN sbn 0 sin(1.35 -0.05 {fin} 0 0 90)
RAP sap inap 750
RAN san inan 750
RBP sbp inbp 750
RBN sbn inbn 750

* LO2 AT THE VDELAY OUTPUT LEVELS
* 0.7 V pp differential on 1.35 V. LOB leads LOA by a quarter period, so the two cells
* add at the difference frequency and cancel at the sum.
VLAP slap 0 pulse(1.175 1.525 {tlo/4} 0.5n 0.5n {tlo/2-0.5n} {tlo})
VLAN slan 0 pulse(1.525 1.175 {tlo/4} 0.5n 0.5n {tlo/2-0.5n} {tlo})
VLBP slbp 0 pulse(1.175 1.525 0 0.5n 0.5n {tlo/2-0.5n} {tlo})
VLBN slbn 0 pulse(1.525 1.175 0 0.5n 0.5n {tlo/2-0.5n} {tlo})
RLAP slap loap 875
RLAN slan loan 875
RLBP slbp lobp 875
RLBN slbn lobn 875

XDUT inap inan inbp inbn loap loan lobp lobn auxp auxn ib en vdd 0 auxmix

* DETMIX LO PORT
CLP auxp 0 50f
CLN auxn 0 50f

.options method=gear
.control
set num_threads=1
save auxp auxn vdd#branch
tran 20p 1.25u 0 50p
let od = v(auxp) - v(auxn)
let oc = (v(auxp) + v(auxn))/2
meas tran swing_final pp od from=1.05u to=1.25u
meas tran cm_final avg oc from=1.05u to=1.25u
meas tran idd avg vdd#branch from=1.05u to=1.25u
meas tran ioff avg vdd#branch from=10n to=45n
meas tran swing_early pp od from=300n to=350n
meas tran cm_early avg oc from=300n to=350n
let half = swing_final/4
meas tran t_first when od=$&half cross=1
* crossing lag against the ideal product, which for these sources rises through zero at
* (180 + 10.35) deg of the 14.8 MHz difference (10.35 deg is the LO edge centre)
meas tran t_rise when od=0 rise=1 from=1.0u
let fd = 115e6 - 100.2e6
let cyc = (t_rise*fd - (180+10.35)/360)
let lag_deg = (cyc - floor(cyc))*360
let idd_ma = -idd*1e3
let t_first_ns = (t_first - 50e-9)*1e9
echo "swing_vpp = $&swing_final"
echo "cm_v = $&cm_final"
echo "idd_ma = $&idd_ma"
echo "early_swing_vpp = $&swing_early  early_cm_v = $&cm_early"
echo "first_half_swing_ns = $&t_first_ns"
echo "lag_deg = $&lag_deg"
let ioff_ua = -ioff*1e6
echo "power_down_ua = $&ioff_ua"
wrdata auxmix_out.txt od oc
.endc
.end
