* Bench stimulus: LO pairs, RF tones, IF load

* DIFFERENTIAL LO THROUGH 50 OHM
.subckt lo_pair P N period=1n tedge=60p delay=0 swing=0.8
vp sp 0 pulse(0 {swing} {delay} {tedge} {tedge} {period/2-tedge} {period})
vn sn 0 pulse(0 {swing} {delay+period/2} {tedge} {tedge} {period/2-tedge} {period})
rp sp P 50
rn sn N 50
.ends lo_pair

* QUADRATURE LO1 AND LO2
* LO2-Q lags by a quarter period plus the bench's 4 degree error.
.subckt lo_quad LO1IP LO1IN LO1QP LO1QN LO2IP LO2IN LO2QP LO2QN lo2_error_deg=4
xlo1i LO1IP LO1IN lo_pair period=1n tedge=60p delay=0
xlo1q LO1QP LO1QN lo_pair period=1n tedge=60p delay=250p
xlo2i LO2IP LO2IN lo_pair period={1/115e6} tedge=200p delay=0
xlo2q LO2QP LO2QN lo_pair period={1/115e6} tedge=200p delay={(0.25+lo2_error_deg/360)/115e6}
.ends lo_quad

* TWO GATED RF TONES THROUGH 50 OHM PER LEG
* Each tone ramps over 1 ns at its on and off times. amp is the open-circuit differential amplitude.
.subckt rf_pair P N amp=40m fa=1100.2e6 ta_on=0 ta_off=1 fb=900e6 tb_on=1 tb_off=1
brp sp 0 v = {amp/2}*(sin(2*pi*fa*time)*min(max((time-ta_on)/1n,0),1)*min(max((ta_off-time)/1n,0),1)
+ + sin(2*pi*fb*time)*min(max((time-tb_on)/1n,0),1)*min(max((tb_off-time)/1n,0),1))
ern sn 0 sp 0 -1
rp sp P 50
rn sn N 50
.ends rf_pair

* NEXT STAGE ON THE IF
.subckt if_load P N
rdiff P N 10k
cp P 0 2p
cn N 0 2p
.ends if_load
