Design review
=============

The architecture was reviewed before any circuit work, by reading and by hand calculation
against the PDK's model files. No simulation was run in the review. Each finding below was
recomputed before the plan was changed, and the plan carries every fix. No limit of the
specification was eased. A second reading of the plan and the specification gave the cases
S1 and S2, which were also found by reading only.

The signoff rows named below are in ``signoff/oshra.limits.toml`` (locked) and
``signoff/oshra.toml`` (the project's own).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The n-well was set by a p+/n-well diode at 10 to 20 uA, which needs 0.7 to 0.85 V of
       forward bias, not 0.4 V. At slow_cold the sink fell into triode, the well sat near vss,
       the parasitic PNP injected up to 0.9 mA at each wake and the M2p drain junction
       conducted.
     - serious
     - The well is set as a voltage: a sink of about 100 uA through an rppd of about 4.5 kOhm
       from vdd. A replica p+/n-well junction on the same node caps the total junction current
       at the sink current.
     - power bench, rows forward_bias and well_over_out at every corner; sleep and wake rows
   * - R2
     - The follower tail had no headroom at slow_cold. M4 at gm/ID of 5 needed 0.65 to 0.95 V
       of Vgs, M5 fell into triode and S21 dropped to 8 to 10 dB.
     - serious
     - M4 runs near gm/ID of 10 to 12 and M5 has a Vdsat of 0.12 V or less. M4's gate is
       pulled to vss in power-down so that M4 and M5 stay stacked.
     - power bench, row tail_headroom; rows s21 and s21_mismatch at slow_cold
   * - R3
     - The reuse stack left saturation at 0.9 V, -20 C. At gm/ID of 7.5 each, out sat 0.13 to
       0.17 V above vss against a Vdsat of 0.17 V, costing 2 to 5 dB.
     - serious
     - Both devices run near gm/ID of 12, and the forward body bias buys the remaining margin.
     - power bench, row reuse_headroom at every corner; s21 rows
   * - R4
     - A power-down pulse shorter than a clock period was not seen by the sequencer, which left
       ready high for over 100 ns while S21 was far from its final value.
     - serious
     - pd sets charge and clears ready and the counter asynchronously. Only the release is
       synchronised.
     - sequencer bench with a 3 ns pd pulse between clock edges after every ready (row
       sequencer_bench) and the Icarus reset test (row sequencer_reset)
   * - R5
     - The ends of the count code broke the wake-up. N = 0 released the switches before the
       reference ran, N = 14 and 15 settled in 200 to 220 ns, and ready rose before the gain
       settled.
     - serious
     - The switches stay closed until the start-up circuit reports the reference running. The
       well has no fast-charge path and settles inside the window. ready rises two periods
       after release. The sequencer raises N of 0 to 2 to a least window of 3 periods.
     - wake row at the default N, and make wake-sweep over N from 0 to 15 at the three
       corners on the extracted core. The fix held from N = 2 up at every corner. At slow_cold
       N = 0 and 1 still released before the reference had settled, and ready rose 14.6 and
       7.1 ns before the gain was within 1 dB, for which the sequencer now holds the least
       window. The sequencer bench checks it at N = 0 to 2. The sweep has not been run again
       with it
   * - R6
     - The DC resistance of Ls (24 to 29 Ohm) lifted M1's source 60 to 75 mV above its
       replica's, so M1 ran at 1.8 mA with 17 mS.
     - minor
     - The replica of M1 has an rppd in its source equal to the mirror ratio times the DC
       resistance of Ls.
     - rows s11, s21 and nf
   * - R7
     - NMOS fast-charge switches could not turn on at the M1 and M3 gates, which sit at 0.6 to
       0.7 V at slow_cold.
     - minor
     - Every switch is a PMOS or a transmission gate, driven by fast and fast_b.
     - wake row at slow_cold
   * - R8
     - The IIP3 estimate missed the stretch row by the plan's own formula (-15 to -20 dBm
       against -10 dBm at 16 to 20 dB of gain).
     - minor
     - The estimate is stated. The stretch row is expected to print as unmet, and a lower-gain
       mode is the way beyond it.
     - iip3 stretch row from the model: -17.56 dBm at typical, missed as estimated, and
       -20.98 dBm with the staggered interstage's higher gain (make signoff of commit 13d5ba1)
   * - R9
     - CI time closes only if the benches run side by side (about 20 transients of 2 to 4
       minutes each).
     - minor
     - signoff runs benches and corners side by side. Long sweeps are make targets outside CI.
     - the CI log's run time
   * - S1
     - No run held the extracted core to the 10 dB S21 row. The locked table is of kind models
       and judges schematics, so 1.5 dB lost to layout capacitance on cg_drain, reuse_in and
       peak would pass every row.
     - serious
     - A configuration of kind analog for oshra_core, with DRC, LVS and the sparams bench on
       its extracted netlist with the inductor models, holding S21 to 10 dB at all three
       corners. It comes with the layout.
     - signoff/oshra_core.toml, row s21_extracted at three corners with DRC and LVS
   * - S2
     - The wake bench could take an unsettled gain as its final value. With a 500 ns bias
       filter undercharged at release, the 400 ns record ends 1.55 dB low, and against that end
       the gain settles in 150 ns, where against the true final S21 it takes 620 ns.
     - serious
     - The final level comes from a run of the same tone and corner that starts settled with
       pd low. The measurement fails when the wake record ends more than 0.2 dB from that
       level.
     - wake bench and row wake_end_level; test
       test_wake_record_that_ends_short_of_the_reference_fails

Changes since the review
------------------------

Building the whole circuit changed the plan in six places, each recorded with its cause in the
design notes:

- C1: the reuse pair runs near gm/ID of 9 and 10 (M2n 80 um at 2.5 mA, M2p 96 um) instead of 12.
- C2: the n-well sits at the middle of an rppd divider (4.0 and 4.9 kOhm), so the forward bias
  is 0.45 vdd, instead of a sink mirrored from the reference.
- C3: the supply decoupling is 60 pF instead of 20 pF.
- C4: the cg and cs replicas carry four fingers' worth of current, and the fast-charge switches
  on the cg gate and the follower gate are wider.
- C5: the follower runs at 3.5 mA.
- C6: Ld is 4.2 nH, Lser 0.5 nH and Lpk 4.5 nH.

These changes were reviewed once more against the specification and the plan only, without the
project's circuits, by hand calculation and single-device ngspice runs with ideal reference
currents. C2, C3 and C5 were found sound: the divider gave 0.40 to 0.49 V of forward bias with
1.2 uA of replica junction current at fast_hot, the supply resonance moves to 0.92 GHz with an
8 Ohm peak, and the follower tail keeps 86 mV above Vdsat at slow_cold. Three minor cases
followed.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C4
     - At slow_cold the cg line sits at Vgs plus 57 mV, about 0.78 V with an ideal 50 uA
       reference, which leaves the PMOS copy 0.122 V against a Vdsat of 0.135 V. The copy then
       gives 14% less current and follows vdd.
     - minor
     - M1 has 40 fingers at 30 uA/um instead of 32 at 37 uA/um, which lowers the cg line. In the
       whole circuit the copy keeps 74 mV above Vdsat at slow_cold, where the real reference is
       below 50 uA.
     - power bench, project row cg_copy_headroom at every corner
   * - C1
     - At slow_cold, with ideal replica currents, reuse out sits 44 mV above the Vdsat of M2n,
       and M2n carries 1.93 mA because its replica runs at a Vds of 0.70 V against 0.23 V. An
       output swing above 44 mV (about -35 dBm at the input) would push M2n into triode.
     - minor
     - In the whole circuit the margin is 0.120 V at slow_cold. The replica's Vds error is left,
       because the S21 rows hold with it. A replica stack with a diode PMOS in its own well
       would remove it.
     - power bench, project row reuse_headroom at every corner; s21 rows
   * - C6
     - Lser of 0.5 nH with the reuse input of about 0.26 pF resonates near 14 GHz, so the
       interstage has no series tank in the band and is in effect the Ld tank alone.
     - minor
     - Lser of 2, 3 and 4.5 nH with couplers from 0.3 to 1.4 pF lowered S21 at slow_cold by
       1.9 dB or more at 2 nH and 3.5 dB or more at 3 and 4.5 nH (scratch), because the real
       part of the reuse input (the Miller term of the pair) damps the series tank. Lser stays
       at 0.5 nH and the departure was listed in signoff/pending until the staggered
       interstage (E2), whose Lser of 7.5 nH resonates the reuse input inside the band.
     - rows stability_k and stability_delta up to 20 GHz

Review of the first whole circuit
---------------------------------

The first landing, every block as transistors and signed off on the schematic at three corners
and 40 samples, was reviewed by reading its netlists, benches and sign-off outputs and by
running copies of the sign-off's own decks with one change at a time. The findings below are
those runs. The fixes were made before the core was drawn, and every row named here is now
judged on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - D1
     - The run detector oscillated. At tt, rppd wcs, -20 C and 1.0 V, run fell every 21.5 ns,
       the start device kicked pgate and fast closed every switch for about 1 ns, so the 4 GHz
       envelope dipped 3.4 to 4.0 dB with ready high. fs at 0.9 V did the same every 40 ns.
       The sense sink was absolute while the copy it was compared with fell with high rppd.
     - serious
     - The sink is an nmos copy of half the pmos copy's current, so the threshold is a ratio,
       and run is a latch that sense sets and only pd clears.
     - wake bench, project row wake_fast_after_release (rising edges of fast after release,
       zero) at every corner; crossing runs at the D1 corners (make crossings)
   * - D2
     - No room for layout at slow_cold. 13.71 dB sat on the 6 GHz roll-off with a 21.7 dB peak,
       and 25 fF more on five rf nodes gave 10.62 dB. Lser of 0.5 nH resonates near 14 GHz.
     - serious
     - Ld 3.6 nH, floorplan wire loads before drawing, and the blocks drawn for low wiring
       capacitance. Extracted, S21 is 12.43 dB at slow_cold and 11.41 dB in the worst sample
       (.ci/run of commit 7140ad4).
       The project's 13 dB margin and the series tank were not reached after three attempts
       each, and stood in signoff/pending until the staggered interstage (E2) met both.
     - rows s21, s21_mismatch, s21_extracted and s21_margin on the extracted core
   * - D3
     - The start-up measurement could not fail on a dead reference. With the start device's
       gate on vss the reference stayed at 0.04 uA after pd, yet 13.3 ns was reported.
     - serious
     - The measurement requires the current before the pulse above 25 uA and the current at
       the end within 5% of it, and prints the level and the recovery as figures.
     - tests test_reference_stuck_after_the_pulse_fails and two more; project rows
       reference_level and reference_recovery; planted fault start_gate_on_run
   * - D4
     - The sequencer held charge for charge_cycles + 3 edges (65.1 ns at 4, 175.1 ns at 15),
       and N = 0 still gave 2 to 3 periods.
     - moderate
     - The first cut already gave the stated timing. Its count first sees the synchronised
       release on the third rising edge after pd falls, so charge falls on edge N + 3 and ready
       on edge N + 5, a window of N + 2 to N + 3 periods. The review's 65.1 and 175.1 ns are
       that window with pd falling mid-period. The count was therefore left as it was. What the
       sequencer bench did find is that the count compared the live charge_cycles pin on every
       edge, so a change of the pin during a window cut it short or stretched it: charge_cycles
       is now loaded into a down-counter on the synchroniser's two edges. The README and the
       datasheet state the synchroniser's latency.
     - sequencer bench (row sequencer_bench) over N = 0 to 15 at sixteen phases of pd, with the
       pin changed during a count; planted fault one_stage_synchroniser
   * - D5
     - loop_stability names every internal loop, and the loops bench measured one.
     - moderate
     - The loops bench breaks the reuse stage's dc loop and the beta multiplier's loop. The
       reference loop is positive with a gain below 1 at every frequency (0.54 at typical),
       so it has no crossover and its figure is its peak gain. The run latch is a bistable by
       design and is out of the loop once set, so it forms no amplifier loop in operation.
     - row loop_stability; project row reference_loop
   * - D6
     - S22 was -2.7 dB at 3.1 GHz at fast_hot and -5.5 dB at typical.
     - minor
     - A project row of -8 dB at every corner. Not met after three attempts, because the
       follower's output resistance falls to about 8 ohm at fast_hot and a series resistor
       costs 2.6 dB of S21. Met since the staggered interstage (E2) gave the gain back for a
       14 ohm series rppd.
     - sparams post s22_max_db; project row s22
   * - D7
     - Ripple of 7.8 to 8.6 dB and group delay from 94 to 229 ps across the band.
     - minor
     - A project row of 4 dB of ripple at typical, and the spread of group delay printed.
       Not met after three attempts, because a flatter tuning costs the S21 margin. Met since
       the staggered interstage (E2).
     - sparams post ripple_db and delay_spread_ps; project row ripple

Review of the drawn core
------------------------

The landing that drew the core, added the model, the sequencer's checks and flow, and the
datasheet was reviewed by reading its netlists, layout scripts, layout plot and sign-off
outputs, by running copies of the sign-off's own decks on the extracted core with one change at
a time, and by a schematic study of the interstage alone. The failing cases below are those
runs. The figures after each fix are from ``signoff sim`` on the extracted core at commit
7e85f96 unless the row names another run. The locked limits now hold the S21, S11, noise and
stability rows at -20 C and 85 C at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - E1
     - The noise figure was 5.54 dB at 3.1 GHz at ss, 0.9 V, 85 C, rppd and cmim wcs, against
       5.5 dB, and 5.48 to 5.73 dB over mismatch seeds 1 to 8 there. No signed-off corner and
       no crossing run was slow and hot.
     - serious
     - The staggered interstage (E2) gives the CG stage its gain at the low band edge. The
       noise figure is 3.99 dB or less at every corner and both temperature ends, under the
       4.5 dB stretch as well.
     - rows nf and nf_stretch at -20 C and 85 C at every corner; noise bench at every
       crossing corner, with ss, 0.9 V, 85 C added (wcs and bcs)
   * - E2
     - The interstage was not the parallel-to-series network. Lser of 0.5 nH resonated near
       14 GHz, and the network reached a third to two thirds of the transimpedance that the
       port conductances allow.
     - serious
     - Ld 24 nH with 100 fF across it (XCd) feeds cg_drain as a tank in the band, and Lser of
       7.5 nH resonates the 16 and 11 um couplers and the reuse gates at 3.42 to 3.79 GHz at
       every corner and temperature end. The review's values (Ld 20 nH, Lser 13 nH) resonated
       the extracted reuse input near 2 GHz and left least S21 at slow_cold where it was. Least
       S21 at slow_cold is 14.84 dB, 13.48 dB in the worst of 40 samples, ripple at typical
       1.58 dB, worst S11 -14.50 dB. The attempts and the failures met are in the design notes.
     - rows s21, s21_mismatch, s11, stability_k and stability_delta at both temperature ends;
       project rows s21_margin, ripple, s22 and s11_margin
   * - E3
     - CI took 53 minutes in a fresh clone on a shared machine and about 31 minutes idle. The
       model fault reran the whole model bench at three corners one after another, and the
       wake bench took about 16 minutes a corner for its 240 ns record.
     - moderate
     - Shorter transient records and compression ramp, with every check kept, and the time of
       each stage printed by .ci/run (design notes, Sign-off run time). The .ci/run of
       commit 0235711 in a fresh clone with an empty HOME took 16 min 10 s on the idle
       machine, and the model fault 158 s of the fault check's 234 s.
     - the CI log's stage times
   * - E4
     - Input P1dB at 4 GHz was -31.3 dBm at typical, -32.7 dBm at fast_hot and -30.3 dBm at
       slow_cold, and two -30 dBm tones at 3.1 and 3.2 GHz cost 1.5 dB of gain.
     - moderate
     - Stated in the datasheet at the three corners from the transistor runs of the
       model_transient bench. With the staggered interstage it is -29.08 dBm at typical,
       -28.65 dBm at slow_cold and -29.47 dBm at fast_hot (make signoff of commit 13d5ba1). A
       lower-gain linear mode is the way beyond it and is not built.
     - model_transient bench figure p1db_dbm; datasheet
   * - E5
     - At slow_cold, charge_cycles of 0 and 1 released the switches before the reference had
       settled, and ready rose 14.6 and 7.1 ns before the gain was within 1 dB.
     - minor
     - The sequencer holds the charge window for at least three periods, so codes 0 to 2 give
       a window of 50 to 60 ns after pd falls and ready at 70 to 80 ns.
     - sequencer bench checks of the least window at codes 0 and 1; make wake-sweep at codes
       0 to 4, 8 and 15 at the three corners on the staggered interstage's core, recorded in
       the datasheet: at slow_cold, codes 0 to 3 give a wake of 58.7 ns and ready at 75.1 ns,
       and ready rises 16.4 ns or more after the gain is within 1 dB in every run
   * - E6
     - The datasheet gave 3 um from M2P's n-well to the nearest vdd n-well, and the GDS has
       2.0 um (XSFP's well).
     - minor
     - The datasheet gives 2.0 um, read from the GDS of the drawn core. The two wells differ
       by the forward bias, 0.40 to 0.48 V, and the deck's well spacing rule passes.
     - datasheet; drc of signoff/oshra_core.toml
   * - E7
     - The specification's two rule scripts (LU.b and the wide-metal spacing) were absent
       without a word.
     - minor
     - LU.b is in the kit's DRC deck that signoff runs on the drawn core, and the project
       writes no check that signoff makes where signoff is not shown wrong, so its script is
       not written. The kit's deck does not report a short space between two lines that are
       both wide, so layout/wide_space.py measures the space beside wide metal on the drawn
       core in make layout. The README says both.
     - README; drc of signoff/oshra_core.toml; make layout; tests/test_wide_space.py
   * - E8
     - Extraction gives clamp finger X0, body on the well, about 300 um2 of vdd p+ from
       elsewhere (as = 355.66p, ps = 2581u), so the well junction current at fast_hot reads
       2.08 uA, about three times the drawn figure.
     - minor
     - None. Magic gives the area and perimeter of the whole vdd p+ region to the first device
       that touches it, which here is a clamp finger in the n-well of M2P. The error inflates
       the junction current that the divider must carry and so errs on the safe side for the
       forward bias rows. The design notes record it.
     - rows forward_bias and well_over_out on the extracted core

Review of the staggered interstage
----------------------------------

The landing of the staggered interstage was reviewed by reading its netlists, benches and
documents and by running copies of the sign-off's own decks on its extracted core, one change
at a time, after a fresh-clone run of .ci/run. The failing cases below are those runs, on the
core of commit 13d5ba1. The fixes changed the interstage, the back end and the reference, and
the figures after each fix are from run A of the datasheet (the .ci/run of commit f5d45f0 in a
fresh clone, on the extracted core) unless the row names another run. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - F1
     - The response peaked below the band. The interstage's low mode, Ld with the capacitance
       of cg_drain and of the reuse input through Lser, both nodes in phase, sat at 1.44 GHz
       and stood 7.2 to 7.8 dB above the in-band least at the three corners. At typical 32.6%
       of the output noise power from 0.1 to 20 GHz lay in 3.1 to 6 GHz, and input P1dB was
       -37.6 dBm at 1.5 GHz and -31.2 dBm at 2.4 GHz against -29.1 dBm at 4 GHz.
     - serious
     - Ld 5.8 nH with 80 fF across it moves the low mode to 2.3 GHz, and the 1.75 pF output
       coupler with a 2.4 nH shunt at rfout is a second-order high-pass near 2.5 GHz. The
       rejection below 2 GHz is 4.34 dB or more at every corner and both temperature ends, and
       the in-band share of output noise 0.525 or more at every corner. Input P1dB at 1.5 GHz
       is -24.1 to -21.1 dBm and at 2.4 GHz -31.3 to -28.1 dBm, against -29.5 to -28.6 dBm at
       4 GHz (run F). 2.4 GHz lies on the shoulder and gets the in-band gain, which the sparams
       bench prints. Not fixed with real parts: with the parts model the top of the band falls
       and the shoulder rises, and the rejection is 0.15 to 1.62 dB, which no row holds, and
       2.82 dB at ff, 1.1 V, 85 C with wcs passives (run E). Both stand open in the datasheet.
     - project rows rejection at both temperature ends and noise_in_band at every corner, with
       the specification's inductor models; figure s21_2g4_db; make compression-sweep (run F)
       in the datasheet
   * - F2
     - Least S21 failed 10 dB with the parasitics of real inductors. At slow_cold, 50 fF across
       the 7.5 nH Lser gave 2.3 to 2.7 dB, 150 fF across the 24 nH Ld 7.33 dB, and 50 fF from
       each of cg_drain, reuse_in and peak to vss 10.13 dB. Catalogue 0402 parts of those
       values resonate at 5.5 to 6 GHz.
     - serious
     - Five catalogue parts of 2.4 to 12 nH (Delta 0402HM), whose capacitance sits in tanks
       sized for it, and a parts model of each with its least self-resonance and 50 fF of pad
       at each core pin. With it, least S21 is 13.26 dB or more, worst S11 -11.22 dB, noise
       figure 4.66 dB or less, K 28.8 or more and \|delta\| 0.60 or less. Each part
       resonates 1.4 (Lpk) to 3.8 (Lout) times above the least self-resonance that holds the
       rows (run D). Ls is the part in series with 15.4 ohm, the resistance that its bias
       replica copies.
     - project rows s21_parts, s11_parts, nf_parts, stability_k_parts and
       stability_delta_parts at both temperature ends; make inductor-srf (run D)
   * - F3
     - Power at the corners was not stated: 6.10 mW at slow_cold, 9.58 mW at ss, 0.9 V, 85 C,
       11.87 mW at typical, 14.92 mW at ff, 1.1 V, -20 C, and 21.66 mW at fast_hot, because
       the constant-gm reference goes as 1/R2.
     - moderate
     - The datasheet gives supply power and current at the three corners (run A) and at the
       thirteen crossing corners (run E). The redesign runs the reference 24% higher, so typical
       is 15.31 mW against 16 mW, slow_cold 7.85 mW, ss, 0.9 V, 85 C 11.98 mW (wcs) and
       14.15 mW (bcs), and fast_hot 27.99 mW. No resistor-compensated reference was built, so the
       spread stays that of 1/R2 with the process and the supply.
     - power bench at the three corners; make crossings (run E)
   * - F4
     - The stability margin below the band rested on Q = 10. At fast_hot, 85 C, least K at
       1.40 GHz fell from 3.65 at Q 10 to 1.55 at Q 30 and 1.25 at Q 80, and to 0.44 with the
       14 ohm output resistor shorted.
     - minor
     - The 14 ohm resistor stays. With the skirt the chain has little gain below the band, and
       least K from 0.1 to 20 GHz is 18.6 or more with every inductor at a Q of 30 at every
       corner, and 32.9 or more at Q 10.
     - project row stability_k_q30 at every corner; stability_k at both temperature ends
   * - F5
     - The least window of 3 periods was shorter than the reference's settling at the worst
       pd phase: at slow_cold, charge_cycles 0, pd falling 0.2 ns before a clock edge, charge
       fell 50.29 ns after pd while the start-up bench settled in 52.37 ns. The wake sweep ran
       the mid-period phase only.
     - minor
     - The least window is 4 periods, so charge falls 60 to 70 ns after pd (60.4 ns at the
       worst phase), against a reference settling of 47.0 ns or less at every corner. make
       wake-sweep takes PHASE=worst, and counts 0 to 4, 8 and 15 ran at the worst phase at the
       three corners (run C): ready rose 17.6 ns or more after the gain was within 1 dB of its
       final value in every run.
     - sequencer bench (the least window at codes 0 to 3); make wake-sweep PHASE=worst (run C)
   * - F6
     - The README and datasheet described the tanks as if uncoupled, and gave the peak below
       the band as 6 to 7 dB.
     - minor
     - Both describe the two coupled modes and the skirt, and each figure names its run.
     - README; datasheet

Review of the plan for the low-gain state
-----------------------------------------

The plan for the low-gain state was reviewed with scratch runs on the extracted core before
any circuit work. Its findings and the runs that now cover them:

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - N1
     - A shunt at cg_drain takes the top of the band first, and a PMOS switch left off behind
       its cmim fails the binding S21 row (14.84 to 8.63 dB at slow_cold).
     - serious
     - cg_drain is not used. Every switch is an NMOS at the vss end of a cmim, whose inner node
       stays at vss in both states. The three switches are drawn and off in every high-gain run.
     - every high-gain row of the signoff run, on the drawn core with the switches; lg_ rows
   * - N2
     - The whole step at reuse_out leaves the reuse pair with the full swing and misses the
       IIP3 row (-12.2 dBm then; -17.0 dBm at -30 dBm a tone in this change's scratch run).
     - serious
     - The step is split: about 4 dB from the AC-coupled gates, the rest at reuse_out. The
       gate shunts are damped by the switches' own resistance, because plain capacitive
       dividers detuned the series tank (design notes, Low-gain state). Two tones of the chosen
       split were run before its values were settled.
     - project row lg_iip3 (two tones on the transistors, model bench at typical, lg = 1)
   * - N4
     - A shunt lowers the gain below the band too, so the rejection must be held in the
       low-gain state.
     - serious
     - The rejection below 2 GHz is a row in the low-gain state at every corner and both
       temperature ends.
     - project row lg_rejection
   * - N5
     - The low-gain benches add CPU time to CI.
     - serious
     - Both toggles share one record, the compression ramp covers only the levels that P1dB
       needs, the step bench sweeps 30 points, and the transistor two-tone runs at typical
       only. Each bench's measured time is in the design notes.
     - CI stage times in the log; design notes, Low-gain state
   * - N6
     - After landing, the committed high-gain typical card still predated the switches: 1.33 dB
       over the core's S21 at 6 GHz.
     - minor
     - Refitted by make model-card (design notes).
     - project rows card_agreement, lg_card_agreement
   * - N7
     - After landing, the documents gave no supply-feed condition (a bond-wire feed oscillates),
       no pd power-up rule, and called the noise figure stretch met and the low-gain state unbuilt.
     - serious
     - Datasheet and README corrected.
     - none; documents only
