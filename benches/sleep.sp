* sleep: power-down supply current with EN, IREF, CLK and the LOs absent
.include $ROOT/cells/daeweavercal.spice
.include $ROOT/benches/common/stimulus.spice

vdd vdd 0 {vdd}
voff off 0 0

* Quiet sources still present 50 ohm at each input.
rrfp rfp 0 50
rrfn rfn 0 50
rlo1ip lo1ip 0 50
rlo1in lo1in 0 50
rlo1qp lo1qp 0 50
rlo1qn lo1qn 0 50
rlo2ip lo2ip 0 50
rlo2in lo2in 0 50
rlo2qp lo2qp 0 50
rlo2qn lo2qn 0 50

* IREF is absent: its pin only sees the host's open driver.
xdut rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn ifp ifn iref off off off off off vdd 0
+ daeweavercal
xload ifp ifn if_load
criref iref 0 50f

.control
set num_threads=1
save vdd#branch
tran 1n 3u 0 10n
meas tran idd_avg avg vdd#branch from=2u to=3u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
