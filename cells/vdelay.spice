.subckt vdelay INP INN OUTP OUTN VCP VCN IB EN VDD VSS

* ENABLE
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFF IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIAS MIRRORS
* NMOS unit is w=4 l=2 per 10 uA, PMOS unit w=16 l=2 per 10 uA. The IB diode runs at a quarter of
* the NMOS unit density and drives the control tails and the level-shift sinks itself. The tail
* current sets both the LO2 swing and its common mode at the IF mixer quads, so it passes one
* NMOS mirror from IB and no PMOS mirror.
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB1 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA charges the XMT1 gate at wake-up
XMB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT1 TS1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=2 nf=6 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 130 uA first slow pair

* CONTROL TAIL BIAS
* At the plates' extremes the cut-off side's tail sits 0.42 V (20 uA in XRDEG) below the other
* source, so the control tails run at the low density of the IB diode.
XMC7 CS7 IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA
XMC8 CS8 IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA

* INPUT GATE BIAS
* replica of a pair device at its own current density over 0.3 V of tail headroom
XMP1 VGB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMG VGB VGB NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRG NG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.1 $ 30k
XCINP INP GP sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pF against about 30 fF of gates
XCINN INN GN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XRBP VGB GP VSS sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50k, corner near 3 MHz
XRBN VGB GN VSS sky130_fd_pr__res_high_po w=0.35 l=49.2

* CONTROL PAIR
* Split tails with a degeneration resistor keep the steering linear over 0.8 V of control.
* VCP above VCN moves tail current to the slow path and delays the output.
* lvt pair keeps the split tails saturated with the plates 0.3 V either side of 0.61 VDD
XM7 D7 VCP CS7 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 D8 VCN CS8 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRDEG CS7 CS8 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 21k, about 16 deg/V per cell at tt

* CONTROL MIRRORS
* The PMOS diodes take their gates 0.6 V below their drains, so the control pair stays
* saturated at 1.62 V and -40 C, where the PMOS threshold is above 1.1 V.
XP7 D7 G7 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=2 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XP8 D8 G8 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=2 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XRLS7 D7 G7 VSS sky130_fd_pr__res_high_po w=0.35 l=59 $ 60k
XRLS8 D8 G8 VSS sky130_fd_pr__res_high_po w=0.35 l=59
XML7 G7 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA shift, matched to XMK7 only
XML8 G8 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP7M N7 G7 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=2 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XP8M N8 G8 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=2 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMK7 N7 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes back the shift current
XMK8 N8 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN7 N7 N7 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN8 N8 N8 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTS TS2 N7 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ 200 uA at centre, wider for headroom at ss_hot
XMTF TF N8 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ 200 uA at centre

* FAST PATH
* A pair offset leaves a DC offset on the LO2 at the quads, and the IF gain falls with its square.
* The fast pair sets most of it, so it is twice the width of the slow pairs.
XM5 OUTN GP TF VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6 OUTP GN TF VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SLOW PATH
XM1 SN GP TS1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 SP GN TS1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR1P S1 SP VSS sky130_fd_pr__res_high_po w=1.41 l=18.73 $ 4.6k
XR1N S1 SN VSS sky130_fd_pr__res_high_po w=1.41 l=18.73
XR1C VDD S1 VSS sky130_fd_pr__res_high_po w=1.41 l=1.8 $ 0.5k, keeps the second pair's tail saturated at 1.62 V
XC1 SP SN sky130_fd_pr__cap_mim_m3_1 w=4.72 l=4.72 $ sets the slow path delay beside the second pair's gates

* SLOW PATH COUPLING
* The second pair takes the first stage's swing through capacitors and its bias from the
* stage's own common mode. The first pair's offset and its loads' mismatch then stay off the
* second pair's gates, where they had set the LO edges and the I/Q gain with them.
XRCP SP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=98 $ 100k common-mode sense
XRCN SN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=98
XCHP SP HP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF against about 60 fF of gate
XCHN SN HN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRHP CMS HP VSS sky130_fd_pr__res_high_po w=0.35 l=98 $ corner near 4 MHz
XRHN CMS HN VSS sky130_fd_pr__res_high_po w=0.35 l=98
XM3 OUTN HP TS2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 OUTP HN TS2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SHARED LOAD
XRLP X OUTP VSS sky130_fd_pr__res_high_po w=6 l=14.87 $ 875, sets the swing, wide for the match of its contact heads
XRLN X OUTN VSS sky130_fd_pr__res_high_po w=6 l=14.87
XRLC VDD X VSS sky130_fd_pr__res_high_po w=8 l=14.29 $ 630, sets the common mode, wide for the same reason
XCO OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3 $ output pole that blends the two paths

.ends vdelay
