.subckt reuse_stage in out bias well fast fast_b low_gain vdd vss

* coupling capacitors
* 0.9 pF and 0.6 pF are two to three times the gates they feed, so the reuse input seen by Lser is
* mostly the gates, and the series resonance with the 2.9 nH Lser sits near the top of the band
XCN in gate_n cap_cmim w=24.4u l=24.4u
XCP in gate_p cap_cmim w=19.7u l=19.7u

* current-reuse pair
* 20 fingers at 135 uA each give 2.7 mA near gm/ID of 8.5
* a quarter of the width of a gm/ID 12 pair, because the drain and Miller capacitance of a wide
* pair put a pole near 2.5 GHz at out and damped the interstage
XM2N out gate_n vss vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* 113 uA per finger, the forward bias keeps out above the M2N saturation edge at slow_cold
XM2P out gate_p vdd well sg13_lv_pmos w=96u l=0.13u ng=24 as=19.4p ad=18.2p ps=113.7u pd=105.1u

* bias and dc feedback
* 19 kOhm and 39 kOhm are far above the gate reactance in band, so they add little noise
XRN bias gate_n vss rppd w=0.5u l=38u b=0
XRFB out gate_p vss rppd w=0.5u l=76u b=0

* junction clamp
* p+ at vdd in the well of M2P, ad + as about 4 times the source of a 150 um pmos
XMclamp vdd vdd vdd well sg13_lv_pmos w=300u l=0.13u ng=60 ad=57p as=58.5p pd=322.8u ps=333.4u

* well decoupling
* 1.7 pF with the 2.2 kOhm divider of the bias block keeps the well time constant under 5 ns
XCW well vdd cap_cmim w=34u l=34u

* fast-charge switches
XSNN bias fast gate_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSNP bias fast_b gate_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* out and gate_p sit near mid-supply, where both halves of the gate are weak, so this pair is made wide
XSFN out fast gate_p vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSFP out fast_b gate_p vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* low-gain state
* low_gain comes at dvdd levels. The first inverter runs on vdd, where a gate at dvdd holds its pmos
* off, and the second drives the gates of the three switches, 45 um in all
XMlg_b_p lg_b low_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlg_b_n lg_b low_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlg_p lg lg_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMlg_n lg lg_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Every switch is an nmos at the vss end of a cmim, so the inner node sits at vss in both states and
* no dc node moves when the state changes. Each switch is as narrow as its share of the step allows,
* because its off capacitance loads the high-gain path: drawn, with their plates, the three cost
* 1.2 dB of least S21 at slow_cold.

* gate shunts, about 4 dB of the step ahead of the reuse pair, so that it takes a smaller swing
* 0.4 pF and 0.2 pF through the on-resistance of a 3.5 um switch, near 250 ohm at typical: a
* capacitive divider with the couplers would detune the Lser series tank and raise the skirt below
* the band, and the switch's resistance damps it instead
XCSN shunt_n gate_n cap_cmim w=16.3u l=16.3u
XSWN shunt_n lg vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XCSP shunt_p gate_p cap_cmim w=11.5u l=11.5u
XSWP shunt_p lg vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u

* output shunt, the rest of the step
* 2.3 pF (17 ohm at 4 GHz) into a 38 um switch, near 23 ohm at typical. The switch is the whole
* resistance: a series rppd would need a wider switch for the same step, and cost more high-gain S21.
* Its resistance rises at ss and 0.9 V, where the high-gain S21 is least, so the step is smaller there.
XCSO out shunt_out cap_cmim w=36.5u l=42u
XSWO shunt_out lg vss vss sg13_lv_nmos w=38u l=0.13u ng=10 ad=7.22p as=8.36p pd=45.8u ps=53.2u

.ends reuse_stage
