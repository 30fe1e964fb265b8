"""Supply power, its ratio between the low_gain states, and the headroom margins in operation.

Runs as a signoff command bench with cell = "oshra_core". The margins need Vdsat of three
devices, which an extracted netlist has renumbered into fingers, so the fingers are found by
their nets and the largest Vdsat among them is taken. The forward bias is read at the body
terminal of M2P's fingers, which is the well only where the layout ties it there.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import Core, NetlistError, lna, low_gain_state, simulate  # noqa: E402

# figure, core instance, model, channel net, and the gate or the other channel end
DEVICES = [
    ("m2n", "xreuse", "sg13_lv_nmos", "out", {"other": "vss"}),
    ("m5", "xfollower", "sg13_lv_nmos", "source", {"gate": "tailgate"}),
    ("cg_copy", "xbias", "sg13_lv_pmos", "cg", {"other": "vdd"}),
]


def probes(netlist):
    """For each device that can be found, the @...[vdss] vectors of its fingers."""
    found = {}
    for figure, instance, model, channel, where in DEVICES:
        core = Core(netlist, instance)
        try:
            fingers = core.devices(model, channel, **where)
        except NetlistError as error:
            print(f"note: {figure} not measured, {error}", file=sys.stderr)
            continue
        found[figure] = [f"{core.device_path(m.group(1), model)}[vdss]" for m in fingers]
    return found


MARGINS = {
    "m2n": "reuse_out - m2n_vdsat",
    "m5": "m5_vds - m5_vdsat",
    "cg_copy": "vdd_core - cg_line - cg_copy_vdsat",
}


def deck(header, netlist, vdsat, nodes, state):
    saved = " ".join(f"v({node})" for node in nodes.values())
    lines = [f"meas tran {name} avg v({node}) from=150n to=200n" for name, node in nodes.items()]
    for figure, vectors in vdsat.items():
        lines.append(f"let {figure}_vdsat = 0")
        for vector in vectors:
            lines.append(f"meas tran {figure}_finger avg {vector} from=150n to=200n")
            lines.append(f"if {figure}_finger > {figure}_vdsat\n let {figure}_vdsat = {figure}_finger\nend")
        lines.append(f"let {figure}_margin_v = {MARGINS[figure]}")
        lines.append(f'echo "{figure}_margin_v = $&{figure}_margin_v"')
    measures = "\n".join(lines)
    every = " ".join(vector for vectors in vdsat.values() for vector in vectors)
    return f"""Oshra supply power and headroom margins in operation
{lna(header, netlist)}
.csparam low_gain_high = {{dvdd}}
.option method=gear
.control
set num_threads=1
save i(Vsupply) v(supply) v(vdd) {saved} {every}
tran 0.1n 200n
meas tran supply_current avg i(Vsupply) from=150n to=200n
meas tran supply_voltage avg v(supply) from=150n to=200n
meas tran vdd_core avg v(vdd) from=150n to=200n
{measures}
let supply_mw = -supply_current * supply_voltage * 1e3
let fwd_bias_v = vdd_core - well
let well_minus_out_v = well - reuse_out
echo "supply_mw = $&supply_mw"
echo "fwd_bias_v = $&fwd_bias_v"
echo "well_minus_out_v = $&well_minus_out_v"

* both states from a dc sweep of low_gain, whose point in this run's state must read what the
* transient averages, since nothing moves in operation
set transient_mw = "$&supply_mw"
dc vlow_gain 0 $&low_gain_high $&low_gain_high
let state_mw = -i(Vsupply) * v(supply) * 1e3
let low_gain_power_ratio = state_mw[1] / state_mw[0]
let this_state_mw = state_mw[{state}]
if abs(this_state_mw / $transient_mw - 1) < 1e-3
 echo "low_gain_power_ratio = $&low_gain_power_ratio"
else
 echo "note: the dc sweep reads $&this_state_mw mW in this run's state, the transient $transient_mw mW"
end
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        vdsat = probes(netlist)
        reuse = Core(netlist, "xreuse")
        bodies = {m.group(5).lower() for m in reuse.devices("sg13_lv_pmos", "out", other="vdd")}
        if len(bodies) != 1:
            raise NetlistError(f"the fingers of M2P have {len(bodies)} bodies: {', '.join(sorted(bodies))}")
        nodes = {"well": reuse.probe(bodies.pop()), "reuse_out": reuse.path("out")}
        if "m5" in vdsat:
            nodes["m5_vds"] = Core(netlist, "xfollower").path("source")
        if "cg_copy" in vdsat:
            nodes["cg_line"] = Core(netlist, "xbias").path("cg")
        state = low_gain_state()
        output = simulate(folder, "power", deck(os.environ["SIGNOFF_HEADER"], netlist, vdsat, nodes, state))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = [line for line in output.splitlines() if re.match(r"^\w+ = \S+$", line)]
    if len(figures) != 4 + len(vdsat):
        print(f"error: {len(figures)} of {4 + len(vdsat)} figures printed, see {folder / 'power.log'}",
              file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
