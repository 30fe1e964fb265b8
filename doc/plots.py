"""Writes the PNG plots in doc/ from the files that `signoff run signoff/oshra.toml` left, and
the plot of wake time against charge_cycles from the table of `make wake-sweep`.

    python3 doc/plots.py build/signoff/oshra/spec doc [build/wake_sweep/table.csv]
"""

import csv

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from oshra_measure import envelope, noise_figure_db, read_noise_listing, read_touchstone  # noqa: E402
from oshra_measure.settle import falling_edge, read_wake_record  # noqa: E402
from oshra_measure.sparams import group_delay  # noqa: E402

CORNERS = ["slow_cold", "typical", "fast_hot"]
# the colours that the other plots take from matplotlib's cycle in the order of CORNERS
COLOURS = {corner: f"C{index}" for index, corner in enumerate(CORNERS)}
SOURCE = "signoff run signoff/oshra.toml, extracted core"


def sparams(spec, out):
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    for corner in CORNERS:
        network = read_touchstone(spec / "sparams" / corner / "sparams.s2p")
        ghz = network.f / 1e9
        line, = gain.plot(ghz, network.s_db[:, 1, 0], label=corner)
        parts = read_touchstone(spec / "sparams" / f"{corner}_parts_1_temp_85" / "sparams.s2p")
        gain.plot(parts.f / 1e9, parts.s_db[:, 1, 0], ":", color=line.get_color(),
                  label=f"{corner}, parts model, 85 C")
        match.plot(ghz, network.s_db[:, 0, 0], color=line.get_color(), label=f"S11 {corner}")
        match.plot(ghz, network.s_db[:, 1, 1], "--", color=line.get_color(), label=f"S22 {corner}")
    for axes in (gain, match):
        axes.axvspan(3.1, 6.0, color="0.9")
        axes.axvline(2.0, color="0.5", linewidth=0.8)
        axes.axvline(2.4, color="0.5", linewidth=0.8, linestyle="--")
        axes.grid(True, which="both", linewidth=0.4)
    gain.set(xscale="log", xlim=(0.1, 20), ylim=(-60, 35), ylabel="S21 (dB)", title=SOURCE)
    match.set(ylim=(-30, 0), xlabel="frequency (GHz)", ylabel="S11, S22 (dB)")
    gain.legend(fontsize=7)
    match.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "sparams.png", dpi=100)


def low_gain(spec, out):
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    for corner in CORNERS:
        for temp, style in (("-20", "-"), ("85", "--")):
            network = read_touchstone(spec / "sparams" / f"{corner}_lg_1_temp_{temp}" / "sparams.s2p")
            ghz = network.f / 1e9
            gain.plot(ghz, network.s_db[:, 1, 0], style, color=COLOURS[corner], label=f"{corner}, {temp} C")
            match.plot(ghz, network.s_db[:, 0, 0], style, color=COLOURS[corner], label=f"S11 {corner}, {temp} C")
    for axes in (gain, match):
        axes.axvspan(3.1, 6.0, color="0.9")
        axes.axvline(2.0, color="0.5", linewidth=0.8)
        axes.grid(True, which="both", linewidth=0.4)
    gain.set(xscale="log", xlim=(0.1, 20), ylim=(-60, 20), ylabel="S21, low gain (dB)", title=SOURCE)
    match.set(ylim=(-30, 0), xlabel="frequency (GHz)", ylabel="S11, low gain (dB)")
    gain.legend(fontsize=7, ncol=2)
    match.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "low_gain.png", dpi=100)


def delay(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        network = read_touchstone(spec / "sparams" / corner / "sparams.s2p")
        axes.plot(network.f / 1e9, 1e12 * group_delay(network.f, network.s[:, 1, 0]), label=corner)
    axes.axvspan(3.1, 6.0, color="0.9")
    axes.set(xlim=(1, 8), ylim=(0, 500), xlabel="frequency (GHz)", ylabel="group delay (ps)", title=SOURCE)
    axes.grid(True)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "group_delay.png", dpi=100)


def noise(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    # the noise rows are held at both ends of the temperature range, so the bench runs there only
    for corner in CORNERS:
        for temp, style in (("-20", "-"), ("85", "--")):
            folder = spec / "noise" / f"{corner}_temp_{temp}"
            frequency, density = read_noise_listing(folder / "noise.txt")
            axes.plot(frequency / 1e9, noise_figure_db(density), style, color=COLOURS[corner],
                      label=f"{corner}, {temp} C")
    axes.axvspan(3.1, 6.0, color="0.9")
    axes.set(xlim=(3, 6.1), xlabel="frequency (GHz)", ylabel="NF (dB)", title=SOURCE)
    axes.grid(True)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=100)


def wake(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        time, output, pd, *_ = read_wake_record(spec / "wake" / corner / "wake.txt")
        start = falling_edge(time, pd, 0.5 * pd.max())
        centre, amplitude = envelope(time, output, 4e9)
        level = 20 * np.log10(np.maximum(amplitude, 1e-9) / amplitude[-1])
        axes.plot(1e9 * (centre - start), level, label=corner)
    axes.axhspan(-1, 1, color="0.9")
    axes.set(xlim=(-10, 120), ylim=(-40, 5), xlabel="time after pd falls (ns)",
             ylabel="4 GHz output, dB from final", title=SOURCE)
    axes.grid(True)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=100)


def sweep(table, out):
    rows = list(csv.DictReader(table.open()))
    # tables written before the phase column are of the mid phase
    phases = {row.get("phase", "mid") for row in rows}
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner and row["settle_ns"]]
        cycles = [int(row["charge_cycles"]) for row in chosen]
        # markers alone: a sweep may skip settings, and a line would claim the ones between
        line, = axes.plot(cycles, [float(row["settle_ns"]) for row in chosen], "o", ms=4,
                          label=f"wake {corner}")
        axes.plot(cycles, [float(row["ready_ns"]) for row in chosen], "x", color=line.get_color(),
                  label=f"ready {corner}")
    axes.axhline(200, color="0.5")
    axes.set(xlim=(-0.5, 15.5), ylim=(0, 250), xlabel="charge_cycles",
             ylabel="time after pd falls (ns)",
             title=f"make wake-sweep PHASE={','.join(sorted(phases))}, extracted core")
    axes.grid(True)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "wake_sweep.png", dpi=100)


def main(spec, out, table=None):
    spec, out = Path(spec), Path(out)
    sparams(spec, out)
    low_gain(spec, out)
    delay(spec, out)
    noise(spec, out)
    wake(spec, out)
    if table:
        sweep(Path(table), out)


if __name__ == "__main__":
    main(*sys.argv[1:4])
