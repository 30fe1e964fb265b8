"""Loop gain of the core's internal feedback loops, each broken at one gate by Tian's probe.

Runs as a signoff command bench with cell = "oshra_core": the core comes from $SIGNOFF_NETLIST,
extracted or schematic, and the inductors and ports from the project's own cells, so every
loop is closed through its real neighbours.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import Core, NetlistError, lna, simulate  # noqa: E402
from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure.loop import loop_from_runs  # noqa: E402

# name, core instance, broken gate net, device model, the net on one channel end of the device
LOOPS = [
    ("reuse_dc", "xreuse", "gate_p", "sg13_lv_pmos", "out"),
    ("reference", "xbias", "ngate", "sg13_lv_nmos", "pgate"),
]


def break_loop(netlist, instance, gate, model, channel):
    """The netlist with every finger of the device opened at its gate, the probed node, the
    probe's source and the count of fingers opened."""
    core = Core(netlist, instance)
    fingers = core.devices(model, channel, gate=gate)
    opened = core.scope
    for m in fingers:
        name, drain, _, source, bulk, rest = m.groups()
        opened = opened.replace(m.group(0), f"{name} {drain} loop_gate {source} {bulk} {model}{rest}")
    gate_net = core.net(gate)
    probe = f"Vprobe {gate_net} loop_gate dc 0 ac {{vac}}\nIprobe 0 {gate_net} dc 0 ac {{iac}}\n"
    opened = re.sub(r"^\.ends\b", probe + ".ends", opened, flags=re.M | re.I)
    return netlist.replace(core.scope, opened), core.path(gate), f"{core.prefix}.vprobe", len(fingers)


def deck(header, netlist, node, source):
    return f"""oshra core loop gain, Tian probe
{lna(header, netlist)}
.param vac=1 iac=0

.control
set num_threads=1
ac dec 20 1e3 20e9
wrdata loop_voltage.txt v({node}) i(v.{source})
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e3 20e9
wrdata loop_current.txt v({node}) i(v.{source})
.endc
.end
"""


def measure(folder, header, netlist, loop):
    name, instance, gate, model, other = loop
    run = folder / name
    run.mkdir(exist_ok=True)
    opened, node, source, fingers = break_loop(netlist, instance, gate, model, other)
    simulate(run, "loops", deck(header, opened, node, source))
    return loop_from_runs(run / "loop_voltage.txt", run / "loop_current.txt"), fingers


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    margins = []
    try:
        for loop in LOOPS:
            figures, fingers = measure(folder, header, netlist, loop)
            print(f"{loop[0]}_fingers_broken = {fingers}")
            for key, value in figures.items():
                print(f"{loop[0]}_{key} = {value:.4g}")
            if "phase_margin_deg" in figures:
                margins.append(figures["phase_margin_deg"])
    except (MeasurementError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not margins:
        print("error: no loop crosses unity gain, so there is no phase margin to report", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {min(margins):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
