Oshra 3.1 to 6 GHz low-noise amplifier
======================================

Oshra is a receive low-noise amplifier for a duty-cycled impulse radio, delivered as a hard
macro on IHP SG13G2. It amplifies 3.1 to 6 GHz between 50 ohm ports from one analog supply of
0.9 to 1.1 V, and it powers down between bursts to about 1 uA. A small SystemVerilog sequencer
on the digital supply wakes it up in a fixed number of clock cycles and raises ready once the
gain has settled.

The signal path has four stages. A common-gate input stage is matched by 1/(gm + gmb) of its
transistor. A parallel-to-series LC interstage feeds a current-reuse stage, in which an NMOS and
a PMOS share one current and both take the signal. The PMOS sits in its own n-well, held 0.45 vdd
below the supply by a resistor divider, and this forward body bias keeps the stack in saturation
at 0.9 V and -20 C. A shunt-peaked common-source stage follows, and a source follower drives the
50 ohm output through a series capacitor and a shunt inductor at rfout. A constant-gm bias with
a latched start-up circuit sets every stage. The five inductors are catalogue 0402 wire-wound
parts outside the drawn core. Everything else is sg13_lv MOS, rppd and cap_cmim.

The interstage is one coupled network of Ld (5.8 nH from cg_drain to vdd, with 80 fF drawn
across it), Lser (2.9 nH from cg_drain to reuse_in) and the capacitances of the two nodes, and
it has two modes. In the low mode both nodes swing nearly in phase (17 to 19 degrees apart), at
2.3 GHz at typical. In the upper mode Lser resonates with the couplers and the gates of the
reuse stage, with the nodes 60 to 66 degrees apart, at 4.7 to 5.2 GHz. (Peaks of the impedance
seen by a current into cg_drain, in a copy of the typical sparams deck of ``signoff sim`` on
the extracted core of commit 5656136.) Lpk with the
common-source drain is a tank of Q near 3 that lifts the top of the band, where the reuse stage
has rolled off. The output coupler (1.75 pF) and the 2.4 nH shunt at rfout form a second-order
high-pass near 2.5 GHz, so the gain falls steeply below the band: at typical S21 is 20.0 dB at
3.1 GHz, 15.3 dB at 2.0 GHz, 3.9 dB at 1.5 GHz and -10.3 dB at 1.0 GHz. The 2.4 GHz WLAN band
lies on the shoulder and gets the in-band gain. With the parts model of the catalogue inductors
the top of the band falls and the shoulder rises, and the rejection below 2 GHz is only 0.15 to
1.62 dB (see Response below the band).

Block diagram
-------------

::

                 Ls 12 nH     Ld 5.8 nH || XCd 80 fF
                    |            |
   rfin ──┬── cg_stage ──┬── Lser 2.9 nH ── reuse_stage ── cs_stage ──── follower ── 1.75 pF ── 14 ohm ──┬── rfout
          Ls          cg_drain               (PMOS in own   (12.5 ohm    (source                        Lout 2.4 nH
                                              n-well, FBB)   + Lpk 3.9 nH) follower)                    to vss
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
     - RF output, 50 ohm, AC-coupled on chip; Lout to vss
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
     - TopMetal2 pad, west edge
     - power-down, active high, dvdd levels; asynchronous
   * - charge
     - input
     - TopMetal2 pad, west edge
     - fast-charge of the bias lines, active high, from the sequencer
   * - low_gain
     - input
     - TopMetal2 pad, north edge
     - low-gain state, active high, dvdd levels; static
   * - vdd, vss
     - supply
     - TopMetal2 pads on the rails, west edge
     - analog supply, 0.9 to 1.1 V

build/layout/oshra_core.lef, written by the core's layout script, is the abstract for placement:
the pins above on TopMetal2 and the rest of the block under obstructions.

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
     - length of the charge window in clock periods, 0 to 15, with 0 to 3 giving the least
       window of 4 periods
   * - charge
     - output
     - to the core's charge pin
   * - ready
     - output
     - high once the gain has settled

Inductors
---------

The five inductors are not part of the macro. Each is a Delta Electronics 0402HM wire-wound chip
inductor (the 0402HM series datasheet gives the values, the least self-resonance and the largest
DC resistance below). Every row of the specification is held with the specification's lumped
model, a series and a parallel resistance that give a Q of 10 at 3.1 and 6 GHz. The project's
parts rows hold the same S21, S11, noise figure, K and \|delta\| limits with a parts model that
adds, to that model, the capacitance that resonates the value at the part's least
self-resonance and 50 fF from each core pin to vss for the pad and the wiring.

.. list-table::
   :header-rows: 1

   * - Inductor
     - Nets
     - Part
     - Value (nH)
     - Q of the models at 3.1 and 6 GHz
     - Series resistance of the models (ohm)
     - DC resistance of the part, largest (ohm)
     - Self-resonance of the part, least (GHz)
     - Least self-resonance that holds (GHz)
   * - Ls
     - rfin to vss
     - 0402HM-120 and 15.4 ohm in series
     - 12
     - 10
     - 15.4
     - 0.14
     - 5.5
     - 3 or less
   * - Ld
     - cg_drain to vdd
     - 0402HM-5N8
     - 5.8
     - 10
     - 7.4
     - 0.12
     - 8.0
     - 4
   * - Lser
     - cg_drain to reuse_in
     - 0402HM-2N9
     - 2.9
     - 10
     - 3.7
     - 0.07
     - 15
     - 8
   * - Lpk
     - vdd to peak
     - 0402HM-3N9
     - 3.9
     - 10
     - 5.0
     - 0.07
     - 10
     - 7
   * - Lout
     - rfout to vss
     - 0402HM-2N4
     - 2.4
     - 10
     - 3.1
     - 0.05
     - 15
     - 4

The last column is the lowest self-resonance of that inductor, with the other four at their
parts' figures, at which S21, S11, the noise figure, K and \|delta\| still meet the
specification's limits at slow_cold and fast_hot, each at -20 C and 85 C (``make inductor-srf``
on the extracted core, run D). Resonances of 3, 4, 5, 5.5, 6, 7, 8, 10, 12, 15, 20 and 30 GHz
were tried. Each part resonates 1.4 times (Lpk) to 3.8 times (Lout) above that figure. Lpk has
the least margin: with its resonance at 6 GHz, S21 at slow_cold falls to 9.32 dB. Below the
figure for Lser, S21 at slow_cold falls to 4.21 dB at 7 GHz, because the capacitance across it
raises its effective inductance toward the top of the band.

Ls must be built as the part in series with a 15.4 ohm resistor (E96) to vss. The series
resistance of Ls sets the source of M1, and the bias replica of M1 carries ten times it
(154 ohm), so the stage current follows the specification's model only with that drop. With the
part alone (0.14 ohm), M1's source sits at 0.7 mV instead of 52 mV, and the supply current at
typical rises from 15.31 to 17.09 mA, over the 16 mW limit (operating point in a copy of the
typical sparams deck of ``signoff sim`` on the extracted core of commit 5656136). The resistor
is the series resistance that the specification's model already has at every frequency, so
the rows with either model hold for the part and the resistor together. The other four carry no
DC that sets a bias.

Low-gain state
--------------

low_gain selects one of two gain states. It is a static control: the gain settles within the
time given below after it changes, and ready is not affected, because the sequencer has no
low_gain input.

.. list-table::
   :header-rows: 1

   * - low_gain
     - State
     - S21 at 4 GHz, typical (step bench, run G)
     - Use
   * - low
     - high gain
     - 20.78 dB
     - normal reception
   * - high
     - low gain
     - 6.84 dB
     - strong in-band signals, such as 5 GHz WLAN close by

Two inverters on vdd take low_gain to the gates of three NMOS switches, each at the vss end of
a cmim. Two shunt the AC-coupled gates of the reuse pair (0.4 and 0.2 pF, about 4 dB), so that
the pair takes a smaller swing, and one shunts reuse_out (2.3 pF). No dc node moves when the
state changes. The switches off cost the high-gain state 1.2 dB of least S21 at slow_cold
(14.17 dB in run G against 15.38 dB in run A).

Figures in the low-gain state, extracted core, every corner and both temperature ends where
the row asks, from run G (the .ci/run of commit 721e824):

.. list-table::
   :header-rows: 1

   * - Project row
     - Limit
     - Worst
     - Where
   * - lg_s21, least S21 from 3.1 to 6 GHz
     - 0 dB or more
     - 1.86 dB
     - slow_cold, -20 C
   * - lg_step, high less low-gain S21 at 4 GHz
     - 12 dB or more
     - 12.73 dB
     - slow_cold
   * - lg_iip3, two tones at 3.1 and 3.2 GHz, -30 dBm each
     - -10 dBm or more
     - -8.85 dBm (the model card gives -3.3 dBm)
     - typical
   * - lg_p1db, input P1dB at 4 GHz
     - -20 dBm or more
     - -16.10 dBm
     - fast_hot
   * - lg_s11
     - -10 dB or less
     - -11.04 dB
     - fast_hot, 85 C
   * - lg_nf
     - 10 dB or less
     - 8.77 dB
     - slow_cold, 85 C
   * - lg_stability_k, lg_stability_delta
     - K above 1, \|delta\| below 1
     - 106, 0.60
     - fast_hot, 85 C
   * - lg_rejection, below 2.0 GHz
     - 3 dB or more
     - 3.81 dB
     - fast_hot, -20 C
   * - lg_settle, S21 at 4 GHz within 1 dB after low_gain rises or falls
     - 20 ns or less
     - 1.2 ns
     - slow_cold
   * - lg_power, low-gain over high-gain supply power
     - 1.0 or less
     - 1.00 (the switches carry no dc current)
     - typical
   * - lg_model_agreement, low-gain card against the transistors
     - 1 dB or less
     - 0.37 dB
     - slow_cold
   * - lg_card_agreement, the committed model/oshra_typical_low_gain.mod against the transistors
     - 1 dB or less
     - 0.36 dB (run I)
     - typical

.. figure:: low_gain.png

   S21 and S11 in the low-gain state at the three corners and both temperature ends, extracted
   core, from the sparams runs of run G (doc/plots.py, function low_gain).

The model's cubic term does not follow the low-gain distortion: its IIP3 is 5.5 dB above the
transistors', and no row holds it. model/oshra_typical_low_gain.mod is the typical low-gain
card, written by make model-card (see Behavioural model).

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
     - the five parts of the inductor table, or lumped models with a Q of 10 at 3.1 and 6 GHz
   * - supply feed
     - vdd through 1 ohm and 0.5 nH, with Ld and Lpk returned to vdd after it. No other supply
       network is covered. A bond wire of 1 to 1.5 nH with 0.5 ohm or less straight into vdd,
       with Ld and Lpk on the same node, oscillates.

The corners of the sign-off are typical (tt, 1.0 V, 27 C), slow_cold (ss, 0.9 V, -20 C, resistors
and capacitors wcs) and fast_hot (ff, 1.1 V, 85 C, resistors and capacitors bcs).

Electrical characteristics
--------------------------

Each figure comes from transistors. The extracted columns are from ``signoff run
signoff/oshra.toml`` on the extracted core (Magic's wiring capacitance and the layout's junction
areas, with the five inductors around it) in run A, and the schematic columns from run B, on the
hand-written netlists with no wire loads, on the same circuits (see Figures and runs). Unless a
table says otherwise, the inductors are the specification's lumped models, a Q of 10 at 3.1 and
6 GHz with no self-capacitance. Each corner is at its own temperature: typical at 27 C,
slow_cold at -20 C and fast_hot at 85 C. S21, S11 and S22 are taken from 3.1 to 6 GHz, K and
\|delta\| from 0.1 to 20 GHz. The noise figure holds the source at 290 K. Limits are the
specification's. Rows marked project are the project's own. A blank cell is a figure that the
bench does not make at that corner.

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
     - 20.13
     - 20.60
     - 15.38
     - 15.72
     - 22.98
     - 24.00
   * - S21, largest (dB)
     -
     - 22.31
     - 22.75
     - 17.79
     - 18.37
     - 25.08
     - 25.26
   * - S21 ripple (dB, project)
     - 4 or less at typical
     - 2.18
     - 2.15
     - 2.41
     - 2.65
     - 2.10
     - 1.26
   * - S21 in 40 mismatch samples, least (dB)
     - 10 or more; 13 or more (project)
     -
     -
     - 14.48 (14.48 to 15.89)
     - not run
     -
     -
   * - S11, worst (dB)
     - -8 or less; -10 or less (project)
     - -14.99
     - -14.76
     - -22.15
     - -21.67
     - -11.37
     - -11.15
   * - S22, worst (dB, project)
     - -8 or less
     - -16.64
     - -14.51
     - -14.52
     - -13.67
     - -14.64
     - -13.01
   * - Rejection below 2 GHz (dB, project)
     - 3 or more
     - 4.47
     - 4.20
     - 4.84
     - 4.19
     - 4.87
     - 5.50
   * - S21 at 2.4 GHz less the in-band least (dB)
     -
     - -0.26
     - 0.19
     - -1.27
     - -0.65
     - 1.06
     - 0.75
   * - Group delay spread in the band (ps)
     -
     - 57
     - 59
     - 50
     - 51
     - 80
     - 77
   * - In-band share of output noise power (project)
     - 0.5 or more
     - 0.549
     - 0.386
     - 0.569
     - 0.396
     - 0.525
     - 0.382
   * - Supply power (mW)
     - 16 or less at typical
     - 15.31
     - 15.31
     - 7.85
     - 7.85
     - 27.99
     - 27.99
   * - Power-down supply current (uA)
     - 5 or less at fast_hot
     -
     -
     -
     -
     -
     -
   * - Wake-up to S21 within 1 dB at 4 GHz, charge_cycles = 4 (ns)
     - 200 or less
     - 66.45
     - 66.20
     - 67.20
     - 66.20
     - 66.20
     - 65.70
   * - Reference settling after the supply ramp and after pd (ns)
     - 100 or less
     - 26.2
     - 15.9
     - 47.0
     - 41.0
     - 23.9
     - 25.9
   * - Phase margin of the reuse stage's dc loop (deg)
     - 45 or more
     - 95.2
     - 94.8
     - 94.2
     - 93.8
     - 96.2
     - 95.8
   * - Peak gain of the beta multiplier's loop (project)
     - 0.9 or less
     - 0.557
     - 0.557
     - 0.572
     - 0.572
     - 0.559
     - 0.559
   * - Reference current before the pd pulse (uA, project)
     - 25 or more
     - 65.4
     - 65.4
     - 40.4
     - 40.4
     - 104.1
     - 104.1
   * - Forward body bias of M2p (V, project)
     - 0.3 to 0.55
     - 0.445
     - 0.445
     - 0.402
     - 0.402
     - 0.481
     - 0.483

The specification holds S21, S11, the noise figure, K and \|delta\| at -20 C and at 85 C at
every corner, so the benches run these rows at both ends of the temperature range, each corner's
process, supply and passives kept. The worst noise figure is taken there. From the same runs:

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
     - 19.22
     - 20.45
     - 15.38
     - 16.81
     - 22.28
     - 22.98
   * - S21, least (dB), schematic
     - 10 or more
     - 19.56
     - 21.08
     - 15.72
     - 17.17
     - 22.94
     - 24.00
   * - S11, worst (dB)
     - -8 or less; -10 or less (project)
     - -16.48
     - -13.99
     - -22.15
     - -18.89
     - -12.82
     - -11.37
   * - S11, worst (dB), schematic
     - -8 or less; -10 or less (project)
     - -16.23
     - -13.76
     - -21.67
     - -18.69
     - -12.65
     - -11.15
   * - Noise figure, worst (dB)
     - 5.5 or less; 4.5 stretch
     - 3.08
     - 3.61
     - 3.83
     - 4.43
     - 2.56
     - 3.10
   * - Noise figure, worst (dB), schematic
     - 5.5 or less; 4.5 stretch
     - 2.92
     - 3.44
     - 3.57
     - 4.17
     - 2.46
     - 2.99
   * - Rollett K, least
     - above 1
     - 106.1
     - 60.0
     - 225.8
     - 120.9
     - 53.7
     - 32.9
   * - Rollett K, least, schematic
     - above 1
     - 99.3
     - 55.7
     - 210.7
     - 111.6
     - 51.8
     - 31.3
   * - \|delta\|, largest
     - below 1
     - 0.574
     - 0.585
     - 0.560
     - 0.570
     - 0.589
     - 0.599
   * - \|delta\|, largest, schematic
     - below 1
     - 0.574
     - 0.585
     - 0.560
     - 0.570
     - 0.589
     - 0.599
   * - Rejection below 2 GHz (dB, project)
     - 3 or more
     - 4.63
     - 4.34
     - 4.84
     - 4.63
     - 5.01
     - 4.87
   * - Rejection below 2 GHz (dB, project), schematic
     - 3 or more
     - 4.11
     - 4.40
     - 4.19
     - 4.41
     - 5.06
     - 5.50

With the parts model of the inductors (the catalogue part's self-capacitance across each and
50 fF from each core pin to vss, see Inductors), at both ends of the temperature range, run A:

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
   * - S21, least (dB, project s21_parts)
     - 10 or more
     - 17.48
     - 19.06
     - 13.26
     - 14.90
     - 20.86
     - 21.93
   * - S11, worst (dB, project s11_parts)
     - -8 or less
     - -15.79
     - -13.49
     - -19.31
     - -17.15
     - -12.65
     - -11.22
   * - Noise figure, worst (dB, project nf_parts)
     - 5.5 or less
     - 3.29
     - 3.83
     - 4.06
     - 4.66
     - 2.74
     - 3.30
   * - Rollett K, least (project stability_k_parts)
     - above 1
     - 89.5
     - 51.0
     - 183.0
     - 98.8
     - 46.6
     - 28.8
   * - \|delta\|, largest (project stability_delta_parts)
     - below 1
     - 0.574
     - 0.585
     - 0.560
     - 0.570
     - 0.589
     - 0.599
   * - Rejection below 2 GHz (dB)
     -
     - 0.75
     - 0.63
     - 0.44
     - 0.15
     - 1.52
     - 1.62
   * - S21 ripple (dB)
     -
     - 5.99
     - 5.31
     - 6.32
     - 5.69
     - 5.84
     - 5.15
   * - In-band share of output noise power
     -
     - 0.694
     - 0.666
     - 0.705
     - 0.682
     - 0.676
     - 0.643

With every inductor at a Q of 30 instead of 10 (project row stability_k_q30), each corner at its
own temperature, run A:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Quantity
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - Rollett K, least (project stability_k_q30)
     - above 1
     - 47.2
     - 141.9
     - 18.6
   * - \|delta\|, largest
     -
     - 0.777
     - 0.776
     - 0.780
   * - S21, least (dB)
     -
     - 21.95
     - 16.88
     - 24.73
   * - S11, worst (dB)
     -
     - -11.99
     - -18.54
     - -9.17
   * - Rejection below 2 GHz (dB)
     -
     - 4.27
     - 4.37
     - 4.78

Power is held at typical alone and the power-down current at fast_hot alone. The beta
multiplier's loop is positive with a gain below 1 at every frequency, so it has no crossover and
its figure is its peak gain. The power, bias and headroom figures are DC, and the wiring
capacitance does not move them. The other project rows hold at every corner in run A: the
n-well at least 0.113 V above the M2p drain, reuse out at least 0.080 V above Vdsat of M2n, the
follower tail at least 0.100 V above its Vdsat, the PMOS copy feeding the cg line at least
0.041 V above its Vdsat, the reference back within 0.01% after the pd pulse, no rising edge of
fast after release, and the end of the wake record within 0.029 dB of a settled run. At
crossing corners of 0.9 V some of these figures go negative (see Supply power at every
corner).

Supply power at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification limits the supply power at typical alone. The constant-gm reference's
current goes as 1/R2, so the power follows the resistor corner, the devices and the supply. The
three sign-off corners are from the power bench of run A, the thirteen crossings from the same
bench in run E. Every figure is the analog supply vdd with the core awake; the sequencer's dvdd
is not included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply power (mW)
     - Supply current (mA)
     - Run
   * - typical: tt, 1.0 V, 27 C, typical passives
     - 15.31
     - 15.31
     - A
   * - slow_cold: ss, 0.9 V, -20 C, wcs
     - 7.85
     - 8.72
     - A
   * - fast_hot: ff, 1.1 V, 85 C, bcs
     - 27.99
     - 25.45
     - A
   * - tt, 1.0 V, -20 C, wcs
     - 11.41
     - 11.41
     - E
   * - fs, 0.9 V, -20 C, wcs
     - 8.99
     - 9.99
     - E
   * - ff, 0.9 V, -20 C, wcs
     - 9.99
     - 11.10
     - E
   * - ff, 0.9 V, 85 C, bcs
     - 18.40
     - 20.44
     - E
   * - ss, 1.1 V, -20 C, wcs
     - 12.88
     - 11.71
     - E
   * - ss, 0.9 V, -20 C, bcs
     - 9.72
     - 10.80
     - E
   * - ff, 1.1 V, 85 C, wcs
     - 22.54
     - 20.49
     - E
   * - sf, 0.9 V, 27 C, typical
     - 11.83
     - 13.14
     - E
   * - sf, 1.1 V, 27 C, typical
     - 18.72
     - 17.02
     - E
   * - fs, 0.9 V, 27 C, typical
     - 12.15
     - 13.50
     - E
   * - fs, 1.1 V, 27 C, typical
     - 18.86
     - 17.15
     - E
   * - ss, 0.9 V, 85 C, wcs
     - 11.98
     - 13.31
     - E
   * - ss, 0.9 V, 85 C, bcs
     - 14.15
     - 15.72
     - E

The spread is 3.6 to 1 from slow_cold to fast_hot. At ss, 0.9 V, 85 C the core draws
11.98 mW with wcs passives and 14.15 mW with bcs. The redesign for catalogue inductors runs
every stage harder than the staggered interstage did (the reference 24% higher, the CG stage
at 3.3 against 2.4 mA and the CS stage at 3.8 against 3 mA), which raised typical power from
11.87 to 15.31 mW, 0.69 mW under the limit, and fast_hot from 21.66 to 27.99 mW. No reference
compensated for the resistor corner was built, so the spread is not narrowed.

The same runs of the power bench give the headroom of the bias copies. At the three sign-off
corners every headroom row holds. At four crossing corners of 0.9 V the PMOS copy feeding the cg
line sits under its saturation edge: by 0.079 V at ss, 85 C, bcs, 0.041 V at ss, 85 C, wcs,
0.017 V at ff, 85 C, bcs and 0.004 V at sf, 27 C. At ss, 0.9 V, 85 C, bcs, reuse out is also
0.035 V under Vdsat of M2n, and the follower tail has 0.003 V (run E). S21, S11, the noise
figure and K meet the specification's limits at all four (see Figures at the crossing corners).

Figures at the crossing corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` ran the start-up, wake, S-parameter, noise and power benches on the extracted
core at thirteen corners that the specification's ranges allow beyond the three signed-off ones,
each at its own temperature, with the specification's inductor models (run E). Every figure of
the specification's rows holds there. The project's rows are held at the sign-off corners only,
and two of their figures miss at crossings: the rejection below 2 GHz is 2.82 dB at ff, 1.1 V,
85 C with wcs passives, against 3 dB, and the headroom above.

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

Typical curves
--------------

.. image:: sparams.png

S21, S11 and S22 of the extracted core with the specification's inductor models at the three
corners, each at its own temperature, from 0.1 to 20 GHz, and S21 with the parts model at 85 C
(dotted). The grey band is 3.1 to 6 GHz, and the lines mark 2.0 GHz, the top of the rejection
row's span, and 2.4 GHz. The gain falls below the band through the interstage's low mode and the
output high-pass (see Response below the band). With the parts model the self-resonances cut
the response above 7 GHz.

.. image:: noise.png

Noise figure of the extracted core, source at 290 K, at both ends of the temperature range.

.. image:: group_delay.png

Group delay of S21. In the band it is largest at 3.1 GHz, 191 to 206 ps, and falls to 126 to
142 ps, a spread of 50 to 80 ps. Below the band it peaks at 2.1 to 2.3 GHz (358 to 446 ps), at
the interstage's low mode and the output high-pass.

.. image:: wake.png

The 4 GHz output envelope after pd falls, with the sequencer acting at charge_cycles = 4,
against its settled level. The gain sits 1.9 dB (slow_cold), 3.4 dB (typical) and 6.7 dB
(fast_hot) low while charge is high and settles when charge falls.

``doc/plots.py`` wrote the four plots from the files of run A, and the plot of wake time
against charge_cycles (Wake time against charge_cycles) from the table of run C.

Response below the band
-----------------------

The S-parameter plot under Typical curves shows the skirt from 0.1 to 20 GHz.

The gain falls below the band through the interstage's low mode, now at 2.3 GHz, and the
second-order high-pass of the output coupler and Lout. Input-referred, S21 at typical is
20.0 dB at 3.1 GHz, 15.3 dB at 2.0 GHz, 3.9 dB at 1.5 GHz and -10.3 dB at 1.0 GHz (probe of the
typical sparams deck, commit 5656136). The rejection, the least S21 from 3.1 to 6 GHz less the
largest S21 from 0.1 to 2.0 GHz, is a project row of 3 dB or more at every corner and both
temperature ends with the specification's inductor models, and it is met there. With the parts
model it is not, and no row holds it:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Rejection below 2 GHz (dB)
     - typical, -20 C
     - typical, 85 C
     - slow_cold, -20 C
     - slow_cold, 85 C
     - fast_hot, -20 C
     - fast_hot, 85 C
   * - specification's model
     - 4.63
     - 4.34
     - 4.84
     - 4.63
     - 5.01
     - 4.87
   * - parts model
     - 0.75
     - 0.63
     - 0.44
     - 0.15
     - 1.52
     - 1.62

The skirt is steep only below 2 GHz: S21 at 2.0 GHz is 4.3 dB under the in-band least at
typical, 85 C (run A). With the parts model the parts' capacitance lowers the top of the band, so the in-band least moves to 6 GHz (19.1 dB against 20.4 dB at typical, 85 C), and
S21 at 2.0 GHz rises from 16.1 to 18.4 dB, so the rejection falls to 0.15 to 1.62 dB. With real
parts the macro therefore gives almost no rejection at 2 GHz, and S21 at 1.5 GHz stands 13.5 dB
(typical) and 12.2 dB (slow_cold) under the in-band least, at 85 C. Retuning the back end for
the parts' capacitance, so that the rejection row holds with both models, is open (design notes,
Open).

The 2.4 GHz WLAN band lies on the shoulder and gets about the in-band gain: S21 at 2.4 GHz less
the in-band least is -1.27 to 1.06 dB (run A, every corner and temperature end). The skirt is no
filter for it, and a radio that shares a board with 2.4 GHz WLAN needs one ahead of the LNA.

The share of the output noise power from 0.1 to 20 GHz that lies in 3.1 to 6 GHz is a project
row of 0.5 or more at every corner, for a receiver that detects energy behind the LNA:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - In-band share of output noise power
     - typical
     - slow_cold
     - fast_hot
   * - specification's model, own temperature
     - 0.549
     - 0.569
     - 0.525
   * - parts model, -20 C
     - 0.694
     - 0.705
     - 0.676
   * - parts model, 85 C
     - 0.666
     - 0.682
     - 0.643

With the specification's inductor models the upper skirt is soft. At typical, S21 is 4 dB below
the in-band level at 7 GHz and 8.5 dB below at 10 GHz, and 28% of the output noise power lies
from 6 to 20 GHz (noise bench of signoff sim, typical, extracted, commit 63df120). The parts
model's self-resonances cut the response above 7 GHz, and the share rises to 0.64 to 0.71.
On the schematic with no wire loads, the response reaches further up and the share is 0.36 to
0.40 (run B), under the row's 0.5, which is held on the extracted core only.

Input P1dB below and in the band, from the model bench's single-tone compression ramp at each
tone on the extracted core (run F):

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - 1.5 GHz: P1dB (dBm), S21 (dB)
     - 2.4 GHz: P1dB (dBm), S21 (dB)
     - 4 GHz: P1dB (dBm), S21 (dB)
   * - typical
     - -22.59, 4.34
     - -30.07, 19.87
     - -29.02, 21.29
   * - slow_cold
     - -24.14, 0.84
     - -28.08, 14.14
     - -28.55, 16.62
   * - fast_hot
     - -21.08, 5.40
     - -31.34, 24.07
     - -29.53, 24.50

Each S21 is the small-signal gain at the start of that ramp. At 1.5 GHz the skirt holds the
signal at the output down, and the input P1dB is 4.4 to 8.5 dB above the 4 GHz figure. At
2.4 GHz,
on the shoulder, it is that of the band. On the core before the redesign the design review
measured -37.6 dBm at 1.5 GHz and -31.2 dBm at 2.4 GHz against -29.1 dBm at 4 GHz at typical
(design review, F1).

Power-down and wake-up
----------------------

With pd high every current of the core is off. The reference loop is forced off, every NMOS gate
line and the follower's gate are pulled to vss, every PMOS gate goes to vdd, and the n-well of
the reuse PMOS returns to vdd. pd and charge enter the core through inverters on vdd, so the
sequencer's dvdd levels are safe on them.

When pd falls, the bias restarts. While charge is high, switches short every bias and feedback
resistor whose time constant exceeds 5 ns, so that every AC-coupled node reaches the value it
keeps after release. During this window the gain sits 1.6 dB (slow_cold), 3.1 dB (typical) and
6.3 dB (fast_hot) below its final value (the plateau of the model_transient bench's fit, run I),
because the switch across the reuse stage's feedback resistor loads the signal path. When charge
falls, the gain is within 1 dB of its final value 1.1 to 2.4 ns later at every corner (run C),
provided that the window was long enough for the reference to settle. The sequencer therefore holds
charge for a least window of 4 periods, at least 60 ns after pd falls (see Wake time against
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
       window W is charge_cycles, or 4 when charge_cycles is 0 to 3
   * - ready rises
     - exactly two periods after charge falls

charge_cycles of 0 to 3 give the timing of 4, so charge falls 60 to 70 ns after pd falls and
ready 80 to 90 ns after it. The window is loaded while the synchroniser holds the count, so a
change of the pin during a window takes effect at the next wake-up. The default of the benches
is charge_cycles = 4, with charge falling 60 to 70 ns after pd.

Wake time against charge_cycles
-------------------------------

.. image:: wake_sweep.png

Wake time is the time from pd falling until S21 at 4 GHz stays within 1 dB of its final value,
with the sequencer acting, on the extracted core (run C). Run C drops pd at the worst phase,
from 24.7 to 24.8 ns, 0.2 ns before the clock edge at 25 ns, so the synchroniser takes the
release on that edge and the charge window is the shortest that each count allows after pd:
charge falls W + 2 periods and 0.4 ns after pd falls, where W is the window, and ready two
periods later. The edges are the same at every corner. Run C ran charge_cycles 0 to 4, 8 and 15
at the three corners. The other settings were not run; their edges follow the same rule.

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
     - 60.4
     - 80.4
     - 61.75
     - 62.50
     - 61.50
   * - 1
     - 60.4
     - 80.4
     - 61.75
     - 62.50
     - 61.50
   * - 2
     - 60.4
     - 80.4
     - 61.75
     - 62.50
     - 61.50
   * - 3
     - 60.4
     - 80.4
     - 61.75
     - 62.50
     - 61.50
   * - 4
     - 60.4
     - 80.4
     - 61.75
     - 62.50
     - 61.50
   * - 8
     - 100.4
     - 120.4
     - 101.75
     - 102.75
     - 101.50
   * - 15
     - 170.4
     - 190.4
     - 171.75
     - 172.75
     - 171.50

charge_cycles 0 to 3 give the edges and the wake times of 4, the least window. At every corner
and count the gain settles 1.1 to 2.4 ns after charge falls, and ready rises 17.6 ns or more
after the gain is within 1 dB of its final value. No rising edge of fast comes after release,
and each record ends within 0.024 dB of its settled level. (Figures of run C's records.)

The least window of 4 periods holds charge for at least 60.4 ns after pd falls, against the
reference's settling of 47.0 ns at slow_cold after pd (start-up bench, run A) and 40.5 ns at
the slowest crossing corner (run E). With a window of 3 periods, at slow_cold with pd falling
0.2 ns before a clock edge, charge fell 50.29 ns after pd while the start-up bench of the core
before the redesign settled in 52.37 ns (design review, F5). The default of 4 and the wake row
of the specification at charge_cycles = 4 are unchanged, and the wake bench of run A, with pd
falling at the middle of a period, gives 67.2 ns at worst against 200 ns. The model's
wake-up filter is fitted at charge_cycles = 4 and does not show the settling of short windows,
so the sequencer bench checks the least window on the logic's edges instead (see Sequencer).

Sequencer
---------

wake_sequencer is synthesisable SystemVerilog (rtl/wake_sequencer.sv) with nine flops. pd sets
charge and clears ready and the count through the flops' asynchronous set and reset, and only
its release is synchronised. Hold pd high until vdd and dvdd are up. pd is the sequencer's only
reset, and with pd low from power-up ready can rise before the gain has settled. charge_cycles
below 4 is raised to 4 as it is loaded into the count, which gives the least window. Three
checks hold it, each run by ``signoff run signoff/oshra.toml``. The sequencer bench's result is
from run I, with the typical card of commit 338de66, and those of the reset test and the flow
from run A.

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
       count. 143 checks of the window, of the least window at charge_cycles 0 to 3 (charge
       high until the 7th rising edge after pd falls and ready low until the 9th), of ready and
       of the model's gain at ready
     - 0 failed of 143
   * - reset test
     - Icarus from an unknown state, pd asserted between clock edges, the outputs sampled
       before and after clock edges
     - 0 outputs unknown
   * - flow
     - the kit's OpenROAD flow (ORFS) on sg13g2 standard cells at 100 MHz, then the kit's
       KLayout DRC on the final GDS and re-timing of the routed design at each corner alone
       with a 5% derate
     - 0 violations, slack 0.388 ns slow and 0.130 ns fast

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Flow figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - worst setup slack, 5% derate (ns)
     - 6.80
     - 7.38
   * - worst hold slack, 5% derate (ns)
     - 0.388
     - 0.130

The routed sequencer has 48 cells (827.4 um2 of cells) in a core of 10,238.7 um2, which the
power ring sets, with no routing DRC error, no antenna violation and no error in the kit's
KLayout DRC (density rules left to the chip's fill). Its leakage from the kit's typical Liberty
(1.2 V, 25 C) is 10.2 nW, on dvdd, outside the analog supply figure. The clock is constrained at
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
two real zeros and two pole pairs built from four internal nodes, three noise sources (a white
one and one whose density rises in proportion to frequency at the input, and a white one between
the pole pairs), a cubic term a3 on the open-circuit output, held at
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

model/oshra_typical.mod (high gain) and model/oshra_typical_low_gain.mod (low gain) are the
typical cards of the model_transient bench, written by ``make model-card`` on the extracted core of
commit 3d23f80. The project rows card_agreement and lg_card_agreement run each committed card as
it stands, on the sparams deck at typical, against the extracted core with the specification's
1 dB, so a change to the core that the cards no longer follow fails them until ``make
model-card`` is run again.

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

The model against the extracted core, in the high-gain state, from run I. The compression ramp of
both benches stops at -20 dBm, and the model bench runs it at typical alone, for a3 and the IIP3:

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
     - 0.26
     - 0.32
     - 0.27
   * - largest S21 difference of the committed model/oshra_typical.mod, 3.1 to 6 GHz (dB,
       project row card_agreement)
     - 1 or less
     - 0.26
     -
     -
   * - largest noise figure difference, 3.1 to 6 GHz (dB, project)
     - 0.5 or less
     - 0.06
     - 0.07
     - 0.05
   * - wake time, transistors and model (ns)
     -
     - 66.26 and 66.14
     - 67.10 and 66.08
     - 66.00 and 66.18
   * - wake time difference (ns, project)
     - 5 or less
     - 0.12
     - 1.02
     - 0.18
   * - gain while charge is high, against the final gain (dB, model_transient fit)
     -
     - -3.07
     - -1.62
     - -6.32
   * - input P1dB at 4 GHz, transistors and model (dBm)
     -
     - -28.50 and -28.41
     - -27.84 and -27.88
     - -29.14 and -28.86
   * - a3 on the open-circuit output (1/V2, model_transient fit)
     -
     - -2.41
     - -5.74
     - -1.26
   * - IIP3 from 3.1 and 3.2 GHz tones at -35 dBm each, model (dBm)
     - -10 or more, stretch
     - -18.17, missed
     -
     -

The model_transient bench drives pd and charge from sources, with charge falling 65 ns after pd
as the sequencer releases it at charge_cycles = 4, so its wake times are close to the wake
bench's. The gain while charge is high is 1.6 to 6.3 dB under its final value at every corner,
so every wake time is the window and the settling after it. The input P1dB at 4 GHz is
-29.1 to -27.8 dBm at the three corners (transistors), and
two tones of -35 dBm each sit 6 to 7 dB under it. The IIP3 comes from the model's cubic alone: no
transistor two-tone run of this core stands behind it. It misses the stretch row, as the plan's
estimate of -15 to -20 dBm at this gain foresaw, because the follower's swing into 50 ohm sets
the compression. The row is held in the high-gain state; in the low-gain state the transistors'
IIP3 is -8.85 dBm (lg_iip3, run G).

The Touchstone files of the extracted core at each corner are written by the sparams bench of
``signoff run signoff/oshra.toml`` to build/signoff/oshra/spec/sparams/CORNER/sparams.s2p (0.1
to 20 GHz, 200 points, 50 ohm). They include the five inductors' models of the specification and
a 100 pF DC block at rfin, and the files of the parts model and of Q 30 lie beside them in
CORNER_parts_1_temp_T and CORNER_q_30.

Layout
------

.. image:: layout.png

oshra_core is 430.3 by 326.5 um (140,494 um2, the area in the report of ``signoff run
signoff/oshra_core.toml`` in run A, and the sides from the bounding box of its GDS). It is drawn
from the kit's device generators by one Magic Tcl script a block and one for the core (layout/,
``make layout``), clean in the kit's KLayout DRC and matched by netgen LVS in ``signoff run
signoff/oshra_core.toml``. The space beside wide metal, which the kit's deck does not report
between two lines that are both wide, is measured on the core by layout/wide_space.py in
``make layout``, which fails on a short space. The bias block and twelve 5 pF decoupling capacitors sit
along the bottom, a routing channel carries the bias lines, supplies, fast and pd across the core,
and the rf stages sit above it in signal order. The rf pins and the inductor ports are 8 um pads
on TopMetal2. pd, charge, vdd and vss enter on the west edge. The inductors are not part of the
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

Every row of the specification and of the project's own is met at every corner and at both
ends of the temperature range on the extracted core, except the specification's IIP3 and noise
figure stretch rows, which gate nothing. signoff/pending is empty.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - IIP3, stretch (model)
     - -10 dBm or more
     - -18.17 dBm at typical (run I)
     - the follower's swing into 50 ohm sets the compression at this gain. The row is held in
       the high-gain state; the low-gain state gives -8.85 dBm (lg_iip3, transistors, run G)
   * - Noise figure, stretch (transistors)
     - 4.5 dB or less
     - 4.72 dB at slow_cold, 85 C (run G)
     - the low-gain switches, off, load the reuse stage and lower its gain ahead of the later
       stages (4.43 dB in run A, before they were drawn)

Figures that miss a project row's limit where no row holds them:

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Figure there
     - Row and where it holds
   * - rejection below 2 GHz
     - parts model, every corner and both temperature ends (run A)
     - 0.15 to 1.62 dB
     - rejection, 3 dB, with the specification's inductor models
   * - rejection below 2 GHz
     - ff, 1.1 V, 85 C, wcs passives (run E)
     - 2.82 dB
     - rejection, at the three sign-off corners
   * - PMOS copy feeding the cg line over its Vdsat
     - four crossing corners at 0.9 V (run E)
     - -0.079 to -0.004 V
     - cg_copy_headroom, 0.03 V, at the three sign-off corners
   * - reuse out over Vdsat of M2n
     - ss, 0.9 V, 85 C, bcs passives (run E)
     - -0.035 V
     - reuse_headroom, 0.05 V, at the three sign-off corners
   * - follower tail over its Vdsat
     - ss, 0.9 V, 85 C, bcs passives (run E)
     - 0.003 V
     - tail_headroom, 0.05 V, at the three sign-off corners
   * - in-band share of output noise power
     - schematic, every corner (run B)
     - 0.364 to 0.402
     - noise_in_band, 0.5, on the extracted core

Figures and runs
----------------

Every figure above is from transistors unless it is marked as the model's. The runs are, all on
the circuits and layout of commit 5656136 (the catalogue inductors) on 2026-12-25, with the
later commits named changing only the sequencer's least window, the model, the benches that
report and the documents:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlist
   * - A
     - ``bash .ci/run`` of commit f5d45f0 in a fresh clone beside ../shared with an empty HOME:
       ``make signoff``, which ran ``signoff run signoff/oshra.toml`` with every bench at the
       three corners, the rf rows at both ends of the temperature range, the parts model at
       both ends, Q 30 at each corner and 40 mismatch samples at slow_cold, and the five planted
       faults, all caught, SIGNOFF PASS; then ``signoff run signoff/oshra_core.toml`` (DRC,
       LVS, extraction and S21 of the drawn core at the three corners), SIGNOFF PASS
     - extracted core; the model for the model's figures; logic and flow for the sequencer
   * - B
     - ``signoff sim signoff/oshra.toml sparams noise power sleep startup loops wake
       --schematic --samples 0 -j 5`` at commit 63df120
     - schematic, no wire loads
   * - C
     - ``make wake-sweep PHASE=worst`` (benches/wake_sweep.py) at charge_cycles 0 to 3 (commit
       17e74bf) and 4, 8 and 15 (commit 9b700d6), with the least window of 4 periods
     - extracted core
   * - D
     - ``make inductor-srf`` (benches/inductor_srf.py) on the circuits of commit 5656136
     - extracted core
   * - E
     - ``make crossings WORKERS=5`` (benches/crossings.py of commit c3f7cc5)
     - extracted core
   * - F
     - ``make compression-sweep`` (benches/compression_sweep.py) on the circuits of commit
       5656136
     - extracted core
   * - I
     - ``signoff sim signoff/oshra.toml model model_transient sequencer --corner
       typical,slow_cold,fast_hot -j 7`` at commit 338de66 (the low-gain state drawn, the
       typical cards refitted), both gain states
     - extracted core; the model; logic for the sequencer
