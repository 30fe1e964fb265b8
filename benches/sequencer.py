"""Self-checking bench of the wake-up sequencer in d_cosim around the Verilog-A model of the LNA.

Runs as a signoff command bench with no corner, in $SIGNOFF_DIR. Two ngspice runs share the
wake-ups, each with a reference run that holds pd low for the tone's final level.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure.sequencer import (  # noqa: E402
    RECORD_VECTORS, REFERENCE_VECTORS, Wake, failure_lines, gain_checks, logic_checks,
    read_record, reference_amplitude, window_periods)

MODEL = ROOT / "model" / "oshra.va"
MODEL_CARD = ROOT / "model" / "oshra_typical.mod"
COSIM = ROOT / "build" / "cosim" / "wake_sequencer_cosim.so"

DVDD = 1.2
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RAMP = 100e-12
TONE_HZ = 4e9
REFERENCE_STOP = 40e-9

PD_HELD = 40e-9
SHORT_PULSE = 3e-9
SECOND_PULSE = 2.5e-9
PIN_DELAY = 5e-9
SETTLED_PERIODS = 3
END_OFFSET = 2.3e-9

# pd falls this far into a clock period, a different phase for each charge_cycles
FALL_PHASES = [0.50, 0.03, 0.97, 0.21, 0.74, 0.38, 0.89, 0.12,
               0.63, 0.30, 0.82, 0.05, 0.55, 0.93, 0.17, 0.45]

# pulses start this far after a rising clock edge and end before the next, so that only the
# asynchronous set can see them
PULSE_OFFSETS = [1.0e-9, 3.5e-9, 6.5e-9, 2.2e-9]

# charge_cycles of the long wake-ups, and the count during which the pin changes and its new value
RUNS = {"even": (range(0, 16, 2), 0, 12), "odd": (range(1, 16, 2), 15, 3)}

FAILURE = re.compile(r"^Error|aborted|timestep too small|out of bounds|errors occurred|"
                     r"iteration limit|source stepping failed|no such", re.M | re.I)


class BenchError(RuntimeError):
    pass


def edge(number):
    return FIRST_EDGE + number * PERIOD


def first_edge_after(moment):
    return math.ceil((moment - FIRST_EDGE) / PERIOD)


class Schedule:
    """The pd pulses, the charge_cycles pin and the wake-ups of one run."""

    def __init__(self, charge_cycles):
        self.pd = [(0.0, DVDD)]
        self.pin = [(0.0, charge_cycles)]
        self.wakes = []
        self.now = 0.0

    def pulse(self, rise, fall):
        self.pd += [(rise, 0.0), (rise + RAMP, DVDD), (fall, DVDD), (fall + RAMP, 0.0)]

    def set_pin(self, moment, value):
        self.pin += [(moment, self.pin[-1][1]), (moment + RAMP, value)]

    def finish(self, charge_cycles, last_e0, label, from_ready=True):
        end = edge(last_e0 + window_periods(charge_cycles) + 5 + SETTLED_PERIODS) + END_OFFSET
        self.wakes.append(Wake(charge_cycles, self.now, end, label, from_ready))
        self.now = end

    def held(self, charge_cycles, phase):
        """pd held high, then released at phase; returns e0, the last edge before the release."""
        if not self.wakes:
            rise = 0.0
        else:
            rise = self.now + 0.5e-9
            self.set_pin(rise + PIN_DELAY, charge_cycles)
        e0 = first_edge_after(rise + PD_HELD - phase * PERIOD)
        fall = edge(e0) + phase * PERIOD
        if self.wakes:
            self.pulse(rise, fall)
        else:
            self.pd += [(fall, DVDD), (fall + RAMP, 0.0)]
        return e0

    def long_wake(self, charge_cycles, phase):
        first = not self.wakes
        e0 = self.held(charge_cycles, phase)
        self.finish(charge_cycles, e0, f"pd held {PD_HELD * 1e9:.0f} ns", from_ready=not first)

    def short_wake(self, charge_cycles, offset):
        e0 = first_edge_after(self.now)
        rise = edge(e0) + offset
        self.pulse(rise, rise + SHORT_PULSE)
        self.finish(charge_cycles, e0, f"after a {SHORT_PULSE * 1e9:.0f} ns pulse")

    def second_pulse_wake(self, charge_cycles, phase, offset):
        e0 = self.held(charge_cycles, phase) + 1 + (window_periods(charge_cycles) + 2) // 2
        rise = edge(e0) + offset
        self.pulse(rise, rise + SECOND_PULSE)
        self.finish(charge_cycles, e0, "after a second pulse during the count")

    def held_count_wake(self, charge_cycles, phase, new_value):
        e0 = self.held(charge_cycles, phase)
        self.set_pin(edge(e0 + 2 + (window_periods(charge_cycles) + 1) // 2) + PIN_DELAY, new_value)
        self.finish(charge_cycles, e0, f"with the pin changed to {new_value} during the count")


def schedules():
    """Each long wake-up is followed by one after a 3 ns pulse or by one with a second pulse
    during the count, and each run ends with the pin changed during a count."""
    runs = {}
    for name, (values, counted, changed) in RUNS.items():
        schedule = Schedule(values[0])
        for index, value in enumerate(values):
            schedule.long_wake(value, FALL_PHASES[value])
            offset = PULSE_OFFSETS[index % len(PULSE_OFFSETS)]
            if index % 2:
                schedule.second_pulse_wake(value, FALL_PHASES[15 - value], offset)
            else:
                schedule.short_wake(value, offset)
        schedule.held_count_wake(counted, FALL_PHASES[(counted + 7) % 16], changed)
        runs[name] = schedule
    return runs


def pwl(points):
    pairs = [f"{moment * 1e9:.4f}n {value:g}" for moment, value in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)) + ")"


def bit_sources(schedule):
    lines = []
    for bit in (3, 2, 1, 0):
        points = [(moment, DVDD * ((value >> bit) & 1)) for moment, value in schedule.pin]
        lines.append(f"Vn{bit} n{bit} 0 {pwl(points)}")
    return "\n".join(lines)


def deck(name, schedule, folder):
    counted = " ".join(str(wake.charge_cycles) for wake in schedule.wakes)
    return f"""Oshra sequencer bench, run {name}: wake-ups at charge_cycles {counted}
.param dvdd={DVDD} waking=1
.include {MODEL_CARD}

* -40 dBm available from 50 ohm is 6.32 mV peak open-circuit
Vtone src 0 sin(0 6.325m {TONE_HZ:g})
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

* the reference run holds pd low throughout
Vpd pd_wave 0 {pwl(schedule.pd)}
Bpd pd 0 v = {{waking}} * v(pd_wave)
Vclk clk 0 pulse(0 {{dvdd}} {FIRST_EDGE * 1e9:g}n {RAMP * 1e12:g}p {RAMP * 1e12:g}p {(PERIOD / 2 - RAMP) * 1e9:g}n {PERIOD * 1e9:g}n)
{bit_sources(schedule)}

* sequencer through d_cosim, the bit order is that of wake_sequencer_cosim
Aadc [clk pd n3 n2 n1 n0] [dclk dpd dn3 dn2 dn1 dn0] adc_sequencer
.model adc_sequencer adc_bridge(in_low={{0.3 * dvdd}} in_high={{0.7 * dvdd}} rise_delay=10p fall_delay=10p)
Asequencer [dclk dpd dn3 dn2 dn1 dn0] [dcharge dready] null sequencer
.model sequencer d_cosim simulation="{COSIM}" delay=10p
Adac [dcharge dready] [charge ready] dac_sequencer
.model dac_sequencer dac_bridge(out_low=0 out_high={{dvdd}} out_undef={{0.5 * dvdd}} input_load=1p t_rise=100p t_fall=100p)

N1 rfin rfout pd charge oshra_typical

.option method=gear
.control
set num_threads=1
pre_osdi {folder / 'oshra.osdi'}
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(charge) v(ready) v(rfout)

alterparam waking=0
reset
tran 5p {REFERENCE_STOP * 1e9:g}n 0 10p
wrdata {name}_reference.txt v(pd) v(charge) v(rfout)

alterparam waking=1
reset
tran 5p {schedule.now * 1e9:.4f}n 0 10p
wrdata {name}.txt v(clk) v(pd) v(charge) v(ready) v(rfout)
.endc
.end
"""


def compile_model(folder):
    for path in (MODEL, MODEL_CARD, COSIM):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(folder / "oshra.osdi")],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "oshra.osdi").is_file():
        raise BenchError(f"openvaf failed on {MODEL}, see {folder / 'openvaf.log'}")


def simulate(folder, runs):
    """Both runs at once, one ngspice thread each."""
    started = {}
    for name, schedule in runs.items():
        for record in (f"{name}.txt", f"{name}_reference.txt"):
            (folder / record).unlink(missing_ok=True)
        (folder / f"sequencer_{name}.sp").write_text(deck(name, schedule, folder))
        started[name] = subprocess.Popen(["ngspice", "-b", f"sequencer_{name}.sp"], cwd=folder,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    failed = []
    for name, process in started.items():
        output, _ = process.communicate()
        (folder / f"sequencer_{name}.log").write_text(output)
        if process.returncode != 0 or FAILURE.search(output):
            failed.append(str(folder / f"sequencer_{name}.log"))
    if failed:
        raise BenchError(f"ngspice failed, see {', '.join(failed)}")


def main():
    if not os.environ.get("SIGNOFF_DIR") or not Path(os.environ["SIGNOFF_DIR"]).is_dir():
        print("error: SIGNOFF_DIR is not set to a folder", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    runs = schedules()
    threshold = 0.5 * DVDD
    began = time.monotonic()
    try:
        compile_model(folder)
        simulate(folder, runs)
        checks = []
        for name, schedule in runs.items():
            record = read_record(folder / f"{name}.txt", RECORD_VECTORS, schedule.now)
            reference = read_record(folder / f"{name}_reference.txt", REFERENCE_VECTORS, REFERENCE_STOP)
            final = reference_amplitude(reference, threshold, TONE_HZ)
            checks += logic_checks(record, schedule.wakes, threshold)
            checks += gain_checks(record, schedule.wakes, threshold, final, TONE_HZ)
    except (BenchError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    simulated = sum(schedule.now for schedule in runs.values())
    print(f"note: {len(checks)} checks over {sum(len(s.wakes) for s in runs.values())} wake-ups, "
          f"{simulated * 1e6:.2f} us simulated in {len(runs)} runs, {time.monotonic() - began:.0f} s",
          file=sys.stderr)
    for line in failure_lines(checks):
        print(line)
    print(f"failures = {sum(not check.passed for check in checks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
