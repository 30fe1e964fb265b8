.subckt cs_stage in out peak bias vss

* input coupling
* 2 pF is over 10 times the gate capacitance of M3 with its Miller share
XCin in gate cap_cmim w=36.5u l=36.5u

* gain device
* 24 fingers, 12 times the 2-finger replica at 320 uA, carry 3.8 mA at 79 uA/um. Half the width of
* the first cut at the same current: its gate and Miller capacitance loaded reuse out and set the
* top of the band, and gm fell by only 15%.
XM3 out gate vss vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p as=9.6p pd=57.1u ps=61.7u

* load
* 12.5 ohm leaves Lpk with the drain capacitance a tank of Q near 3 that peaks at the top of the
* band, where the reuse stage has rolled off, and gives little gain below the band
XRd peak out vss rppd w=16u l=0.5u b=0

* gate bias
* 1.2 kOhm is low on purpose. Below the band the peaked drain makes the gate conductance
* negative through the gate-drain overlap, and this resistor keeps it positive (K above 1 at fast_hot).
* 400 ohm did so too but cost 0.6 dB of S21 at slow_cold, loading reuse out.
* With the 2 pF coupling its time constant is 2.3 ns, so fast and fast_b need no switch here.
XRg bias gate vss rppd w=0.5u l=2u b=0

.ends cs_stage
