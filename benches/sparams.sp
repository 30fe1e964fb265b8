Oshra S-parameters from 0.1 to 20 GHz
.include $ROOT/cells/oshra.sp

.include $ROOT/benches/supply_feed.inc

* the inductors' model: the specification's (parts = 0) or the catalogue parts', and their Q
.param parts=0 q=10

* the state: lg = 0 is high gain, lg = 1 low gain
.param lg=0
Vlow_gain low_gain 0 {lg * dvdd}

Vpd pd 0 0
Vcharge charge 0 0

* 50 ohm ports, input through the board's dc block
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock port1 rfin 100p
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xlna rfin rfout pd charge low_gain vdd 0 oshra parts={parts} q={q}

.control
set num_threads=1
sp lin 200 0.1e9 20e9
* wrs2p needs the reference resistance as a vector
let Rbase = 50
wrs2p sparams.s2p
.endc
.end
