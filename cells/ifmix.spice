.subckt ifmix INIP ININ INQP INQN LOIP LOIN LOQP LOQN IFP IFN IB EN VDD VSS

* ENABLE
XMinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL MIRROR
XMib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; tail's own length
XMpass IB EN nmir VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff nmir enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The I and Q tails set the two paths' gains against each other, so each is 450 um2
* (about 0.16 mV of threshold mismatch) at the first cut's headroom.
XMtaili taili nmir VSS VSS sky130_fd_pr__nfet_01v8 w=300 nf=30 l=1.5 ad=87 as=87 pd=600.6 ps=600.6 ; 0.5 mA
XMtailq tailq nmir VSS VSS sky130_fd_pr__nfet_01v8 w=300 nf=30 l=1.5 ad=87 as=87 pd=600.6 ps=600.6

* INPUT GATE BIAS
XMsink pstr nmir VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpstr pstr pstr VDD VDD sky130_fd_pr__pfet_01v8 w=20 nf=4 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; low Vdsat
XMoffp pstr EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstr vin pstr VDD VDD sky130_fd_pr__pfet_01v8 w=20 nf=4 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMrep vin vin vrep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; input pair replica
XRtail vrep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; tail Vds about 0.2 V
XCvin vin VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* INPUT COUPLING
XCip INIP gip sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, corner 4 MHz with 40 kohm
XCin ININ gin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCqp INQP gqp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCqn INQN gqn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRip gip vin VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRin gin vin VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRqp gqp vin VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRqn gqn vin VSS sky130_fd_pr__res_high_po w=0.35 l=40

* I CELL
* The quad gates take the delay cell output directly. Low-threshold devices keep the input
* pair saturated with a 1.30 V LO common mode at 1.62 V and -40 C.
XMip xip gip taili VSS sky130_fd_pr__nfet_01v8 w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gm 2.6 mS
XMin xin gin taili VSS sky130_fd_pr__nfet_01v8 w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMi1 IFN LOIP xip VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 20 fF per LO pin
XMi2 IFP LOIN xip VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMi3 IFP LOIP xin VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMi4 IFN LOIN xin VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Q CELL
XMqp xqp gqp tailq VSS sky130_fd_pr__nfet_01v8 w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMqn xqn gqn tailq VSS sky130_fd_pr__nfet_01v8 w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMq1 IFN LOQP xqp VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMq2 IFP LOQN xqp VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMq3 IFP LOQP xqn VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMq4 IFN LOQN xqn VSS sky130_fd_pr__nfet_01v8_lvt w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* SHARED LOAD
XRlp VDD IFP VSS sky130_fd_pr__res_high_po w=2.85 l=6.6 ; 900 ohm, drop 0.45 V
XRln VDD IFN VSS sky130_fd_pr__res_high_po w=2.85 l=6.6
.ends ifmix
