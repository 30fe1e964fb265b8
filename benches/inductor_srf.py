"""Least self-resonance of each inductor at which the binding S-parameter and noise rows hold.

    python3 benches/inductor_srf.py [--workers N]

A capacitance across one inductor at a time, sized for a self-resonance between 3 and 40 GHz,
with the inductor model otherwise unchanged. The sparams and noise decks run on the extracted
core that `signoff extract` wrote, at slow_cold and fast_hot, each at -20 C and 85 C, one ngspice
thread a run in build/inductor_srf/INDUCTOR/GHZ/BENCH/CORNER. The table goes to
build/inductor_srf/table.rst and to standard output.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from crossings import EXTRACTED, measure, on_core, prepare  # noqa: E402

CORNERS = [
    ("slow_cold", "ss", 0.9, -20, "wcs"),
    ("slow_cold_85", "ss", 0.9, 85, "wcs"),
    ("fast_hot_cold", "ff", 1.1, -20, "bcs"),
    ("fast_hot", "ff", 1.1, 85, "bcs"),
]

RESONANCES_GHZ = [3, 4, 5, 6, 7, 8, 10, 12, 15, 20, 30, 40]

# the binding rows that a capacitance across an inductor can move
S21_MIN_DB = 10.0
S11_MAX_DB = -8.0
NF_MAX_DB = 5.5
K_MIN = 1.0
DELTA_MAX = 1.0

# S21 in the worst of the 40 mismatch samples at slow_cold sat 1.36 dB under the nominal figure
# (signoff sim sparams --samples 40 on the extracted core), so the nominal run at slow_cold must
# keep that much above the limit for the mismatch row to hold as well
MISMATCH_SPREAD_DB = 1.36

BAND_EDGES = (3.1e9, 6.0e9)

WANTED = {"sparams": ["s21_min_db", "s11_max_db", "k_min", "delta_max"], "noise": ["nf_max_db"]}


def inductors():
    """Name, value in henry and the two nets of each inductor of the oshra subcircuit."""
    text = (ROOT / "cells" / "oshra.sp").read_text()
    found = re.findall(r"^X(L\w+) (\S+) (\S+) ind_q10 l=([\d.]+)n", text, re.M)
    if len(found) != 4:
        raise SystemExit("error: cells/oshra.sp does not hold the four inductors")
    return [(name, float(value) * 1e-9, a, b) for name, a, b, value in found]


def series_resistance(value):
    w1, w2 = (2 * math.pi * f for f in BAND_EDGES)
    return 0.1 * value * w1 * w2 / (w1 + w2)


def run(inductor, ghz, bench, corner, netlist):
    name, value, a, b = inductor
    capacitance = 1 / ((2 * math.pi * ghz * 1e9) ** 2 * value)
    folder, environment = prepare(ROOT / "build" / "inductor_srf" / name / str(ghz) / bench / corner[0], corner)
    deck = on_core((ROOT / "benches" / f"{bench}.sp").read_text(), folder, netlist)
    deck, count = re.subn(r"^\.ends oshra$", f"Cself {a} {b} {capacitance:.6g}\n.ends oshra", deck, flags=re.M)
    if count != 1:
        raise SystemExit("error: the deck holds no single oshra subcircuit")
    return name, ghz, corner[0], measure(bench, folder, deck, environment, WANTED[bench])


def holds(figures, corner):
    """Whether every row holds at one corner, and the first one that does not."""
    if "error" in figures:
        return False, figures["error"]
    least_s21 = S21_MIN_DB + (MISMATCH_SPREAD_DB if corner == "slow_cold" else 0.0)
    checks = [
        (float(figures["s21_min_db"]) >= least_s21, f"S21 {float(figures['s21_min_db']):.2f} dB"),
        (float(figures["s11_max_db"]) <= S11_MAX_DB, f"S11 {float(figures['s11_max_db']):.2f} dB"),
        (float(figures["nf_max_db"]) <= NF_MAX_DB, f"NF {float(figures['nf_max_db']):.2f} dB"),
        (float(figures["k_min"]) > K_MIN, f"K {float(figures['k_min']):.3g}"),
        (float(figures["delta_max"]) < DELTA_MAX, f"|delta| {float(figures['delta_max']):.3g}"),
    ]
    for passed, text in checks:
        if not passed:
            return False, text
    return True, ""


def least_resonance(results, name):
    """The lowest self-resonance from which every higher one tried holds too, and what failed below it."""
    least, failure = None, "none below 3 GHz tried"
    for ghz in sorted(RESONANCES_GHZ, reverse=True):
        verdicts = [holds(results[(name, ghz, corner[0])], corner[0]) for corner in CORNERS]
        failed = [f"{corner[0]} {text}" for corner, (passed, text) in zip(CORNERS, verdicts) if not passed]
        if failed:
            failure = f"at {ghz} GHz: {', '.join(failed)}"
            break
        least = ghz
    return least, failure


def table(results):
    rows = [".. list-table::", "   :header-rows: 1", "",
            "   * - Inductor", "     - Value (nH)", "     - Q at 3.1 and 6 GHz", "     - DC resistance (ohm)",
            "     - Least self-resonance (GHz)", "     - First miss below it"]
    for name, value, _, _ in inductors():
        least, failure = least_resonance(results, name)
        shown = "none tried holds" if least is None else f"{least}"
        rows += [f"   * - {name}", f"     - {value * 1e9:g}", "     - 10",
                 f"     - {series_resistance(value):.1f}", f"     - {shown}", f"     - {failure}"]
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    if not EXTRACTED.is_file():
        print(f"error: no {EXTRACTED}, run signoff extract first", file=sys.stderr)
        return 1
    netlist = EXTRACTED.read_text()
    jobs = [(inductor, ghz, bench, corner) for inductor in inductors() for ghz in RESONANCES_GHZ
            for bench in WANTED for corner in CORNERS]
    with ThreadPoolExecutor(arguments.workers) as pool:
        runs = list(pool.map(lambda job: run(*job, netlist), jobs))
    results = {}
    for name, ghz, corner, figures in runs:
        results.setdefault((name, ghz, corner), {}).update(figures)
    text = table(results)
    (ROOT / "build" / "inductor_srf" / "table.rst").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
