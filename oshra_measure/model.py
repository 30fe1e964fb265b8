import numpy as np
from scipy.optimize import least_squares, nnls

from .errors import MeasurementError
from .listing import read_wrdata
from .noise import noise_figure_db, read_noise_listing
from .settle import envelope, falling_edge, read_tone_record, settle_time
from .sparams import BAND, group_delay, in_range

Z0 = 50.0
DC_BLOCK = 100e-12
# the frequency at which en_rise is given, as in model/oshra.va
F_RISE = 1e9
# the gain is fitted from just under the band to 9 GHz, and the card does not follow the core's
# skirt below 2.5 GHz
GAIN_RANGE = (2.5e9, 9e9)
IMPEDANCE_RANGE = (2.0e9, 8e9)
COMPRESSION_LIMIT_DB = 1.0
WAKE_TOLERANCE_DB = 1.0

# the card's parameters in the order of model/oshra.va
PARAMETERS = ["rin", "lin", "cin", "rout", "cout", "gain", "fz1", "fz2", "fp1", "qp1", "fp2", "qp2",
              "a3", "en", "en_rise", "en_middle", "vth", "vwidth", "plateau", "tau_charge", "tau_run"]

# not fitted, as in model/oshra.va
UNFITTED = {"vth": 0.6, "vwidth": 0.03}

WAKE_PARAMETERS = ["plateau", "tau_charge", "tau_run"]


# model response

def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def pole_pair(s, frequency, quality):
    w = 2 * np.pi * frequency
    return s**2 / w**2 + s / (w * quality) + 1


def zeros(s, params):
    return (1 + s / (2 * np.pi * params["fz1"])) * (1 + s / (2 * np.pi * params["fz2"]))


def rational_gain(frequency, params):
    """Open-circuit output over the voltage at rfin, small signal, wake-up done."""
    s = laplace(frequency)
    return (params["gain"] * zeros(s, params)
            / (pole_pair(s, params["fp1"], params["qp1"]) * pole_pair(s, params["fp2"], params["qp2"])))


def input_impedance(frequency, params):
    s = laplace(frequency)
    return 1 / (1 / params["rin"] + 1 / (s * params["lin"]) + s * params["cin"])


def output_impedance(frequency, params):
    s = laplace(frequency)
    return 1 / (1 / params["rout"] + s * params["cout"])


def output_divider(frequency, params):
    """Voltage on a 50 ohm load over the open-circuit voltage that drives rout, with cout across both."""
    z_out = output_impedance(frequency, params)
    return z_out / params["rout"] * Z0 / (Z0 + z_out)


def port_factor(frequency, params):
    """S21 over the rational gain: the source divider through the dc block, and the load divider."""
    block = 1 / (laplace(frequency) * DC_BLOCK)
    z_in = input_impedance(frequency, params)
    return 2 * z_in / (Z0 + block + z_in) * output_divider(frequency, params)


def model_s21(frequency, params):
    return port_factor(frequency, params) * rational_gain(frequency, params)


def input_noise_density(frequency, params):
    """Noise referred to the source's open-circuit voltage, in V/rtHz, with a noiseless source."""
    s = laplace(frequency)
    block = 1 / (s * DC_BLOCK)
    z_in = input_impedance(frequency, params)
    to_source = np.abs((Z0 + block + z_in) / z_in)
    first_stage = np.abs(params["gain"] * zeros(s, params) / pole_pair(s, params["fp1"], params["qp1"]))
    rising = params.get("en_rise", 0.0) * np.asarray(frequency, dtype=float) / F_RISE
    return to_source * np.sqrt(params["en"]**2 + rising**2 + (params["en_middle"] / first_stage)**2)


# impedances

def fit_admittance(frequency, admittance, with_inductor):
    """Parallel R, C and, where asked, L fitted to an admittance, weighted to the band."""
    s = laplace(frequency)
    weight = np.where((frequency >= BAND[0]) & (frequency <= BAND[1]), 3.0, 1.0) / np.abs(admittance)

    def admittance_of(values):
        resistance, capacitance, *inductance = np.exp(values)
        return 1 / resistance + s * capacitance + (1 / (s * inductance[0]) if inductance else 0)

    def residual(values):
        error = (admittance_of(values) - admittance) * weight
        return np.concatenate([error.real, error.imag])

    lower, upper = np.log([1.0, 1e-15]), np.log([1e4, 10e-12])
    starts = [[50, 0.2e-12, inductance] for inductance in (2e-9, 10e-9, 50e-9)] if with_inductor \
        else [[50, 0.2e-12]]
    if with_inductor:
        lower, upper = np.append(lower, np.log(0.3e-9)), np.append(upper, np.log(1e-6))
    best = min((least_squares(residual, np.log(start), bounds=(lower, upper)) for start in starts),
               key=lambda result: result.cost)
    return np.exp(best.x)


def fit_impedances(network):
    """rin, lin and cin from S11 less the dc block, rout and cout from S22."""
    keep = in_range(network, *IMPEDANCE_RANGE)
    frequency = network.f[keep]
    s11, s22 = network.s[keep, 0, 0], network.s[keep, 1, 1]
    block = 1 / (laplace(frequency) * DC_BLOCK)
    z_in = Z0 * (1 + s11) / (1 - s11) - block
    z_out = Z0 * (1 + s22) / (1 - s22)
    rin, cin, lin = fit_admittance(frequency, 1 / z_in, with_inductor=True)
    rout, cout = fit_admittance(frequency, 1 / z_out, with_inductor=False)
    return {"rin": rin, "lin": lin, "cin": cin, "rout": rout, "cout": cout}


# rational gain

REFERENCE_HZ = 4.5e9
GAIN_LIMITS = {"fp": (0.5e9, 30e9), "qp": (0.2, 30.0)}


def gain_residual(model, target, weight):
    """Magnitude error in dB and phase error in degrees, a degree weighing as much as 0.03 dB."""
    ratio = np.log(model / target)
    phase = np.angle(np.exp(1j * ratio.imag), deg=True)
    return np.concatenate([weight * 20 / np.log(10) * ratio.real, 0.03 * weight * phase])


def fit_gain(network, impedances):
    """Two zeros and two pole pairs fitted to S21 over the model's own port dividers.

    The poles are searched with the numerator solved linearly at each step, and the result is
    polished with real zeros, which is the form that model/oshra.va realises.
    """
    keep = in_range(network, *GAIN_RANGE)
    frequency = network.f[keep]
    s = laplace(frequency)
    target = network.s[keep, 1, 0] / port_factor(frequency, impedances)
    weight = np.where((frequency >= BAND[0]) & (frequency <= BAND[1]), 4.0, 1.0)
    normalised = s / (2 * np.pi * REFERENCE_HZ)

    def numerator(poles):
        denominator = pole_pair(s, poles[0] * 1e9, poles[1]) * pole_pair(s, poles[2] * 1e9, poles[3])
        basis = np.column_stack([np.ones_like(s), normalised, normalised**2]) / denominator[:, None]
        scale = (weight / np.abs(target))[:, None]
        matrix = np.vstack([(basis * scale).real, (basis * scale).imag])
        goal = np.concatenate([(target * scale[:, 0]).real, (target * scale[:, 0]).imag])
        coefficients, *_ = np.linalg.lstsq(matrix, goal, rcond=None)
        return coefficients, denominator

    def pole_residual(poles):
        coefficients, denominator = numerator(poles)
        model = np.polyval(coefficients[::-1], normalised) / denominator
        return gain_residual(model, target, weight)

    low = [GAIN_LIMITS["fp"][0] / 1e9, GAIN_LIMITS["qp"][0]] * 2
    high = [GAIN_LIMITS["fp"][1] / 1e9, GAIN_LIMITS["qp"][1]] * 2
    starts = [[f1, q1, f2, q2] for f1 in (3, 4, 5, 6) for f2 in (4, 5, 7, 9) for q1 in (0.8, 2) for q2 in (0.8, 2)]
    best = min((least_squares(pole_residual, start, bounds=(low, high)) for start in starts),
               key=lambda result: result.cost)
    coefficients, _ = numerator(best.x)

    # real zeros, as inverse frequencies in 1/GHz so that a zero may leave through infinity
    roots = np.roots(coefficients[::-1]) * 2 * np.pi * REFERENCE_HZ
    inverse = sorted(-2 * np.pi * 1e9 / root.real if abs(root.real) > 1e-3 else 0.0 for root in roots)
    start = [coefficients[0], *inverse, *best.x]

    def unpack(values):
        fz = [1e9 / value if abs(value) > 1e-6 else 1e15 for value in values[1:3]]
        return {"gain": values[0], "fz1": fz[0], "fz2": fz[1], "fp1": values[3] * 1e9, "qp1": values[4],
                "fp2": values[5] * 1e9, "qp2": values[6]}

    def full_residual(values):
        return gain_residual(rational_gain(frequency, unpack(values)), target, weight)

    polished = least_squares(full_residual, start, bounds=([-np.inf] * 3 + low, [np.inf] * 3 + high))
    return unpack(polished.x)


def s21_error_db(transistors, model, band=BAND):
    """Largest |S21| difference in dB over the band, on the points that both sweeps share."""
    keep = in_range(transistors, *band)
    if not np.allclose(transistors.f, model.f):
        raise MeasurementError("S21 error: the two sweeps differ in frequency")
    ratio = np.abs(model.s[keep, 1, 0]) / np.abs(transistors.s[keep, 1, 0])
    return float(np.max(np.abs(20 * np.log10(ratio))))


# noise

def fit_noise(frequency, density, params):
    """en, en_rise and en_middle for the lowest worst noise figure error, with either pole pair
    first.

    Each start is the non-negative least-squares fit of the noise powers to the density, taken
    over each choice of the sources, and each is polished on the noise figure. The start or
    polished fit with the lowest worst error is kept, because a polish minimises the sum of the
    squared errors and can leave a worse largest error than its start.

    Returns the pole pairs in the order chosen, since a source between the pairs is shaped by the
    first one alone, and the S21 of the model does not depend on the order.
    """
    target = noise_figure_db(density)
    sources = ["en", "en_rise", "en_middle"]
    silent = dict.fromkeys(sources, 0.0)
    swapped = {**params, "fp1": params["fp2"], "qp1": params["qp2"], "fp2": params["fp1"], "qp2": params["qp1"]}
    choices = [[0, 2], [0, 1], [1, 2], [0, 1, 2]]
    best = None
    for order in (params, swapped):
        units = [input_noise_density(frequency, {**order, **silent, source: 1.0}) for source in sources]
        basis = np.column_stack([unit**2 for unit in units]) / density[:, None]**2

        def residual(values):
            return noise_figure_db(input_noise_density(frequency, {**order, **dict(zip(sources, values))})) - target

        for chosen in choices:
            powers = np.zeros(len(sources))
            powers[chosen], _ = nnls(basis[:, chosen], np.ones_like(density))
            start = np.sqrt(powers)
            polished = least_squares(residual, start + 1e-15, bounds=([0] * len(sources), [np.inf] * len(sources)))
            for values in (start, polished.x):
                error = np.abs(residual(values)).max()
                if best is None or error < best[0]:
                    best = (error, {**order, **dict(zip(sources, values))})
    return best[1]


def nf_error_db(transistor_path, model_path, band=BAND):
    frequency, transistors = read_noise_listing(transistor_path, *band)
    model_frequency, model = read_noise_listing(model_path, *band)
    if frequency.shape != model_frequency.shape or not np.allclose(frequency, model_frequency):
        raise MeasurementError("noise figure error: the two listings differ in frequency")
    return float(np.max(np.abs(noise_figure_db(model) - noise_figure_db(transistors))))


# compression

def read_compression_record(path):
    """Time, output and source voltage from ngspice's wrdata of two vectors."""
    return read_wrdata(path, 2, "compression record")


def compression_curve(path, frequency, small_signal_until, delay, end, settled_from=2e-9):
    """Available input power in dBm, gain in dB and its small-signal value, along the record
    from settled_from, after the ports' start-up transient. The record must reach end, the end
    of the ramp.

    The gain is the output amplitude over half the source's open-circuit amplitude, which is
    |S21| with both ports at 50 ohm. The source's envelope is read delay earlier, the group
    delay at the tone, because along the ramp the output lags the source, which would otherwise
    read as compression. The small-signal gain is the median before the ramp.
    """
    time, output, source = read_compression_record(path)
    if time[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"compression record {path}: ends at {1e9 * time[-1]:.3g} ns, before the ramp "
                               f"ends at {1e9 * end:.3g} ns, so it looks truncated")
    centre, output_amplitude = envelope(time, output, frequency)
    _, source_amplitude = envelope(time, source, frequency)
    settled = centre >= settled_from + delay
    source_amplitude = np.interp(centre - delay, centre, source_amplitude)[settled]
    centre, output_amplitude = centre[settled], output_amplitude[settled]
    if np.any(source_amplitude <= 0) or np.any(output_amplitude <= 0):
        raise MeasurementError(f"compression record {path}: an amplitude is zero")
    power_dbm = 10 * np.log10(source_amplitude**2 / (8 * Z0) / 1e-3)
    gain_db = 20 * np.log10(output_amplitude / (source_amplitude / 2))
    holding = centre < small_signal_until
    if holding.sum() < 3:
        raise MeasurementError(f"compression record {path}: too short to hold the small-signal level")
    return power_dbm, gain_db, float(np.median(gain_db[holding]))


def delay_at(network, frequency):
    """Group delay of S21 at one frequency of the sweep, in seconds."""
    delay = group_delay(network.f, network.s[:, 1, 0])
    return float(np.interp(frequency, network.f, delay))


def p1db_dbm(power_dbm, gain_db, small_signal_db):
    """Input power at which the gain first falls 1 dB under its small-signal value."""
    below = np.flatnonzero(gain_db < small_signal_db - COMPRESSION_LIMIT_DB)
    if not below.size:
        raise MeasurementError(
            f"compression: the gain never falls {COMPRESSION_LIMIT_DB} dB, up to {power_dbm.max():.1f} dBm")
    i = below[0]
    if i == 0:
        raise MeasurementError("compression: the record starts compressed")
    fall = (small_signal_db - COMPRESSION_LIMIT_DB - gain_db[i - 1]) / (gain_db[i] - gain_db[i - 1])
    return float(power_dbm[i - 1] + fall * (power_dbm[i] - power_dbm[i - 1]))


def fit_cubic(power_dbm, gain_db, small_signal_db, divider):
    """a3 of the open-circuit output from the compression curve up to P1dB.

    A cubic y + a3 y^3 driven at amplitude Y gives a fundamental of Y (1 + 3/4 a3 Y^2), so the
    gain ratio is linear in Y^2, where Y is the linear open-circuit output amplitude, the load's
    amplitude over the output divider at the tone.
    """
    p1db = p1db_dbm(power_dbm, gain_db, small_signal_db)
    used = power_dbm <= p1db
    source = np.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm[used] / 10))
    linear_output = 10 ** (small_signal_db / 20) * source / 2 / abs(divider)
    ratio = 10 ** ((gain_db[used] - small_signal_db) / 20) - 1
    term = 0.75 * linear_output**2
    a3 = float(np.sum(ratio * term) / np.sum(term**2))
    if a3 >= 0:
        raise MeasurementError(f"compression: the fitted cubic term {a3:.3g} does not compress")
    return a3


# wake-up

def read_wake_record(path):
    """Time, output, pd and charge from ngspice's wrdata of three vectors."""
    return read_wrdata(path, 3, "wake record")


def wake_envelope(wake_path, reference_path, frequency, threshold):
    """Envelope over the settled level, and the times at which pd and charge fall."""
    time, output, pd, charge = read_wake_record(wake_path)
    pd_fall = falling_edge(time, pd, threshold)
    later = time > pd_fall
    charge_fall = falling_edge(time[later], charge[later], threshold)
    _, reference = envelope(*read_tone_record(reference_path), frequency)
    final = float(np.median(reference))
    centre, amplitude = envelope(time, output, frequency)
    return centre, amplitude / final, pd_fall, charge_fall


def wake_time_ns(centre, level, pd_fall, end_tolerance_db=0.2):
    """Time from pd falling until the envelope stays within 1 dB of the settled level.

    The last crossing is interpolated between the envelope's points, one tone period apart,
    so that the model and the transistors are compared finer than a period.
    """
    end = 20 * np.log10(np.mean(level[centre >= centre[-1] - 10e-9]))
    if abs(end) > end_tolerance_db:
        raise MeasurementError(f"wake record ends {end:+.2f} dB from the settled level, "
                               f"more than {end_tolerance_db} dB")
    settled = settle_time(centre, level, 1.0, pd_fall, WAKE_TOLERANCE_DB)
    inside = int(np.argmin(np.abs(centre - (pd_fall + settled))))
    if settled == 0 or inside == 0:
        return 1e9 * settled
    excess = np.abs(20 * np.log10(np.maximum(level[inside - 1:inside + 1], 1e-30))) - WAKE_TOLERANCE_DB
    fraction = excess[0] / (excess[0] - excess[1])
    return 1e9 * (centre[inside - 1] + fraction * (centre[inside] - centre[inside - 1]) - pd_fall)


def first_order(time, start, begin, target, tau):
    """A first-order step from start to target that begins at begin."""
    elapsed = np.clip(time - begin, 0, None)
    return target + (start - target) * np.exp(-elapsed / tau)


def fit_wake(centre, level, pd_fall, charge_fall, window_ns=(2.0, 12.0)):
    """plateau, tau_charge and tau_run of the model's wake-up filter.

    The plateau is the level over the last 10 ns of the charge window. The transistors' gain
    stays near zero while the bias starts and then rises fast, which no first-order step
    follows, so tau_charge is set for the same time to come within 1 dB of the plateau, or of
    the final level where the plateau is already within 1 dB of it, because that crossing is
    then the wake time. tau_run is a least-squares fit of a first-order step over 20 ns after
    charge falls.
    """
    before = (centre > charge_fall - window_ns[1] * 1e-9) & (centre < charge_fall - window_ns[0] * 1e-9)
    if before.sum() < 3:
        raise MeasurementError("wake fit: the charge window is too short for a plateau")
    plateau = float(np.mean(level[before]))
    if not 0 < plateau < 1:
        raise MeasurementError(f"wake fit: plateau {plateau:.3g} is not between 0 and 1")

    within = 10 ** (-WAKE_TOLERANCE_DB / 20)
    charging = (centre > pd_fall) & (centre < charge_fall)
    goal = within if plateau > within else within * plateau
    reached = np.flatnonzero(level[charging] >= goal)
    if not reached.size:
        raise MeasurementError("wake fit: the gain never comes within 1 dB of its plateau before charge falls")
    tau_charge = (centre[charging][reached[0]] - pd_fall) / np.log(plateau / (plateau - goal))

    running = (centre > charge_fall) & (centre < charge_fall + 20e-9)

    def residual(log_tau):
        return first_order(centre[running], plateau, charge_fall, 1.0, np.exp(log_tau[0])) - level[running]

    fitted = least_squares(residual, [np.log(2e-9)], bounds=([np.log(1e-12)], [np.log(1e-6)]))
    return {"plateau": plateau, "tau_charge": float(tau_charge), "tau_run": float(np.exp(fitted.x[0]))}


# two tones

def tone_amplitudes(time, voltage, frequencies, start, length, step=1e-12):
    """Amplitudes of the given tones over a window of whole periods of all of them."""
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < start + length:
        raise MeasurementError("two tones: the record does not cover the window")
    grid = start + step * np.arange(int(round(length / step)))
    sampled = np.interp(grid, time, voltage)
    periods = np.asarray(frequencies) * length
    if not np.allclose(periods, np.round(periods), atol=1e-6):
        raise MeasurementError("two tones: the window is not a whole number of periods of every tone")
    return np.array([2 * abs(np.mean(sampled * np.exp(-2j * np.pi * f * grid))) for f in frequencies])


def iip3_dbm(time, output, low, high, tone_dbm, start, length):
    """Input intercept from the two tones and their third-order products on either side,
    the lower of the two."""
    spacing = high - low
    fundamental_low, fundamental_high, product_low, product_high = tone_amplitudes(
        time, output, [low, high, low - spacing, high + spacing], start, length)
    if min(product_low, product_high) <= 0:
        raise MeasurementError("two tones: a third-order product is zero")
    low_side = tone_dbm + 10 * np.log10(fundamental_low / product_low)
    high_side = tone_dbm + 10 * np.log10(fundamental_high / product_high)
    return float(min(low_side, high_side))


# the card

def model_card(name, params, comments=(), keys=PARAMETERS):
    """An ngspice .model card of the oshra_lna model with the given parameters, the others at
    the model's defaults."""
    missing = [key for key in keys if key not in params]
    if missing:
        raise MeasurementError(f"model card: no value for {', '.join(missing)}")
    lines = [f"* {comment}" for comment in comments]
    lines.append(f".model {name} oshra_lna (")
    lines += [f"+ {key}={params[key]:.6g}" for key in keys]
    lines.append("+ )")
    return "\n".join(lines) + "\n"
