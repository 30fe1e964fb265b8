Oshra 3.1 to 6 GHz low-noise amplifier
======================================

Oshra is a receive low-noise amplifier for a duty-cycled impulse radio, delivered as a hard
macro on IHP SG13G2. It amplifies 3.1 to 6 GHz between 50 ohm ports from one analog supply of
0.9 to 1.1 V, and it powers down between bursts to about 1 uA. A small SystemVerilog sequencer
on the digital supply wakes it up in a fixed number of clock cycles and raises ready once the
gain has settled.

The signal path has four stages. A common-gate input stage is matched by 1/(gm + gmb) of its
transistor. A parallel-to-series LC interstage feeds a current-reuse stage, in which an NMOS and
a PMOS share one current and both take the signal. Its two tanks are staggered: Ld with a small
capacitor across it resonates the CG drain inside the band, and Lser resonates the couplers and
the gates of the reuse stage at 3.4 to 3.8 GHz. The PMOS sits in its own n-well, held 0.45 vdd
below the supply by a resistor divider, and this forward body bias keeps the stack in saturation
at 0.9 V and -20 C. A shunt-peaked common-source stage follows, and a source follower drives the
50 ohm output. A constant-gm bias with a latched start-up circuit sets every stage. The four
inductors are lumped models with a Q of 10 outside the drawn core. Everything else is sg13_lv
MOS, rppd and cap_cmim.

Block diagram
-------------

::

                 Ls 12 nH     Ld 24 nH || XCd 100 fF
                    |            |
   rfin ──┬── cg_stage ──┬── Lser 7.5 nH ── reuse_stage ── cs_stage ──── follower ── cmim ── 14 ohm ── rfout
          Ls          cg_drain               (PMOS in own   (rppd + Lpk   (source
                                              n-well, FBB)   5.5 nH)       follower)
                 bias: beta multiplier with latched start-up, stage replicas, n-well divider and
                       clamp, power-down and fast-charge switches  <── pd, charge
   wake_sequencer (dvdd): clk, pd, charge_cycles[3:0]  ──>  charge, ready

Pins
----

The macro oshra_core is the drawn unit. The inductors connect to its pads on the board or in the
chip's top level.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Function
   * - rfin
     - input
     - TopMetal2 pad
     - RF input, 50 ohm, DC at the drop of Ls; feed through a DC block (100 pF in every bench)
   * - rfout
     - output
     - TopMetal2 pad
     - RF output, 50 ohm, AC-coupled on chip
   * - cg_drain
     - inductor port
     - TopMetal2 pad
     - drain of the common-gate stage: Ld to vdd and Lser to reuse_in
   * - reuse_in
     - inductor port
     - TopMetal2 pad
     - input of the current-reuse stage: the other end of Lser
   * - peak
     - inductor port
     - TopMetal2 pad
     - shunt-peaking node of the common-source stage: Lpk to vdd
   * - pd
     - input
     - Metal2, west edge
     - power-down, active high, dvdd levels; asynchronous
   * - charge
     - input
     - Metal2, west edge
     - fast-charge of the bias lines, active high, from the sequencer
   * - vdd, vss
     - supply
     - Metal3, west edge
     - analog supply, 0.9 to 1.1 V

The sequencer, wake_sequencer, is a separate digital block on dvdd.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 100 MHz clock
   * - pd
     - input
     - power-down, asynchronous, active high
   * - charge_cycles[3:0]
     - input
     - length of the charge window in clock periods, 0 to 15, with 0, 1 and 2 giving the least
       window of 3 periods
   * - charge
     - output
     - to the core's charge pin
   * - ready
     - output
     - high once the gain has settled

Inductors
---------

The four inductors are not part of the macro. Each is specified as a lumped model with a series
and a parallel resistance that give a Q of 10 at 3.1 and 6 GHz. A real inductor also has a
self-capacitance. The least self-resonance below is the lowest at which every binding row that
a capacitance across that inductor can move (S21, S11, noise figure, K and \|delta\|) still
holds at slow_cold and fast_hot, each at -20 C and 85 C, with S21 at slow_cold kept 1.36 dB above
its limit for the spread of the mismatch samples (``make inductor-srf`` on the extracted core,
run D). Resonances of 3, 4, 5, 6, 7, 8, 10, 12, 15, 20, 30 and 40 GHz were tried.

.. list-table::
   :header-rows: 1

   * - Inductor
     - Nets
     - Value (nH)
     - Q at 3.1 and 6 GHz
     - DC resistance (ohm)
     - Least self-resonance (GHz)
   * - Ls
     - rfin to vss
     - 12
     - 10
     - 15.4
     - 3 or less
   * - Ld
     - cg_drain to vdd
     - 24
     - 10
     - 30.8
     - 4
   * - Lser
     - cg_drain to reuse_in
     - 7.5
     - 10
     - 9.6
     - 15
   * - Lpk
     - vdd to peak
     - 5.5
     - 10
     - 7.1
     - 6

Lser is the sensitive part. A capacitance across it raises its effective inductance toward the
top of the band and moves its series resonance under the band, so S21 at slow_cold falls to
10.9 dB with a self-resonance of 12 GHz. A smaller Lser tolerates a 10 GHz resonance but gives up
the project's 13 dB margin row with an ideal inductor (design notes, Self-resonance of the
inductors). The DC resistance of Ls sets the source of M1, and the bias replica of M1 carries ten
times it (154 ohm), so Ls must be 12 nH with 15.4 ohm or the stage current moves.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - analog supply vdd
     - 0.9 to 1.1 V
   * - digital supply dvdd
     - 1.08 to 1.32 V (1.2 vdd in every bench)
   * - temperature
     - -20 to 85 C
   * - source and load
     - 50 ohm
   * - clock
     - 100 MHz
   * - inductors
     - lumped, Q of 10 at 3.1 and 6 GHz (series and parallel resistance)

The corners of the sign-off are typical (tt, 1.0 V, 27 C), slow_cold (ss, 0.9 V, -20 C, resistors
and capacitors wcs) and fast_hot (ff, 1.1 V, 85 C, resistors and capacitors bcs).

Electrical characteristics
--------------------------

Each figure comes from transistors. The extracted columns are from ``signoff run
signoff/oshra.toml`` on the extracted core (Magic's wiring capacitance and the layout's junction
areas, with the four inductor models around it) in run A, and the schematic columns from run B,
on the hand-written netlists with no wire loads, on the same circuits (see Figures and runs).
Each corner is at its own temperature: typical at 27 C, slow_cold at -20 C and fast_hot at
85 C. S21, S11 and S22 are taken from 3.1 to 6 GHz, K and \|delta\| from 0.1 to 20 GHz. The noise
figure holds the source at 290 K. Limits are the specification's. Rows marked project are the
project's own. A blank cell is a figure that the bench does not make at that corner.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Quantity
     - Limit
     - typical, extracted
     - typical, schematic
     - slow_cold, extracted
     - slow_cold, schematic
     - fast_hot, extracted
     - fast_hot, schematic
   * - S21, least (dB)
     - 10 or more
     - 19.84
     - 22.31
     - 14.84
     - 17.47
     - 23.29
     - 25.56
   * - S21, largest (dB)
     -
     - 21.41
     - 22.96
     - 16.61
     - 18.42
     - 24.72
     - 26.08
   * - S21 ripple (dB, project)
     - 4 or less at typical
     - 1.58
     - 0.65
     - 1.78
     - 0.95
     - 1.44
     - 0.52
   * - S21 in 40 mismatch samples, least (dB)
     - 10 or more; 13 or more (project)
     -
     -
     - 13.48 (13.48 to 15.77)
     - not run
     -
     -
   * - S11, worst (dB)
     - -8 or less; -10 or less (project)
     - -18.40
     - -22.27
     - -14.50
     - -16.49
     - -16.07
     - -16.05
   * - S22, worst (dB, project)
     - -8 or less
     - -13.32
     - -13.91
     - -13.02
     - -16.65
     - -10.68
     - -10.84
   * - S21 peak below the band (dB, at GHz)
     -
     - 27.0 at 1.5
     - 28.5 at 1.5
     - 22.1 at 1.4
     - 23.6 at 1.5
     - 31.0 at 1.5
     - 32.2 at 1.6
   * - Group delay spread in the band (ps)
     -
     - 120
     - 67
     - 138
     - 86
     - 99
     - 52
   * - Supply power (mW)
     - 16 or less at typical
     - 11.87
     - 11.87
     -
     -
     -
     -
   * - Power-down supply current (uA)
     - 5 or less at fast_hot
     -
     -
     -
     -
     - 1.03
     - 1.04
   * - Wake-up to S21 within 1 dB at 4 GHz, charge_cycles = 4 (ns)
     - 200 or less
     - 65.70
     - 65.45
     - 29.45
     - 32.20
     - 65.95
     - 65.70
   * - Reference settling after the supply ramp and after pd (ns)
     - 100 or less
     - 33.5
     - 24.5
     - 52.4
     - 43.8
     - 10.0
     - 13.2
   * - Phase margin of the reuse stage's dc loop (deg)
     - 45 or more
     - 95.5
     - 94.5
     - 94.5
     - 93.5
     - 96.3
     - 95.2
   * - Peak gain of the beta multiplier's loop (project)
     - 0.9 or less
     - 0.543
     - 0.543
     - 0.558
     - 0.558
     - 0.543
     - 0.543
   * - Reference current before the pd pulse (uA, project)
     - 25 or more
     - 49.7
     - 49.7
     - 30.8
     - 30.8
     - 78.9
     - 78.9
   * - Forward body bias of M2p (V, project)
     - 0.3 to 0.55
     - 0.446
     - 0.446
     - 0.403
     - 0.403
     - 0.484
     - 0.485

The specification holds S21, S11, the noise figure, K and \|delta\| at -20 C and at 85 C at
every corner, so the benches run these rows at both ends of the temperature range, each corner's
process, supply and passives kept. The noise bench runs there only. From the same runs:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Quantity
     - Limit
     - typical, -20 C
     - typical, 85 C
     - slow_cold, -20 C
     - slow_cold, 85 C
     - fast_hot, -20 C
     - fast_hot, 85 C
   * - S21, least (dB)
     - 10 or more
     - 18.66
     - 20.62
     - 14.84
     - 17.34
     - 21.92
     - 23.29
   * - S21, least, schematic (dB)
     - 10 or more
     - 21.15
     - 23.04
     - 17.47
     - 19.89
     - 24.29
     - 25.56
   * - S11, worst (dB)
     - -8 or less; -10 or less (project)
     - -17.67
     - -18.47
     - -14.50
     - -15.63
     - -18.99
     - -16.07
   * - S11, worst, schematic (dB)
     - -8 or less; -10 or less (project)
     - -21.26
     - -20.55
     - -16.49
     - -18.37
     - -18.88
     - -16.05
   * - Noise figure, worst (dB)
     - 5.5 or less; 4.5 stretch
     - 2.97
     - 3.39
     - 3.62
     - 3.99
     - 2.48
     - 2.94
   * - Noise figure, worst, schematic (dB)
     - 5.5 or less; 4.5 stretch
     - 2.88
     - 3.30
     - 3.48
     - 3.86
     - 2.42
     - 2.88
   * - Rollett K, least
     - above 1
     - 13.96
     - 7.52
     - 30.3
     - 15.65
     - 6.32
     - 3.65
   * - Rollett K, least, schematic
     - above 1
     - 12.98
     - 7.21
     - 28.5
     - 14.95
     - 5.97
     - 3.52
   * - \|delta\|, largest
     - below 1
     - 0.609
     - 0.622
     - 0.587
     - 0.601
     - 0.630
     - 0.641
   * - \|delta\|, largest, schematic
     - below 1
     - 0.609
     - 0.622
     - 0.586
     - 0.601
     - 0.630
     - 0.641

Power is held at typical alone and the power-down current at fast_hot alone, and the power bench
runs there only. The beta multiplier's loop is positive with a gain below 1 at every frequency, so
it has no crossover and its figure is its peak gain. The power, bias and headroom figures are DC,
and the wiring capacitance does not move them. The other project rows hold at every corner in
run A: the n-well at least 0.067 V above the M2p drain, reuse out at least 0.120 V above Vdsat of
M2n, the follower tail at least 0.126 V above its Vdsat, the PMOS copy feeding the cg line at
least 0.090 V above its Vdsat, the reference back within 0.01% after the pd pulse, no rising edge
of fast after release, and the end of the wake record within 0.067 dB of a settled run.

The wake-up at slow_cold is shorter than the charge window, because there the gain while charge
is high is already within 1 dB of its final value (see Power-down and wake-up).

Typical curves
--------------

.. image:: sparams.png

S21, S11 and S22 of the extracted core with its inductors at the three corners. The grey band is
3.1 to 6 GHz. The staggered interstage's second resonance lifts the gain 6 to 7 dB above the band
at 1.4 to 1.5 GHz, where no row holds it.

.. image:: noise.png

Noise figure of the extracted core, source at 290 K, at both ends of the temperature range.

.. image:: group_delay.png

Group delay of S21. It is 123 to 133 ps at 3.1 GHz and rises toward a peak just above the band,
at 6.1 to 6.3 GHz, so it varies by 99 to 138 ps across the band.

.. image:: wake.png

The 4 GHz output envelope after pd falls, with the sequencer acting at charge_cycles = 4,
against its settled level. The gain sits 0.6 dB (slow_cold), 1.4 dB (typical) and 3.8 dB
(fast_hot) low while charge is high and settles when charge falls.

``doc/plots.py`` wrote the four plots from the files of run A.

Power-down and wake-up
----------------------

With pd high every current of the core is off. The reference loop is forced off, every NMOS gate
line and the follower's gate are pulled to vss, every PMOS gate goes to vdd, and the n-well of
the reuse PMOS returns to vdd. pd and charge enter the core through inverters on vdd, so the
sequencer's dvdd levels are safe on them.

When pd falls, the bias restarts. While charge is high, switches short every bias and feedback
resistor whose time constant exceeds 5 ns, so that every AC-coupled node reaches the value it
keeps after release. During this window the gain sits 0.6 dB (slow_cold), 1.4 dB (typical) and
3.8 dB (fast_hot) below its final value, because the switch across the reuse stage's feedback
resistor loads the signal path, so at slow_cold the gain is already within 1 dB before charge
falls. When charge falls, the gain settles within about 2 ns. The step at release is charge
injection, which at slow_cold lifts the gain by up to 1 dB for a few nanoseconds and decays over
about 20 ns (model_transient bench, run A), provided that the window was long enough for the
reference to settle. The sequencer therefore holds
charge for a least window of 3 periods, at least 50 ns after pd falls (see Wake time against
charge_cycles).

The sequencer makes this timing from the 100 MHz clock.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - pd rises
     - charge rises, ready falls and the count clears at once, asynchronously, whatever the
       length of the pulse
   * - pd falls
     - the release passes a two-stage synchroniser on the first two rising clock edges, and the
       count acts on it from the third: a latency of 2 to 3 periods, set by the phase of pd
   * - charge falls
     - on the (W + 3)rd rising edge after pd falls, W + 2 to W + 3 periods after it, where the
       window W is charge_cycles, or 3 when charge_cycles is 0, 1 or 2
   * - ready rises
     - exactly two periods after charge falls

charge_cycles of 0, 1 and 2 give the timing of 3, so charge falls 50 to 60 ns after pd falls and
ready 70 to 80 ns after it. The window is loaded while the synchroniser holds the count, so a
change of the pin during a window takes effect at the next wake-up. The default of the benches
is charge_cycles = 4, with charge falling 60 to 70 ns after pd.

Wake time against charge_cycles
-------------------------------

.. image:: wake_sweep.png

Wake time is the time from pd falling until S21 at 4 GHz stays within 1 dB of its final value,
with the sequencer acting, on the extracted core (run C). pd falls 0.05 ns after the middle of a
clock period, so charge falls W + 2.5 periods after pd and ready comes 20 ns after charge falls,
where W is the window. The edges are the same at every corner. Run C ran charge_cycles 0 to 4, 8
and 15. The other settings were not run on this core; their edges follow the same rule.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - charge_cycles
     - charge falls (ns)
     - ready rises (ns)
     - wake, typical (ns)
     - wake, slow_cold (ns)
     - wake, fast_hot (ns)
   * - 0
     - 55.1
     - 75.1
     - 55.7
     - 58.7
     - 56.0
   * - 1
     - 55.1
     - 75.1
     - 55.7
     - 58.7
     - 56.0
   * - 2
     - 55.1
     - 75.1
     - 55.7
     - 58.7
     - 56.0
   * - 3
     - 55.1
     - 75.1
     - 55.7
     - 58.7
     - 56.0
   * - 4
     - 65.1
     - 85.1
     - 65.7
     - 29.4
     - 66.0
   * - 8
     - 105.1
     - 125.1
     - 105.7
     - 105.7
     - 106.0
   * - 15
     - 175.1
     - 195.1
     - 175.7
     - 175.7
     - 175.9

charge_cycles of 0, 1 and 2 give the edges and the wake times of 3, the least window. At typical
and fast_hot the gain settles 0.6 to 0.9 ns after charge falls at every setting. At slow_cold the
gain while charge is high is within about 1 dB of its final value, so the wake time is set by
the edges of that band. At charge_cycles 0 to 3 the release lifts the gain to 1.01 dB above its
final value, and it settles 3.6 ns after charge falls (58.7 ns). At 4 the gain stays within
0.8 dB from 29.4 ns on, through the release. From 8 up the plateau has drifted to 1.07 to
1.09 dB below the final value by the end of the window, so the gain settles 0.6 ns after
charge falls. (Levels from the envelopes of run C's records.) In every run, ready rises 16.4 ns
or more after the gain is within 1 dB, no rising edge of fast comes after release, and each
record ends within 0.084 dB of its settled level.

The least window of 3 periods holds charge for 50 to 60 ns after pd falls, past the 52.4 ns the
reference takes to settle at slow_cold (start-up bench, run A). On the core before the staggered
interstage and before the least window, windows of 0 and 1 period opened the switches before the
reference had settled, and ready rose 14.6 and 7.1 ns before the gain was within 1 dB (design
review, E5). The default of 4 leaves a period of margin over the least window. The wake row of
the specification is held at charge_cycles = 4, where the worst wake time is 66.0 ns against
200 ns, and 15 gives 175.9 ns at worst. The model's wake-up filter is fitted at
charge_cycles = 4 and does not show the slow settling of short windows, so the sequencer bench
checks the least window on the logic's edges instead (see Sequencer).

Sequencer
---------

wake_sequencer is synthesisable SystemVerilog (rtl/wake_sequencer.sv) with nine flops. pd sets
charge and clears ready and the count through the flops' asynchronous set and reset, and only
its release is synchronised. charge_cycles below 3 is raised to 3 as it is loaded into the count,
which gives the least window. Three checks hold it, each run by ``signoff run
signoff/oshra.toml``. The results are from run A.

.. list-table::
   :header-rows: 1

   * - Check
     - What it runs
     - Result
   * - sequencer bench
     - ngspice with the sequencer in d_cosim through Verilator and the LNA's Verilog-A model at
       its typical fit, a 100 MHz clock with 100 ps edges: 34 wake-ups, one for every
       charge_cycles from 0 to 15 at its own phase of pd, each followed by a 3 ns pd pulse
       between clock edges or a second pulse during the count, with the pin changed during a
       count. 141 checks of the window, of the least window at charge_cycles 0 to 2 (charge
       high until the 6th rising edge after pd falls and ready low until the 8th), of ready and
       of the model's gain at ready
     - 0 failed of 141
   * - reset test
     - Icarus from an unknown state, pd asserted between clock edges, the outputs sampled
       before and after clock edges
     - 0 outputs unknown
   * - flow
     - the kit's OpenROAD flow (ORFS) on sg13g2 standard cells at 100 MHz, then the kit's
       KLayout DRC on the final GDS and re-timing of the routed design at each corner alone
       with a 5% derate
     - 0 violations, slack 0.395 ns slow and 0.133 ns fast

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Flow figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - worst setup slack, 5% derate (ns)
     - 6.79
     - 7.38
   * - worst hold slack, 5% derate (ns)
     - 0.395
     - 0.133

The routed sequencer has 49 cells (825.6 um2 of cells) in a core of 10,238.7 um2, which the
power ring sets, with no routing DRC error, no antenna violation and no error in the kit's
KLayout DRC (density rules left to the chip's fill). Its leakage from the kit's typical Liberty
(1.2 V, 25 C) is 10.1 nW, on dvdd, outside the analog supply figure. The clock is constrained at
10 ns. pd has a one-period bound and no removal check, because its assertion is asynchronous by
design and its release is synchronised inside. charge_cycles is a false path, because it is
loaded only on the synchroniser's edges. The flow's own LVS does nothing on this platform and
is not run.

The figures are from the flow bench of run A, with the least window.

Behavioural model
-----------------

model/oshra.va is a Verilog-A model of the LNA with its inductors, for system simulation. It is
compiled with OpenVAF and runs in ngspice through OSDI. It carries the input impedance (rin, lin
and cin in parallel), the output impedance (rout with cout across the port), a rational gain of
two real zeros and two pole pairs built from four internal nodes, two white noise sources (one at
the input and one between the pole pairs), a cubic term a3 on the open-circuit output, held at
its peak beyond the turning point, and the wake-up as a first-order filter on the gain. The
filter's target is 0 with pd high, a plateau while charge is high, and 1 after charge falls, with
the time constants tau_charge and tau_run. Every part is continuous in time, because OpenVAF
supports no event or delay functions.

The model is fitted at each corner from runs of the extracted core: S-parameters, .noise, a
single-tone compression ramp at 4 GHz that holds -45 dBm for 10 ns and then rises 0.4 dB a ns to
-20 dBm, and a wake-up with pd and charge driven at the sequencer's timing for
charge_cycles = 4. The model then runs on the same decks and is compared. Two benches share the
work:

.. list-table::
   :header-rows: 1

   * - Bench
     - Fits
     - Figures
   * - model
     - impedances, gain and noise at every corner, and a3 at typical
     - S21 and noise figure differences at every corner, and the model's IIP3 from two tones
       at typical
   * - model_transient
     - the whole card at every corner
     - input P1dB and wake time of both, and the wake time difference, at every corner

model/oshra_typical.mod is the typical card of the model_transient bench, written by ``make
model-card``.

::

    openvaf model/oshra.va -o oshra.osdi

    * in the deck
    .include model/oshra_typical.mod
    N1 rfin rfout pd charge oshra_typical
    .control
    pre_osdi oshra.osdi
    ...

The instance name must start with N. pd and charge are read as logic levels around 0.6 V. The
model has no supply pin and draws no supply current, and it does not model S12, the DC operating
point of the pins or the noise correlation of the transistors.

The model against the extracted core, from run A. The compression ramp of both benches stops at
-20 dBm, and the model bench runs it at typical alone, for a3 and the IIP3:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - largest S21 difference, 3.1 to 6 GHz (dB)
     - 1 or less
     - 0.19
     - 0.32
     - 0.13
   * - largest noise figure difference, 3.1 to 6 GHz (dB, project)
     - 0.5 or less
     - 0.13
     - 0.21
     - 0.10
   * - wake time, transistors and model (ns)
     -
     - 65.55 and 65.23
     - 29.39 and 29.46
     - 65.68 and 65.69
   * - wake time difference (ns, project)
     - 5 or less
     - 0.32
     - 0.06
     - 0.01
   * - gain while charge is high, against the final gain (dB, model_transient fit)
     -
     - -1.45
     - -0.56
     - -3.77
   * - input P1dB at 4 GHz, transistors and model (dBm)
     -
     - -29.08 and -28.79
     - -28.65 and -28.34
     - -29.47 and -29.03
   * - a3 on the open-circuit output (1/V2, model_transient fit)
     -
     - -3.27
     - -7.62
     - -1.78
   * - IIP3 from 3.1 and 3.2 GHz tones at -35 dBm each, model (dBm)
     - -10 or more, stretch
     - -20.98, missed
     -
     -

The model_transient bench drives pd and charge from sources, with charge falling 65 ns after pd
as the sequencer releases it at charge_cycles = 4, so its wake times are close to the wake
bench's. At slow_cold the gain while charge is high is already within 1 dB of its final value,
so the wake time there is the time the gain takes to reach the plateau, about 29 ns, and not the
window. The input P1dB at 4 GHz is -28.7 to -29.5 dBm at the three corners (transistors), and
two tones of -35 dBm each sit 6 dB under it. The IIP3 comes from the model's cubic alone: no
transistor two-tone run of this core stands behind it. It misses the stretch row, as the plan's
estimate of -15 to -20 dBm at this gain foresaw, because the follower's swing into 50 ohm sets
the compression, so a lower-gain mode would be the way to reach -10 dBm. That mode is not built.

The Touchstone files of the extracted core at each corner are written by the sparams bench of
``signoff run signoff/oshra.toml`` to build/signoff/oshra/spec/sparams/CORNER/sparams.s2p (0.1
to 20 GHz, 200 points, 50 ohm). They include the four inductor models and a 100 pF DC block at
rfin.

Layout
------

.. image:: layout.png

oshra_core is 426.8 by 317.8 um (135,630 um2, from signoff's LVS of the core). It is drawn from
the kit's device generators by one Magic Tcl script a block and one for the core (layout/, ``make
layout``), clean in the kit's KLayout DRC and matched by netgen LVS in ``signoff run
signoff/oshra_core.toml``. The bias block and twelve 5 pF decoupling capacitors sit along the
bottom, a routing channel carries the bias lines, supplies, fast and pd across the core, and the
rf stages sit above it in signal order. The rf pins and the inductor ports are 8 um pads on
TopMetal2. pd, charge, vdd and vss enter on the west edge. The inductors are not part of the
macro. Density fill is left to the chip.

The reuse PMOS and its junction clamp sit in two n-wells of their own, tied to the well node.
The n-well of M2P is 2.0 um from the nearest vdd n-well (that of the fast-charge switch XSFP),
read from the GDS of the drawn core, and the clamp's is 19 um from the nearest. The beta
multiplier's PMOS and NMOS pairs are interdigitated in two-finger units with dummies at the row
ends. The PMOS copies of the reference share their gate line in rows with dummies at each end,
and each NMOS replica sits beside its PMOS copy.

The sequencer is placed and routed separately by the flow (flow/) on sg13g2 standard cells,
on a die of 140.6 by 147.4 um (see Sequencer).

Rows not met
------------

Every row of the specification is met at every corner and at both ends of the temperature
range on the extracted core, and so is every row of the project's own, except the IIP3 stretch
row, which gates nothing. signoff/pending is empty.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - IIP3, stretch (model)
     - -10 dBm or more
     - -20.98 dBm at typical
     - the follower's swing into 50 ohm sets the compression at this gain, and a lower-gain
       mode, which is not built, is the way beyond it

Figures and runs
----------------

Every figure above is from transistors unless it is marked as the model's. The runs are, all on
the circuits and layout of commit 13d5ba1 (the staggered interstage) on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlist
   * - A
     - ``make signoff``: ``signoff run signoff/oshra.toml`` with every bench at the three
       corners, the rf rows at both ends of the temperature range and 40 mismatch samples at
       slow_cold, and the five planted faults, all caught, SIGNOFF PASS; then ``signoff run
       signoff/oshra_core.toml`` (DRC, LVS, extraction and S21 of the drawn core at the three
       corners), SIGNOFF PASS
     - extracted core; the model for the model's figures; logic and flow for the sequencer
   * - B
     - ``signoff sim signoff/oshra.toml sparams noise power sleep startup loops wake
       --schematic --samples 0``
     - schematic, no wire loads
   * - C
     - ``make wake-sweep CYCLES=0-4,8,15`` (benches/wake_sweep.py), with the least window
     - extracted core
   * - D
     - ``make inductor-srf`` (benches/inductor_srf.py) at commit 2ec8d8b, whose circuits and
       layout are those of commit 13d5ba1
     - extracted core
