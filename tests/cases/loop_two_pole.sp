two-pole loop of known gain, broken at node f for a loop-gain probe
.param vac=1 iac=0
G1 out 0 a 0 1m
R1 out 0 10k
C1 out 0 1.5915p
R2 out f 1k
C2 f 0 1.5915p
Vprobe f a dc 0 ac {vac}
Iprobe 0 f dc 0 ac {iac}
.control
set num_threads=1
ac dec 20 1e5 1e10
wrdata loop_voltage.txt v(f) i(Vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e5 1e10
wrdata loop_current.txt v(f) i(Vprobe)
.endc
.end
