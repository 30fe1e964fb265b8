"""Least self-resonance of each inductor at which the rows of the parts model hold, against the
catalogue part that cells/oshra.sp names for it.

    python3 benches/inductor_srf.py [--workers N]

Every inductor has its parts model (parts = 1), with the named part's self-resonance, except the
one under test, whose self-resonance is swept from 3 to 30 GHz. The sparams and noise decks run on
the extracted core that `signoff extract` wrote, at slow_cold and fast_hot, each at -20 C and 85 C,
one ngspice thread a run in build/inductor_srf/INDUCTOR/GHZ/BENCH/CORNER. The table goes to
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

from crossings import extracted_netlist, measure, on_core, prepare  # noqa: E402

CORNERS = [
    ("slow_cold", "ss", 0.9, -20, "wcs"),
    ("slow_cold_85", "ss", 0.9, 85, "wcs"),
    ("fast_hot_cold", "ff", 1.1, -20, "bcs"),
    ("fast_hot", "ff", 1.1, 85, "bcs"),
]

RESONANCES_GHZ = [3, 4, 5, 5.5, 6, 7, 8, 10, 12, 15, 20, 30]

# the rows of the parts model
S21_MIN_DB = 10.0
S11_MAX_DB = -8.0
NF_MAX_DB = 5.5
K_MIN = 1.0
DELTA_MAX = 1.0

BAND_EDGES = (3.1e9, 6.0e9)

WANTED = {"sparams": ["s21_min_db", "s11_max_db", "k_min", "delta_max"], "noise": ["nf_max_db"]}

LINE = re.compile(r"^\* (?P<part>\S+): .*\n(?P<line>X(?P<name>L\w+) \S+ \S+ vss inductor l=(?P<value>[\d.]+)n .*"
                  r"srf=(?P<srf>[\d.]+)g.*)$", re.M)


def inductors():
    """Name, value in henry, named part and its self-resonance in GHz of each inductor of oshra."""
    found = [(m["name"], float(m["value"]) * 1e-9, m["part"].rstrip(":"), float(m["srf"]))
             for m in LINE.finditer((ROOT / "cells" / "oshra.sp").read_text())]
    if len(found) != 5:
        raise SystemExit(f"error: cells/oshra.sp holds {len(found)} named inductors, not 5")
    return found


def series_resistance(value):
    w1, w2 = (2 * math.pi * f for f in BAND_EDGES)
    return 0.1 * value * w1 * w2 / (w1 + w2)


def run(inductor, ghz, bench, corner, netlist):
    name = inductor[0]
    folder, environment = prepare(ROOT / "build" / "inductor_srf" / name / str(ghz) / bench / corner[0], corner)
    deck = on_core((ROOT / "benches" / f"{bench}.sp").read_text(), folder, netlist)
    deck, models = re.subn(r"^\.param parts=0 ", ".param parts=1 ", deck, flags=re.M)
    deck, lines = re.subn(rf"^(X{name} .* srf=)[\d.]+g", rf"\g<1>{ghz}g", deck, flags=re.M)
    if models != 1 or lines != 1:
        raise SystemExit(f"error: the {bench} deck holds no single parts switch or {name} line")
    return name, ghz, corner[0], measure(bench, folder, deck, environment, WANTED[bench])


def holds(figures):
    """Whether every row holds at one corner, and the first one that does not."""
    if "error" in figures:
        return False, figures["error"]
    checks = [
        (float(figures["s21_min_db"]) >= S21_MIN_DB, f"S21 {float(figures['s21_min_db']):.2f} dB"),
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
    least, failure = None, f"none below {min(RESONANCES_GHZ)} GHz tried"
    for ghz in sorted(RESONANCES_GHZ, reverse=True):
        verdicts = [holds(results[(name, ghz, corner[0])]) for corner in CORNERS]
        failed = [f"{corner[0]} {text}" for corner, (passed, text) in zip(CORNERS, verdicts) if not passed]
        if failed:
            failure = f"at {ghz:g} GHz: {', '.join(failed)}"
            break
        least = ghz
    return least, failure


def table(results):
    rows = [".. list-table::", "   :header-rows: 1", "",
            "   * - Inductor", "     - Part", "     - Value (nH)", "     - Model's resistance at 3.1 to 6 GHz (ohm)",
            "     - Part's least self-resonance (GHz)", "     - Least self-resonance that holds (GHz)",
            "     - Margin", "     - First miss below it"]
    for name, value, part, srf in inductors():
        least, failure = least_resonance(results, name)
        margin = "none" if least is None else f"{srf / least:.2f} times"
        shown = "none tried holds" if least is None else f"{least:g}"
        rows += [f"   * - {name}", f"     - {part}", f"     - {value * 1e9:g}", f"     - {series_resistance(value):.1f}",
                 f"     - {srf:g}", f"     - {shown}", f"     - {margin}", f"     - {failure}"]
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    netlist = extracted_netlist()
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
