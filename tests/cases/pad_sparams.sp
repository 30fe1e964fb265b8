3 dB resistive pi pad between 50 ohm ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Rshunt1 in 0 292.40
Rseries in out 17.615
Rshunt2 out 0 292.40
.control
set num_threads=1
sp lin 200 0.1e9 20e9
* wrs2p needs the reference resistance as a vector
let Rbase = 50
wrs2p sparams.s2p
.endc
.end
