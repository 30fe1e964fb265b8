Oshra noise figure from 3.1 to 6 GHz
.include $ROOT/cells/oshra.sp

.include $ROOT/benches/supply_feed.inc

Vpd pd 0 0
Vcharge charge 0 0

* the source resistor is noiseless here and its 290 K noise is added in the measurement,
* so the figure holds the source at 290 K at every corner temperature
Vsrc src 0 dc 0 ac 1
Rsrc src port1 50 noisy=0
Cblock port1 rfin 100p
Rload rfout 0 50 noisy=0

Xlna rfin rfout pd charge vdd 0 oshra

.control
set num_threads=1
noise v(rfout) Vsrc lin 30 3.1e9 6e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
