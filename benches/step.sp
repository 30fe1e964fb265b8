Oshra gain step: S21 in the high-gain and the low-gain state
.include $ROOT/cells/oshra.sp

.include $ROOT/benches/supply_feed.inc

* low_gain is at 0 for the first sweep and at dvdd for the second
.param state=0
Vlow_gain low_gain 0 {state * dvdd}

Vpd pd 0 0
Vcharge charge 0 0

* 50 ohm ports, input through the board's dc block
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock port1 rfin 100p
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xlna rfin rfout pd charge low_gain vdd 0 oshra

.control
set num_threads=1
let Rbase = 50
* 3.1 to 6 GHz on the sparams bench's 100 MHz grid, which holds 4 GHz
sp lin 30 3.1e9 6.0e9
wrs2p high_gain.s2p
alterparam state=1
reset
sp lin 30 3.1e9 6.0e9
wrs2p low_gain.s2p
.endc
.end
