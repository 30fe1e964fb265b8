"""Input P1dB against tone frequency at the three sign-off corners, outside CI.

    python3 benches/compression_sweep.py [--workers N] [--tones 1.5,2.4,4] [--corners typical,slow_cold]

Each run is the model bench's single-tone compression ramp on the extracted core that `signoff
extract` wrote, at a tone in GHz, after the sparams deck for the group delay that the ramp's
reading needs. Runs lie in build/compression_sweep/CORNER/TONE, one ngspice thread each, and the
table goes to build/compression_sweep/table.rst and to standard output.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from core_netlist import NetlistError  # noqa: E402
from crossings import extracted_netlist, prepare  # noqa: E402
from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure import model as fit  # noqa: E402
from wake_sweep import CORNERS, chosen_corners  # noqa: E402

TONES_GHZ = [1.5, 2.4, 4.0]


def run(corner, tones, netlist):
    folder, _ = prepare(ROOT / "build" / "compression_sweep" / corner[0], corner)
    dut = model.transistors(folder / "header.spice", netlist)
    try:
        network = model.sparams(folder, dut)
    except (NetlistError, MeasurementError) as error:
        return [(corner[0], tone, {"error": str(error)}) for tone in tones]
    results = []
    for tone in tones:
        try:
            power, gain, small_signal = model.compression(folder / f"{tone:g}", dut, network, tone * 1e9)
            results.append((corner[0], tone, {"gain_db": small_signal,
                                              "p1db_dbm": fit.p1db_dbm(power, gain, small_signal)}))
        except (NetlistError, MeasurementError) as error:
            results.append((corner[0], tone, {"error": str(error)}))
    return results


def table(results):
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Tone (GHz)",
            "     - S21 (dB)", "     - Input P1dB (dBm)", "     - Output P1dB (dBm)"]
    for corner, tone, figures in results:
        rows += [f"   * - {corner}", f"     - {tone:g}"]
        if "error" in figures:
            rows += [f"     - failed: {figures['error']}", "     -", "     -"]
            continue
        output = figures["p1db_dbm"] + figures["gain_db"] - fit.COMPRESSION_LIMIT_DB
        rows += [f"     - {figures['gain_db']:.2f}", f"     - {figures['p1db_dbm']:.2f}", f"     - {output:.2f}"]
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--tones", default=",".join(f"{tone:g}" for tone in TONES_GHZ))
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args()
    try:
        tones = [float(tone) for tone in arguments.tones.split(",")]
    except ValueError:
        raise SystemExit(f"error: --tones {arguments.tones}: give frequencies in GHz separated by commas") from None
    corners = chosen_corners(arguments.corners)
    netlist = extracted_netlist()

    with ThreadPoolExecutor(arguments.workers) as pool:
        runs = pool.map(lambda name: run(CORNERS[name], tones, netlist), corners)
        results = [result for corner in runs for result in corner]
    text = table(results)
    (ROOT / "build" / "compression_sweep" / "table.rst").write_text(text)
    print(text)
    return 1 if any("error" in figures for _, _, figures in results) else 0


if __name__ == "__main__":
    sys.exit(main())
