"""Input P1dB at 4 GHz of the transistors in the low_gain state that SIGNOFF_LG gives."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import NetlistError, low_gain_source, low_gain_state  # noqa: E402
from model import TONE_HZ, ramp_deck, run, transistors  # noqa: E402
from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure.post import p1db_figures, print_figures  # noqa: E402

# available power in dBm for each state: the small-signal hold, the start of the slow ramp a
# little below the onset of compression, and its top past 1 dB of it. In low gain the extracted
# core's input P1dB is -16.1 to -13.4 dBm over the three corners; in high gain the schematic's is
# -27.6 dBm at typical.
LEVELS_DBM = {0: (-45.0, -40.0, -22.0), 1: (-35.0, -25.0, -7.0)}
HOLD_UNTIL = 5e-9
FAST_DB_PER_S = 2e9

# 0.4 dB/ns, as the model bench: P1dB moves by about 0.1 dB at half the rate, and by 0.8 dB at
# 1 dB/ns
SLOW_DB_PER_S = 0.4e9

SWEEP = (3.5e9, 4.5e9)


def schedule(levels):
    """Times and levels of the ramp's corners, and the end of the ramp."""
    small, start, top = levels
    slow_from = HOLD_UNTIL + (start - small) / FAST_DB_PER_S
    end = slow_from + (top - start) / SLOW_DB_PER_S
    return [(0.0, small), (HOLD_UNTIL, small), (slow_from, start), (end, top)], end


# 11 points around the tone, where the sparams deck sweeps 200 from 0.1 to 20 GHz
def sweep_deck(dut, state):
    return f"""Oshra S-parameters around {TONE_HZ / 1e9:g} GHz
{dut.text}
{dut.supply}

Vpd pd 0 0
Vcharge charge 0 0
{low_gain_source(state)}

V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock port1 rfin 100p
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

{dut.instance}

.control
set num_threads=1
sp lin 11 {SWEEP[0]:g} {SWEEP[1]:g}
let Rbase = 50
wrs2p sparams.s2p
.endc
.end
"""


def p1db(folder, dut, state):
    corners, end = schedule(LEVELS_DBM[state])
    run(folder, "sparams", sweep_deck(dut, state))
    run(folder, "compression", ramp_deck(dut, low_gain_source(state), corners, end))
    return p1db_figures(folder / "compression.txt", folder / "sparams.s2p", TONE_HZ, HOLD_UNTIL, end,
                        LEVELS_DBM[state][1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        state = low_gain_state()
        dut = transistors(os.environ["SIGNOFF_HEADER"], netlist)
        figures = p1db(folder, dut, state)
    except (NetlistError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
