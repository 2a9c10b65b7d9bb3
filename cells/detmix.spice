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
* Every finger width below is the drawing's. The kit bins each finger width apart, and the reference
* in 8 um fingers against the drawn 4 um gave the folding sources 16 % more current than drawn.
XMPD pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ PMOS reference diode of the folding sources, 10 uA
* a short-channel copy for the references, whose lighter gate line settles within the reset
XMPRS pref IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58
XMPROFF pref EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDOFF pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode gates: folding points 10 uA x 25 kohm below VDD, load sources near 0.25 V
XMBPCS vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBPC VDD vbps VSS sky130_fd_pr__res_high_po w=0.35 l=26 $ sets the folding sources' Vsd near 0.25 V
XMBPC vbpc vbpc vbps VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08 $ density of the cascodes, so they copy the shift
XMBPCOFF vbpc EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBNCS vbnc pref VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58
XMBNC vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long and narrow for the load's headroom
XMBNCOFF vbnc en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CONTROL COMMON-MODE REFERENCE
* 8/13 of VDD from thirteen matched units, so it follows the supply and not the sheet resistance
* or the temperature
XRU01 VDD rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=14 $ unit, about 14 kohm
XRU02 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU03 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU04 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU05 rt4 vref VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU06 vref rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU07 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU08 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU09 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU10 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU11 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU12 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRU13 rb7 rbot VSS sky130_fd_pr__res_high_po w=0.35 l=14
XMREFEN rbot EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.3 % of the string
* a second string biases the input gates, whose coupling capacitors would slow the first
XRIT VDD vrefi VSS sky130_fd_pr__res_high_po w=0.35 l=70
XRIB vrefi rbi VSS sky130_fd_pr__res_high_po w=0.35 l=112
XMREFIEN rbi EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT NETWORK
* the bottom plate's substrate capacitance goes on the driven side, away from the input low-pass
XCCP xp INP sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF coupling, corner near 0.9 MHz with the bias resistor
XCCN xn INN sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* The gate line's wiring, about 200 fF in the drawn cell, is the low-pass capacitor, so no MIM is
* added here. With one the drawn cell lagged 31 deg against 20 deg on the schematic.
XRLPP xp gp VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ with the gate load and its wiring, -20 deg at 14.8 MHz when drawn
XRLPN xn gn VSS sky130_fd_pr__res_high_po w=0.35 l=12
XRBP gp vrefi VSS sky130_fd_pr__res_high_po w=0.35 l=98
XRBN gn vrefi VSS sky130_fd_pr__res_high_po w=0.35 l=98
* Two halves facing opposite ways, so the short's gate lines kick both inputs alike when it opens.
* Wide, because Vaux already switches during OC and any IF left across the short is demodulated
* and cancelled as offset. With 0.5 um halves the wake-up at tt held 43 dB instead of 52 dB.
XMSHN1 gp sh gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input short
XMSHN2 gn sh gp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSHP1 gp sh_b gn VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSHP2 gn sh_b gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the gates sit at the control common mode, precharged with the plates because the IF moves at wake-up
XMPCHPN gp rst vcmb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCHPP gp rst_b vcmb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCHNN gn rst vcmb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCHNP gn rst_b vcmb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GILBERT CELL
XMINP dp gp tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion for gm, area for offset
XMINN dn gn tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* an in-phase input lowers the current taken from fn, so VCP rises
XMQ1 fn LOP dp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low threshold for headroom, long for the folding node's resistance
XMQ2 fp LOP dn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMQ3 fp LON dp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMQ4 fn LON dn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* FOLDED CASCODE
* 10 um fingers, drawn as such, because 5 um fingers halve the output resistance and double the
* offset left after cancellation
XMFP fp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 75 uA folding source, wide for a low Vdsat
XMFN fn pbias VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMPCP yp vbpc fp VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=20 ad=13.92 as=15.31 pd=101.8 ps=111.36 $ weak inversion for the output swing
XMPCN yn vbpc fn VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=20 ad=13.92 as=15.31 pd=101.8 ps=111.36
XMNCP yp vbnc nbp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCN yn vbnc nbn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLCP nbp vnlg VSS VSS sky130_fd_pr__nfet_01v8 w=6.6 l=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ whole load under common-mode control, 20 uA at balance, so mismatch stays in range
XMLCN nbn vnlg VSS VSS sky130_fd_pr__nfet_01v8 w=6.6 l=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
XCOP yp VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ sets the offset loop's unity gain near 2 MHz
XCON yn VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* COMMON-MODE FEEDBACK
XMCTA cta IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMCTB ctb IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMCA1 cmd yp cta VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold keeps the tails saturated at 1.62 V
XMCA2 VDD vref cta VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB1 cmd yn ctb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB2 VDD vref ctb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMD cmd cmd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for a low threshold, keeps the common-mode pair saturated
XMCMM vnl cmd VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the sensed current, so the load gates' pole stays far above the loop's crossing
XMVNL vnl vnl VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMVNLOFF vnl en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRCMB vnl vnlg VSS sky130_fd_pr__res_high_po w=0.69 l=1 $ loop-breaking point of stab_det, about 1 kohm

* OFFSET CANCELLATION
XRS1 yp s1p VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ with C1, a 3.2 MHz pole, twice the offset loop crossing, that keeps most of the chopped ripple off C1
XRS2 yn s1n VSS sky130_fd_pr__res_high_po w=0.35 l=100
* S1 and S2 sit at C1 and C2, so nothing shares charge with them once open
XMS1N s1p sns c1p VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S1, smallest, as its charge lands on C1
XMS1P s1p sns_b c1p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2N s1n sns c1n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S2
XMS2P s1n sns_b c1n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 c1p VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2 c1n VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XROCP c1p c1pg VSS sky130_fd_pr__res_high_po w=0.69 l=1 $ loop-breaking points of stab_det
XROCN c1n c1ng VSS sky130_fd_pr__res_high_po w=0.69 l=1
XM1 fp c1pg ssp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 fn c1ng ssn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDEG ssp ssn VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ degeneration for about 22 uS
XMSTP ssp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTN ssn IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT RESET
* the outputs are shorted together and left to the CMFB, so the reset buffer does not fight it
XMRYN yp rst yn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRYP yp rst_b yn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRACK SWITCHES AND HOLD
* with the output capacitors, a second loop pole near 4.5 MHz against the 6.8 MHz beat
XRFP yp ytp VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRFN yn ytn VSS sky130_fd_pr__res_high_po w=0.35 l=80
XMTRPN ytp trk_on VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, as its junction leaks into the plate
XMTRPP VCP trk_b ytp VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ low threshold for ss_cold, plate on the inner diffusion
XMTRNN ytn trk_on VCN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRNP VCN trk_b ytn VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMRHPN VCP rst vcmb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRHPP VCP rst_b vcmb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRHNN VCN rst vcmb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRHNP VCN rst_b vcmb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCHP VCP VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.56 pF, 3.14 pF at the low-cap corner
XCHN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* RESET BUFFER
* current-mirror OTA in unity gain, on only while RSTH is high, sources or sinks up to 200 uA
XMOTS ots rst otx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOT otx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA tail
XMOA oda vref ots VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRST vcmb vcmf VSS sky130_fd_pr__res_high_po w=0.69 l=1 $ loop-breaking point of stab_det
XMOB odb vcmf ots VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMODA oda oda VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the input pair saturated at 1.62 V
XMODB odb odb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOUP vcmb oda VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ ten times the diode
XMOMB omn odb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOMN omn omn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMODN vcmb omn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
.ends detmix
