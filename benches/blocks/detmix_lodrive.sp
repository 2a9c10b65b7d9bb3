* detmix_lodrive: auxmix output levels at the detmix LO port, for the detmix benches' LO source
.include ../../cells/auxmix.spice
.include ../../cells/detmix.spice

.param vdd=1.8
.param fin=100.2e6 flo=115e6
.param tlo={1/flo}

* SUPPLY, BIAS AND ENABLE
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.2n {vdd})
iiba vdd iba pwl(0 0 20n 0 20.2n 10u)
iibd vdd ibd pwl(0 0 20n 0 20.2n 10u)
iibs vdd ibs 10u

* RFMIX OUTPUTS IN QUADRATURE
* 100 mV differential amplitude through the rfmix load, common mode as in stab_aux
vap sap 0 sin({vdd-0.45} 0.05 {fin} 0 0 0)
van san 0 sin({vdd-0.45} -0.05 {fin} 0 0 0)
vbp sbp 0 sin({vdd-0.45} 0.05 {fin} 0 0 90)
vbn sbn 0 sin({vdd-0.45} -0.05 {fin} 0 0 90)
rap sap inap 750
ran san inan 750
rbp sbp inbp 750
rbn sbn inbn 750

* LO2 AT THE VDELAY OUTPUT LEVELS
vlap slap 0 pulse({vdd-0.625} {vdd-0.275} {tlo/4} 0.5n 0.5n {tlo/2-0.5n} {tlo})
vlan slan 0 pulse({vdd-0.275} {vdd-0.625} {tlo/4} 0.5n 0.5n {tlo/2-0.5n} {tlo})
vlbp slbp 0 pulse({vdd-0.625} {vdd-0.275} 0 0.5n 0.5n {tlo/2-0.5n} {tlo})
vlbn slbn 0 pulse({vdd-0.275} {vdd-0.625} 0 0.5n 0.5n {tlo/2-0.5n} {tlo})
rlap slap loap 875
rlan slan loan 875
rlbp slbp lobp 875
rlbn slbn lobn 875

xaux inap inan inbp inbn loap loan lobp lobn auxp auxn iba en vdd 0 auxmix
cwp auxp 0 15f
cwn auxn 0 15f

* DETMIX AS THE LOAD
* wake_seq timing from ENCAL at 20 ns, so the load is in OC through most of the window below
vrsth rsth 0 pwl(0 0 20n 0 20.2n {vdd} 270n {vdd} 270.2n 0)
voc oc 0 pwl(0 0 270n 0 270.2n {vdd} 832.5n {vdd} 832.7n 0)
vtrk trk 0 pwl(0 0 895n 0 895.2n {vdd})
vif ifs 0 {vdd-0.45}
rifp ifs ifp 900
rifn ifs ifn 900
xdet ifp ifn auxp auxn vcp vcn ibd en oc trk rsth vdd 0 detmix

* STATIC COPY FOR THE OUTPUT IMPEDANCE
* The inputs are AC-coupled, so this copy rests balanced and gives the impedance at mid-swing.
vsap ssap 0 {vdd-0.45+0.05}
vsan ssan 0 {vdd-0.45-0.05}
vslo sslo 0 {vdd-0.275}
vslon sslon 0 {vdd-0.625}
xauxs ssap ssan ssap ssan sslo sslon sslo sslon sauxp sauxn ibs vdd vdd 0 auxmix
xdets ifs ifs sauxp sauxn svcp svcn ibs2 vdd 0 vdd 0 vdd 0 detmix
iibs2 vdd ibs2 10u
cswp sauxp 0 15f
cswn sauxn 0 15f
iinjp 0 sauxp dc 0 ac 1
iinjn 0 sauxn dc 0 ac 0

.control
set num_threads=1
option method=gear
op
let balanced_cm_v = v(sauxp)
echo "balanced_cm_v = $&balanced_cm_v"
ac lin 1 14.8e6 14.8e6
let zout_kohm = mean(abs(v(sauxp)))/1e3
echo "zout_kohm = $&zout_kohm"
tran 20p 0.85u 0 50p
let od = v(auxp) - v(auxn)
let oc = (v(auxp) + v(auxn))/2
meas tran swing_vpp pp od from=0.65u to=0.85u
meas tran cm_v avg oc from=0.65u to=0.85u
meas tran ap_max max v(auxp) from=0.65u to=0.85u
meas tran ap_min min v(auxp) from=0.65u to=0.85u
let lo10 = ap_min + 0.1*(ap_max - ap_min)
let lo90 = ap_min + 0.9*(ap_max - ap_min)
meas tran t10 when v(auxp)=$&lo10 rise=1 from=0.6u
meas tran t90 when v(auxp)=$&lo90 rise=1 from=$&t10
let rise_ns = (t90 - t10)*1e9
let vdd_v = v(vdd)[0]
let cm_drop_v = vdd_v - cm_v
echo "cm_v = $&cm_v"
echo "cm_drop_v = $&cm_drop_v"
echo "swing_vpp = $&swing_vpp"
echo "rise_ns = $&rise_ns"
.endc
.end
