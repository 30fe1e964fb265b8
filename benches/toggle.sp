Oshra gain toggle with the LNA awake, -40 dBm tone at 4 GHz
.include $ROOT/cells/oshra.sp

.include $ROOT/benches/supply_feed.inc

* low_gain holds first, rises to second at 3 ns and falls back at 25 ns
.param first=0 second=1
Vlow_gain low_gain 0 pwl(0 {first * dvdd} 3n {first * dvdd} 3.1n {second * dvdd}
+ 25n {second * dvdd} 25.1n {first * dvdd})

Vpd pd 0 0
Vcharge charge 0 0

* -40 dBm available from 50 ohm is 6.32 mV peak open-circuit
Vtone src 0 sin(0 6.325m 4e9)
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xlna rfin rfout pd charge low_gain vdd 0 oshra

.option method=gear
.control
set num_threads=1
save v(rfout) v(low_gain)

* references: each state held from its settled operating point, whose envelope is flat within
* 0.02 dB after 2 ns
alterparam first=0
alterparam second=0
reset
tran 5p 5n 0 10p
wrdata toggle_high_ref.txt v(rfout)

alterparam first=1
alterparam second=1
reset
tran 5p 5n 0 10p
wrdata toggle_low_ref.txt v(rfout)

* each hold is 22 ns, so that a settling time up to the 20 ns limit is still seen to stay
alterparam first=0
alterparam second=1
reset
tran 5p 47.1n 0 10p
wrdata toggle.txt v(rfout) v(low_gain)
.endc
.end
