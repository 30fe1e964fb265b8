.subckt follower in out tail pd fast_b vdd vss

* input coupling
* 2 pF, about 8 times the M4 gate with its bootstrap
XCin in bias cap_cmim w=36.5u l=36.5u

* gate bias
* the pd switch stops the pull-up current in power-down
* both pmos switches are 8 um because at 1 and 2 um the gate took 100 ns to charge 2 pF at slow_cold
XSpd pullup pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* 5.2 kOhm is 25 times the shunt-peaked load at 6 GHz
XRb pullup bias vss rppd w=0.5u l=10u b=0
XSfast pullup fast_b bias vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSoff bias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gate stopper
* damps the negative output resistance that the inductive drain of the cs stage causes above the band
XRs bias gate vss rppd w=4u l=0.6u b=0

* follower
* 36 uA/um at 4.3 mA, gm near 35 mS for an output near 50 ohm
* wider devices load the peaked drain with their 0.45 fF/um gate overlap and pull the peak below 6 GHz
XM4 vdd gate source vss sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u

* tail
* 70 fingers of the 10 um replica finger at 62 uA give 4.3 mA, 6 uA/um keeps Vdsat near 0.13 V at slow_cold
* at 2.5 mA the follower lost 8 dB into 50 ohm, 3.5 mA gains about 1 dB of it back
* L = 0.3 um lowers the DIBL error between Vds near 0.25 V here and Vgs in the replica
XM5 source tailgate vss vss sg13_lv_nmos w=700u l=0.3u ng=70 ad=133p as=136p pd=726.6u ps=747.2u
* 5.2 kOhm with the 0.7 pF gate of M5 filters the replica noise that would reach the output
XRt tail tailgate vss rppd w=0.5u l=10u b=0

* output coupling
* 1.75 pF with the 2.4 nH shunt inductor at rfout is a second-order high-pass near 2.5 GHz,
* which takes the skirt below the band at 50 ohm, where the parts' capacitance barely moves it
XCout source coupled cap_cmim w=20.2u l=57.7u
* 14 ohm in series lifts the output resistance, whose 1/(gm + gmb) falls to about 8 ohm at fast_hot
XRo coupled out vss rppd w=20u l=0.8u b=0

.ends follower
