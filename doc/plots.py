"""Writes the PNG plots in doc/ from the files that `signoff run signoff/oshra.toml` left.

    python3 doc/plots.py build/signoff/oshra/spec doc
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from oshra_measure import envelope, noise_figure_db, read_noise_listing, read_touchstone  # noqa: E402
from oshra_measure.settle import falling_edge, read_wake_record  # noqa: E402

CORNERS = ["slow_cold", "typical", "fast_hot"]
SOURCE = "signoff run signoff/oshra.toml, extracted core"


def sparams(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        network = read_touchstone(spec / "sparams" / corner / "sparams.s2p")
        ghz = network.f / 1e9
        line, = axes.plot(ghz, network.s_db[:, 1, 0], label=f"S21 {corner}")
        axes.plot(ghz, network.s_db[:, 0, 0], "--", color=line.get_color(), label=f"S11 {corner}")
    axes.axvspan(3.1, 6.0, color="0.9")
    axes.set(xlim=(0.1, 10), ylim=(-30, 35), xlabel="frequency (GHz)", ylabel="dB", title=SOURCE)
    axes.grid(True)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "sparams.png", dpi=100)


def noise(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        frequency, density = read_noise_listing(spec / "noise" / corner / "noise.txt")
        axes.plot(frequency / 1e9, noise_figure_db(density), label=corner)
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", title=SOURCE)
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
    axes.set(xlim=(-10, 300), ylim=(-40, 5), xlabel="time after pd falls (ns)",
             ylabel="4 GHz output, dB from final", title=SOURCE)
    axes.grid(True)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=100)


def main(spec, out):
    spec, out = Path(spec), Path(out)
    sparams(spec, out)
    noise(spec, out)
    wake(spec, out)


if __name__ == "__main__":
    main(*sys.argv[1:3])
