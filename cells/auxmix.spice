.subckt auxmix INAP INAN INBP INBN LOAP LOAN LOBP LOBN AUXP AUXN IB EN VDD VSS

* ENABLE
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFF IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIAS MIRRORS
* NMOS unit is w=2 l=1 per 10 uA, PMOS unit w=8 l=1 per 10 uA
XMD0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTA TA IB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 uA
XMTB TB IB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 uA

* INPUT GATE BIAS
XMP1 VGI PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMG VGI VGI NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of an input device
XRG NG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.1 $ 25k

* INPUT COUPLING
* Small caps keep the load on the rfmix outputs under 50 fF a pin, so the bias
* resistors are large to hold the high-pass corner near 15 MHz.
XCAP INAP GAP sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCAN INAN GAN sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCBP INBP GBP sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCBN INBN GBN sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XRAP VGI GAP VSS sky130_fd_pr__res_high_po w=0.35 l=199.7 $ 200k
XRAN VGI GAN VSS sky130_fd_pr__res_high_po w=0.35 l=199.7
XRBP VGI GBP VSS sky130_fd_pr__res_high_po w=0.35 l=199.7
XRBN VGI GBN VSS sky130_fd_pr__res_high_po w=0.35 l=199.7

* CELL A
XMA1 XA1 GAP TA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 XA2 GAN TA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt quad keeps the input pair saturated when the LO common mode sags at 1.62 V
XMA3 AUXP LOAP XA1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA4 AUXN LOAN XA1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA5 AUXP LOAN XA2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA6 AUXN LOAP XA2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CELL B
XMB1 XB1 GBP TB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 XB2 GBN TB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3 AUXP LOBP XB1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB4 AUXN LOBN XB1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB5 AUXP LOBN XB2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB6 AUXN LOBP XB2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ACTIVE LOAD
XPLP AUXP PG VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=4 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 200 uA
XPLN AUXN PG VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=4 ad=16.24 as=16.24 pd=112.58 ps=112.58
XRSP AUXP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=79.3 $ 80k, also the differential load
XRSN AUXN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=79.3
XCMP AUXP PG sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Miller compensation of the CMFB loop
XCMN AUXN PG sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCD AUXP AUXN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ smooths the commutation notches

* CMFB REFERENCE
* Taken 0.6 V below VDD, so the load keeps its headroom at 1.62 V.
XRREF VDD VREF VSS sky130_fd_pr__res_high_po w=0.35 l=55.5 $ 59k
XMR VREF IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CMFB AMPLIFIER
* The stability bench opens this series resistor to insert its probe.
XRX CMS CMSG VSS sky130_fd_pr__res_high_po w=1.41 l=7.47 $ 2k
XMCA VDD CMSG CC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB D VREF CC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT CC IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA
* The diode takes its gate 0.5 V below its drain, to keep XMCB saturated at 1.62 V and -40 C.
XPD D PG VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 30 uA, 1:6.7 with the load
XRLS D PG VSS sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50k
XML PG IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XCLS D PG sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ bypasses the shift above 30 MHz, else its pole costs 15 deg of margin

.ends auxmix
