"""Phase margin of the reuse stage's DC loop (M2p through its feedback rppd), by Tian's probe.

Runs as a signoff command bench with cell = "reuse_stage": the reuse stage comes from
$SIGNOFF_NETLIST with a probe put between the M2p gate and its net, and the rest of the LNA
from the project's own cells, so the loop is closed through its real neighbours.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure.loop import phase_margin_from_runs  # noqa: E402

NEIGHBOURS = ["bias", "cg_stage", "cs_stage", "follower"]
OSDI = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def open_loop(netlist):
    """The reuse_stage subcircuit with a probe between the M2p gate pin and its net."""
    match = re.search(r"^\.subckt\s+reuse_stage\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasurementError("no reuse_stage subcircuit in the netlist")
    body = match.group(0)

    # M2p is the pmos from out to vdd whose body is the well
    pattern = re.compile(r"^(x\S+)\s+out\s+(\S+)\s+vdd\s+well\s+sg13_lv_pmos\b(.*)$", re.M | re.I)
    devices = pattern.findall(body)
    if len(devices) != 1:
        raise MeasurementError(f"expected one pmos from out to vdd on the well, found {len(devices)}")
    name, gate, rest = devices[0]

    opened = pattern.sub(f"{name} out loop_gate vdd well sg13_lv_pmos{rest}", body)
    probe = (f"Vprobe {gate} loop_gate dc 0 ac {{vac}}\n"
             f"Iprobe 0 {gate} dc 0 ac {{iac}}\n")
    opened = re.sub(r"^\.ends\b", probe + ".ends", opened, flags=re.M | re.I)
    return netlist.replace(body, opened), gate


def deck(header, netlist):
    neighbours = "\n".join(f".include {ROOT / 'cells' / name}.sp" for name in NEIGHBOURS)
    return f"""reuse stage dc loop, Tian probe at the M2p gate
.include {header}
{netlist}
{neighbours}
.include {ROOT / 'cells' / 'oshra.sp'}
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
wrdata loop_voltage.txt v(xlna.xcore.xreuse.{{gate}}) i(v.xlna.xcore.xreuse.vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e3 20e9
wrdata loop_current.txt v(xlna.xcore.xreuse.{{gate}}) i(v.xlna.xcore.xreuse.vprobe)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        opened, gate = open_loop(netlist)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {kit / name}\n" for name in OSDI))
    (folder / "loops.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], opened).replace("{gate}", gate))
    result = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loops.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"error: ngspice failed, see {folder / 'loops.log'}", file=sys.stderr)
        return 1

    try:
        margin, crossing, dc_gain = phase_margin_from_runs(folder / "loop_voltage.txt",
                                                           folder / "loop_current.txt")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.4g}")
    print(f"crossover_mhz = {crossing / 1e6:.4g}")
    print(f"loop_gain_dc = {dc_gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
