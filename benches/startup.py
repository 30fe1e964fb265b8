"""Reference start-up after a supply ramp and after a power-down pulse.

Runs as a signoff command bench with cell = "oshra_core". The reference current is read as the
current of its one-to-one pmos copy on the tail line, whose fingers are found by their channel
nets (vdd and tail_bias), because those keep their names in every extraction.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import Core, NetlistError, lna, simulate  # noqa: E402
from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure.post import print_figures, startup  # noqa: E402


# the reference is within 0.02% of its settled value 190 ns after the ramp ends and 200 ns after
# pd falls at every corner, and each 50 ns average of the measurement starts there
RAMP = """Vsupply supply 0 pwl(0 0 10n 0 110n {vdd})
Rfeed supply feed 1
Lfeed feed vdd 0.5n

Vpd pd 0 pwl(0 0 350n 0 350.1n {dvdd} 550n {dvdd} 550.1n 0)
Vcharge charge 0 0"""


def deck(header, netlist, copy):
    currents = " + ".join(copy)
    return f"""Oshra reference start-up after a supply ramp and after power-down
{lna(header, netlist, RAMP)}
.option method=gear
.control
set num_threads=1
save v(supply) v(pd) {" ".join(copy)}
tran 0.1n 800n
let reference = {currents}
wrdata startup.txt reference v(pd) v(supply)
.endc
.end
"""


def copy_fingers(netlist):
    """The [ids] vectors of the fingers of the tail line's pmos copy of the reference."""
    bias = Core(netlist, "xbias")
    return [f"{bias.device_path(m.group(1), 'sg13_lv_pmos')}[ids]"
            for m in bias.devices("sg13_lv_pmos", "tail", other="vdd")]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        simulate(folder, "startup", deck(os.environ["SIGNOFF_HEADER"], netlist, copy_fingers(netlist)))
        figures = startup(folder)
    except (NetlistError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
