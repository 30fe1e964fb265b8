"""Shortest benches of the LNA at the crossing corners that the specification's ranges allow.

    python3 benches/crossings.py [--workers N] [--benches startup,wake,sparams,noise,power]

Each run is an ngspice deck in build/crossings/BENCH/CORNER on the extracted core that
`signoff extract` wrote (the power bench through benches/power.py), with the kit's corner
sections chosen here instead of by signoff, one ngspice thread a run. The table goes to
build/crossings/table.rst and to standard output.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402
from core_netlist import NetlistError, simulate, wrapper  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "oshra_core.spice"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# name, mos, vdd, temp, passives (res, cap and hbt sections)
CORNERS = [
    ("tt_wcs_cold", "tt", 1.0, -20, "wcs"),
    ("fs_wcs_cold_low", "fs", 0.9, -20, "wcs"),
    ("ff_wcs_cold_low", "ff", 0.9, -20, "wcs"),
    ("ff_hot_low", "ff", 0.9, 85, "bcs"),
    ("ss_cold_high", "ss", 1.1, -20, "wcs"),
    ("ss_bcs_cold_low", "ss", 0.9, -20, "bcs"),
    ("ff_wcs_hot_high", "ff", 1.1, 85, "wcs"),
    ("sf_low", "sf", 0.9, 27, "typ"),
    ("sf_high", "sf", 1.1, 27, "typ"),
    ("fs_low", "fs", 0.9, 27, "typ"),
    ("fs_high", "fs", 1.1, 27, "typ"),
    ("ss_wcs_hot_low", "ss", 0.9, 85, "wcs"),
    ("ss_bcs_hot_low", "ss", 0.9, 85, "bcs"),
]

BENCHES = {
    "startup": ["settle_ns", "ramp_settle_ns", "pd_settle_ns", "recovery"],
    "wake": ["settle_ns", "fast_pulses_after_release", "end_error_db"],
    "sparams": ["s21_min_db", "s11_max_db", "s22_max_db", "k_min", "rejection_db"],
    "noise": ["nf_max_db", "in_band_share"],
    "power": ["supply_mw", "m2n_margin_v", "m5_margin_v", "cg_copy_margin_v"],
}

# the diode sections have no skewed corners
DIODES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


def header(mos, vdd, temp, passives):
    dvdd = 1.2 * vdd
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{DIODES[mos]}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param dvdd={dvdd:.4g}",
    ]
    return "\n".join(lines).replace("$PDK_ROOT", os.environ["PDK_ROOT"]), dvdd


def extracted_netlist():
    """The text of the extracted core that `signoff extract` wrote, or an exit with the reason."""
    if not EXTRACTED.is_file():
        raise SystemExit(f"error: no {EXTRACTED}, run signoff extract first")
    return EXTRACTED.read_text()


def run(bench, corner, netlist):
    name = corner[0]
    folder, environment = prepare(ROOT / "build" / "crossings" / bench / name, corner)
    if bench == "power":
        return bench, name, command("power", folder, environment, BENCHES[bench])
    if bench == "startup":
        deck = startup.deck(folder / "header.spice", netlist, startup.copy_fingers(netlist))
    else:
        deck = on_core((ROOT / "benches" / f"{bench}.sp").read_text(), folder, netlist)
    return bench, name, measure(bench, folder, deck, environment, BENCHES[bench])


def prepare(folder, corner):
    """The run folder with the corner's header, and the environment that the post reads."""
    _, mos, vdd, temp, passives = corner
    folder.mkdir(parents=True, exist_ok=True)
    lines, dvdd = header(mos, vdd, temp, passives)
    (folder / "header.spice").write_text(lines + "\n")
    return folder, {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "SIGNOFF_DVDD": f"{dvdd:.4g}"}


def on_core(text, folder, netlist):
    """A bench deck with the extracted core and the folder's header in place of the schematic."""
    text = text.replace("$ROOT", str(ROOT))
    core = f".include {folder / 'header.spice'}\n{netlist}\n{wrapper()}"
    return text.replace(f".include {ROOT}/cells/oshra.sp", core)


def measure(bench, folder, deck, environment, wanted):
    """Runs a deck and the bench's post in the folder: the figures, or the error."""
    try:
        simulate(folder, "run", deck)
    except NetlistError as error:
        return {"error": str(error)}
    return post(bench, environment, wanted)


def command(bench, folder, environment, wanted):
    """A command bench of signoff's kind, benches/BENCH.py, run in the folder on the extracted core."""
    environment = dict(environment, SIGNOFF_NETLIST=str(EXTRACTED), SIGNOFF_HEADER=str(folder / "header.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, **environment))
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines()
        return {"error": lines[-1] if lines else f"benches/{bench}.py exited with {result.returncode}"}
    return figures_of(result, wanted)


def post(bench, environment, wanted):
    """The bench's post on the records in SIGNOFF_DIR: the figures, or the error."""
    result = subprocess.run([sys.executable, "-m", "oshra_measure.post", bench], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, **environment))
    if result.returncode != 0:
        return {"error": result.stderr.strip().splitlines()[-1]}
    return figures_of(result, wanted)


def figures_of(result, wanted):
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    missing = [key for key in wanted if key not in figures]
    if missing:
        return {"error": f"{', '.join(missing)} not measured: {result.stderr.strip()}"}
    return figures


def table(results):
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Figures"]
    for bench, name, figures in results:
        if "error" in figures:
            shown = f"failed: {figures['error']}"
        else:
            shown = ", ".join(f"{key} {float(figures[key]):.4g}" for key in BENCHES[bench] if key in figures)
        rows += [f"   * - {bench}", f"     - {name}", f"     - {shown}"]
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--benches", default=",".join(BENCHES))
    arguments = parser.parse_args()
    netlist = extracted_netlist()
    jobs = [(bench, corner) for bench in arguments.benches.split(",") for corner in CORNERS]
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(lambda job: run(*job, netlist), jobs))
    text = table(results)
    (ROOT / "build" / "crossings" / "table.rst").write_text(text)
    print(text)
    return 1 if any("error" in figures for _, _, figures in results) else 0


if __name__ == "__main__":
    sys.exit(main())
