.subckt cs_stage in out peak bias vss

* input coupling
* 2 pF is 8 times the gate capacitance of M3 with its Miller share
XCin in gate cap_cmim w=36.5u l=36.5u

* gain device
* 50 fingers, 12.5 times the 4-finger replica at 240 uA, carry 3 mA with gm near 27 mS
XM3 out gate vss vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u

* load
* 59 ohm lowers the peak's Q, so Lpk lifts 6 GHz without a narrow peak
XRd peak out vss rppd w=10u l=2u b=0

* gate bias
* 1.2 kOhm is low on purpose. Below the band the peaked drain makes the gate conductance
* negative through the gate-drain overlap, and this resistor keeps it positive (K above 1 at fast_hot).
* 400 ohm did so too but cost 0.6 dB of S21 at slow_cold, loading reuse out.
* With the 2 pF coupling its time constant is 2.3 ns, so fast and fast_b need no switch here.
XRg bias gate vss rppd w=0.5u l=2u b=0

.ends cs_stage
