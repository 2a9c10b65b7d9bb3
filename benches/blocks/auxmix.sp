* auxmix block bench
.include ../../cells/auxmix.spice
.param vdd=1.8
.param fin=100.2e6 flo=115e6
.param tlo={1/flo} ton=50n

* SUPPLIES, BIAS AND ENABLE
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 {ton} 0 {ton+0.2n} {vdd})
IIB vdd ib pwl(0 0 {ton} 0 {ton+0.2n} 10u)

* RFMIX OUTPUTS IN QUADRATURE
* 100 mV differential amplitude, 0.45 V below VDD, through the rfmix load
VAP sap 0 sin({vdd-0.45} 0.05 {fin} 0 0 0)
VAN san 0 sin({vdd-0.45} -0.05 {fin} 0 0 0)
VBP sbp 0 sin({vdd-0.45} 0.05 {fin} 0 0 90)
VBN sbn 0 sin({vdd-0.45} -0.05 {fin} 0 0 90)
RAP sap inap 750
RAN san inan 750
RBP sbp inbp 750
RBN sbn inbn 750

* LO2 AT THE VDELAY OUTPUT LEVELS
* 0.7 V pp differential, 0.45 V below VDD. LOB leads LOA by a quarter period, so the two
* cells add at the difference frequency and cancel at the sum.
.param lolo={vdd-0.625} lohi={vdd-0.275}
VLAP slap 0 pulse({lolo} {lohi} {tlo/4} 0.5n 0.5n {tlo/2-0.5n} {tlo})
VLAN slan 0 pulse({lohi} {lolo} {tlo/4} 0.5n 0.5n {tlo/2-0.5n} {tlo})
VLBP slbp 0 pulse({lolo} {lohi} 0 0.5n 0.5n {tlo/2-0.5n} {tlo})
VLBN slbn 0 pulse({lohi} {lolo} 0 0.5n 0.5n {tlo/2-0.5n} {tlo})
RLAP slap loap 875
RLAN slan loan 875
RLBP slbp lobp 875
RLBN slbn lobn 875

XDUT inap inan inbp inbn loap loan lobp lobn auxp auxn ib en vdd 0 auxmix

* DETMIX LO PORT
CLP auxp 0 50f
CLN auxn 0 50f

* OUTPUT IMPEDANCE PROBES, zero in the transient
IZP 0 auxp dc 0 ac 0
IZN 0 auxn dc 0 ac 0

.options method=gear
.control
set num_threads=1
save vdd auxp auxn vdd#branch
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
let vhigh = cm_final + swing_final/4
let vlow = cm_final - swing_final/4
echo "swing_vpp = $&swing_final"
echo "cm_v = $&cm_final"
echo "side_high_v = $&vhigh"
echo "side_low_v = $&vlow"
echo "idd_ma = $&idd_ma"
echo "early_swing_vpp = $&swing_early"
echo "early_cm_v = $&cm_early"
echo "first_half_swing_ns = $&t_first_ns"
echo "lag_deg = $&lag_deg"
let ioff_ua = -ioff*1e6
echo "idd_pd_ua = $&ioff_ua"

* OUTPUT IMPEDANCE AT 14.8 MHZ
* Small signal about the enabled operating point with the LO static and the bench load removed.
let vsupply = v(vdd)[0]
set vsupply = "$&vsupply"
alter @ven[pwl] = [ 0 $vsupply 1 $vsupply ]
alter @iib[pwl] = [ 0 10u 1 10u ]
alter clp c = 1e-18
alter cln c = 1e-18
alter izp acmag = 1
alter izn acmag = 1
alter izn acphase = 180
ac lin 1 14.8meg 14.8meg
let zd = v(auxp) - v(auxn)
let zdiff_kohm = abs(zd)/1e3
let zdiff_deg = 180/pi*cph(zd)
echo "zout_diff_kohm = $&zdiff_kohm"
echo "zout_diff_deg = $&zdiff_deg"
alter izn acmag = 0
ac lin 1 14.8meg 14.8meg
let zse_kohm = abs(v(auxp))/1e3
echo "zout_se_kohm = $&zse_kohm"
.endc
.end
