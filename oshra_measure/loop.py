import numpy as np

from .errors import MeasurementError
from .listing import read_columns


def read_probe_run(path):
    """Frequency, probe-node voltage and probe current from ngspice's wrdata of v(x) and i(Vprobe)."""
    rows = np.array(read_columns(path, 6, "loop probe run"))
    if not np.allclose(rows[:, 0], rows[:, 3]):
        raise MeasurementError(f"loop probe run {path}: the frequency columns differ")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 4] + 1j * rows[:, 5]


def loop_gain(voltage_run, current_run):
    """Loop gain by Tian's method, from a run with the probe's voltage source driven and one
    with its current source driven (Vprobe from x to the loop's other side, Iprobe into x)."""
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin_deg(frequency, gain):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency, there is no crossover")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise MeasurementError("loop gain never falls below 1 in the sweep")
    i = below[0]
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasurementError("loop gain is not negative feedback at the lowest frequency")
    fraction = np.log(magnitude[i - 1]) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
    crossing_phase = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    crossing = np.exp(np.log(frequency[i - 1]) + fraction * np.log(frequency[i] / frequency[i - 1]))
    return float(180 + np.degrees(crossing_phase)), float(crossing)


def gain_from_runs(voltage_path, current_path):
    frequency, v1, i1 = read_probe_run(voltage_path)
    frequency_2, v2, i2 = read_probe_run(current_path)
    if frequency.shape != frequency_2.shape or not np.allclose(frequency, frequency_2):
        raise MeasurementError("the two loop probe runs have different sweeps")
    return frequency, loop_gain((v1, i1), (v2, i2))


def phase_margin_from_runs(voltage_path, current_path):
    frequency, gain = gain_from_runs(voltage_path, current_path)
    margin, crossing = phase_margin_deg(frequency, gain)
    return margin, crossing, float(np.abs(gain[0]))


def loop_from_runs(voltage_path, current_path):
    """Figures of one loop: its phase margin where its gain crosses 1, or its peak gain where
    the gain stays below 1 at every frequency, which cannot oscillate whatever its phase."""
    frequency, gain = gain_from_runs(voltage_path, current_path)
    magnitude = np.abs(gain)
    if magnitude.max() < 1:
        return {"peak_gain": float(magnitude.max()), "gain_dc": float(magnitude[0])}
    margin, crossing = phase_margin_deg(frequency, gain)
    return {"phase_margin_deg": margin, "crossover_mhz": crossing / 1e6, "gain_dc": float(magnitude[0])}
