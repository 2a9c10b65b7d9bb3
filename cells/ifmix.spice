.subckt ifmix INIP ININ INQP INQN LOIP LOIN LOQP LOQN IFP IFN IB EN VDD VSS

* ENABLE
XMinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL MIRROR
* IBIF sees only the small reference pair, and a 240 uA copy charges nmir, because the tail
* gates and XMdiode come to about 0.2 nF.
XMib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=48 nf=4 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 40 uA
XMcopy pdrv IB VSS VSS sky130_fd_pr__nfet_01v8 w=48 nf=4 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpdrv pdrv pdrv VDD VDD sky130_fd_pr__pfet_01v8 w=32 nf=4 l=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XMoffd pdrv EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpsrc nmir pdrv VDD VDD sky130_fd_pr__pfet_01v8 w=192 nf=24 l=2 ad=55.68 as=55.68 pd=385.16 ps=385.16 ; 240 uA
XMdiode nmir nmir VSS VSS sky130_fd_pr__nfet_01v8 w=880 nf=96 l=8 ad=255.2 as=255.2 pd=1761.16 ps=1761.16 ; 2 % wider than the tail ratio, for the quad margin at ff, 1.62 V, 105 C
XMoff nmir enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The I and Q tails set the two paths' gains against each other. Each is two 900/8 um halves
* (0.028 mV of threshold mismatch together), since one instance is limited to 1 mm in the kit.
XMtaili taili nmir VSS VSS sky130_fd_pr__nfet_01v8 w=900 nf=90 l=8 ad=261 as=261 pd=1801.2 ps=1801.2 ; half of the I tail, 0.24 mA
XMtaili2 taili nmir VSS VSS sky130_fd_pr__nfet_01v8 w=900 nf=90 l=8 ad=261 as=261 pd=1801.2 ps=1801.2
XMtailq tailq nmir VSS VSS sky130_fd_pr__nfet_01v8 w=900 nf=90 l=8 ad=261 as=261 pd=1801.2 ps=1801.2
XMtailq2 tailq nmir VSS VSS sky130_fd_pr__nfet_01v8 w=900 nf=90 l=8 ad=261 as=261 pd=1801.2 ps=1801.2

* INPUT GATE BIAS
XMsink pstr nmir VSS VSS sky130_fd_pr__nfet_01v8 w=37 nf=4 l=8 ad=10.73 as=10.73 pd=75.16 ps=75.16 ; 10 uA, 3 % over the tail ratio for the tail margin
XMpstr pstr pstr VDD VDD sky130_fd_pr__pfet_01v8 w=20 nf=4 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; low Vdsat
XMoffp pstr EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstr vin pstr VDD VDD sky130_fd_pr__pfet_01v8 w=20 nf=4 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMrep vin vin vrep VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.3 ad=0.28 as=0.28 pd=2.54 ps=2.54 ; input pair replica at its current density
XRtail vrep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; tail Vds about 0.2 V
XCvin vin VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* INPUT COUPLING
XCip INIP gip sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, corner 2 MHz with 80 kohm
XCin ININ gin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCqp INQP gqp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCqn INQN gqn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRip gip vin VSS sky130_fd_pr__res_high_po w=0.35 l=80 ; the gain follows this load on the first-IF source by 0.017 % per % at 40 kohm
XRin gin vin VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRqp gqp vin VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRqn gqn vin VSS sky130_fd_pr__res_high_po w=0.35 l=80

* I CELL
* The quad gates take the delay cell output directly. Low-threshold devices keep the input
* pair saturated with a 1.30 V LO common mode at 1.62 V and -40 C.
XMip xip gip taili VSS sky130_fd_pr__nfet_01v8 w=24 nf=4 l=0.3 ad=6.96 as=6.96 pd=49.16 ps=49.16 ; 4x the first cut's area for I/Q gain
XMin xin gin taili VSS sky130_fd_pr__nfet_01v8 w=24 nf=4 l=0.3 ad=6.96 as=6.96 pd=49.16 ps=49.16
XMi1 IFN LOIP xip VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 20 fF per LO pin
XMi2 IFP LOIN xip VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMi3 IFP LOIP xin VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMi4 IFN LOIN xin VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Q CELL
XMqp xqp gqp tailq VSS sky130_fd_pr__nfet_01v8 w=24 nf=4 l=0.3 ad=6.96 as=6.96 pd=49.16 ps=49.16
XMqn xqn gqn tailq VSS sky130_fd_pr__nfet_01v8 w=24 nf=4 l=0.3 ad=6.96 as=6.96 pd=49.16 ps=49.16
XMq1 IFN LOQP xqp VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMq2 IFP LOQN xqp VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMq3 IFP LOQP xqn VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMq4 IFN LOQN xqn VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* SHARED LOAD
XRlp VDD IFP VSS sky130_fd_pr__res_high_po w=2.85 l=6.6 ; 900 ohm, drop 0.45 V
XRln VDD IFN VSS sky130_fd_pr__res_high_po w=2.85 l=6.6
.ends ifmix
