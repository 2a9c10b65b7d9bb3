* Top level: leaves wired with estimated wire loads
.subckt daeweavercal RFP RFN LO1IP LO1IN LO1QP LO1QN LO2IP LO2IN LO2QP LO2QN IFP IFN
+ IREF ENRX ENCAL OC TRK RSTH VDD VSS iq_gain_err=0

* BIAS
xbias IREF ENRX ENCAL ib_rf ib_if ib_di ib_dq ib_aux ib_det VDD VSS bias

* RF MIXERS
* Both cells take their tail gates from one net, ib_rf, and share their gate bias (VLO, VRF)
* and PMOS reference (PBLE, PSTR) nodes, so the errors of each cell's own bias generators
* reach both paths alike.
* A positive iq_gain_err makes the I path's first-IF amplitude larger than the Q path's by
* that fraction. The load lengths move about 1.33 times as much, because the output's own resistance
* and the loads' capacitance take about a quarter of a length change (irr prints the ratio).
xrfi RFP RFN LO1IP LO1IN if1ip if1in ib_rf rf_vlo rf_vrf rf_pble rf_pstr ENRX VDD VSS rfmix gain_trim={iq_gain_err*0.64}
xrfq RFP RFN LO1QP LO1QN if1qp if1qn ib_rf rf_vlo rf_vrf rf_pble rf_pstr ENRX VDD VSS rfmix gain_trim={-iq_gain_err*0.64}

* LO2 DELAY CELLS
* The Q cell takes the control the other way round.
xdli LO2IP LO2IN quadip quadin vcp vcn ib_di ENRX VDD VSS vdelay
xdlq LO2QP LO2QN quadqp quadqn vcn vcp ib_dq ENRX VDD VSS vdelay

* IF MIXERS
xif if1ip if1in if1qp if1qn quadip quadin quadqp quadqn IFP IFN ib_if ENRX VDD VSS ifmix

* AUXILIARY PATH
* A takes RF-I against LO2-Q, B takes RF-Q against LO2-I.
xaux if1ip if1in if1qp if1qn quadqp quadqn quadip quadin auxp auxn ib_aux ENCAL VDD VSS auxmix

* DETECTION AND HOLD
xdet IFP IFN auxp auxn vcp vcn ib_det ENCAL OC TRK RSTH VDD VSS detmix

* ESTIMATED WIRE LOADS
* First IF and delayed LO2 nets run across the macro to two loads each.
cw_if1ip if1ip VSS 25f
cw_if1in if1in VSS 25f
cw_if1qp if1qp VSS 25f
cw_if1qn if1qn VSS 25f
cw_quadip quadip VSS 30f
cw_quadin quadin VSS 30f
cw_quadqp quadqp VSS 30f
cw_quadqn quadqn VSS 30f
cw_auxp auxp VSS 15f
cw_auxn auxn VSS 15f
cw_ifp IFP VSS 20f
cw_ifn IFN VSS 20f
cw_vcp vcp VSS 15f
cw_vcn vcn VSS 15f
cw_ib_rf ib_rf VSS 20f
cw_ib_if ib_if VSS 10f
cw_ib_di ib_di VSS 10f
cw_ib_dq ib_dq VSS 10f
cw_ib_aux ib_aux VSS 10f
cw_ib_det ib_det VSS 10f
.ends daeweavercal
