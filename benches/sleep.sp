Oshra supply current in power-down
.include $ROOT/cells/oshra.sp

.include $ROOT/benches/supply_feed.inc

Vpd pd 0 {dvdd}
Vcharge charge 0 0

Vsrc src 0 0
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

* high gain
Vlow_gain low_gain 0 0

Xlna rfin rfout pd charge low_gain vdd 0 oshra

.option method=gear
.control
set num_threads=1
save i(Vsupply)
* the gate lines discharge through their filters, so the current is read late
tran 1n 2u
meas tran supply_current avg i(Vsupply) from=1.8u to=2u
let supply_ua = -supply_current * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
