"""Wake-up time against charge_cycles at the three sign-off corners, outside CI.

    python3 benches/wake_sweep.py [--workers N] [--cycles 0-15] [--corners typical,slow_cold] [--tail 70]
    python3 benches/wake_sweep.py --report

--cycles takes numbers and ranges (0-3,8,15) and --corners names of sign-off corners, both
separated by commas. The defaults run every charge_cycles from 0 to 15 at the three corners.
--report measures the records already in the run folders again and writes the tables, with no
simulation.

Each run is the wake bench's deck on the extracted core that `signoff extract` wrote, with the
charge_cycles pins set to N and the record cut 70 ns (--tail) after the latest release that N
allows.
Runs lie in build/wake_sweep/CORNER/N, one ngspice thread each. The tables go to
build/wake_sweep/table.rst and table.csv, and the first to standard output. They hold the chosen
runs only. `--report` with the defaults tables every record in the run folders, which after a
partial run may come from two builds of the sequencer.
"""

import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from crossings import EXTRACTED, measure, on_core, post, prepare  # noqa: E402
from oshra_measure.sequencer import window_periods  # noqa: E402

# the sign-off corners: name, mos, vdd, temp, passives
CORNERS = {
    "typical": ("typical", "tt", 1.0, 27, "typ"),
    "slow_cold": ("slow_cold", "ss", 0.9, -20, "wcs"),
    "fast_hot": ("fast_hot", "ff", 1.1, 85, "bcs"),
}

FIGURES = ["charge_window_ns", "ready_ns", "settle_ns", "end_error_db", "fast_pulses_after_release"]

COSIM = "build/cosim/wake_sequencer_cosim.so"
PINS = "Vn3 n3 0 0\nVn2 n2 0 {dvdd}\nVn1 n1 0 0\nVn0 n0 0 0\n"
RECORD = "tran 5p 140n 0 10p"

# pd falls at 20 ns, release comes at most W + 3 periods later for a window of W periods
PD_FALL_NS = 20
TAIL_NS = 70


def deck(cycles, folder, netlist, tail=TAIL_NS):
    text = (ROOT / "benches" / "wake.sp").read_text()
    for fixed in (PINS, RECORD, COSIM):
        if text.count(fixed) != 1:
            raise SystemExit(f"error: the wake bench no longer holds '{fixed.splitlines()[0]}' once")
    pins = "".join(f"Vn{bit} n{bit} 0 {{dvdd}}\n" if cycles >> bit & 1 else f"Vn{bit} n{bit} 0 0\n"
                   for bit in (3, 2, 1, 0))
    stop = PD_FALL_NS + 10 * (window_periods(cycles) + 3) + tail
    text = text.replace(PINS, pins).replace(RECORD, f"tran 5p {stop}n 0 10p")
    text = text.replace(COSIM, "build/wake_sweep/wake_sequencer_cosim.so")
    return on_core(text, folder, netlist)


def run(corner, cycles, netlist, tail):
    folder, environment = prepare(ROOT / "build" / "wake_sweep" / corner[0] / str(cycles), corner)
    return corner[0], cycles, measure("wake", folder, deck(cycles, folder, netlist, tail), environment, FIGURES)


def remeasure(corner, cycles):
    folder, environment = prepare(ROOT / "build" / "wake_sweep" / corner[0] / str(cycles), corner)
    return corner[0], cycles, post("wake", environment, FIGURES)


def table(results):
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - charge_cycles",
            "     - Charge window (ns)", "     - ready (ns)", "     - Wake (ns)", "     - ready after wake (ns)",
            "     - End error (dB)", "     - fast after release"]
    for corner, cycles, figures in results:
        rows += [f"   * - {corner}", f"     - {cycles}"]
        if "error" in figures:
            rows += [f"     - failed: {figures['error']}"] + ["     -"] * 5
            continue
        value = {key: float(figures[key]) for key in FIGURES}
        rows += [f"     - {value['charge_window_ns']:.1f}", f"     - {value['ready_ns']:.1f}",
                 f"     - {value['settle_ns']:.1f}", f"     - {value['ready_ns'] - value['settle_ns']:.1f}",
                 f"     - {value['end_error_db']:.3f}", f"     - {value['fast_pulses_after_release']:.0f}"]
    return "\n".join(rows) + "\n"


def csv(results):
    lines = ["corner,charge_cycles," + ",".join(FIGURES)]
    for corner, cycles, figures in results:
        values = ["" if "error" in figures else figures[key] for key in FIGURES]
        lines.append(f"{corner},{cycles}," + ",".join(values))
    return "\n".join(lines) + "\n"


def chosen_cycles(text):
    cycles = []
    for item in text.split(","):
        first, _, last = item.partition("-")
        try:
            span = range(int(first), int(last or first) + 1)
        except ValueError:
            raise SystemExit(f"error: --cycles {text}: '{item}' is neither a number nor a range such as 0-3") from None
        if not span or span[0] < 0 or span[-1] > 15:
            raise SystemExit(f"error: --cycles {text}: '{item}' is empty or leaves 0 to 15")
        cycles += [value for value in span if value not in cycles]
    return cycles


def chosen_corners(text):
    names = text.split(",")
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise SystemExit(f"error: --corners {text}: no corner {', '.join(unknown)}, the corners are "
                         f"{', '.join(CORNERS)}")
    return list(dict.fromkeys(names))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--cycles", default="0-15")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--tail", type=int, default=TAIL_NS)
    parser.add_argument("--report", action="store_true")
    arguments = parser.parse_args()
    jobs = [(CORNERS[name], cycles) for name in chosen_corners(arguments.corners)
            for cycles in chosen_cycles(arguments.cycles)]
    if arguments.report:
        return report([remeasure(*job) for job in jobs])
    if not EXTRACTED.is_file():
        print(f"error: no {EXTRACTED}, run signoff extract first", file=sys.stderr)
        return 1
    netlist = EXTRACTED.read_text()

    # the sequencer as built when the sweep starts, so that a rebuild during the runs can't mix two.
    # The copy is renamed into place, because overwriting a library that running ngspice
    # processes have loaded crashes them.
    folder = ROOT / "build" / "wake_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / COSIM, folder / f"wake_sequencer_cosim.{os.getpid()}.so")
    os.replace(folder / f"wake_sequencer_cosim.{os.getpid()}.so", folder / "wake_sequencer_cosim.so")

    # longest records first, so that the pool ends together
    with ThreadPoolExecutor(arguments.workers) as pool:
        longest = sorted(jobs, key=lambda job: -job[1])
        results = list(pool.map(lambda job: run(*job, netlist, arguments.tail), longest))
    return report(results)


def report(results):
    results.sort(key=lambda result: (list(CORNERS).index(result[0]), result[1]))
    text = table(results)
    (ROOT / "build" / "wake_sweep" / "table.rst").write_text(text)
    (ROOT / "build" / "wake_sweep" / "table.csv").write_text(csv(results))
    print(text)
    return 1 if any("error" in figures for _, _, figures in results) else 0


if __name__ == "__main__":
    sys.exit(main())
