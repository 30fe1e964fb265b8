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

The four inductors (Ls 20 nH, Ld 4.2 nH, Lser 0.5 nH, Lpk 4.5 nH) are lumped models with a Q
of 10 at both band edges and sit outside the core. Everything else is sg13_lv MOS, rppd and
cap_cmim.

## Results

Every figure below comes from one run of `signoff run signoff/oshra.toml`, made by `.ci/run` in
a fresh clone of commit e336b7d on 2026-12-23, on the schematic (hand-written SPICE with
junction areas and estimated wire loads, no layout yet), at the corners typical (tt, 1.0 V, 27
C), slow_cold (ss, 0.9 V, -20 C, resistors and capacitors wcs) and fast_hot (ff, 1.1 V, 85 C,
bcs). The worst corner is named. Mismatch is 40 fixed-seed samples.

| Row | Limit | Worst figure | Worst corner | Other corners |
|---|---|---|---|---|
| S21, least from 3.1 to 6 GHz, typical alone | 10 dB or more | 18.7 dB | typical | |
| S21, least from 3.1 to 6 GHz | 10 dB or more | 13.7 dB | slow_cold | 22.2 dB at fast_hot |
| S21 in each of 40 mismatch samples | 10 dB or more | 12.5 dB | slow_cold | |
| S11, worst from 3.1 to 6 GHz | -8 dB or less | -13.6 dB | fast_hot | -17.4 dB at best |
| Noise figure, worst from 3.1 to 6 GHz (source at 290 K) | 5.5 dB or less | 4.28 dB | slow_cold | 3.57 dB at best |
| Noise figure, stretch | 4.5 dB or less | 4.28 dB | slow_cold | |
| Rollett K, least from 0.1 to 20 GHz | above 1 | 6.0 | fast_hot | |
| \|delta\|, largest from 0.1 to 20 GHz | below 1 | 0.55 | fast_hot | |
| Phase margin of the reuse stage's DC loop | 45 deg or more | 91.6 deg | slow_cold | |
| Supply power at 1.0 V, 27 C | 16 mW or less | 11.9 mW | typical | |
| Power-down supply current at 1.1 V, 85 C, ff | 5 uA or less | 1.04 uA | fast_hot | |
| Wake-up to S21 within 1 dB at 4 GHz, charge_cycles = 4 | 200 ns or less | 66.2 ns | slow_cold | 65.7 ns at best |
| Reference settling after supply ramp and after pd | 100 ns or less | 35.0 ns | slow_cold | 15.2 ns at fast_hot |
| IIP3 (model) | -10 dBm or more, stretch | not measured | | |

The project's own rows at every corner, from the same run: forward body bias 0.40 to 0.49 V,
n-well minus the M2p drain 0.065 V or more, reuse out minus Vdsat of M2n 0.120 V or more, Vds
minus Vdsat of the follower tail 0.126 V or more, Vsd minus Vdsat of the PMOS copy feeding the
cg line 0.074 V or more, and the end of the wake record within 0.01 dB of the settled level.

`doc/sparams.png`, `doc/noise.png` and `doc/wake.png` plot S21 and S11, the noise figure and the
wake-up envelope at the three corners. `make plots` writes them with `doc/plots.py` from the files
of the same run. The gain ripple across the band is 7.8 dB at typical (18.7 to 26.5 dB), against
the plan's aim of 4 dB, and is not yet flattened.

The Verilog-A model, the sequencer's own bench, reset test and flow, the layout and the
datasheet are not built yet. Each is listed with its reason in `signoff/pending`, which CI
prints. `signoff run` therefore ends in SIGNOFF OPEN, not SIGNOFF PASS.

## Set-up and run

Two commands set up a fresh machine of this kind and run everything. They need root for
apt-get, and the machine image's ngspice, Verilator, signoff and the IHP SG13G2 PDK under
`$PDK_ROOT`.

| What | Command |
|---|---|
| main job: build the sequencer for co-simulation and run sign-off | `bash .ci/setup && make signoff` |
| tests of the measurement code | `bash .ci/setup && make test` |

`make sim BENCH=sparams CORNER=typical` runs one bench at one corner while designing.
`.ci/run` runs the set-up, the tests and the sign-off, then prints `signoff/pending`.

## Sign-off tool

The project needs the `signoff` command of the machine image. It runs the benches at every
corner and sample, holds each figure to the specification and to the project's own rows, and
plants the faults listed in `signoff/oshra.toml`. Its last line is the verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Contents

| Path | What |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, the core, the top level with inductors, the inductor model and the estimated wire loads |
| `rtl/` | the wake-up sequencer and its wrapper for ngspice's d_cosim |
| `benches/` | the ngspice decks and the loop-gain command bench |
| `oshra_measure/` | S-parameter, noise figure, settling and loop-gain measurements (numpy, scipy, scikit-rf) |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | the design review and the design notes |

The Python packages named by the specification (numpy, scipy, scikit-rf, pytest) are all
served and are installed into `.venv` by `make setup`.
