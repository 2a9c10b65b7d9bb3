.subckt rfmix RFP RFN LOP LON OUTP OUTN IB EN VDD VSS gain_trim=0
.param L0=11.7

* ENABLE
XMinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL MIRROR
XMib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA/um unit
XMpass IB EN nmir VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff nmir enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtail tail nmir VSS VSS sky130_fd_pr__nfet_01v8 w=212 nf=27 l=0.5 ad=61.5 as=61.5 pd=424.6 ps=424.6 ; 1.17 mA

* PMOS REFERENCES
XMsink1 pble nmir VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpble pble pble VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bleed unit
XMoffp1 pble EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink2 pstr nmir VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpstr pstr pstr VDD VDD sky130_fd_pr__pfet_01v8 w=20 nf=4 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMoffp2 pstr EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE BIAS STRING
* The string source runs at low current density, so it keeps VLO up at 1.62 V and -40 C.
XMstr vlo pstr VDD VDD sky130_fd_pr__pfet_01v8 w=20 nf=4 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XRshift vlo vrf VSS sky130_fd_pr__res_high_po w=0.35 l=2 ; quad source about 0.3 V above the tail
XMrep vrf vrf vrep VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; input pair replica
XRtail vrep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36 ; tail Vds about 0.2 V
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
XMinp xp gp tail VSS sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gm 3.3 mS
XMinn xn gn tail VSS sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BLEED SOURCES
* A gain trim lengthens the load and widens the bleeds with it, so the load's DC drop and the
* quad's Vds stay put and the trim moves the gain alone (it took back a quarter at ss, 105 C).
XMblp xp pble VDD VDD sky130_fd_pr__pfet_01v8 w={60*(1+0.95*gain_trim)} nf=30 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 0.3 mA, half the pair current
XMbln xn pble VDD VDD sky130_fd_pr__pfet_01v8 w={60*(1+0.95*gain_trim)} nf=30 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6

* SWITCHING QUAD
* Low-threshold devices keep the input pair saturated at 1.62 V and -40 C.
XMq1 OUTN lp xp VSS sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMq2 OUTP ln xp VSS sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMq3 OUTP lp xn VSS sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMq4 OUTN ln xn VSS sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOADS
XRlp VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l={L0*(1+gain_trim)} ; 1.5 kohm, drop 0.45 V
XRln VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l={L0*(1+gain_trim)}
.ends rfmix
