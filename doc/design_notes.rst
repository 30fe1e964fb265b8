Design notes
============

Each note gives a failure met while building the circuit, its cause and its fix. A figure names
the run that gave it. Runs marked scratch were plain ngspice decks outside the project: either
single blocks with ideal current sources standing in for the bias replicas, or copies of the
decks that ``signoff sim`` wrote, with one size changed at a time. Figures marked signoff come
from ``signoff sim signoff/oshra.toml BENCH --corner CORNER`` or from ``signoff run
signoff/oshra.toml``, on the schematic until the core was drawn and on the extracted core
(marked extracted) after that.

Input and interstage
--------------------

Port DC path
  Cause: the 50 ohm port is DC-coupled to rfin, which sits on the DC drop of Ls, so the port
  resistor carried part of M1's current and M1 ran at 3.1 mA (scratch, typical).
  Fix: every bench feeds rfin through a 100 pF board DC block.

Replica Vds
  Cause: the replicas are diode-connected and run at a lower Vds than the stage devices, so M1
  carried about 6% more than its replica density times its finger count (scratch, typical).
  Fix in the first cut: 32 fingers instead of 34. M1 now has 40 fingers at 30 uA/um (see the
  noise figure attempts), 10 times its 4-finger replica. M2n shows the same error, which is left.

Miller loading of the reuse input
  Cause: with M2n at 160 um and M2p at 320 um (gm/ID near 12), the pair's gate-drain
  capacitance, multiplied into a capacitive load, put about 27 ohm in series with about 1 pF at
  reuse_in. The CG stage gave 3.9 to 7.9 dB against its 9 dB budget (scratch, typical), and the
  drain capacitance put a pole near 2.5 GHz at reuse out. Fix: M2n is 80 um at 2.5 mA and M2p is
  96 um, near gm/ID of 9 and 10. The forward body bias keeps the headroom: out minus Vdsat of M2n
  is 0.120 V at slow_cold (signoff run, row reuse_headroom). Lser then stayed a token 0.5 nH,
  because the damped series tank gave nothing in a sweep of 0.5 to 4 nH (scratch, typical), until
  the staggered interstage below.

Staggered interstage on the extracted core
  Cause: the values of the schematic study (Ld 20 nH, Lser 13 nH) left least S21 at slow_cold at
  12.42 dB on the extracted core, the same as before, with the response falling from 18.2 dB at
  2 GHz to 12.4 dB at 6 GHz (scratch from the signoff sparams deck, extracted). The reuse input
  of the extracted core looks like 320 to 400 fF at 3.1 GHz, Miller term included, so 13 nH
  resonated it near 2 GHz and the series step-up fell across the band. Fix: 100 fF (XCd) across
  Ld puts the drain resonance of a 24 nH feed in the band, and Lser of 7.5 nH with couplers of
  16 and 11 um resonates the reuse input at 3.42 to 3.79 GHz (typical, slow_cold and fast_hot,
  each at -20, 27 and 85 C, from the reactance seen into reuse_in with Lser removed, scratch
  from the signoff sparams deck, extracted).

Supply loop with the large drain inductor
  Cause: with Ld at 20 to 24 nH the amplifier has 26 to 31 dB of gain near 1.5 GHz, close to the
  0.92 GHz resonance of the supply feed with the 60 pF of decoupling, and Rollett K fell to 0.37
  at 1.3 GHz at fast_hot, 85 C. With an ideal supply K was 68 at the same point (scratch,
  extracted). Eight of the twelve decoupling capacitors returned through 4 ohm gave K of 3.8.
  Fix: the 14 ohm output rppd that S22 needs also damps the loop, and K is 3.65 or more at every
  corner and both temperature ends without the damped decoupling (signoff sim sparams,
  extracted).

Cs gate resistor and the new interstage
  Cause: the 400 ohm gate resistor of M3 loads reuse out through the 2 pF coupling and cost about
  0.6 dB at slow_cold once the interstage gain was flat. Fix: 1.2 kOhm, with K still 3.65 or more
  (signoff sim sparams, extracted).

Catalogue inductors and the skirt below the band
------------------------------------------------

Staggered interstage with real parts
  Cause: the staggered interstage of 24 nH (Ld) and 7.5 nH (Lser) leaned on inductors with no
  self-capacitance. With the parts model of a catalogue 7.5 nH part across Lser (least
  self-resonance 6.0 GHz), least S21 fell to about -26 dB (scratch from the signoff sparams deck,
  extracted), because the capacitance across Lser raised its effective inductance toward the top
  of the band and moved the series resonance under it. Fix: smaller inductors whose own
  capacitance and pads sit inside tanks sized for them: Ld 5.8 nH, Lser 2.9 nH with couplers of
  0.9 and 0.6 pF, Lpk 3.9 nH, and each value a 0402HM catalogue part (see Attempts at limits).

Peak below the band
  Cause: the low mode of the coupled interstage (Ld with the capacitance of cg_drain and of the
  reuse input through Lser, both nodes in phase) sat at 1.44 GHz and stood 7.2 to 7.8 dB above
  the band (design review, F1). Fix: with Ld at 5.8 nH and 80 fF across it, the low mode moved
  to 2.3 GHz, and a second-order high-pass at the output, the 1.75 pF coupler with a 2.4 nH
  shunt at rfout, takes the gain down below the band at 50 ohm, where the parts' capacitance
  hardly moves it.

Enlarged couplers too close on TopMetal1
  Cause: with XCN and XCP at 24.4 and 19.7 um, XCP's place, taken from the west end of the gate
  line, put its plates within the TopMetal1 and Metal5 spacing (TM1.b, M5.b) of XCN's (signoff
  drc of signoff/oshra_core.toml). Fix: layout/reuse_stage.tcl places XCP at least 2 um east of
  XCN.

Output coupler of unequal sides
  Cause: XCout at 1.75 pF is 20.2 by 57.7 um in cells/follower.sp, and the layout script drew
  cap_cmim with one side for both, so the drawn core failed signoff's LVS of oshra_core. Fix:
  layout/follower.tcl takes cout_w and cout_l from the netlist, and the planted fault of M4's
  fingers, whose context holds those lines, was rewritten against them.

Model deck that chose an inductor model
  Cause: the sparams deck's instance of the LNA passes q and parts, and the model bench replaced
  the instance line by its plain text, so a model run met "unknown parameter parts". Fix:
  benches/model.py replaces the one instance line that the deck holds, and the model is fitted
  with the specification's inductor model.

DC resistance of Ls
  Cause: the specification's model of Ls is 15.4 ohm in series at every frequency, and the bias
  replica of M1 carries ten times it (154 ohm), so the stage current follows the model only with
  that drop at M1's source. A catalogue part has 0.14 ohm, and with the part alone the supply
  current at typical rose from 15.31 to 17.09 mA, over the 16 mW limit (operating point in a copy
  of the typical sparams deck of signoff sim, extracted, commit 5656136). Fix: Ls is built as the
  part in series with a 15.4 ohm resistor to vss, which the datasheet's inductor table states.

Model noise figure at slow_cold
  Cause: with the 5.8 nH Ld the core's noise figure rises by about 1 dB across the band at
  slow_cold (2.77 dB at 3.1 GHz, 3.79 dB at 5.9 GHz), while the model's two white sources, one
  at the input and one between the pole pairs, gave a flat figure near 3.2 dB. The model's
  noise figure was 0.633 dB off the transistors' at slow_cold, over the project's 0.5 dB
  (model_nf), in the first .ci/run of commit 3974999. Fix: a third source at the input,
  en_rise, whose density rises in proportion to frequency, and a fit that keeps the best of
  the non-negative least-squares starts and their polish. The largest difference is 0.05 to
  0.06 dB at the three corners (signoff sim model, extracted, commit 9b700d6).

Grid test on the old noise listing
  Cause: the noise listing became inoise and onoise over 0.1 to 20 GHz, and a test of the model
  fit still wrote two columns over the band, so the reader refused it for its column count, and
  the test failed in ``make test`` at commit fb046d2. Fix: the test writes four columns over 0.1
  to 20 GHz on two grids, and the reader refuses them for their grids.

Output and supply
-----------------

Negative gate conductance of M3
  Cause: below the band the shunt-peaked drain is inductive, and through M3's gate-drain overlap
  it made the cs gate conductance negative (K = -7.3 at 2.2 GHz in a scratch run of the cs stage
  and follower). Fix: the cs gate resistor is about 400 ohm, and Lpk was lowered.

Follower loss
  Cause: gmb, the output conductance of M4 and M5 and the overlap of M5 made the follower lose
  8 dB into 50 ohm at 2.5 mA (scratch, typical). Fix: M5 has 70 fingers and the follower runs at
  3.5 mA. With the cs load lowered from 75 to 59 ohm at the same time, S21 at slow_cold rose by
  about 1 dB (scratch).

Supply loop at fast_hot
  Cause: with 20 pF of on-chip decoupling, the supply feed of 0.5 nH and 1 ohm let the output
  current modulate vdd, which returned through Ld and Lpk. \|S22\| rose to 1.17 near 3.1 GHz and
  Rollett K fell to -1.5 at fast_hot (scratch from the signoff sparams deck). A gate stopper of
  up to 600 ohm on M4 did not help. Fix: 60 pF of decoupling (12 cap_cmim of 5 pF), after which K
  was 7.0 or more at every corner (signoff run). In the run of commit e336b7d, after the later
  changes to M1, it is 6.0 or more.

Bias and wake-up
----------------

Well bias that followed the reference
  Cause: the well sink was a mirror of the beta multiplier, whose current is near PTAT, so the
  forward bias swung from 0.32 V at slow_cold to 0.59 V at fast_hot, where the M2p drain
  junction was forward by 0.17 V (first signoff run, rows forward_bias and well_over_out).
  Fix: the lower leg of the well divider is an rppd too, so the forward bias is 0.45 vdd by a
  resistor ratio: 0.40 to 0.49 V over the corners (signoff run). This departs from the plan's
  mirrored sink and is recorded in the design review as C2.

Bias lines too weak to charge their filters
  Cause: the cg and cs lines were single-finger replicas at 75 and 60 uA. At slow_cold they
  carry about 43 and 35 uA, so the 3 pF cg gate bypass charged at 14 mV/ns, and the 0.53 V step of
  reuse out at wake-up kicked the cs gate to -0.22 V through its 2 pF coupling. The gain was
  still 0.9 dB low 180 ns after pd fell, and the wake measurement refused the record because it
  ended 0.21 dB from the settled level (first signoff run, slow_cold). Fix: both replicas have
  four fingers and carry 240 uA each, the cg gate switch is 16 um wide, and the follower's
  pull-up switches are 8 um. Every gate is settled before release, and the wake figure is
  66.2 ns at slow_cold (signoff run).

Run detector that re-fired
  Cause: the detector compared a pmos copy of the reference with an absolute sink whose gate sat
  at vdd. Where rppd is high and the supply cold, the copy fell to the sink's level, run dropped,
  the start device kicked pgate and fast closed every switch for about 1 ns, every 20 to 40 ns
  while ready was high. A copy of the start-up deck at tt, rppd wcs, -20 C and 1.0 V held run
  low for 18% of the time after release and drove fast to 1.01 V (scratch). Fix: the sink is an
  nmos copy of the reference at a tenth of ref_n1 (5 uA against the pmos copy's 10 uA), so the
  threshold is a ratio, and run is a latch of two NOR gates that sense sets and only pd clears.
  Two 8 um cap_cmim bring the latch up with run low when the supply ramps with pd low. The same
  scratch deck then held run at 0.99 V or more and fast under 0.1 mV after release, and the
  wake bench counts no rising edge of fast after release at any corner.

Power-down leakage
  Cause: the beta multiplier's wide pair and the well sink each held 1.1 V as off devices and
  leaked 0.46 and 0.27 uA at fast_hot (scratch of the bias block alone). Fix: NMOS foot switches
  stack both, and the block drew 129 nA (same scratch run). The whole LNA drew 1.02 uA in
  power-down at fast_hot (signoff run), and 1.04 uA with M1 at 40 fingers (run of commit
  e336b7d).

Layout
------

Wiring capacitance of the first cut
  Cause: the first drawn core lost 5.6 dB of S21 at slow_cold (7.90 dB extracted against
  13.5 dB with the rf wiring capacitors removed, scratch). The generators contact every source
  and drain over the whole finger and add a Metal2 strip to every column, so the drain and
  source strips of M1 faced each other along every finger (25 fF from cg drain to rfin), the
  follower source carried 158 fF, and reuse out ran 42 um past XCW and over the supply buses
  (93 fF). Removing one net's wiring capacitors at a time gave back 1.65 dB for reuse out,
  1.57 dB for cs out, 1.4 dB for gate_p, 1.1 dB for gate_n, 1.0 dB for the cs gate and 0.94 dB
  for the cg drain (scratch, slow_cold). Fix: the blocks were redrawn with the generators' strips
  left out (viasrc 0, viadrn 0), source and drain contacts cut back to different parts of each
  finger, drains and sources collected on separate rows or metals, and reuse out on Metal3 at
  the height of the cs input. Wiring of the blocks alone fell to 20 fF on reuse out, 9 fF on the
  cg drain, 37 fF on the follower source and 10 fF on cs out, and S21 at slow_cold rose to
  12.42 dB extracted (signoff sim sparams, extracted).

Decoupling capacitors a quarter of their size
  Cause: the cap_cmim generator clamps each side to 30 um, so the 57.7 um decoupling capacitors
  came out at 30 um and LVS reported area 10800 against 39951 um2. Fix: wmax 75 and lmax 75 in
  every cap_cmim call. The kit allows 5625 um2 a device.

Core wires through the bias block
  Cause: labels put on the bias block's channel tracks carried the names of its ports, so the
  core script's search for the pin cg found a track inside the block, and the core's Metal2
  rises ran through the block (58 M2.b errors, and pd, charge, vdd and vss shorted in LVS).
  Fix: only the inner tracks are labelled.

Space between two wide lines
  Cause: the kit's rules M1.e to M5.e ask 0.22 or 0.24 um beside a line wider than 0.3 or
  0.39 um over a run above 1 um. The kit's KLayout deck checks each metal against its own wide
  parts with a shielded separation check, which reports a short space beside a narrow line but
  not one between two lines that are both wide, so signoff's drc passes such a space. In the
  bias block the source strap of each cg and cs replica (0.4 um) runs beside its drain slot
  (1 um), over 1.31 um for XMcg_n. Fix: layout/wide_space.py measures the space beside wide
  metal on the drawn core in make layout and fails on a short space, and layout/bias.tcl ends
  the source straps 0.25 um below the drain slot.

Vdd p+ area on a clamp finger
  Cause: Magic gives the area and perimeter of a whole diffusion region to the first device
  that touches it. The extracted netlist gives one clamp finger in the n-well of M2P (body on
  the well) as = 355.66p and ps = 2581u, about 300 um2 more than the 115.5 um2 that the clamp
  well holds, so the well's junction current at fast_hot reads 2.08 uA, about three times the
  drawn figure (review of the drawn core, extracted netlist read by hand). Fix: none. The
  error makes the divider carry more junction current than the silicon will, so the forward
  bias rows err on the safe side, and they hold.

Model, sequencer and flow
-------------------------

One input-referred noise source
  Cause: the plan's single white noise source at the model's input gave a noise figure 1.1 to
  1.7 dB off the transistors' across the band (model bench, development runs), because the
  transistors' input-referred noise rises toward 3.1 GHz where the CG stage has little gain,
  while a source ahead of the whole gain is flat. Fix: a second white source between the two
  pole pairs. The largest difference is now 0.32 dB (model bench, extracted, every corner).

Model fit over the peak below the band
  Cause: the staggered interstage gives S21 a peak near 1.5 GHz, 6 to 7 dB above the band. The
  gain fit from 1 to 12 GHz spent its two pole pairs on that peak, and the model's S21 differed
  from the transistors' by up to 0.91 dB in the band at slow_cold against the 1 dB of row
  model_agreement (signoff sim model, extracted, commit f8d0ae0). Fix: the gain is fitted from
  2.5 to 9 GHz. The largest difference is 0.32 dB at slow_cold, 0.19 dB at typical and 0.13 dB
  at fast_hot (the same run on the changed fit).

Model wake-up at slow_cold
  Cause: with the staggered interstage the gain at slow_cold sits only 0.6 dB under its final
  level during the charge window, so the wake time is the entry into the window, not the
  release. The model's tau_charge was set for the time to come within 1 dB of the plateau, and
  the model entered 1 dB of the final level 4.9 ns after the transistors. The model_transient
  bench also released charge 60 ns after pd, 5 ns before the sequencer does at charge_cycles
  = 4, and after that earlier release the transistors overshot by 1.02 dB at slow_cold (the
  wake bench, released by the sequencer, stays inside 1 dB). Row model_wake read 28.67 ns
  against 5 ns (make signoff, commit bd3f668). Fix: tau_charge is set for the crossing of the
  final level's 1 dB where the plateau is already inside it, and the bench releases charge
  65 ns after pd, as the sequencer does. The largest difference is 0.32 ns (signoff sim
  model_transient, extracted). The release overshoot itself is real: at charge_cycles 0 to 3
  the least window releases 55 ns after pd, and the gain leaves 1 dB for 3.6 ns after it, which
  ready, 16.4 ns later still, does not see (make wake-sweep CYCLES=0-3 CORNERS=slow_cold).

Where the cubic term sits
  Cause: a cubic on the model's input gave the right P1dB at 4 GHz only. A transistor
  compression run at 3.1 GHz (development only) put the output P1dB within 0.56 dB of the 4 GHz
  one while the gains differ by 3.6 dB, so the compression is set at the output, by the
  follower's swing into 50 ohm. Fix: a3 acts on the open-circuit output, and is held at its
  peak beyond the turning point so that the model cannot fold back.

Wake-up plateau in the model
  Cause: after pd falls the transistors' gain stays near zero for about 14 ns and then rises
  quickly to the plateau of the charge window, which a first-order step fitted in least squares
  does not follow (model bench, development runs). Fix: tau_charge is chosen so
  that the model comes within 1 dB of the plateau when the transistors do. The plateau and
  tau_run stay least-squares fits.

Compression read along a ramp
  Cause: the compression run ramps the tone at 0.4 dB a ns, and comparing output and source at
  the same instant read the LNA's group delay as about 0.3 dB of compression. Fix: the source
  envelope is read one group delay earlier.

Wake time on an envelope point
  Cause: the model bench first took each wake time at an envelope point, so the model's and the
  transistors' wake times fell on the same point at typical and their difference printed as
  1.3e-8 ns, which signoff refuses as a figure without its unit's prefix. Fix: both wake times
  interpolate the final 1 dB crossing, and the bench lists wake_error_ns as printed.

charge_cycles read live
  Cause: the first cut compared its counter with the charge_cycles pin on every clock edge. A
  change from 15 to 3 during a window ended it on edge 11 (101.2 ns) instead of edge 18, a change
  from 0 to 12 stretched it, and the pin, asynchronous to clk, could set the charge flop
  metastable (sequencer bench, development run on the first cut). Fix: the pin is loaded into a
  down-counter on the synchroniser's two edges, and a change applies at the next wake-up.

Ready before a settled gain after a short window
  Cause: the wake sweep on the extracted core showed that at slow_cold a window of 0 or 1
  charge_cycles (25 and 35 ns) releases the switches before the reference has settled (52.3 ns
  after pd at slow_cold in the start-up bench), so the bias lines finish through their resistors
  and the gain is within 1 dB only at 59.7 and 62.2 ns, after ready at 45.1 and 55.1 ns (make
  wake-sweep, extracted). The first records of those runs ended 70 ns after the release and
  stopped 0.22 and 0.30 dB from the settled level, so the measurement refused them, and they
  were repeated with a 250 ns tail. The model's wake filter, fitted at charge_cycles = 4, does
  not show this, so the sequencer bench passes. Fix at first: none in the logic, only a rule in
  the datasheet and the README that charge_cycles be 2 or more. The least window below replaced
  it.

A rule that the logic did not hold
  Cause: the rule of charge_cycles of 2 or more lived only in the documents, so a setting of 0
  or 1 still let ready rise before the gain had settled at slow_cold. Fix: the sequencer raises
  charge_cycles of 0, 1 and 2 to a least window of 3 periods as it loads the count, so charge
  falls at least 50 ns and ready at least 70 ns after pd at every setting. The sequencer bench
  checks at charge_cycles 0 to 2 that charge stays high and ready low until the edges that end
  the least window, because the model's wake filter cannot show the reference's settling. It
  gave 0 failed of 141 checks, and the planted one-stage synchroniser failed 75 of them
  (sequencer bench at commit 20766bf). The wake sweep has not been run on the extracted core
  with the least window.

Core outline snapped by the flow
  Cause: a core area of 20 to 120 um was snapped to the site grid and came out 94.5 um high,
  under the 100 um that the power ring needs. Fix: the die and core corners are given on the
  site grid (0.48 by 3.78 um), a core of 100.3 by 102.1 um.

Leakage mixed between corners
  Cause: with slow, fast and typical Liberty in one OpenROAD session, the leakage read 21 nW at
  typical against 9.97 nW with the typical Liberty alone, and fast hold slack moved by 3 ps.
  Fix: the flow bench times each corner in a session of its own, as signoff does.

Sign-off run time
-----------------

The times below are wall-clock times of ``signoff sim signoff/oshra.toml BENCH -j 3`` (-j 2 for
the start-up bench) on the extracted core, the three corners side by side, one ngspice thread a
run, on the shared 8-core machine with a load average between 1 and 12, first at commit fd6cb2b
and then with the changes below. The faults were planted by hand in copies of the project and
their rows judged with ``signoff run signoff/oshra.toml --only =spec --items=ROW -j 1``, as
signoff's fault check does, and all five failed their rows.

Model fault on one core
  Cause: signoff's fault check gives each of the five planted faults one core, so the model
  fault reran the whole model bench at the three corners one after another. A corner took 535
  to 636 s, of which 221 to 314 s were the transistors' compression ramp and 303 to 313 s their
  wake-up run, so the fault alone took about half an hour. Fix: the model bench keeps what the
  rows model_agreement, model_nf and iip3 need, which is the S-parameters and noise at every
  corner and, at typical alone, the compression ramp for a3 and the model's two tones. Its card
  leaves out what those runs do not see. The model_transient bench fits the whole card at every
  corner, compares the model's P1dB and wake time with the transistors' (project row
  model_wake), and gives the card that ``make model-card`` publishes. The model bench now takes
  159 s at typical and 7 to 10 s at the other corners, and the planted model fault fails
  model_agreement (23.8 dB) in 195 s. Every figure of the two benches equals the old model
  bench's.

Compression ramp past P1dB
  Cause: the ramp rose to -10 dBm, 20 dB beyond the highest input P1dB of the extracted core
  (-30.3 dBm at slow_cold), while the fit of a3 reads only the points up to P1dB. Copies of the
  fast_hot compression deck that stopped at -20, -15 and -10 dBm took 198, 245 and 325 s
  (scratch), because the deeply compressed end is the slowest to simulate. Fix: the ramp stops at
  -20 dBm, which leaves 10 dB for a core of less gain. a3, P1dB and the IIP3 are unchanged, and
  the measurement refuses a compression record that ends before the ramp does.

Wake record longer than its figures
  Cause: the wake bench ran a 40 ns reference and a 240 ns record, while the wake figure is read
  about 67 ns after pd falls at 20 ns and ready rises at 105 ns, and the reference's envelope is
  flat within 0.01 dB after 2 ns. A corner took 998 to 1028 s. Fix: a 20 ns reference and a 140 ns
  record, which ends 55 ns after release and 35 ns after ready. The end-level check needs the
  most. Cuts of the 240 ns records at slow_cold, where the bias tail is slowest, end 0.16 dB above
  the settled level at 110 ns, 0.09 dB at 130 ns and 0.065 dB at 140 ns, and the measurement
  refuses a record at 0.2 dB, so 140 ns leaves two thirds of that for the retuned core. A corner
  now takes 505 to 572 s. The wake, charge window, ready and fast figures are unchanged, and the
  end error reads 0.062 dB at slow_cold instead of 0.0085 dB. fast is now watched for 55 ns after
  release instead of 155 ns, which still spans the 20 to 40 ns period of the run detector's
  re-firing. At the crossing corners of 0.9 V and -20 C (fs and ff with wcs passives, ss with
  bcs), the 140 ns record ends 0.018 to 0.041 dB from the settled level with the same wake times
  as before (the wake runs of benches/crossings.py at those three corners). The model_transient
  bench's wake record stays at 130 ns, because its end-level check reads 0.105 dB at slow_cold
  there and 0.143 dB at 120 ns.

Start-up record
  Cause: with the model fault short, the start gate fault was the longest, at 362 s for the
  start-up bench's three corners on one core. The bench ran 1.2 us with pd high from 600 to
  800 ns, while at every corner the reference is within 0.02% of its settled value 190 ns after
  the supply ramp ends and 200 ns after pd falls. Fix: pd is high from 350 to 550 ns and the
  record ends at 800 ns, so each 50 ns average that the measurement takes starts that late. A
  corner now takes 79 to 93 s instead of 129 to 141 s, the fault 243 s, and the figures move by
  0.02 ns and 0.02% at most.

The whole ``.ci/run`` of commit 0235711, in a fresh clone with an empty HOME on the idle 8-core
machine on 2026-12-24, took 16 min 10 s and passed: set-up 42 s, tests 13 s, layout 10 s, and
sign-off 15 min 5 s, of which ``signoff run signoff/oshra.toml`` took 14 min 57 s (the spec
check 662 s, its fault check 234 s) and ``signoff run signoff/oshra_core.toml`` 8 s. In the
fault check, which gives each fault one core, the start gate fault took about 233 s, the model
fault 158 s, M2p's ring on vdd 68 s, the one-stage synchroniser 21 s and M4's fingers 8 s (from
the times of the files in each fault's folder). All five failed their rows. The estimate above
from the times at fd6cb2b was 49 minutes, and the review's run of the earlier core took 53
minutes on a shared machine.

The .ci/run of commit 0119435, the same circuits with a change to a plot script, took
18 min 31 s in a fresh clone with an empty HOME on the same idle machine and passed, with the
spec check at 775 s and the fault check at 266 s. The two runs give the spread of the time on
this machine.

The first ``.ci/run`` of the catalogue-inductor design, of commit 3974999 in a fresh clone beside
../shared, failed the model_nf row (see Model noise figure at slow_cold) and took 15 min 58 s,
with the spec check at 689 s and the fault check at 214 s. The run of record, run A, is that of
commit f5d45f0 after the fix. The .ci/run of commit 979ab27, which changed only the documents and
doc/plots.py, passed in the same way in 12 min 58 s (spec check 548 s, fault check 171 s). Its figures of
the rows s21, s21_mismatch, s11, nf, rejection, noise_in_band, s21_parts, stability_k_q30,
power, model_nf and model_wake equal run A's. The other rows' figures were not compared. The
.ci/run of commit 0f8ddb0, which shares the extracted-netlist check of the sweeps outside CI,
passed in a fresh clone beside ../shared with an empty HOME in 12 min 51 s (spec check 523 s,
fault check 188 s, lock PASS).

Times of the benches of the catalogue-inductor design, measured on the 8-core machine, one
ngspice thread a run, on the extracted core unless marked:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time
     - Load
   * - ``.ci/run`` of commit f5d45f0 (run A)
     - set-up, tests, layout, both sign-off configurations
     - 15 min 33 s (set-up 35 s, tests 15 s, layout 11 s, sign-off 14 min 32 s)
     - idle
   * - spec check of ``signoff run signoff/oshra.toml``
     - every bench at the three corners, temperature ends, parts model, Q 30, 40 samples
     - 604 s
     - idle, within run A
   * - fault check of ``signoff run signoff/oshra.toml``
     - five planted faults, a core each
     - 255 s
     - idle, within run A
   * - ``signoff sim ... --schematic --samples 0 -j 5`` (run B)
     - sparams, noise, power, sleep, startup, loops and wake on the schematic
     - 1 min 16 s
     - 3 wake sweep runs beside it
   * - ``signoff sim signoff/oshra.toml model -j 3``
     - model bench at the three corners
     - 3 min 2 s
     - 7 wake sweep runs and the model card beside it
   * - ``make model-card``
     - model_transient bench at typical
     - 10 min 55 s
     - 7 wake sweep runs beside it
   * - ``signoff sim signoff/oshra.toml sequencer --corner typical``
     - two sequencer records
     - 18 s
     - idle
   * - ``make crossings WORKERS=5`` (run E)
     - 65 runs at 13 corners
     - 35 min 48 s
     - 6 wake sweep runs beside it at first
   * - ``make wake-sweep PHASE=worst`` (run C), counts 0 to 3
     - 12 runs of 165 ns
     - 12.5 min a run at 3 workers; 24 min for the last 9 at 6 workers
     - crossings beside it for the last 9
   * - ``make wake-sweep PHASE=worst`` (run C), counts 4, 8 and 15
     - 9 runs of 165, 205 and 275 ns
     - 31 min 19 s at 7 workers
     - the model card and model bench beside it
   * - ``make compression-sweep`` (run F)
     - 3 corners, 3 tones
     - 7 min 48 s at 3 workers
     - not recorded
   * - ``make inductor-srf`` (run D)
     - 5 inductors, 12 resonances, 4 points
     - 6 min 25 s at 4 workers
     - not recorded

Tool facts met on the way
-------------------------

- In ngspice 45 with an OpenVAF model, noise that reaches the signal only through a ddt() of a
  node that carries only that noise gave no output noise at all, and neither did the same
  noise less its own low-pass. ``flicker_noise(k, -2)`` gives a density that rises as f and
  works, so en_rise is written that way.
- A clone of the project outside /work has no ../shared/lock, and signoff run then compares
  nothing (lock N/A). The CI run of record is made in a clone beside ../shared.
- ngspice's wrs2p needs the reference resistance as a vector (``let Rbase = 50``).
- ngspice's vlnggen names the library after a .v source only, so a .sv build comes out as
  ``.so``. The Makefile renames it.
- The resistor instance parameter ``temp`` did not set the noise temperature of a resistor in
  ngspice 45 (a 50 ohm resistor at ``temp=16.85`` in an 85 C run gave the noise of 317 K), while
  ``dtemp`` did. The noise bench makes the source resistor noiseless and adds its 290 K noise in
  the measurement instead.
- ``gt`` is an operator in ngspice's control language, so it cannot name a vector.
- The kit's rppd (an r3_cmc device) makes thermal noise in .noise: a 19.4 kOhm rppd gave
  1.75e-8 V/rtHz against 1.79e-8 for an ideal resistor of that value (scratch, typical).
- Magic's ``drc check`` before ``gds write`` removed pSD from every rppd body in the written
  GDS, and LVS then found no rppd. The layout scripts run no Magic DRC. The kit's KLayout deck
  is the check.
- The MOS generators' default Metal2 strip on each source and drain column ends 0.15 um from
  the Metal2 gate bar. KLayout reports it as M2.b, which Magic's own rules do not.
- ``goto`` finds the first label of a name anywhere in the hierarchy, and prints "Couldn't find
  label" without an error where there is none. The shared ``terminal`` procedure errors then.
- A planted fault is extracted without LVS, so only nets labelled in the core's top cell keep
  their names. An inner net comes out named after its coordinates, and a bench that probes it
  fails with no value, which signoff's fault check does not count as a catch. The benches that
  faults rerun find devices by their channel nets on labelled core nets.
- Overwriting a d_cosim library in place while ngspice runs have it loaded crashes those runs
  with no error in their logs. The wake sweep's second process copied the sequencer's library
  over the first's and ended its three runs at charge_cycles = 14. The sweep now renames a fresh
  copy into place.
- signoff's default time-out of 30 minutes a run is too close for the wake bench on the extracted
  core. It takes 12 to 15 minutes a corner in CI, and in a .ci/run of commit 7bacedd, made while
  the wake sweep kept five more ngspice runs going, all three corners passed 30 minutes and gave
  no value. The wake bench now has 45 minutes.
- signoff reads each entry of a row's out_of_reach as the path of a file that holds an attempt's
  record. Entries written as text citing the design notes were refused as missing files in the
  .ci/run of 88de1cf (an error under each pending row), so the three project rows missed then
  carried no out_of_reach key and stood in signoff/pending with their attempts named in the
  reason, until the staggered interstage met them.
- A command bench's row that gets no value (its measurement refuses the record) is not a
  catch either. The start-up bench therefore prints the reference's recovery as a figure of its
  own, which a dead reference fails.

Attempts at limits
------------------

S21 at slow_cold (row s21 and s21_mismatch, at least 10 dB)
  1. First cut of every block: 5.96 dB at slow_cold, 10.98 dB at typical (signoff sim sparams).
  2. Reuse pair at half width and 2 mA: 9.28 dB at slow_cold, 15.70 dB at typical (scratch).
  3. Ld 3.9 nH, cs load 75 ohm, 60 pF of decoupling: 10.53 dB at slow_cold, with the worst of
     40 mismatch samples at 9.20 dB (signoff sim sparams).
  4. M2p at 96 um, the reuse pair at 2.5 mA, the follower at 3.5 mA, Ld 4.2 nH, Lpk 4.5 nH, cs
     load 59 ohm: 13.65 dB at slow_cold and 12.40 dB in the worst mismatch sample (signoff run).
     Met. With M1 at 40 fingers (noise figure, attempt 4) these are 13.71 and 12.45 dB.

Noise figure (row nf, at most 5.5 dB, and the 4.5 dB stretch)
  1. First cut: 6.74 dB at typical and 7.76 dB at slow_cold, worst at 3.1 GHz, where the CG
     stage had little gain (signoff sim noise).
  2. Reuse pair at half width with Ld 3.6 nH: 4.60 dB at typical and 5.29 dB at slow_cold
     (scratch).
  3. The design of attempt 4 above: 4.56 dB at slow_cold, 4.0 dB at typical, 3.79 dB at fast_hot
     (signoff run). The 5.5 dB row is met and the 4.5 dB stretch is missed by 0.06 dB.
  4. M1 at 40 fingers and 30 uA/um instead of 32 at 37 uA/um: 4.28 dB at slow_cold and 3.57 dB
     at best (signoff run). Both rows are met, and S11 at fast_hot moved from -15.5 to -13.6 dB.

Noise figure after the retuning for layout
  Ld moved from 4.2 to 3.6 nH for the band edge, which raised the noise figure at 3.1 GHz: 5.37 dB
  at slow_cold on the schematic without wire loads and 5.18 dB on the extracted core, 4.17 dB at
  best (.ci/run of commit 7140ad4, extracted). The 5.5 dB row holds with 0.3 dB to spare,
  and the 4.5 dB stretch row is missed.

Rollett K (row stability_k, above 1)
  1. First cut: 0.86 at fast_hot (signoff sim sparams).
  2. Gate stopper of 150 to 600 ohm on M4: -0.97 to -0.64, gain falling (scratch).
  3. 40 and 60 pF of decoupling: 11 and 32 at fast_hot (scratch). Met with 60 pF.

S21 on the extracted core (rows s21, s21_mismatch and s21_extracted, at least 10 dB)
  1. First drawn core: 7.90 dB at slow_cold, 13.41 dB at typical (signoff sim sparams,
     extracted).
  2. Blocks redrawn for low wiring capacitance (see Layout): 12.42 dB at slow_cold, 17.47 dB at
     typical and 21.08 dB at fast_hot, 11.68 dB in the worst of 40 samples at slow_cold (signoff
     sim sparams, extracted). Met.
  3. The bias block lifted to the channel, which shortens its lines: 12.43 dB at slow_cold and
     11.41 dB in the worst sample (.ci/run of commit 7140ad4, extracted). Met.

Margin for layout (project row s21_margin, at least 13 dB in the worst of 40 samples at slow_cold)
  1. Floorplan wire loads of 25 to 30 fF on the rf nodes in place of the first estimates, Ld
     4.2 nH: 12.95 dB at slow_cold, nominal (scratch).
  2. Ld 3.6 nH: 13.76 dB nominal and 12.35 dB in the worst sample (signoff sim sparams,
     schematic). A search of 30 points over Ld from 2.2 to 3.3 nH, Lser 0.5 to 1 nH, Lpk 3 to
     6 nH, the cs load from 1.5 to 3.5 um of rppd and M5 from 70 to 110 fingers found no better
     slow_cold figure with less ripple (scratch).
  3. On the extracted core, Ld from 3.0 to 3.9 nH, Lser from 0.2 to 1.0 nH and Lpk from 4.0 to
     5.5 nH: at most 12.85 dB nominal (Lser 0.2 nH) against 12.42 dB (scratch, extracted). M5
     with 30 or 50 more fingers gave 0.3 dB, because the tail is out of headroom at 0.9 V.
     Missed by 1.3 dB in the worst sample. Lser stays at 0.5 nH, and the row is pending with its
     best figure, 11.41 dB in the run of commit 7140ad4.

Ripple (project row ripple, at most 4 dB at typical)
  1. Ld 3.6 nH: 7.46 dB on the schematic with the floorplan loads (scratch).
  2. A search of 40 points over Ld, Lser, Lpk, the cs load, the couplers and a series output
     rppd: at best 6.8 dB, with S21 at slow_cold at 11.1 dB (scratch).
  3. A search of 30 points over Ld, Lpk, the cs load and M5: 4.64 dB with Ld 3.3 nH, Lpk 3 nH
     and a 2.5 um cs load, but S21 at slow_cold fell to 11.87 dB (scratch). The flatter tuning
     was not taken, because it spends the margin that protects the binding S21 rows. Extracted,
     the ripple is 6.48 dB at typical (signoff sim sparams), and the row is pending.

Output match (project row s22, at most -8 dB at every corner)
  1. A series rppd of 10 um by 0.3 um between Cout and rfout: -8.28 dB at fast_hot, but S21 at
     slow_cold fell by 2.6 dB (scratch).
  2. The same at 0.5 um: -9.2 dB at fast_hot and 2.7 dB less S21 (scratch).
  3. M5 at 90 and 110 fingers with Ld, Lpk and the cs load retuned: -1.95 to -3.99 dB at
     fast_hot (scratch). The follower's output resistance 1/(gm + gmb) falls to about 8 ohm at
     fast_hot (Z22 of 8 - 12j ohm at 3.1 GHz), because its tail current follows the reference,
     while at slow_cold M4 runs at 1.78 mA. Extracted, S22 is -3.38 dB at fast_hot, -5.82 dB at
     typical and -8.87 dB at slow_cold (signoff sim sparams), and the row is pending.

Staggered interstage (rows nf and nf_stretch at both temperature ends, s21_margin, ripple, s22,
s11_margin)
  The rows above were missed with the interstage of the drawn core, and the noise figure was
  5.54 dB at slow_cold, 85 C. The staggered network changed the architecture, so its attempts
  count afresh. Each figure is from the signoff decks on the extracted core, edited in a copy
  (scratch) or drawn and run through ``signoff sim`` (signoff sim, extracted).

  1. Ld 20 nH and Lser 13 nH alone: least S21 at slow_cold 12.42 dB, ripple at typical 2.7 dB,
     noise figure 4.20 dB at slow_cold, 85 C, worst S11 -10.57 dB, S22 -5.60 dB and K 0.37 at
     fast_hot, 85 C (scratch). The noise rows were met, the S21 margin, S22 and stability were
     not.
  2. Ls 12 nH, Ld 24 nH with 60 fF across it, Lser 9 nH and a 14 ohm rppd in series with the
     output, drawn: least S21 at slow_cold 14.60 dB and 13.57 dB in the worst of 40 samples,
     ripple 0.75 dB, worst S11 -11.25 dB, worst S22 -10.53 dB, K 4.57 or more and a noise figure
     of 3.85 dB or less at every corner and both temperature ends (signoff sim, extracted). Every
     row was met, but Lser resonated the reuse input at 2.51 to 2.90 GHz, under the band.
  3. Ld 24 nH with 100 fF across it, Lser 7.5 nH, couplers of 16 and 11 um, Lpk 5.5 nH and the
     cs gate resistor at 1.2 kOhm, drawn: least S21 at slow_cold 14.84 dB and 13.48 dB in the
     worst of 40 samples, ripple at typical 1.58 dB, worst S11 -14.50 dB, worst S22 -10.68 dB at
     fast_hot, K 3.65 or more and a noise figure of 3.99 dB or less at every corner and both
     temperature ends (signoff sim, extracted), with Lser resonating at 3.42 to 3.79 GHz. Met,
     and the design of record.

  The price of the second resonance was gain below the band: S21 peaked at 1.4 to 1.5 GHz at
  22.1 dB at slow_cold, 27.0 dB at typical and 31.0 dB at fast_hot, 7.2 to 7.8 dB above the
  in-band least (signoff sim sparams, extracted), and the interstage needed inductors with
  almost no self-capacitance. The design review's F1 and F2 then asked for the redesign below.

Catalogue inductors and the skirt (project rows rejection, noise_in_band, s21_parts, s11_parts,
nf_parts, stability_k_parts, stability_delta_parts and stability_k_q30)
  The architecture changed, so the attempts count afresh. Each figure is from the signoff decks
  on the extracted core, edited in a copy (scratch) or drawn and run through ``signoff sim``.

  1. Passive changes alone at the old currents: smaller Ld and Lser with larger couplers, a
     lower CS load with a smaller Lpk, and the output coupler with a shunt inductor at rfout.
     The skirt came, but least S21 at slow_cold with the parts model was about 10.7 dB at best
     (scratch), too thin over 10 dB for mismatch and the project's margin rows.
  2. A cascode on M3 to lift the CS stage's output resistance: it took headroom from M3 at
     0.9 V and lost gain at slow_cold (scratch), and it was dropped.
  3. M3 at half its width (24 fingers of 2 um) at the same current: its gate and Miller
     capacitance had loaded reuse out and set the top of the band, and least S21 at slow_cold
     rose by about 1.7 dB (scratch). The reference runs 24% higher through a 1.6 kOhm rb, which
     lifts every stage, and typical power rises from 11.87 to 15.31 mW.
  4. The values snapped to the Delta 0402HM series (Ld 5.8 nH, Lser 2.9 nH, Lpk 3.9 nH, Lout
     2.4 nH, Ls 12 nH), XCd 80 fF, couplers of 0.9 and 0.6 pF, CS load 12.5 ohm and output
     coupler 1.75 pF, drawn and extracted (commit 5656136): with the specification's
     inductor models, least S21 at slow_cold 15.38 dB and 14.48 dB in the worst of 40 samples,
     rejection 4.34 dB or more and in-band noise share 0.525 or more; with the parts model,
     least S21 13.26 dB, worst S11 -11.22 dB, noise figure 4.66 dB or less, K 28.8 or more;
     with Q 30, K 18.6 or more (run A of the datasheet). Met, and the design of record. With
     the parts model the rejection is only 0.15 to 1.62 dB, which no row holds (see Open).

Self-resonance of the inductors, catalogue parts
  ``make inductor-srf`` on the extracted core of commit 5656136 (run D of the datasheet, 6 min
  25 s at 4 workers) puts the parts model on all five inductors, each with its named part's
  self-resonance, and sweeps that of one at a time over 3, 4, 5, 5.5, 6, 7, 8, 10, 12, 15, 20
  and 30 GHz, at slow_cold and fast_hot, each at -20 C and 85 C. A resonance holds when S21,
  S11, the noise figure, K and \|delta\| meet the specification's limits at all four points.
  Ls holds to 3 GHz and below (part 5.5 GHz), Ld to 4 GHz (part 8 GHz; at 3 GHz, S21 8.91 dB
  and NF 6.50 dB at slow_cold), Lser to 8 GHz (part 15 GHz; at 7 GHz, S21 4.21 dB at
  slow_cold), Lpk to 7 GHz (part 10 GHz; at 6 GHz, S21 9.32 dB at slow_cold) and Lout to 4 GHz
  (part 15 GHz; at 3 GHz, S21 9.42 dB). Lpk has the least margin, 1.43 times.

Self-resonance of the inductors, staggered interstage of 24 and 7.5 nH
  ``make inductor-srf`` put a capacitance across one inductor at a time, sized for a
  self-resonance from 3 to 40 GHz, and ran the sparams and noise decks on the extracted core at
  slow_cold and fast_hot, each at -20 C and 85 C. A resonance holds when S21, S11, the noise
  figure, K and \|delta\| meet the specification's limits at all four points, with S21 at
  slow_cold, -20 C kept 1.36 dB above 10 dB, the spread of the worst of 40 mismatch samples
  under the nominal figure (signoff sim sparams --samples 40, extracted). Ls holds down to
  3 GHz, Ld to 4 GHz, Lpk to 6 GHz (S21 at slow_cold 10.45 dB at 5 GHz) and Lser to 15 GHz
  (10.90 dB at 12 GHz). Capacitance across Ld adds to XCd and moves the drain tank down
  slowly. Capacitance across Lser raises its effective inductance toward 6 GHz, moves the
  series resonance under the band and takes the top of the band with it.

  Trade: a smaller Lser tolerates more capacitance. With Lser at 5.5 nH a self-resonance of
  10 GHz holds the binding rows (12.73 dB at slow_cold), but with the specification's inductor
  model, which has none, least S21 at slow_cold falls to 11.77 dB and the project's 13 dB margin
  row fails (scratch from the signoff sparams deck, extracted). Lser stays at 7.5 nH, so Lser
  must be built with a self-resonance of 15 GHz or more, about 15 fF across it. Ls, Ld and Lpk
  tolerate 10 GHz and less.

Crossing corners
----------------

``make crossings WORKERS=5`` (benches/crossings.py of commit c3f7cc5, 35 min 48 s on the
otherwise idle machine, run E of the datasheet) ran the start-up, wake, S-parameter, noise and
power benches on the extracted core of the catalogue-inductor design (the circuits and layout
of commit 5656136) at thirteen corners that the specification's ranges allow beyond the three
signed-off ones, one ngspice thread a run, outside CI. The S-parameter and noise runs hold the
specification's inductor models at each corner's own temperature.

Every figure of the specification's rows holds: the reference settles in 40.5 ns or less, the
gain in 67.5 ns or less, fast never rises after release, every wake record ends within
0.018 dB of its settled level, least S21 is 16.39 dB or more, S11 is -12.7 dB or less, S22 is
-14.9 dB or less, K is 41 or more and the noise figure is 4.43 dB or less. The power limit is
held at typical alone; the crossings draw 8.99 to 22.54 mW.

Two project figures miss at crossings, where the project's rows are not held:

- The rejection below 2 GHz is 2.82 dB at ff, 1.1 V, 85 C with wcs passives, under the 3 dB of the
  row that holds at the three sign-off corners and both temperature ends. At the other twelve
  corners it is 3.60 dB or more. The cause was not run down.
- The headroom of the bias copies goes negative at hot, low-supply corners, where the reference
  runs high and the PMOS copies' Vsd is smallest. The PMOS copy feeding the cg line sits 0.079 V
  under its saturation edge at ss, 0.9 V, 85 C with bcs passives, 0.041 V with wcs, 0.017 V at ff,
  0.9 V, 85 C and 0.004 V at sf, 0.9 V, 27 C. At ss, 0.9 V, 85 C with bcs passives, reuse out is
  0.035 V under Vdsat of M2n as well, and the follower tail has 0.003 V. The rf figures above
  still hold there, but the margins of the project's headroom rows (0.03 and 0.05 V at the
  sign-off corners) do not carry to these corners.

The in-band share of output noise is 0.515 or more (0.515 at ff, 1.1 V, 85 C, wcs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up (ns)
     - Wake (ns)
     - Edges of fast after release
     - Least S21 (dB)
     - Worst S11 (dB)
     - Worst S22 (dB)
     - Least K
     - Rejection below 2 GHz (dB)
     - Worst noise figure (dB)
     - In-band share of output noise
     - Supply power (mW)
     - Supply current (mA)
     - Reuse out over Vdsat of M2n (V)
     - Follower tail over its Vdsat (V)
     - cg copy over its Vdsat (V)
   * - tt, 1.0 V, -20 C, rppd and cmim wcs
     - 34.9
     - 66.5
     - 0
     - 18.08
     - -17.8
     - -16.6
     - 145.1
     - 3.94
     - 3.26
     - 0.558
     - 11.41
     - 11.41
     - 0.205
     - 0.200
     - 0.157
   * - fs, 0.9 V, -20 C, wcs
     - 40.3
     - 67.0
     - 0
     - 16.39
     - -20.1
     - -16.0
     - 169.3
     - 4.13
     - 3.57
     - 0.562
     - 8.99
     - 9.99
     - 0.087
     - 0.147
     - 0.105
   * - ff, 0.9 V, -20 C, wcs
     - 34.2
     - 66.5
     - 0
     - 17.60
     - -18.0
     - -16.6
     - 139.2
     - 3.60
     - 3.28
     - 0.554
     - 9.99
     - 11.11
     - 0.166
     - 0.159
     - 0.117
   * - ff, 0.9 V, 85 C, bcs
     - 33.5
     - 66.5
     - 0
     - 20.32
     - -13.2
     - -16.0
     - 41.4
     - 5.12
     - 3.50
     - 0.528
     - 18.40
     - 20.44
     - 0.048
     - 0.061
     - -0.017
   * - ss, 1.1 V, -20 C, wcs
     - 34.9
     - 66.5
     - 0
     - 18.58
     - -17.2
     - -16.4
     - 150.3
     - 4.05
     - 3.19
     - 0.562
     - 12.88
     - 11.71
     - 0.244
     - 0.248
     - 0.202
   * - ss, 0.9 V, -20 C, bcs
     - 40.4
     - 67.5
     - 0
     - 17.51
     - -19.3
     - -17.5
     - 116.6
     - 6.47
     - 3.46
     - 0.580
     - 9.72
     - 10.80
     - 0.039
     - 0.072
     - 0.005
   * - ff, 1.1 V, 85 C, wcs
     - 14.2
     - 66.2
     - 0
     - 21.71
     - -12.7
     - -14.9
     - 59.8
     - 2.82
     - 3.36
     - 0.515
     - 22.54
     - 20.49
     - 0.275
     - 0.249
     - 0.196
   * - sf, 0.9 V, 27 C, typical
     - 28.6
     - 66.7
     - 0
     - 18.57
     - -17.0
     - -17.7
     - 100.1
     - 4.75
     - 3.56
     - 0.552
     - 11.83
     - 13.14
     - 0.107
     - 0.069
     - -0.004
   * - sf, 1.1 V, 27 C, typical
     - 23.5
     - 66.2
     - 0
     - 21.40
     - -13.8
     - -15.9
     - 72.8
     - 4.43
     - 3.10
     - 0.545
     - 18.72
     - 17.02
     - 0.273
     - 0.215
     - 0.153
   * - fs, 0.9 V, 27 C, typical
     - 30.5
     - 67.0
     - 0
     - 18.40
     - -16.5
     - -17.4
     - 87.7
     - 4.62
     - 3.58
     - 0.551
     - 12.15
     - 13.50
     - 0.036
     - 0.110
     - 0.050
   * - fs, 1.1 V, 27 C, typical
     - 25.5
     - 66.5
     - 0
     - 21.40
     - -13.6
     - -15.7
     - 66.3
     - 4.30
     - 3.08
     - 0.547
     - 18.86
     - 17.15
     - 0.198
     - 0.257
     - 0.211
   * - ss, 0.9 V, 85 C, wcs
     - 18.5
     - 67.2
     - 0
     - 16.81
     - -18.9
     - -17.2
     - 120.9
     - 4.63
     - 4.43
     - 0.535
     - 11.98
     - 13.31
     - 0.013
     - 0.040
     - -0.041
   * - ss, 0.9 V, 85 C, bcs
     - 40.5
     - 67.2
     - 0
     - 17.40
     - -16.8
     - -17.6
     - 69.7
     - 7.31
     - 4.33
     - 0.541
     - 14.15
     - 15.72
     - -0.035
     - 0.003
     - -0.079

The previous core, the staggered interstage at commit 354df0e, held every figure at the same
corners, and the core before it missed S22 at ten of eleven.

Low-gain state
--------------

A static input low_gain, on dvdd levels and active high, lowers S21 by 12 dB or more and raises
IIP3, with the high-gain state unchanged but for the load of the switches left off. It enters
the core through two inverters on vdd. Three NMOS switches sit at the vss end of cmim shunts,
so each cmim's inner node stays at vss in both states and no dc node moves at a toggle. Two
take about 4 dB ahead of the reuse pair (0.4 pF from gate_n and 0.2 pF from gate_p, each into a
3.5 um switch) and one takes the rest at reuse_out (2.3 pF into a 38 um switch). The devices
are in cells/reuse_stage.sp. In the layout the gate shunts sit in a band over the couplers in
the reuse stage, and the output shunt and the inverters sit over the 2 pF coupler of the cs
stage, whose top plate is reuse_out.

Sizing runs (scratch decks outside the project: the extracted core of commit a40af97 with the
shunts added in the netlist as kit devices, an ideal gate drive, sp and noise at the three
corners, and two tones at typical):

Attempt 1, the plan's split, capacitive gate dividers and a resistive shunt at reuse_out
  0.8 and 0.55 pF from the gates with 60 and 40 um switches gave a 10 to 11.8 dB step, but the
  dividers detune the Lser series tank: in the low-gain state the response moved down and the
  rejection below 2 GHz was -8 to -6 dB. High-gain least S21 at slow_cold fell from 15.38 to
  14.22 dB. With smaller dividers (0.25 and 0.17 pF, 20 and 14 um) and 50 um at reuse_out the
  step was 15.3 to 18.1 dB, least low-gain S21 -2.45 dB at slow_cold and the rejection 0.1 to
  2.0 dB. Both fail lg_s21 or lg_rejection.

Attempt 2, resistive gate shunts (1.5 and 1.0 pF into rppd and a switch)
  The rejection stayed under 3 dB unless the output shunt was strong, and then the low-gain
  response tilted up by 5 to 7 dB from 3.1 to 6 GHz: the gate shunt damps the tanks, and S21 at
  3.1 GHz fell with the skirt. A Nelder-Mead search over five values (52 evaluations) found no
  point with both the step and least low-gain S21 more than 0.8 dB inside their limits.

Attempt 3, the switch's own resistance at the gates and at reuse_out (chosen)
  With no rppd, a 3.5 um switch damps the gate shunts, and its
  resistance rises at ss and 0.9 V, where the high-gain S21 is least, so the step is smaller
  there and least low-gain S21 gains the margin. A series rppd at reuse_out needed a wider
  switch for the same step (6 ohm and 60 um against 38 um alone) and cost 0.16 dB more of
  high-gain S21, so the output switch is the whole resistance. On-resistance from an op of the
  kit's model with the gate at vdd and 10 mV across: 3.5 um 247 ohm at typical, 348 ohm at
  slow_cold and 225 ohm at fast_hot; 38 um 22.6, 31.8 and 20.6 ohm. Scratch figures: step 13.26 to
  14.47 dB at 4 GHz, least low-gain S21 1.54 dB (slow_cold), rejection 3.75 dB or more, NF
  8.78 dB or less, high-gain least S21 14.99 dB at slow_cold.

Two-tone scratch run of the chosen split
  Extracted core of commit a40af97 with the shunts added, typical, two tones at 3.1 and
  3.2 GHz, 40 ns record at 1 ps steps. IIP3 in the low-gain state:

  .. list-table::
     :header-rows: 1

     * - Split
       - -30 dBm a tone
       - -25 dBm a tone
     * - whole step at reuse_out, 50 um switch (9.4 dB step)
       - -16.98 dBm
       - -14.67 dBm
     * - whole step at reuse_out, 10 ohm and 120 um (10.0 dB step)
       - -17.45 dBm
       - -14.47 dBm
     * - capacitive gate dividers and reuse_out (17.4 dB step)
       - -7.20 dBm
       - -6.97 dBm
     * - resistive gate shunts and reuse_out, three variants (11.7 to 13.1 dB step)
       - -4.98 to -6.84 dBm
       -
     * - chosen split (attempt 3)
       - -8.68 dBm
       - -8.44 dBm

  With the whole step at reuse_out the reuse pair takes the full swing and IIP3 stays near
  -17 dBm, as design review N2 found. The chosen split gives less step than the variants of
  -5 to -7 dBm and keeps about 1.3 dB of margin on lg_iip3. On the drawn core the model bench
  reads -8.85 dBm (typical, lg = 1, 20 ns record; 40 ns read -8.785 dBm). Each scratch run took
  6 to 7 minutes of one core.

Measured bench times (wall time of ``signoff sim`` on the extracted core, one ngspice thread,
with other jobs on the machine):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
   * - step
     - 3 (one a corner)
     - under 1 min
   * - toggle (two 5 ns references and a 47 ns record)
     - 3
     - 1 min 22 s to 1 min 53 s
   * - compression (lg = 1, ramp -25 to -7 dBm)
     - 3
     - 1 min 41 s to 1 min 58 s
   * - model, lg = 1 (with the transistor two-tone at typical)
     - 3
     - 4 min 52 s at typical, 10 s at the others
   * - sparams and noise, lg = 1, both temperature ends
     - 6 each
     - as the high-gain runs
   * - power (a two-point dc sweep of low_gain added)
     - 3
     - 16 s

Design failures met in this work
  - The first drawn core lost 1.2 dB of high-gain least S21 at slow_cold (15.38 to 14.17 dB)
    against 0.39 dB in the scratch runs. The cause is the drawn plates: the 2.3 pF cmim's bottom
    plate adds 29 fF to vss at the switch side of the output shunt, and the gate shunts' plates
    and bridges add to gate_n and gate_p. A 1.2 pF output cmim took back only 0.15 dB and cost
    the step 1.9 dB, so the values stand. s21_margin holds at 13.35 dB in the worst of 40
    samples (signoff sim sparams, slow_cold, this change; 13.35 dB again in run G, the
    .ci/run of commit 721e824). The worst high-gain noise figure rose from 4.43 to 4.72 dB
    (slow_cold, 85 C, run G), because the same load lowers the reuse stage's gain ahead of the
    later stages.
  - The layout's first cut shorted gate to source in the 38 um switch, lg_b to low_gain and lg
    to vss in the inverters, because metal2 risers of neighbouring contact columns and gate
    pads overlapped at a 0.51 um column pitch, and the band's vss line did not reach the
    western switch, whose ring then met vss only through the substrate. The gate contacts of
    the first inverter were moved to the bottom, sources tie to their rings on Metal1, gates
    leave on Metal3, and the first inverter's devices are 1 and 2 um wide so that its gate
    contact clears the drain's via.
  - The peak pad's stack met the new vss riser of the cs stage on Metal4 and shorted peak to
    vss. The riser now runs west of the pad.

CI run of the low-gain state (run G)
  The .ci/run of commit 721e824, in a fresh clone beside ../shared with an empty HOME, passed in
  14 min 21 s: SIGNOFF PASS for both configurations, lock PASS, 54 of 54 spec items in 623 s and
  5 of 5 faults in 180 s. signoff/pending is empty. The first attempt of that run, with the
  whole environment cleared, stopped in the layout stage because the venv's python3 has no
  klayout module when PYTHON_EXE is unset; the machine sets it, and the run above kept it.

CI run of the shared state reader (run H)
  After commit 06f8a59 moved the SIGNOFF_LG reading into core_netlist.py and shared the
  compression ramp deck, the .ci/run of commit 1a546ed, in a fresh clone beside ../shared with
  an empty HOME, passed in 12 min 52 s: SIGNOFF PASS for both configurations, lock PASS, 54 of
  54 spec items and 5 of 5 faults.

CI run of the committed-card rows (run J)
  The .ci/run of commit 3dcd614, in a fresh clone beside ../shared with an empty HOME on the
  otherwise idle machine, passed in 18 min 40 s: set-up 45 s, tests 15 s, layout 7 s,
  ``signoff run signoff/oshra.toml`` 17 min 23 s (56 of 56 spec items in 840 s, 5 of 5 faults in
  201 s, lock PASS) and ``signoff run signoff/oshra_core.toml`` 10 s, SIGNOFF PASS for both.
  card_agreement read 0.260 dB and lg_card_agreement 0.361 dB, as in run I.
  The .ci/run of commit 1aefd83 (documents only since run J), in a fresh clone beside ../shared
  with an empty HOME, passed in 17 min 3 s (spec check 723 s, fault check 230 s, lock PASS). The
  .ci/run of commit 3ccbe74, which shares the model bench's least-S21 reading, passed in a fresh
  clone in /tmp with an empty HOME in 15 min 2 s (56 of 56 spec items in 655 s, 5 of 5 faults in
  186 s); with no ../shared beside it the lock check was N/A there, and ``signoff run
  signoff/oshra.toml --only lock`` in the work tree printed PASS.
  The .ci/run of commit 9640d4e, which moves the cg and cs replica source straps and adds
  layout/wide_space.py to make layout, in a fresh clone beside ../shared with an empty HOME,
  passed in 18 min 19 s: set-up 38 s, tests 14 s (201 passed), layout 7 s (0 short spaces
  beside wide metal), ``signoff run signoff/oshra.toml`` 17 min 10 s (56 of 56 spec items in
  753 s, 5 of 5 faults in 276 s, lock PASS) and ``signoff run signoff/oshra_core.toml`` 10 s,
  SIGNOFF PASS for both.
  The .ci/run of commit e559ee2 (wide_space.py reads each layer once; two paragraphs rewrapped),
  in a fresh clone in /tmp with an empty HOME, passed in 21 min 54 s: set-up 50 s, tests 16 s
  (201 passed), layout 8 s (0 short spaces), ``signoff run signoff/oshra.toml`` 20 min 31 s (56
  of 56 spec items in 952 s, 5 of 5 faults in 279 s) and ``signoff run signoff/oshra_core.toml``
  9 s, SIGNOFF PASS for both. With no ../shared beside it the lock check was N/A there, and
  ``signoff run signoff/oshra.toml --only lock`` in the work tree printed PASS.

LEF abstract
  layout/oshra_core.tcl writes build/layout/oshra_core.lef with ``lef write -hide``: every pin
  on TopMetal2 and the rest of the block under obstructions. pd, charge, vdd, vss and
  low_gain gained TopMetal2 pads for it. signoff/oshra_core.toml lists the file and signoff's
  lef check passes (signoff run --only drc,lvs,lef, this change).

Committed typical card
  The high-gain card model/oshra_typical.mod was last fitted on the work tree of commit
  9b700d6, before the low-gain switches were drawn, and only the low-gain card was published
  after them. Against the extracted core at typical it gave up to 1.33 dB more S21 than the
  transistors (at 6 GHz; its least S21 in the band 20.22 dB against the core's 19.04 dB), over
  the specification's 1 dB (card_agreement, ``signoff sim signoff/oshra.toml model --corner
  typical`` at commit 3d23f80). Cause: the off capacitance of the drawn switches costs the top
  of the band about 1 dB, so the card described the earlier core, and the model benches fit
  and compare a fresh card at each corner, so no run read the committed one. Fix: at typical
  the model bench also runs the committed card of its state unchanged, and the project rows
  card_agreement and lg_card_agreement hold it to 1 dB; ``make model-card`` at commit 3d23f80
  refitted both cards (commit 338de66, 16 min). In run I (datasheet, Figures and runs) the
  committed cards differ by 0.26 dB in high gain and 0.36 dB in low gain, the low-gain card's
  parameters having moved in the fourth significant figure, and the sequencer bench passes its
  143 checks with the new card. No circuit or layout changed.

Open
----

Upper skirt and the in-band share of noise
  With the specification's inductor models, S21 at typical is 4 dB below the in-band level at
  7 GHz and 8.5 dB below at 10 GHz, and 28% of the output noise power from 0.1 to 20 GHz lies
  above 6 GHz (noise bench of signoff sim, typical, extracted, commit 63df120). The in-band
  share is 0.525 at worst on the extracted core (run A), close to the row's 0.5, and 0.36 to
  0.40 on the schematic, whose response reaches further up (run B). The parts' self-resonances
  cut the response above 7 GHz and lift the share to 0.64 to 0.71 (run A). A low-pass section
  in the back end would widen the margin on either model and is not built.

Rejection with real parts
  With the parts model the parts' capacitance lowers the top of the band, so the
  in-band least moves to 6 GHz, while S21 at 2.0 GHz rises by up to 2.3 dB. The rejection below
  2 GHz is then 0.15 to 1.62 dB at the three corners and both temperature ends (run A), against
  4.34 dB or more with the specification's models, and 2.82 dB at ff, 1.1 V, 85 C, wcs with the
  specification's models (run E). The rejection row holds the specification's model only, as
  the locked rows do. A back end tuned for the parts' capacitance, with the output high-pass
  corner raised toward the band, is the way to hold the row with both models, and it is not
  built.

Supply power at the corners
  The constant-gm reference goes as 1/R2, so the supply power is 7.85 mW at slow_cold,
  15.31 mW at typical against 16 mW, and 27.99 mW at fast_hot (run A). A reference compensated
  for the resistor corner would narrow the spread and is not built.

Headroom and rejection at crossings
  At ss, 0.9 V, 85 C with bcs passives, the PMOS copy feeding the cg line sits 0.079 V below
  its saturation edge and reuse out 0.035 V below Vdsat of M2n, and the copy is also under its
  edge at three other 0.9 V corners; at ff, 1.1 V, 85 C with wcs passives the rejection is
  2.82 dB (make crossings, run E; see Crossing corners). The specification's rows hold there.
  The project's headroom and rejection rows are held at the three sign-off corners only. A
  cascoded or lower-Vsd copy for the cg line would restore the headroom and is not built.

Compression
  IIP3 from two tones at 3.1 and 3.2 GHz is -18.50 dBm at typical (model), against the stretch of
  -10 dBm, and the input P1dB at 4 GHz is near -29 dBm (transistors, model_transient bench). The
  follower's swing into 50 ohm sets both at this gain. The low-gain state (section Low-gain
  state) serves strong signals, and the stretch row stays with the high-gain state.

Wake-up during the charge window
  While fast is high, the switch across the reuse feedback resistor loads the signal path, so the
  gain sits below its final value until release (model_transient bench, transistors). The wake
  figure is therefore the charge window plus charge injection, about 66 ns at every corner at
  charge_cycles = 4.
