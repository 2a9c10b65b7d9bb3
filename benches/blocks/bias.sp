* bias block testbench: output currents, compliance and power-down
.include ../../cells/bias.spice

.param vdd=1.8

Vdd vdd 0 {vdd}
* the host sources IREF from 0.1 us to 1.1 us, both enables high from 0.1 us to 1.1 us
Iref vdd iref PWL(0 0 100n 0 101n 10u 1.1u 10u 1.101u 0)
Venrx enrx 0 PWL(0 0 100n 0 100.2n {vdd} 1.1u {vdd} 1.1002u 0)
Vencal encal 0 PWL(0 0 100n 0 100.2n {vdd} 1.1u {vdd} 1.1002u 0)

* BLOCK LOADS
* each output drives the diode of its block, through an ammeter
.subckt load pin VSS
XM pin pin VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends load
Vmrf ibrf lrf 0
Vmif ibif lif 0
Vmdi ibdi ldi 0
Vmdq ibdq ldq 0
Vmaux ibaux laux 0
Vmdet ibdet ldet 0
Xlrf1 lrf 0 load
Xlrf2 lrf 0 load
Xlif lif 0 load
Xldi ldi 0 load
Xldq ldq 0 load
Xlaux laux 0 load
Xldet ldet 0 load

X1 iref enrx encal ibrf ibif ibdi ibdq ibaux ibdet vdd 0 bias

* COMPLIANCE COPY
* a second instance, always on, with one output held by a swept source
Vdd2 vdd2 0 {vdd}
Iref2 vdd2 iref2 10u
Vpin pin2 0 0.7
X2 iref2 vdd2 vdd2 pin2 c2 c3 c4 c5 c6 vdd2 0 bias
Xc2 c2 0 load
Xc3 c3 0 load
Xc4 c4 0 load
Xc5 c5 0 load
Xc6 c6 0 load

.control
set num_threads=1
save i(vpin) i(vdd) i(vmrf) i(vmif) i(vmdi) i(vmdq) i(vmaux) i(vmdet) v(ibrf) v(iref)
tran 1n 3u
meas tran i_rf avg i(vmrf) from=0.8u to=1u
meas tran i_if avg i(vmif) from=0.8u to=1u
meas tran i_di avg i(vmdi) from=0.8u to=1u
meas tran i_dq avg i(vmdq) from=0.8u to=1u
meas tran i_aux avg i(vmaux) from=0.8u to=1u
meas tran i_det avg i(vmdet) from=0.8u to=1u
meas tran v_pin avg v(ibrf) from=0.8u to=1u
meas tran idd_on avg i(vdd) from=0.8u to=1u
meas tran idd_off avg i(vdd) from=2u to=3u
let rf_ua = 1e6*i_rf
let if_ua = 1e6*i_if
let di_ua = 1e6*i_di
let dq_ua = 1e6*i_dq
let aux_ua = 1e6*i_aux
let det_ua = 1e6*i_det
let idd_on_ua = -1e6*idd_on
let idd_off_ua = -1e6*idd_off
echo "rf_ua = $&rf_ua"
echo "if_ua = $&if_ua"
echo "di_ua = $&di_ua"
echo "dq_ua = $&dq_ua"
echo "aux_ua = $&aux_ua"
echo "det_ua = $&det_ua"
echo "pin_v = $&v_pin"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"

* COMPLIANCE
dc Vpin 0.5 0.9 0.01
let iout = i(vpin)
meas dc i_05 find iout at=0.5
meas dc i_09 find iout at=0.9
let spread_pct = 100*(i_05 - i_09)/i_09
echo "compliance_spread_pct = $&spread_pct"
.endc
.end
