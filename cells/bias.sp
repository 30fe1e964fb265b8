.subckt bias pd charge cg reuse cs tail well fast fast_b vdd vss

* pd and charge inputs
* these gates see the 1.2 V logic levels of the sequencer supply, which the lv oxide takes
XMenable_p enable pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMenable_n enable pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpower_down_p power_down enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpower_down_n power_down enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcharge_b_p charge_b charge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcharge_b_n charge_b charge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* beta multiplier
XMref_p1 ngate pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   $ 65 uA, wide so vdd - vsg leaves 0.2 V for ref_n2 and rb at 0.9 V
XMref_p2 pgate pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   $ 65 uA
XMref_n1 ngate ngate ref_foot vss sg13_lv_nmos w=10u l=1u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u   $ near weak inversion, ngate about 0.42 V
XMref_n2 pgate ngate rsource vss sg13_lv_nmos w=40u l=1u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u   $ k = 4, gm of ref_n1 about 1 / rb
XRb rsource rb_foot vss rppd w=1u l=5.9u b=0   $ rb = 1.6 kohm, 65 uA at typical
* the foot switches stack the off pair in power-down to cut its leakage at fast_hot, and sit under both sides so the ratio holds
XMref_foot ref_foot enable vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMrb_foot rb_foot enable vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* start-up and run detector
* sense compares a pmos copy of the reference with an nmos copy of half of it, so its threshold
* follows the reference at every corner. An absolute sink here let run fall and re-fire the start
* device every 20 to 40 ns at cold corners with high rppd.
XMstart pgate start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ small kick, run stops it within 10 ns
XMsense_p sense pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ 10 uA
XMsense_n sense ngate vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ a tenth of ref_n1, 5 uA
XMsense_clear sense power_down vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* run latch, set by sense and cleared only by pd
* the capacitors bring it up with run low when the supply ramps with pd low
XMrun_p1 run_mid power_down vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrun_p2 run run_b run_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrun_n1 run power_down vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrun_n2 run run_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrun_b_p1 run_b_mid sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrun_b_p2 run_b run run_b_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrun_b_n1 run_b sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrun_b_n2 run_b run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCrun run vss cap_cmim w=8u l=8u
XCrun_b run_b vdd cap_cmim w=8u l=8u

* start = not run and not pd
XMstart_p1 start_mid power_down vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMstart_p2 start run start_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMstart_n1 start power_down vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMstart_n2 start run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* fast = charge and not pd, also held while run is low
XMhold_p1 hold charge_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMhold_p2 hold run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMhold_n1 hold charge_b hold_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMhold_n2 hold_mid run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfast_b_p1 fast_b enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfast_b_p2 fast_b hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfast_b_n1 fast_b enable fast_b_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfast_b_n2 fast_b_mid hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfast_p fast fast_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   $ drives the switch gates of four stages
XMfast_n fast fast_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* stage replicas at 6.5 uA a pmos finger
* the cg and cs lines charge 3 pF and 2 pF at wake-up, so their copies carry about 50 fingers
* of current. At 75 and 60 uA the lines slewed at 14 mV/ns at slow_cold and the gain took 200 ns to settle.
XMcg_p cg pgate vdd vdd sg13_lv_pmos w=208u l=0.5u ng=52 ad=39.5p as=40.7p pd=227.7u ps=236.3u   $ 340 uA
XMcg_n cg cg cg_source vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ 4 fingers of m1
XRcg cg_source vss vss rppd w=4u l=2.1u b=0   $ 154 ohm, 10 times the dc resistance of ls
XMreuse_p reuse pgate vdd vdd sg13_lv_pmos w=100u l=0.5u ng=25 ad=19.8p as=19.4p pd=113.9u ps=113.7u   $ 160 uA
XMreuse_n reuse reuse vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ one 4 um finger of m2n
XMcs_p cs pgate vdd vdd sg13_lv_pmos w=200u l=0.5u ng=50 ad=38p as=39.2p pd=219u ps=227.6u   $ 325 uA
XMcs_n cs cs vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   $ 2 fingers of m3
XMtail_p tail pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   $ 65 uA
XMtail_n tail tail vss vss sg13_lv_nmos w=10u l=0.3u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u   $ one 10 um finger of m5

* n-well bias
* the junction clamp of the well sits in the reuse stage, in the n-well of M2P
* the sink is an rppd, so the forward bias is 0.45 vdd by a resistor ratio at every corner.
* a sink mirrored from the reference carried its ptat current and swung from 0.32 V at slow_cold
* to 0.59 V at fast_hot, where the M2p drain junction was forward by 0.17 V.
XRfb vdd well vss rppd w=1u l=15.3u b=0   $ 4.0 kohm, 112 uA at 1.0 V, 2.2 kohm with the lower leg against 2.4 pF
XRfb_low well sink_foot vss rppd w=1u l=18.5u b=0   $ 4.9 kohm, sets well at 0.55 vdd
XMsink_foot sink_foot enable vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 ad=4.95p as=4.95p pd=29.2u ps=29.2u   $ 20 ohm on, off in power-down

* power-down switches
XMoff_pgate pgate enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoff_ngate ngate power_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoff_cg cg power_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoff_reuse reuse power_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoff_cs cs power_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoff_tail tail power_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoff_well well enable vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

.ends bias
