"""Place and route of the wake-up sequencer through the kit's OpenROAD flow, with its DRC and re-timing.

Runs as a signoff command bench (no_corners) in $SIGNOFF_DIR, or by hand in build/flow_work/run.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure.flow import (CORNERS, LEAKAGE_CORNER, flow_figures, read_drc_database,  # noqa: E402
                                read_final_log, read_retime, read_route_log)
from oshra_measure.post import print_figures  # noqa: E402

DESIGN = "wake_sequencer"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
FINAL_FILES = ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds")


class FlowError(RuntimeError):
    pass


def flow_home():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    home = Path(os.environ["FLOW_HOME"])
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"{home} holds no OpenROAD flow for {PLATFORM}")
    return home


def run(command, log, env=None):
    if shutil.which(command[0]) is None:
        raise FlowError(f"{command[0]} is not on PATH")
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def work_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]) / "flow_work"
    return ROOT / "build" / "flow_work" / "run"


def main():
    try:
        home = flow_home()
        platform = home / "platforms" / PLATFORM
        work = work_folder()

        # fresh work folder
        # results of an earlier run would otherwise satisfy make and be read as this run's
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        run(["make", "-C", str(home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"], work / "flow.log")

        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        for name in FINAL_FILES:
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        # layout rules on the final gds
        # density rules are left out because the chip's fill sets the density around the macro
        drc_report = work / "drc.lyrdb"
        run(["klayout", "-b", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
             "-rd", f"report_file={drc_report}", "-rd", "densityRules=false", "-rd", "threads=1",
             "-r", str(platform / "drc" / "sg13g2_minimal.lydrc")], work / "drc.log")

        # re-timing, one corner a session
        timing = {}
        for corner in (*CORNERS, LEAKAGE_CORNER):
            env = dict(os.environ, FLOW_RESULTS=str(results), RETIME_CORNER=corner,
                       RETIME_LIBERTY=str(platform / "lib" / LIBERTY[corner]))
            text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                        str(ROOT / "flow" / "retime.tcl")], work / f"retime_{corner}.log", env)
            timing[corner] = read_retime(text, corner)

        figures = flow_figures(read_route_log(logs / "5_2_route.json"),
                               read_final_log(logs / "6_report.json"),
                               read_drc_database(drc_report), timing)
    except (FlowError, MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
