* rfmix block testbench: gain at 100 MHz, bias point and power-down
.include ../../cells/rfmix.spice
.param vdd=1.8

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd}
Iib 0 ib dc 40u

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

Xmix rfp rfn lop lon outp outn ib vlo vrf pble pstr en vdd 0 rfmix gain_trim=0

* IFMIX AND AUXMIX INPUTS WITH WIRING
Cloadp outp 0 100f
Cloadn outn 0 100f

.option method=gear
.save v(vdd) v(outp) v(outn) i(vdd) v(xmix.tail) v(xmix.stail) v(xmix.xp) v(xmix.xn) v(xmix.gp) v(xmix.lp)

.control
set num_threads=1

* SATURATION VOLTAGES
* From the operating point, against the averaged voltages of the transient below.
op
let pair_vdsat = @m.xmix.xminp.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vdsat = @m.xmix.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let quad_vdsat = @m.xmix.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pair_vdsat = "$&pair_vdsat"
set tail_vdsat = "$&tail_vdsat"
set quad_vdsat = "$&quad_vdsat"

* OUTPUT AT 100 MHZ
* The 100 ns window holds whole periods of every product, so the sin/cos fit is exact.
tran 5p 150n 50n
linearize v(vdd) v(outp) v(outn) i(vdd) v(xmix.tail) v(xmix.stail) v(xmix.xp) v(xmix.xn) v(xmix.gp) v(xmix.lp)
let vout = v(outp) - v(outn)
let wt = 2*pi*100e6*time
let amp100 = 2*sqrt(mean(vout*sin(wt))^2 + mean(vout*cos(wt))^2)
let amp100_mv = 1e3*amp100
let gain_db = 20*log10(amp100/40e-3)
let idd_ma = -1e3*mean(i(vdd))
let vcm_v = mean(v(outp) + v(outn))/2

* BIAS POINT
* Averages over the window. The quad source is the input pair's drain, and tail_v is the
* tail's Vds above its degeneration.
let pair_source_v = mean(v(xmix.tail))
let tail_v = pair_source_v - mean(v(xmix.stail))
let pair_vds_v = mean(v(xmix.xp) + v(xmix.xn))/2 - pair_source_v
let pair_vgs_v = mean(v(xmix.gp)) - pair_source_v
let quad_vds_v = vcm_v - mean(v(xmix.xp) + v(xmix.xn))/2
let load_drop_v = mean(v(vdd)) - vcm_v
echo "amp100_mv = $&amp100_mv"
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
* EN low, no bias current, LO stopped
alter ven dc = 0
alter iib dc = 0
alter @vlop[pulse] = [ 0 0 0 60p 60p 440p 1n ]
alter @vlon[pulse] = [ 0 0 0 60p 60p 440p 1n ]
tran 1n 3u 2u
let idd_pd_ua = -1e6*mean(i(vdd))
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
