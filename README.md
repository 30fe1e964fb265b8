# Oshra

Oshra is a 3.1 to 6 GHz receive LNA hard macro on IHP SG13G2 for a duty-cycled impulse radio. It
runs from one supply of 0.9 to 1.1 V over -20 to 85 C between 50 ohm ports, and wakes from
power-down under a small SystemVerilog sequencer. A common-gate input stage is matched by its
1/gm. A staggered parallel-to-series LC interstage feeds a current-reuse stage whose PMOS sits
in its own n-well under forward body bias. A shunt-peaked common-source stage and a source
follower drive 50 ohm. A constant-gm bias with start-up sets every stage, holds the n-well 0.45
vdd below the supply and collapses every current in power-down.

```
 rfin ──┬── cg_stage ──┬── Lser ── reuse_stage ── cs_stage ──── follower ── cmim ── Ro ── rfout
        Ls          Ld || Cd      (FBB PMOS,     (rppd + Lpk)  (source            (14 ohm
        │              │           own n-well)                  follower)          rppd)
       vss            vdd
                 bias: beta multiplier + start-up, stage replicas, n-well divider and clamp,
                       power-down and fast-charge switches  <── pd, charge
 wake_sequencer (dvdd): clk, pd, charge_cycles[3:0]  ──>  charge, ready
```

The four inductors (Ls 12 nH, Ld 24 nH, Lser 7.5 nH, Lpk 5.5 nH) are lumped models with a Q
of 10 at both band edges and sit outside the core. Ld, with 100 fF drawn across it, resonates the
CG drain inside the band, and Lser resonates the couplers and gates of the reuse stage at 3.42 to
3.79 GHz over the corners and temperature ends. Lser needs a self-resonance of 15 GHz or more,
the other three tolerate 6 GHz or less (`make inductor-srf`, datasheet section Inductors).
Everything else is sg13_lv MOS, rppd and cap_cmim, drawn in Magic from the kit's device
generators (`layout/`), clean in the kit's KLayout DRC and matched by netgen LVS. The drawn core
is 426.8 by 317.8 um (135,630 um2 from signoff's LVS).

The specification asks for two of the kit's rules, LU.b (every N+ area outside a well within
20 um of a substrate tie) and the spacing beside wide metal, to be measured by a script of the
project's own as well. Those scripts are not written. Both rules are in the kit's KLayout DRC
deck, which `signoff run signoff/oshra_core.toml` runs on the drawn core and which passes, and the
project writes no check that signoff makes.

![The drawn core](doc/layout.png)

## Wake-up

pd is asynchronous to the sequencer's 100 MHz clock. A high level on pd powers the core down
and, through the flops' asynchronous set and reset, raises charge, drops ready and clears the
count at once, whatever the length of the pulse. Only the release is synchronised. The two-stage
synchroniser passes the fall of pd on the first two rising clock edges, and the count acts on it
from the third, so the synchroniser's latency is 2 to 3 periods (20 to 30 ns), set by the phase
of pd. charge then stays high for a window of charge_cycles periods, or of 3 periods when
charge_cycles is 0, 1 or 2, and falls on the (window + 3)rd rising edge after pd falls. ready
rises exactly two periods later. The least window of 3 periods keeps the fast-charge switches
closed for at least 50 ns after pd falls, because windows of 0 and 1 period opened them before
the bias reference had settled at slow_cold (52.4 ns in the start-up bench), and ready then rose
before the gain was within 1 dB. The window is loaded on the synchroniser's two edges, so a
change of charge_cycles during a window applies at the next wake-up. `doc/datasheet.rst` gives
the timing, the wake time against charge_cycles and the rest of the reference manual.

## Results

Every figure below is from `make signoff` on the circuits and layout of commit 13d5ba1 (the
staggered interstage) on 2026-12-24, which ran `signoff run signoff/oshra.toml` and `signoff
run signoff/oshra_core.toml` and ended in SIGNOFF PASS for both. The analog rows are
transistors on the extracted core (Magic's wiring capacitance and the layout's junction areas,
with the inductor models around it). The schematic column is from `signoff sim
signoff/oshra.toml sparams noise power sleep startup loops wake --schematic --samples 0` on the
same circuits, on the hand-written netlists with no wire loads. The corners are typical (tt,
1.0 V, 27 C), slow_cold (ss, 0.9 V, -20 C, resistors and capacitors wcs) and fast_hot (ff,
1.1 V, 85 C, bcs). The specification holds S21, S11, the noise figure, K and \|delta\| at -20 C
and at 85 C at every corner, and those rows name the temperature of their worst figure.
Mismatch is 40 fixed-seed samples. `doc/datasheet.rst` has every corner and names each run.

| Row | Limit | Extracted, worst | Worst point | Best point, extracted | Schematic, worst |
|---|---|---|---|---|---|
| S21, least from 3.1 to 6 GHz, typical alone | 10 dB or more | 19.84 dB | typical | | 22.31 dB |
| S21, least from 3.1 to 6 GHz | 10 dB or more | 14.84 dB | slow_cold, -20 C | 23.29 dB at fast_hot, 85 C | 17.47 dB |
| S21 in each of 40 mismatch samples | 10 dB or more | 13.48 dB | slow_cold, sample 14 | 15.77 dB | not run |
| S21 of the drawn core (signoff/oshra_core.toml) | 10 dB or more | 14.84 dB | slow_cold | 23.29 dB at fast_hot | |
| S11, worst from 3.1 to 6 GHz | -8 dB or less | -14.50 dB | slow_cold, -20 C | -18.99 dB at fast_hot, -20 C | -16.05 dB |
| Noise figure, worst from 3.1 to 6 GHz (source at 290 K) | 5.5 dB or less | 3.99 dB | slow_cold, 85 C | 2.48 dB at fast_hot, -20 C | 3.86 dB |
| Noise figure, stretch | 4.5 dB or less | 3.99 dB, met | slow_cold, 85 C | | 3.86 dB |
| Rollett K, least from 0.1 to 20 GHz | above 1 | 3.65 | fast_hot, 85 C | 30.3 at slow_cold, -20 C | 3.52 |
| \|delta\|, largest from 0.1 to 20 GHz | below 1 | 0.64 | fast_hot, 85 C | 0.59 at slow_cold, -20 C | 0.64 |
| Supply power at 1.0 V, 27 C | 16 mW or less | 11.87 mW | typical | | 11.87 mW |
| Power-down supply current at 1.1 V, 85 C, ff | 5 uA or less | 1.03 uA | fast_hot | | 1.04 uA |
| Wake-up to S21 within 1 dB at 4 GHz, charge_cycles = 4 | 200 ns or less | 65.95 ns | fast_hot | 29.45 ns at slow_cold | 65.70 ns |
| Reference settling after supply ramp and after pd | 100 ns or less | 52.4 ns | slow_cold | 10.0 ns at fast_hot | 43.8 ns |
| Phase margin of the internal loops | 45 deg or more | 94.5 deg | slow_cold | 96.3 deg at fast_hot | 93.5 deg |
| Model S21 against the extracted core, largest difference | 1 dB or less | 0.32 dB | slow_cold | 0.13 dB at fast_hot | |
| IIP3 from 3.1 and 3.2 GHz tones (model), stretch | -10 dBm or more | -20.98 dBm, missed | typical | | |
| Failed checks of the sequencer bench | 0 | 0 of 141 | | | |
| Outputs unknown after reset in Icarus | 0 | 0 | | | |
| Routing and DRC violations of the sequencer's flow | 0 | 0 | | | |
| Worst slack of the sequencer at the slow corner, 5% derate | 0 ns or more | 0.395 ns (hold) | | setup 6.79 ns | |
| Worst slack of the sequencer at the fast corner, 5% derate | 0 ns or more | 0.133 ns (hold) | | setup 7.38 ns | |

The project's own rows, from the same run, all met: S21 of 13 dB or more in the worst of 40
samples at slow_cold (13.48 dB), ripple of 4 dB or less at typical (1.58 dB, 19.84 to
21.41 dB), S22 of -8 dB or less at every corner (-10.68 dB at fast_hot, -13.32 dB at typical,
-13.02 dB at slow_cold), S11 of -10 dB or less at every corner and both temperature ends
(-14.50 dB), forward body bias 0.40 to 0.48 V, n-well minus the M2p drain 0.067 V or more,
reuse out minus Vdsat of M2n 0.120 V or more, Vds minus Vdsat of the follower tail 0.126 V or
more, Vsd minus Vdsat of the PMOS copy feeding the cg line 0.090 V or more, the reference at
30.8 uA or more before the pd pulse and back within 0.01% after it, a peak gain of the beta
multiplier's positive loop of 0.56 or less (it has no crossover, so the phase margin above is
the reuse stage's dc loop), no rising edge of fast after release, the end of the wake record
within 0.067 dB of the settled level, and the model's noise figure within 0.21 dB and its wake
time within 0.32 ns of the transistors'. The input P1dB at 4 GHz is -29.08 dBm at typical,
-28.65 dBm at slow_cold and -29.47 dBm at fast_hot (transistors, model_transient bench).

The wake-up at slow_cold is 29.45 ns, shorter than the charge window, because there the gain
while charge is high is already within 1 dB of its final value. At typical and fast_hot it sits
1.4 and 3.8 dB low until charge falls.

The staggered interstage gives the response a second peak below the band: S21 reaches 22.1 dB
at slow_cold, 27.0 dB at typical and 31.0 dB at fast_hot at 1.4 to 1.5 GHz, 6 to 7 dB above the
band. No row holds the gain outside the band.

`make crossings` ran the start-up, wake, S-parameter and noise benches at thirteen corners
beyond the three signed-off ones, among them ss at 0.9 V and 85 C with wcs and bcs passives, on
the circuits of this core, and every figure held its row (`doc/design_notes.rst`, Crossing
corners). `make wake-sweep` ran the wake bench at charge_cycles 0 to 4, 8 and 15 at the three
corners with the least window. In every run ready rose 16.4 ns or more after the gain was
within 1 dB of its final value (at slow_cold, charge_cycles 0 to 3: wake 58.7 ns, ready
75.1 ns). The datasheet has the table and `doc/wake_sweep.png`.

`doc/sparams.png`, `doc/noise.png`, `doc/group_delay.png` and `doc/wake.png` plot S21, S11 and
S22, the noise figure at both temperature ends, the group delay and the wake-up envelope at the
three corners. `doc/plots.py` (`make plots` after a whole sign-off) wrote them from the files of
the `make signoff` run above, `doc/wake_sweep.png` from the table of `make wake-sweep`, and
`doc/layout.py` wrote `doc/layout.png` from the built GDS.

Five faults are planted in copies of the project by signoff. Three are slips in a layout script
rebuilt by `make layout`: M4 drawn with 3 fingers instead of 30 (fails the typical S21 row), the
start device's gate dropped onto the run track (fails the reference's recovery), and M2p's n+
ring dropped onto vdd (fails the forward body bias). One is a slip in the model's equations,
the sum of the reciprocals of its two zero frequencies typed as the reciprocal of their sum
(fails the model's agreement). One is a slip in the logic, the count taking the release from
the synchroniser's first stage (fails the sequencer bench). All five were caught in the `make
signoff` run above.

`signoff/pending` is empty: every row of the specification and of the project is met, and the
only row missed, the IIP3 stretch row, gates nothing. A lower-gain mode, which is not built,
would be the way to it.

## Set-up and run

Two commands set up a fresh machine of this kind and run everything. They need root for
apt-get, and the machine image's ngspice, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, KLayout with its Python module,
signoff and the IHP SG13G2 PDK under `$PDK_ROOT`.

| What | Command |
|---|---|
| main job: build the sequencer for co-simulation and the layout, and run sign-off | `bash .ci/setup && make signoff` |
| tests of the measurement code | `bash .ci/setup && make test` |

`make layout` builds each block and the core in `build/layout` (the GDS that signoff reads has
EXTBlock added over every rppd by `layout/mend_rppd.py`). `make sim BENCH=sparams CORNER=typical`
runs one bench at one corner while designing. `make crossings` runs the start-up, wake,
S-parameter and noise benches on the extracted core at thirteen crossing corners, `make
wake-sweep` runs the wake bench for every charge_cycles from 0 to 15 at the three corners, and
`make inductor-srf` finds the least self-resonance of each inductor that the rf rows allow, all
outside CI. `make wake-sweep CYCLES=0-3 CORNERS=slow_cold` runs only the chosen settings and
corners.
`make model-card` fits the model at typical and writes `model/oshra_typical.mod`, which the
sequencer bench reads. `make flow` runs the sequencer through the OpenROAD flow by hand.
`.ci/run` runs the set-up, the tests, the layout and the sign-off, printing the time of each
stage and of each sign-off configuration, then prints `signoff/pending`. In a fresh clone of
commit 0235711 with an empty HOME on an idle 8-core machine it took 16 min 10 s (18 min 31 s for
commit 0119435), and it ran the
same row values as the `make signoff` run of the Results.

## Sign-off tool

The project needs the `signoff` command of the machine image. It runs the benches at every
corner and sample, holds each figure to the specification and to the project's own rows, and
plants the faults listed in `signoff/oshra.toml`. `signoff/oshra_core.toml` holds DRC, LVS and
extraction of the drawn core and its S21 with the inductor models. Its last line is the verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Contents

| Path | What |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, the core, the top level with inductors and the inductor model |
| `layout/` | one Magic Tcl script a block and one for the core, their shared wire and placement procedures, and the rppd mend |
| `rtl/` | the wake-up sequencer and its wrapper for ngspice's d_cosim |
| `model/` | the Verilog-A model of the LNA and its generated typical card |
| `flow/` | the OpenROAD flow's design configuration, constraints and re-timing script for the sequencer |
| `benches/` | the ngspice decks, the command benches (power, startup, loops, model, model_transient, sequencer, reset, flow) and the crossing and wake sweeps |
| `oshra_measure/` | S-parameter, noise figure, settling, loop-gain, model-fit, sequencer-record and flow-report measurements (numpy, scipy, scikit-rf) |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the copies of the locked limits, the pending list |
| `doc/` | the datasheet, the design review, the design notes, the plots and the scripts that write them |

The Python packages named by the specification (numpy, scipy, scikit-rf, pytest) are all
served and are installed into `.venv` by `make setup`.
