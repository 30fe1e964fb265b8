Oshra reference start-up after a supply ramp and after power-down
.include $ROOT/cells/oshra.sp

Vsupply supply 0 pwl(0 0 10n 0 110n {vdd})
Rfeed supply feed 1
Lfeed feed vdd 0.5n

Vpd pd 0 pwl(0 0 600n 0 600.1n {dvdd} 800n {dvdd} 800.1n 0)
Vcharge charge 0 0

Vsrc src 0 0
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xlna rfin rfout pd charge vdd 0 oshra

* the extracted reference has no device name to probe, so its current is read as the voltage
* across rb over the value of a copy of rb, measured here at 50 uA and the same corner
Ical 0 rcal 50u
XRcal rcal 0 0 rppd w=1u l=7.3u b=0

.option method=gear
.control
set num_threads=1
save v(supply) v(pd) v(rcal) v(xlna.xcore.xbias.rsource) v(xlna.xcore.xbias.rb_foot)
tran 0.1n 1.2u
let reference = (v(xlna.xcore.xbias.rsource) - v(xlna.xcore.xbias.rb_foot)) * 50u / v(rcal)
wrdata startup.txt reference v(pd) v(supply)
.endc
.end
