# Oshra

Oshra is a 3.1 to 6 GHz receive LNA hard macro on IHP SG13G2 for a duty-cycled impulse radio.
It runs from one supply of 0.9 to 1.1 V over -20 to 85 C between 50 ohm ports, and wakes from
power-down under a small SystemVerilog sequencer. A common-gate input stage is matched by its
1/gm. An LC interstage feeds a current-reuse stage whose PMOS sits in its own n-well under
forward body bias. A shunt-peaked common-source stage and a source follower drive 50 ohm. A
constant-gm bias with start-up sets every stage, holds the n-well 0.45 vdd below the supply and
collapses every current in power-down.

```
 rfin ──┬── cg_stage ──┬── Lser ── reuse_stage ── cs_stage ──── follower ── cmim ── rfout
        Ls            Ld          (FBB PMOS,     (rppd + Lpk)  (source
        │              │           own n-well)                  follower)
       vss            vdd
                 bias: beta multiplier + start-up, stage replicas, n-well divider and clamp,
                       power-down and fast-charge switches  <── pd, charge
 wake_sequencer (dvdd): clk, pd, charge_cycles[3:0]  ──>  charge, ready
```

The four inductors (Ls 20 nH, Ld 3.6 nH, Lser 0.5 nH, Lpk 4.5 nH) are lumped models with a Q
of 10 at both band edges and sit outside the core. Everything else is sg13_lv MOS, rppd and
cap_cmim, drawn in Magic from the kit's device generators (`layout/`), clean in the kit's
KLayout DRC and matched by netgen LVS. The drawn core is 426.8 by 320.9 um (136,954 um2 from
signoff's LVS).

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
the bias reference had settled at slow_cold (52.3 ns in the start-up bench), and ready then rose
before the gain was within 1 dB. The window is loaded on the synchroniser's two edges, so a
change of charge_cycles during a window applies at the next wake-up. `doc/datasheet.rst` gives
the timing, the wake time against charge_cycles and the rest of the reference manual.

## Results

Every figure below but the two rows marked with commit 20766bf is from `signoff run
signoff/oshra.toml` and, for the drawn core's row,
`signoff run signoff/oshra_core.toml`, both made by `.ci/run` in a fresh clone of commit 88de1cf
with an empty HOME on 2026-12-24. The analog rows
are transistors on the extracted core (Magic's wiring capacitance and the layout's junction
areas, with the inductor models around it). The schematic column is from `signoff sim
signoff/oshra.toml BENCH --schematic --samples 0` at commit 9c82d2e, on the hand-written
netlists with no wire loads. The corners are typical (tt, 1.0 V, 27 C), slow_cold (ss, 0.9 V,
-20 C, resistors and capacitors wcs) and fast_hot (ff, 1.1 V, 85 C, bcs). The worst corner is
named. Mismatch is 40 fixed-seed samples. `doc/datasheet.rst` has every corner.

| Row | Limit | Extracted, worst | Worst corner | Other corners, extracted | Schematic, worst |
|---|---|---|---|---|---|
| S21, least from 3.1 to 6 GHz, typical alone | 10 dB or more | 17.47 dB | typical | | 20.31 dB |
| S21, least from 3.1 to 6 GHz | 10 dB or more | 12.43 dB | slow_cold | 21.08 dB at fast_hot | 14.21 dB |
| S21 in each of 40 mismatch samples | 10 dB or more | 11.41 dB | slow_cold | | not run |
| S21 of the drawn core (signoff/oshra_core.toml) | 10 dB or more | 12.43 dB | slow_cold | 21.08 dB at fast_hot | |
| S11, worst from 3.1 to 6 GHz | -8 dB or less | -13.62 dB | fast_hot | -18.98 dB at typical | -13.63 dB |
| Noise figure, worst from 3.1 to 6 GHz (source at 290 K) | 5.5 dB or less | 5.18 dB | slow_cold | 4.17 dB at best | 5.37 dB |
| Noise figure, stretch | 4.5 dB or less | 5.18 dB, missed | slow_cold | | |
| Rollett K, least from 0.1 to 20 GHz | above 1 | 11.2 | fast_hot | | 10.9 |
| \|delta\|, largest from 0.1 to 20 GHz | below 1 | 0.55 | fast_hot | | 0.55 |
| Supply power at 1.0 V, 27 C | 16 mW or less | 11.85 mW | typical | | 11.86 mW |
| Power-down supply current at 1.1 V, 85 C, ff | 5 uA or less | 1.03 uA | fast_hot | | 1.04 uA |
| Wake-up to S21 within 1 dB at 4 GHz, charge_cycles = 4 | 200 ns or less | 67.2 ns | slow_cold | 66.2 ns at best | 65.95 ns |
| Reference settling after supply ramp and after pd | 100 ns or less | 52.3 ns | slow_cold | 9.7 ns at best | 41.5 ns |
| Phase margin of the internal loops | 45 deg or more | 92.4 deg | slow_cold | 95.4 deg at best | 91.7 deg |
| Model S21 against the extracted core, largest difference | 1 dB or less | 0.45 dB | typical | 0.13 dB at best | |
| IIP3 from 3.1 and 3.2 GHz tones (model), stretch | -10 dBm or more | -17.56 dBm, missed | typical | | |
| Failed checks of the sequencer bench | 0 | 0 of 141 (run at commit 20766bf) | | | |
| Outputs unknown after reset in Icarus | 0 | 0 (run at commit 20766bf) | | | |
| Routing and DRC violations of the sequencer's flow | 0 | 0 | | | |
| Worst slack of the sequencer at the slow corner, 5% derate | 0 ns or more | 0.315 ns (hold) | | setup 6.90 ns | |
| Worst slack of the sequencer at the fast corner, 5% derate | 0 ns or more | 0.101 ns (hold) | | setup 7.42 ns | |

The project's own rows at every corner, from the same run: forward body bias 0.40 to 0.48 V,
n-well minus the M2p drain 0.067 V or more, reuse out minus Vdsat of M2n 0.120 V or more, Vds
minus Vdsat of the follower tail 0.126 V or more, Vsd minus Vdsat of the PMOS copy feeding the
cg line 0.074 V or more, the reference at 30.8 uA or more before the pd pulse and back within
0.01% after it, a peak gain of the beta multiplier's positive loop of 0.56 or less (it has no
crossover, so the phase margin above is the reuse stage's dc loop), no rising edge of fast
after release, the end of the wake record within 0.01 dB of the settled level, and the model's
noise figure within 0.33 dB and its wake time within 0.77 ns of the transistors'. Three of the
project's rows are missed and pending, each with three recorded attempts: the 13 dB S21 margin
at slow_cold (11.41 dB), the 4 dB ripple at typical (6.48 dB, 17.5 to 23.9 dB) and S22 of -8 dB
at every corner (-3.37 dB at fast_hot, -5.81 dB at typical, -8.87 dB at slow_cold).

The two rows marked with commit 20766bf, the first with the least window, are from `signoff sim
signoff/oshra.toml sequencer` and `signoff sim signoff/oshra.toml reset` run alone at that commit.
The flow rows are from the .ci/run of 88de1cf, before the least window, and have not been run
again with it.

`make wake-sweep` ran the wake bench on the extracted core for every charge_cycles from 0 to 15
at the three corners, with the sequencer as it was before the least window. charge falls and
ready rises on the stated edges at every setting and corner. From charge_cycles = 3 up the gain
settles 1.1 to 2.1 ns after charge falls (177.2 ns at 15, the worst), but at slow_cold a window
of 0 or 1 opened the switches before the reference had settled, and ready then rose 14.6 and
7.1 ns before the gain was within 1 dB. The least window was added for this, and the sweep's
rows for charge_cycles 0 to 2 have not been run again with it. The default is 4. The table and
`doc/wake_sweep.png` are in the datasheet.

`doc/sparams.png`, `doc/noise.png`, `doc/group_delay.png` and `doc/wake.png` plot S21, S11 and
S22, the noise figure, the group delay and the wake-up envelope at the three corners.
`doc/plots.py` (`make plots` after a whole sign-off) wrote them from the files of the .ci/run of
88de1cf, `doc/wake_sweep.png` from the table of `make wake-sweep`, and `doc/layout.py` wrote
`doc/layout.png` from the built GDS.

Five faults are planted in copies of the project by signoff. Three are slips in a layout script
rebuilt by `make layout`: M4 drawn with 3 fingers instead of 30 (fails the typical S21 row), the
start device's gate dropped onto the run track (fails the reference's recovery), and M2p's n+
ring dropped onto vdd (fails the forward body bias). One is a slip in the model's equations,
the sum of the reciprocals of its two zero frequencies typed as the reciprocal of their sum
(fails the model's agreement). One is a slip in the logic, the count taking the release from
the synchroniser's first stage (fails the sequencer bench). All five were caught in the .ci/run
of 88de1cf.

`signoff/pending` holds what is still open: the three project rows above and the interstage's
series tank, which the plan asks for and which three attempts found no use for. Each has three
recorded attempts in `doc/design_notes.rst` or `doc/design_review.rst`. `signoff run
signoff/oshra.toml` therefore ends in SIGNOFF OPEN, and `signoff run signoff/oshra_core.toml`
(DRC, LVS, extraction and S21 of the drawn core) ends in SIGNOFF PASS.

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
runs one bench at one corner while designing. `make crossings` runs the start-up, wake and
S-parameter benches on the extracted core at eleven crossing corners, and `make wake-sweep` runs
the wake bench for every charge_cycles from 0 to 15 at the three corners, both outside CI.
`make wake-sweep CYCLES=0-3 CORNERS=slow_cold` runs only the chosen settings and corners.
`make model-card` fits the model at typical and writes `model/oshra_typical.mod`, which the
sequencer bench reads. `make flow` runs the sequencer through the OpenROAD flow by hand.
`.ci/run` runs the set-up, the tests, the layout and the sign-off, printing the time of each
stage and of each sign-off configuration, then prints `signoff/pending`.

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
