* selfcal: one wake-up from power-down, sequencer in the loop, then held rejection
.include $ROOT/cells/daeweavercal.spice
.include $ROOT/benches/common/stimulus.spice

* SUPPLY AND HOST
vdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 5n 0 5.2n {vdd})
ven en 0 pwl(0 0 20n 0 20.2n {vdd})
iref vdd iref pwl(0 0 20n 0 22n 10u)
vclk clk 0 pulse(0 {vdd} 5n 0.5n 0.5n 15.125n 31.25n)

* SEQUENCER
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"]
* One threshold: between two thresholds the bridge outputs X, and 0-X-1 is two rising edges.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
abr_in [clk rstn en] [dclk drstn den] to_logic
aseq [dclk drstn den] [denrx dencal doc dtrk drsth dcalreq dready] seq_model
abr_out [denrx dencal doc dtrk drsth dcalreq dready] [enrx encal oc trk rsth calreq ready] to_analog

* STIMULUS
* Calibration tone from 250 ns (late in BIAS) until 3.30 us, then the wanted tone until 3.80 us.
xlo lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn lo_quad lo2_error_deg=4
xrf rfp rfn rf_pair amp=40m fa=1100.2e6 ta_on=250n ta_off=3.30u fb=900e6 tb_on=3.30u tb_off=4.25u

* MACRO
xdut rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn ifp ifn iref enrx encal oc trk rsth vdd 0
+ daeweavercal iq_gain_err=0.005
xload ifp ifn if_load

.options klu
.control
set num_threads=1

* ngspice cuts trtol to 1 for the whole circuit once an XSPICE device is present, which
* slows this run about 1.7 times, so the usual 7 is restored.
set xtrtol=7
save v(ifp) v(ifn) v(xdut.vcp) v(xdut.vcn) v(ready) v(trk)

* Every node starts at 0 V, so the hold plates start discharged as after a long sleep.
* An .ic card would do the same, but ngspice 45 crashes on .ic or .nodeset beside d_cosim.
tran 10p 3.80u 0 100p uic

let vif = v(ifp) - v(ifn)
let vcd = v(xdut.vcp) - v(xdut.vcn)
let vcm = (v(xdut.vcp) + v(xdut.vcn))/2
meas tran t_ready when v(ready)=0.8 rise=1
meas tran vc_held find vcd at=3.25u
meas tran vcm_held find vcm at=3.25u
let ready_us = t_ready*1e6
let vc_held_mv = vc_held*1e3
let vcm_held_mv = vcm_held*1e3
echo "ready_us = $&ready_us"
echo "vc_held_mv = $&vc_held_mv"
echo "vcm_held_mv = $&vcm_held_mv"
wrdata if.txt vif
wrdata control.txt vcd
wrdata trk.txt v(trk)
.endc
.end
