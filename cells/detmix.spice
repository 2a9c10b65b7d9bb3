.subckt detmix INP INN LOP LON VCP VCN IB EN OC TRK RSTH VDD VSS

* CONTROL LOGIC
XINVENN en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVENP en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDTRKN1 trk_b TRK ndtrk_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDTRKN2 ndtrk_m EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDTRKP1 trk_b TRK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDTRKP2 trk_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVTRKN trk_on trk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVTRKP trk_on trk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDRSTN1 rst_b RSTH ndrst_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDRSTN2 ndrst_m EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDRSTP1 rst_b RSTH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDRSTP2 rst_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVRSTN rst rst_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVRSTP rst rst_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sense switches follow OC, and RSTH too so the hold capacitors of the sense pair start at zero correction
XNRSNSN1 sns_idle OC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRSNSN2 sns_idle RSTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRSNSP1 nrsns_m OC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNRSNSP2 sns_idle RSTH nrsns_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XINVSNS1N sns_req sns_idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVSNS1P sns_req sns_idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDSNSN1 sns_b sns_req ndsns_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDSNSN2 ndsns_m EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDSNSP1 sns_b sns_req VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDSNSP2 sns_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVSNS2N sns sns_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVSNS2P sns sns_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* input short opens about 1 ns after S1-S2 so its charge injection lands after the correction is held
XNDSHN1 sh_b0 OC ndsh_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDSHN2 ndsh_m EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDSHP1 sh_b0 OC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDSHP2 sh_b0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVSH1N sh_d1 sh_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVSH1P sh_d1 sh_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVSH2N sh_b sh_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVSH2P sh_b sh_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVSH3N sh sh_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVSH3P sh sh_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS
XMIB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, 10 uA
XMIBOFF IB en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTAIL tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 100 uA Gilbert tail
XMPDS pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS reference diode of the folding sources, 10 uA
* a short-channel copy for the references, whose lighter gate line settles within the reset
XMPRS pref IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPROFF pref EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDOFF pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode gates: folding points near VDD-0.25 V, load sources near 0.25 V
XMBPCS vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPC vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ narrow for about 0.25 V of extra overdrive
XMBPCOFF vbpc EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBNCS vbnc pref VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBNC vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long and narrow for the load's headroom
XMBNCOFF vbnc en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* control common mode reference, 10 uA into 110 kohm
XMREFS vref pref VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRREF vref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=114
* a second copy biases the input gates, whose coupling capacitors would slow the first
XMREFIS vrefi pref VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRREFI vrefi VSS VSS sky130_fd_pr__res_high_po w=0.35 l=114

* INPUT NETWORK
XCCP INP xp sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF coupling, corner near 0.9 MHz with the bias resistor
XCCN INN xn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRLPP xp gp VSS sky130_fd_pr__res_high_po w=0.35 l=19 $ with the gate load, a pole near 55 MHz
XRLPN xn gn VSS sky130_fd_pr__res_high_po w=0.35 l=19
XCGP gp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCGN gn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRBP gp vrefi VSS sky130_fd_pr__res_high_po w=0.35 l=98
XRBN gn vrefi VSS sky130_fd_pr__res_high_po w=0.35 l=98
XMSHN gp sh gn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input short
XMSHP gp sh_b gn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the gates sit at the control common mode, precharged with the plates because the IF moves at wake-up
XMPCHPN gp rst vcmb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCHPP gp rst_b vcmb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCHNN gn rst vcmb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCHNP gn rst_b vcmb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GILBERT CELL
XMINP dp gp tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion for gm, area for offset
XMINN dn gn tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* an in-phase input lowers the current taken from fn, so VCP rises
XMQ1 fn LOP dp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for the quad's headroom
XMQ2 fp LOP dn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ3 fp LON dp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ4 fn LON dn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDED CASCODE
XMFP fp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ 75 uA folding source, long for matching
XMFN fn pbias VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XMPCP yp vbpc fp VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPCN yn vbpc fn VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNCP yp vbnc nbp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCN yn vbnc nbn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLCP nbp vnlg VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ whole load under common-mode control, 18 uA, so mismatch stays in range
XMLCN nbn vnlg VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCOP yp VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ sets the offset loop's unity gain near 2 MHz
XCON yn VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* COMMON-MODE FEEDBACK
XMCTA cta IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMCTB ctb IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMCA1 cmd yp cta VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong inversion sets the loop's bandwidth
XMCA2 VDD vref cta VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCB1 cmd yn ctb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCB2 VDD vref ctb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCMD cmd cmd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for a low threshold, keeps the common-mode pair saturated
XMCMM vnl cmd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVNL vnl vnl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVNLOFF vnl en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* loop-breaking point for the stability testbench, a plain wire
VCMBRK vnl vnlg 0

* OFFSET CANCELLATION
XMS1N yp sns s1p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ S1
XMS1P yp sns_b s1p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N yn sns s1n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ S2
XMS2P yn sns_b s1n VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS1 s1p c1p VSS sky130_fd_pr__res_high_po w=0.35 l=52 $ with C1, a pole near 6 MHz
XRS2 s1n c1n VSS sky130_fd_pr__res_high_po w=0.35 l=52
XC1 c1p VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2 c1n VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* loop-breaking points for the stability testbench, plain wires
VOCBRKP c1p c1pg 0
VOCBRKN c1n c1ng 0
XM1 fp c1pg ssp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 fn c1ng ssn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDEG ssp ssn VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ degeneration for about 22 uS
XMSTP ssp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTN ssn IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT RESET
XMRYPN yp rst vcmb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRYPP yp rst_b vcmb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRYNN yn rst vcmb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRYNP yn rst_b vcmb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRACK SWITCHES AND HOLD
XMTRPN yp trk_on VCP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 1.5 kohm at 1.1 V
XMTRPP yp trk_b VCP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTRNN yn trk_on VCN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTRNP yn trk_b VCN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRHPN VCP rst vcmb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRHPP VCP rst_b vcmb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRHNN VCN rst vcmb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRHNP VCN rst_b vcmb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHP VCP VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.56 pF, 3.14 pF at the low-cap corner
XCHN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* RESET BUFFER
* current-mirror OTA in unity gain, on only while RSTH is high, sources or sinks up to 200 uA
XMOTS ots rst otx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOT otx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA tail
XMOA oda vref ots VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOB odb vcmb ots VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMODA oda oda VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMODB odb odb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUP vcmb oda VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ ten times the diode
XMOMB omn odb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOMN omn omn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMODN vcmb omn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
.ends detmix
