.subckt cg_stage source drain bias fast fast_b vdd vss

* common-gate device
* 40 fingers, 10 times the 4-finger replica at 330 uA, give about 3.3 mA and gm near 26 mS, which
* with ro and the drain load sets Zin near 50 ohm. 3.3 mA rather than 2.4 mA takes 0.15 dB off the
* noise figure at the top of the band, where the small drain inductor leaves the stage less gain.
XM1 drain gate source vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=15.2p as=15.8p pd=95.2u ps=99.8u

* gate bias filter
* 3 pF keeps the gate at rf ground (12 ohm at 4.3 GHz against about 1.4 kOhm of Cgs)
XC1 gate vss cap_cmim w=45u l=45u
XR1 bias gate vss rppd w=0.5u l=38u b=0

* fast-charge switch
* the gate sits 0.2 V under vdd at slow_cold, where only the pmos half conducts, so it is wide
XS1N bias fast gate vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.52p ad=0.76p ps=9.36u pd=4.76u
XS1P bias fast_b gate vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.ends cg_stage
