3 dB resistive pi pad between 50 ohm ends, noise at 290 K
* pad at 290 K, source and load noiseless, so the noise figure equals the loss
.temp 16.85
Vsrc src 0 dc 0 ac 1
Rsrc src in 50 noisy=0
Rshunt1 in 0 292.40
Rseries in out 17.615
Rshunt2 out 0 292.40
Rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) Vsrc lin 200 0.1e9 20e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
