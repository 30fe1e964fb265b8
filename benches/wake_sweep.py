"""Wake-up time against charge_cycles at the three sign-off corners, outside CI.

    python3 benches/wake_sweep.py [--workers N] [--cycles 0-15] [--corners typical,slow_cold]
                                  [--phase mid|worst] [--tail 70]
    python3 benches/wake_sweep.py --report [--phase mid|worst]

--cycles takes numbers and ranges (0-3,8,15) and --corners names of sign-off corners, both
separated by commas. The defaults run every charge_cycles from 0 to 15 at the three corners.
--report measures the records already in the run folders again and writes the tables, with no
simulation.

Each run is the wake bench's deck on the extracted core that `signoff extract` wrote, with the
charge_cycles pins set to N and the record cut 70 ns (--tail) after the latest release that N
allows. --phase sets where pd falls against the clock, which rises at 5, 15, 25 ns and so on.
The mid phase is the wake bench as it stands, with pd falling from 20 to 20.1 ns. The worst phase
moves that fall to 24.7 to 24.8 ns, just ahead of the edge at 25 ns, so the synchroniser takes
the release on that edge and the charge window is the shortest that the count allows after pd.

Runs lie in build/wake_sweep/CORNER/N for the mid phase and in build/wake_sweep/CORNER/worst/N
for the worst, one ngspice thread each. The tables go to build/wake_sweep/table.rst and
table.csv, and the first to standard output. They hold the chosen runs of one phase only.
`--report` with the defaults tables every record of the phase in the run folders, which after a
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

from crossings import extracted_netlist, measure, on_core, post, prepare  # noqa: E402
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
PD_WAVE = "Vpd pd 0 pwl(0 {waking * dvdd} 20n {waking * dvdd} 20.1n 0)"

# start of the fall of pd in each phase. Release comes at most W + 3 periods after it for a
# window of W periods.
PHASES = {"mid": 20, "worst": 24.7}
TAIL_NS = 70


def deck(cycles, phase, folder, netlist, tail=TAIL_NS):
    text = (ROOT / "benches" / "wake.sp").read_text()
    for fixed in (PINS, RECORD, PD_WAVE, COSIM):
        if text.count(fixed) != 1:
            raise SystemExit(f"error: the wake bench no longer holds '{fixed.splitlines()[0]}' once")
    pins = "".join(f"Vn{bit} n{bit} 0 {{dvdd}}\n" if cycles >> bit & 1 else f"Vn{bit} n{bit} 0 0\n"
                   for bit in (3, 2, 1, 0))
    fall = PHASES[phase]
    wave = f"Vpd pd 0 pwl(0 {{waking * dvdd}} {fall:g}n {{waking * dvdd}} {fall + 0.1:g}n 0)"
    stop = fall + 10 * (window_periods(cycles) + 3) + tail
    text = text.replace(PINS, pins).replace(PD_WAVE, wave).replace(RECORD, f"tran 5p {stop:g}n 0 10p")
    text = text.replace(COSIM, "build/wake_sweep/wake_sequencer_cosim.so")
    return on_core(text, folder, netlist)


def run_folder(corner, phase, cycles):
    folder = ROOT / "build" / "wake_sweep" / corner[0]
    return (folder if phase == "mid" else folder / phase) / str(cycles)


def run(corner, phase, cycles, netlist, tail):
    folder, environment = prepare(run_folder(corner, phase, cycles), corner)
    return (corner[0], phase, cycles,
            measure("wake", folder, deck(cycles, phase, folder, netlist, tail), environment, FIGURES))


def remeasure(corner, phase, cycles):
    folder, environment = prepare(run_folder(corner, phase, cycles), corner)
    return corner[0], phase, cycles, post("wake", environment, FIGURES)


def table(results):
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Phase", "     - charge_cycles",
            "     - Charge window (ns)", "     - ready (ns)", "     - Wake (ns)", "     - ready after wake (ns)",
            "     - End error (dB)", "     - fast after release"]
    for corner, phase, cycles, figures in results:
        rows += [f"   * - {corner}", f"     - {phase}", f"     - {cycles}"]
        if "error" in figures:
            rows += [f"     - failed: {figures['error']}"] + ["     -"] * 5
            continue
        value = {key: float(figures[key]) for key in FIGURES}
        rows += [f"     - {value['charge_window_ns']:.1f}", f"     - {value['ready_ns']:.1f}",
                 f"     - {value['settle_ns']:.1f}", f"     - {value['ready_ns'] - value['settle_ns']:.1f}",
                 f"     - {value['end_error_db']:.3f}", f"     - {value['fast_pulses_after_release']:.0f}"]
    return "\n".join(rows) + "\n"


def csv(results):
    lines = ["corner,phase,charge_cycles," + ",".join(FIGURES)]
    for corner, phase, cycles, figures in results:
        values = ["" if "error" in figures else figures[key] for key in FIGURES]
        lines.append(f"{corner},{phase},{cycles}," + ",".join(values))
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
    parser.add_argument("--phase", choices=list(PHASES), default="mid")
    parser.add_argument("--tail", type=int, default=TAIL_NS)
    parser.add_argument("--report", action="store_true")
    arguments = parser.parse_args()
    jobs = [(CORNERS[name], arguments.phase, cycles) for name in chosen_corners(arguments.corners)
            for cycles in chosen_cycles(arguments.cycles)]
    if arguments.report:
        return report([remeasure(*job) for job in jobs])
    netlist = extracted_netlist()

    # the sequencer as built when the sweep starts, so that a rebuild during the runs can't mix two.
    # The copy is renamed into place, because overwriting a library that running ngspice
    # processes have loaded crashes them.
    folder = ROOT / "build" / "wake_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / COSIM, folder / f"wake_sequencer_cosim.{os.getpid()}.so")
    os.replace(folder / f"wake_sequencer_cosim.{os.getpid()}.so", folder / "wake_sequencer_cosim.so")

    # longest records first, so that the pool ends together
    with ThreadPoolExecutor(arguments.workers) as pool:
        longest = sorted(jobs, key=lambda job: -job[2])
        results = list(pool.map(lambda job: run(*job, netlist, arguments.tail), longest))
    return report(results)


def report(results):
    results.sort(key=lambda result: (list(CORNERS).index(result[0]), result[2]))
    text = table(results)
    (ROOT / "build" / "wake_sweep" / "table.rst").write_text(text)
    (ROOT / "build" / "wake_sweep" / "table.csv").write_text(csv(results))
    print(text)
    return 1 if any("error" in figures for *_, figures in results) else 0


if __name__ == "__main__":
    sys.exit(main())
