"""Supply power and the headroom margins of the LNA in operation.

Runs as a signoff command bench with cell = "oshra_core". The margins need Vdsat of three
devices, which an extracted netlist has renumbered into fingers, so the fingers are found by
their nets and the largest Vdsat among them is taken.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import Core, NetlistError, simulate, wrapper  # noqa: E402

# figure, core instance, gate net, model, channel net
DEVICES = [
    ("m2n", "xreuse", "gate_n", "sg13_lv_nmos", "out"),
    ("m5", "xfollower", "tailgate", "sg13_lv_nmos", "source"),
    ("cg_copy", "xbias", "pgate", "sg13_lv_pmos", "cg"),
]


def probes(netlist):
    """For each device, the @...[vdss] vectors of its fingers."""
    found = {}
    for figure, instance, gate, model, channel in DEVICES:
        core = Core(netlist, instance)
        found[figure] = [f"{core.device_path(m.group(1), model)}[vdss]" for m in core.devices(gate, model, channel)]
    return found


def deck(header, netlist, vdsat, nodes):
    saved = " ".join(f"v({node})" for node in nodes.values())
    lines = []
    for figure, vectors in vdsat.items():
        lines.append(f"let {figure}_vdsat = 0")
        for vector in vectors:
            lines.append(f"meas tran {figure}_finger avg {vector} from=150n to=200n")
            lines.append(f"if {figure}_finger > {figure}_vdsat\n let {figure}_vdsat = {figure}_finger\nend")
    worst = "\n".join(lines)
    every = " ".join(vector for vectors in vdsat.values() for vector in vectors)
    return f"""Oshra supply power and headroom margins in operation
.include {header}
{netlist}
{wrapper()}

.include {ROOT / 'benches' / 'supply_feed.inc'}

Vpd pd 0 0
Vcharge charge 0 0

Vsrc src 0 0
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xlna rfin rfout pd charge vdd 0 oshra

.option method=gear
.control
set num_threads=1
save i(Vsupply) v(supply) v(vdd) {saved} {every}
tran 0.1n 200n
meas tran supply_current avg i(Vsupply) from=150n to=200n
meas tran supply_voltage avg v(supply) from=150n to=200n
meas tran vdd_core avg v(vdd) from=150n to=200n
meas tran well avg v({nodes['well']}) from=150n to=200n
meas tran reuse_out avg v({nodes['reuse_out']}) from=150n to=200n
meas tran m5_vds avg v({nodes['m5_source']}) from=150n to=200n
meas tran cg_line avg v({nodes['cg_line']}) from=150n to=200n
{worst}
let supply_mw = -supply_current * supply_voltage * 1e3
let fwd_bias_v = vdd_core - well
let well_minus_out_v = well - reuse_out
let m2n_margin_v = reuse_out - m2n_vdsat
let m5_margin_v = m5_vds - m5_vdsat
let cg_copy_margin_v = vdd_core - cg_line - cg_copy_vdsat
echo "supply_mw = $&supply_mw"
echo "fwd_bias_v = $&fwd_bias_v"
echo "well_minus_out_v = $&well_minus_out_v"
echo "m2n_margin_v = $&m2n_margin_v"
echo "m5_margin_v = $&m5_margin_v"
echo "cg_copy_margin_v = $&cg_copy_margin_v"
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        vdsat = probes(netlist)
        reuse, follower = Core(netlist, "xreuse"), Core(netlist, "xfollower")
        nodes = {"well": reuse.path("well"), "reuse_out": reuse.path("out"),
                 "m5_source": follower.path("source"), "cg_line": Core(netlist, "xbias").path("cg")}
        output = simulate(folder, "power", deck(os.environ["SIGNOFF_HEADER"], netlist, vdsat, nodes))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = [line for line in output.splitlines() if re.match(r"^\w+ = \S+$", line)]
    if len(figures) != 6:
        print(f"error: {len(figures)} of 6 figures printed, see {folder / 'power.log'}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
