"""Devices and nets of oshra_core in the netlist that signoff hands a command bench.

In a schematic netlist a device sits in its block's subcircuit under local net names. In an
extracted one the core is flat, a block's port takes the core's net name, an inner net is named
after its instance (xbias_ngate) and the devices are renumbered one finger each, so benches find
devices by their nets.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"]


# the core's ports as a bench with the LNA in Xlna (rfin rfout pd charge low_gain vdd 0) names them
CORE_PORTS = {"rfin": "rfin", "rfout": "rfout", "pd": "pd", "charge": "charge", "vdd": "vdd", "vss": "0",
              "low_gain": "low_gain", "cg_drain": "xlna.cg_drain", "reuse_in": "xlna.reuse_in", "peak": "xlna.peak"}


class NetlistError(ValueError):
    pass


def core_path(net):
    """A net of oshra_core as a bench with the LNA in Xlna probes it."""
    return CORE_PORTS.get(net.lower(), f"xlna.xcore.{net}")


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    return match.group(0) if match else None


def instance_ports(instance):
    """The block of a core instance and its local port names mapped to the core's nets."""
    core = (ROOT / "cells" / "oshra_core.sp").read_text()
    line = re.search(rf"^{instance}\s+(.*)$", core, re.M | re.I)
    if not line:
        raise NetlistError(f"no instance {instance} in the core's schematic")
    *nets, block = line.group(1).split()
    body = subcircuit((ROOT / "cells" / f"{block}.sp").read_text(), block)
    if not body:
        raise NetlistError(f"no subcircuit {block} for {instance}")
    return block, dict(zip(body.splitlines()[0].split()[2:], nets))


class Core:
    """Where the nets and devices of one block instance lie in a netlist of oshra_core."""

    def __init__(self, netlist, instance):
        self.netlist = netlist
        self.instance = instance
        block, self.ports = instance_ports(instance)
        self.scope = subcircuit(netlist, block)
        self.flat = self.scope is None
        if self.flat:
            self.scope = subcircuit(netlist, "oshra_core")
            if self.scope is None:
                raise NetlistError("no oshra_core subcircuit in the netlist")

    @property
    def prefix(self):
        """The instance path of the scope in a bench with the LNA in Xlna."""
        return "xlna.xcore" if self.flat else f"xlna.xcore.{self.instance}"

    def net(self, local):
        """A block's net as the scope names it."""
        if not self.flat:
            return local
        return self.ports.get(local, f"{self.instance}_{local}")

    def path(self, local):
        """A block's net as a bench with the LNA in Xlna probes it. A port is probed as the
        core's net, because ngspice names a subcircuit's port node after its parent's net."""
        if local in self.ports:
            return core_path(self.ports[local])
        return f"{self.prefix}.{self.net(local)}"

    def probe(self, scope_net):
        """A net as the scope names it (a device's terminal), as a bench probes it."""
        if self.flat:
            return core_path(scope_net)
        for local, core_net in self.ports.items():
            if local.lower() == scope_net.lower():
                return core_path(core_net)
        return f"{self.prefix}.{scope_net}"

    def devices(self, model, channel, gate=None, other=None):
        """Every finger of the model with one channel end on channel, and its gate on gate or its
        other channel end on other where given, as regular-expression matches of the lines
        (name, drain, gate, source, bulk, rest). Nets are the block's own names.

        Under a planted layout fault there is no LVS, and only nets labelled in the core's top
        cell keep their names, so benches that such a fault reruns find devices by those nets.
        """
        wanted = {"channel": self.net(channel).lower()}
        if gate:
            wanted["gate"] = self.net(gate).lower()
        if other:
            wanted["other"] = self.net(other).lower()
        line = re.compile(rf"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{model}\b(.*)$", re.M | re.I)
        found = []
        for m in line.finditer(self.scope):
            drain, gate_net, source = m.group(2).lower(), m.group(3).lower(), m.group(4).lower()
            ends = {drain, source}
            if wanted["channel"] not in ends:
                continue
            if "gate" in wanted and gate_net != wanted["gate"]:
                continue
            if "other" in wanted and ends != {wanted["channel"], wanted["other"]}:
                continue
            found.append(m)
        if not found:
            raise NetlistError(f"no {model} with a channel end on {wanted['channel']}"
                               + "".join(f", {key} on {net}" for key, net in wanted.items() if key != "channel"))
        return found

    def device_path(self, name, model):
        """ngspice's name of the model card instance inside a finger, for @...[param]."""
        return f"@n.{self.prefix}.{name.lower()}.n{model}"


def simulate(folder, name, deck):
    """Runs a deck in its folder with the kit's compiled models, and returns ngspice's output."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {kit / osdi}\n" for osdi in OSDI))
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    # gmin stepping may fail on the way to an operating point that source stepping then finds
    failure = r"^Error|aborted|timestep too small|source stepping failed|iteration limit"
    if result.returncode != 0 or re.search(failure, result.stdout + result.stderr, re.M | re.I):
        raise NetlistError(f"ngspice failed, see {folder / f'{name}.log'}")
    return result.stdout


def wrapper():
    """The oshra subcircuit (core and inductors) without its include of the schematic core."""
    text = (ROOT / "cells" / "oshra.sp").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return f".include {ROOT / 'cells' / 'inductor.sp'}\n" + "\n".join(lines)


QUIET_SUPPLY = f""".include {ROOT / 'benches' / 'supply_feed.inc'}
Vpd pd 0 0
Vcharge charge 0 0"""


def low_gain_state(environment=os.environ):
    """The state that signoff sets as SIGNOFF_LG, 0 high gain or 1 low gain, high gain where unset.

    A row's at = {lg = 1} comes as 1, and signoff sim --at lg=1 as 1.0, so the value is read as a
    number.
    """
    word = environment.get("SIGNOFF_LG", "0")
    try:
        state = float(word)
    except ValueError:
        state = None
    if state not in (0.0, 1.0):
        raise NetlistError(f"SIGNOFF_LG is {word!r}, not 0 (high gain) or 1 (low gain)")
    return int(state)


def low_gain_source(state=None):
    """The source that drives low_gain in a state, SIGNOFF_LG's where none is given."""
    state = low_gain_state() if state is None else state
    return f"Vlow_gain low_gain 0 {{{state} * dvdd}}"


def lna(header, netlist, supply=QUIET_SUPPLY):
    """The deck's LNA: models, the core from the netlist with its inductors in Xlna, the supply
    and control sources, a quiet 50 ohm source through the board's dc block and a 50 ohm load."""
    return f""".include {header}
{netlist}
{wrapper()}

{supply}
{low_gain_source()}

Vsrc src 0 0
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xlna rfin rfout pd charge low_gain vdd 0 oshra
"""
