"""Loop gain of the core's internal feedback loops, each broken at one gate by Tian's probe.

Runs as a signoff command bench with cell = "oshra_core": the core comes from $SIGNOFF_NETLIST,
extracted or schematic, and the inductors and ports from the project's own cells, so every
loop is closed through its real neighbours.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure.loop import loop_from_runs  # noqa: E402

OSDI = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# name, core instance, broken gate net, device model, the net on the device's drain or source
LOOPS = [
    ("reuse_dc", "xreuse", "gate_p", "sg13_lv_pmos", "out"),
    ("reference", "xbias", "ngate", "sg13_lv_nmos", "pgate"),
]


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    return match.group(0) if match else None


def instance_ports(core, instance):
    """Local port names of a core instance's subcircuit, mapped to the core's nets."""
    line = re.search(rf"^{instance}\s+(.*)$", core, re.M | re.I)
    if not line:
        raise MeasurementError(f"no instance {instance} in the core's schematic")
    *nets, block = line.group(1).split()
    ports = subcircuit(core, block) or subcircuit((ROOT / "cells" / f"{block}.sp").read_text(), block)
    if not ports:
        raise MeasurementError(f"no subcircuit {block} for {instance}")
    names = ports.splitlines()[0].split()[2:]
    return block, dict(zip(names, nets))


def break_loop(netlist, instance, gate, model, other):
    """The netlist with every finger of the device opened at its gate, the probe's two nets and
    the path of the probe's source.

    In a schematic netlist the device sits in its block's subcircuit under local net names. In
    an extracted one the core is flat, a port takes the core's net name and an inner net is
    named after its instance (xbias_ngate).
    """
    schematic_core = (ROOT / "cells" / "oshra_core.sp").read_text()
    block, ports = instance_ports(schematic_core, instance)
    body = subcircuit(netlist, block)
    if body is not None:
        gate_net, other_net, scope, path = gate, other, body, f"xlna.xcore.{instance}"
    else:
        body = subcircuit(netlist, "oshra_core")
        if body is None:
            raise MeasurementError("no oshra_core subcircuit in the netlist")
        gate_net = ports.get(gate, f"{instance}_{gate}")
        other_net = ports.get(other, f"{instance}_{other}")
        scope, path = body, "xlna.xcore"

    device = re.compile(rf"^(x\S+)\s+(\S+)\s+{re.escape(gate_net)}\s+(\S+)\s+(\S+)\s+{model}\b(.*)$",
                        re.M | re.I)
    fingers = [m for m in device.finditer(scope) if other_net.lower() in (m.group(2).lower(), m.group(3).lower())]
    if not fingers:
        raise MeasurementError(f"no {model} with its gate on {gate_net} and {other_net} on a channel end")
    opened = scope
    for m in fingers:
        name, drain, source, bulk, rest = m.groups()
        opened = opened.replace(m.group(0), f"{name} {drain} loop_gate {source} {bulk} {model}{rest}")
    probe = f"Vprobe {gate_net} loop_gate dc 0 ac {{vac}}\nIprobe 0 {gate_net} dc 0 ac {{iac}}\n"
    opened = re.sub(r"^\.ends\b", probe + ".ends", opened, flags=re.M | re.I)
    return netlist.replace(scope, opened), f"{path}.{gate_net}", f"{path}.vprobe", len(fingers)


def wrapper():
    """The oshra subcircuit (core and inductors) without its include of the schematic core."""
    text = (ROOT / "cells" / "oshra.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(header, netlist, node, source):
    return f"""oshra core loop gain, Tian probe
.include {header}
{netlist}
.include {ROOT / 'cells' / 'inductor.sp'}
{wrapper()}
.param vac=1 iac=0

.include {ROOT / 'benches' / 'supply_feed.inc'}
Vpd pd 0 0
Vcharge charge 0 0
Vsrc src 0 0
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xlna rfin rfout pd charge vdd 0 oshra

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
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (run / ".spiceinit").write_text("".join(f"osdi {kit / osdi}\n" for osdi in OSDI))
    opened, node, source, fingers = break_loop(netlist, instance, gate, model, other)
    (run / "loops.sp").write_text(deck(header, opened, node, source))
    result = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=run, capture_output=True, text=True)
    (run / "loops.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on loop {name}, see {run / 'loops.log'}")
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
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not margins:
        print("error: no loop crosses unity gain, so there is no phase margin to report", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {min(margins):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
