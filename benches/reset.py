"""Icarus run of the wake-up sequencer from unknown flops, counting outputs still unknown after pd.

Runs as a signoff command bench with no corner, in $SIGNOFF_DIR.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "reset_tb.sv", ROOT / "rtl" / "wake_sequencer.sv"]

FIGURE = re.compile(r"^unknown_outputs = (\d+)$")
UNKNOWN = re.compile(r"^unknown: (charge|ready) is [xz] .+$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


class ResetError(RuntimeError):
    pass


def run(command, folder, log):
    if shutil.which(command[0]) is None:
        raise ResetError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    if result.returncode != 0:
        raise ResetError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()}")
    return result


def unknown_outputs(text):
    """The figure and the lines naming unknown outputs, from the testbench's listing."""
    figures, unknown = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if match := FIGURE.match(line):
            figures.append(int(match.group(1)))
        elif UNKNOWN.match(line):
            unknown.append(line)
        elif line.startswith("start:"):
            raise ResetError(f"the run did not start from unknown flops ({line})")
        else:
            raise ResetError(f"unexpected line in the testbench's listing: {line!r}")
    if len(figures) != 1:
        raise ResetError(f"{len(figures)} unknown_outputs lines where one is expected")
    named = {line.split()[1] for line in unknown}
    if figures[0] != len(named):
        raise ResetError(f"unknown_outputs = {figures[0]} but {len(named)} outputs are named unknown")
    return figures[0], unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        print("error: SIGNOFF_DIR is not set to a folder", file=sys.stderr)
        return 1

    # the default time unit comes from a command file, so neither source declares one and
    # -Wall has no timescale to warn about
    (folder / "units.cf").write_text("+timescale+1ns/1ps\n")
    try:
        with open(folder / "reset.log", "w") as log:
            compiled = run(["iverilog", "-g2012", "-Wall", "-c", "units.cf", "-o", "reset.vvp",
                            *map(str, SOURCES)], folder, log)
            simulated = run(["vvp", "-n", "reset.vvp"], folder, log)
        count, unknown = unknown_outputs(simulated.stdout)
    except ResetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in compiled.stderr.splitlines():
        print(f"note: iverilog: {line}", file=sys.stderr)
    for line in unknown:
        print(line)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
