.subckt rfmix RFP RFN LOP LON OUTP OUTN IB EN VDD VSS gain_trim=0
.param L0=11.7

* ENABLE
XMinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL MIRROR
* The enable grounds IB directly. A pass switch between IB and the tail gates would sit near
* its threshold at 1.62 V and -40 C and leave the tail gates settling for half a microsecond.
XMibA IB IB ibs VSS sky130_fd_pr__nfet_01v8 w=4 nf=2 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stacked units, 4x area for I/Q tail matching
XMibB ibs IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 nf=2 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoff IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The tail keeps the 2 um fingers of XMib, so the kit's narrow-width term cancels. It takes 114
* units rather than 128 because the stacked reference needs a higher Vgs, and holds 1.08 to
* 1.18 mA over the corners.
XMtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=228 nf=114 l=0.5 ad=66.12 as=66.12 pd=456.58 ps=456.58 ; 1.14 mA

* PMOS REFERENCES
* Each sink is a stack like XMib, so it mirrors 4 and 2 times the reference exactly.
XMsink1A pble IB bles VSS sky130_fd_pr__nfet_01v8 w=16 nf=8 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 40 uA, area for bleed matching
XMsink1B bles IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 nf=8 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpble pble pble VDD VDD sky130_fd_pr__pfet_01v8 w=8 nf=4 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four bleed units at 10 uA each
XMoffp1 pble EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink2A pstr IB strs VSS sky130_fd_pr__nfet_01v8 w=8 nf=4 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
XMsink2B strs IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=4 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpstr pstr pstr VDD VDD sky130_fd_pr__pfet_01v8 w=40 nf=8 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; density of XMstr
XMoffp2 pstr EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE BIAS STRING
* The string runs at 80 uA so that VRF and VLO, with about 3 pF of coupling and decoupling on
* them, settle within 0.3 us of EN at every corner. Its source runs at low current density, so
* it keeps VLO up at 1.62 V and -40 C.
XMstr vlo pstr VDD VDD sky130_fd_pr__pfet_01v8 w=160 nf=32 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; 4x XMpstr
XRshift vlo vrf VSS sky130_fd_pr__res_high_po w=2.85 l=1.8 ; 28 mV, quad source about 0.3 V above the tail
XMrep vrf vrf vrep VSS sky130_fd_pr__nfet_01v8 w=4 nf=8 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair replica, 10 uA per 0.5 um finger
XRtail vrep VSS VSS sky130_fd_pr__res_high_po w=2 l=24 ; tail Vds about 0.2 V, the rest goes to the quad
XCvlo vlo VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCvrf vrf VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* RF COUPLING
XCrfp RFP gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XCrfn RFN gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRrfp gp vrf VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRrfn gn vrf VSS sky130_fd_pr__res_high_po w=0.35 l=20

* LO COUPLING
XClop LOP lp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF
XClon LON ln sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRlop lp vlo VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRlon ln vlo VSS sky130_fd_pr__res_high_po w=0.35 l=20

* INPUT PAIR
XMinp xp gp tail VSS sky130_fd_pr__nfet_01v8 w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gm 3.8 mS, 3.2 mS at 105 C
XMinn xn gn tail VSS sky130_fd_pr__nfet_01v8 w=12 nf=2 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* BLEED SOURCES
* A gain trim lengthens the load and widens the bleeds with it, so the load's DC drop and the
* quad's Vds stay put and the trim moves the gain alone (it took back a quarter at ss, 105 C).
* The bleeds move by 0.45 of the trim, the ratio of load to bleed current at the ss corners.
XMblp xp pble VDD VDD sky130_fd_pr__pfet_01v8 w={80*(1+0.45*gain_trim)} nf=40 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 0.42 mA, 70 % of the pair current for quad headroom
XMbln xn pble VDD VDD sky130_fd_pr__pfet_01v8 w={80*(1+0.45*gain_trim)} nf=40 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58

* SWITCHING QUAD
* Low-threshold devices keep the input pair saturated at 1.62 V and -40 C.
XMq1 OUTN lp xp VSS sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMq2 OUTP ln xp VSS sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMq3 OUTP lp xn VSS sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMq4 OUTN ln xn VSS sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOADS
XRlp VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l={L0*(1+gain_trim)} ; 1.5 kohm, drop 0.29 V, 0.37 V at ss
XRln VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l={L0*(1+gain_trim)}
.ends rfmix
