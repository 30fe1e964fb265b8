"""Reference start-up after a supply ramp and after a power-down pulse.

Runs as a signoff command bench with cell = "oshra_core". The extracted reference has no device
name to probe, so its current is read as the voltage across rb, found by its nets, over the
value of a copy of rb measured in the same run at 50 uA.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import Core, NetlistError, simulate, wrapper  # noqa: E402
from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure.post import startup  # noqa: E402


def deck(header, netlist, rsource, rb_foot):
    return f"""Oshra reference start-up after a supply ramp and after power-down
.include {header}
{netlist}
{wrapper()}

Vsupply supply 0 pwl(0 0 10n 0 110n {{vdd}})
Rfeed supply feed 1
Lfeed feed vdd 0.5n

Vpd pd 0 pwl(0 0 600n 0 600.1n {{dvdd}} 800n {{dvdd}} 800.1n 0)
Vcharge charge 0 0

Vsrc src 0 0
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xlna rfin rfout pd charge vdd 0 oshra

* a copy of rb at 50 uA
Ical 0 rcal 50u
XRcal rcal 0 0 rppd w=1u l=7.3u b=0

.option method=gear
.control
set num_threads=1
save v(supply) v(pd) v(rcal) v({rsource}) v({rb_foot})
tran 0.1n 1.2u
let reference = (v({rsource}) - v({rb_foot})) * 50u / v(rcal)
wrdata startup.txt reference v(pd) v(supply)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        bias = Core(netlist, "xbias")
        simulate(folder, "startup", deck(os.environ["SIGNOFF_HEADER"], netlist,
                                         bias.path("rsource"), bias.path("rb_foot")))
        figures = startup(folder)
    except (NetlistError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
