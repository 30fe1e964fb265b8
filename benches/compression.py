"""Input P1dB at 4 GHz of the transistors in the low_gain state that SIGNOFF_LG gives."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import NetlistError  # noqa: E402
from model import PORTS, TONE_HZ, run, transistors  # noqa: E402
from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure import model as fit  # noqa: E402
from oshra_measure.post import p1db_figures, print_figures  # noqa: E402

# available power in dBm for each state: the small-signal hold, the start of the slow ramp a
# little below the onset of compression, and its top past 1 dB of it. In low gain the extracted
# core's input P1dB is -16.1 to -13.4 dBm over the three corners; in high gain the schematic's is
# -27.6 dBm at typical.
LEVELS_DBM = {"0": (-45.0, -40.0, -22.0), "1": (-35.0, -25.0, -7.0)}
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


def ramp(corners):
    """The source's open-circuit amplitude as a pwl, 1 dB a point between the corners."""
    points = [corners[0]]
    for (begin, low), (finish, high) in zip(corners, corners[1:]):
        steps = max(1, int(np.ceil(abs(high - low))))
        points += [(begin + (finish - begin) * k / steps, low + (high - low) * k / steps) for k in range(1, steps + 1)]
    return " ".join(f"{time:.6g} {(8 * fit.Z0 * 1e-3 * 10 ** (dbm / 10)) ** 0.5:.6g}" for time, dbm in points)


def low_gain_state():
    """SIGNOFF_LG as 0 or 1, high gain where unset; signoff sim --at lg=1 writes it as 1.0."""
    text = os.environ.get("SIGNOFF_LG", "0")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise NetlistError(f"SIGNOFF_LG is {text!r}, not 0 or 1")
    return str(int(value))


def controls(state):
    return f"""Vpd pd 0 0
Vcharge charge 0 0
Vlow_gain low_gain 0 {{{state} * dvdd}}"""


# 11 points around the tone, where the sparams deck sweeps 200 from 0.1 to 20 GHz
def sweep_deck(dut, state):
    return f"""Oshra S-parameters around {TONE_HZ / 1e9:g} GHz
{dut.text}
{dut.supply}

{controls(state)}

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


def compression_deck(dut, state, corners, end):
    return f"""Oshra single-tone compression at {TONE_HZ / 1e9:g} GHz
{dut.text}
{dut.supply}

{controls(state)}

Vlevel level 0 pwl({ramp(corners)})
Vcarrier carrier 0 sin(0 1 {TONE_HZ:g})
Btone src 0 v = v(level) * v(carrier)
{PORTS}

{dut.instance}

.option method=gear
.control
set num_threads=1
save v(rfout) v(src)
tran 5p {end:g} 0 10p
wrdata compression.txt v(rfout) v(src)
.endc
.end
"""


def p1db(folder, dut, state):
    corners, end = schedule(LEVELS_DBM[state])
    run(folder, "sparams", sweep_deck(dut, state))
    run(folder, "compression", compression_deck(dut, state, corners, end))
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
