Oshra noise figure from 3.1 to 6 GHz and output noise from 0.1 to 20 GHz
.include $ROOT/cells/oshra.sp

.include $ROOT/benches/supply_feed.inc

* the inductors' model: the specification's (parts = 0) or the catalogue parts', and their Q
.param parts=0 q=10

* the state: lg = 0 is high gain, lg = 1 low gain
.param lg=0
Vlow_gain low_gain 0 {lg * dvdd}

Vpd pd 0 0
Vcharge charge 0 0

* the source resistor is noiseless here and its 290 K noise is added in the measurement,
* so the figure holds the source at 290 K at every corner temperature
Vsrc src 0 dc 0 ac 1
Rsrc src port1 50 noisy=0
Cblock port1 rfin 100p
Rload rfout 0 50 noisy=0

Xlna rfin rfout pd charge low_gain vdd 0 oshra parts={parts} q={q}

.control
set num_threads=1
noise v(rfout) Vsrc lin 200 0.1e9 20e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
