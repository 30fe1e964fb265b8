"""The Verilog-A model of the LNA at one corner and in one gain state: its S-parameters and
noise against the transistors', and at typical its IIP3 from two tones, in the low-gain state
the transistors' as well. benches/model_transient.py fits the whole card and compares the
model's compression and wake-up.

Each state has a card of its own, fitted from transistor runs in that state. The S-parameter
and noise runs reuse the project's own sparams and noise decks with the LNA swapped for the
model, so that both are measured alike. At typical the bench also runs the typical card that the
project ships for the state, unchanged, on the same sparams deck, and prints its S21 difference
from the transistors as card_s21_error_db.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import NetlistError, low_gain_source, low_gain_state, simulate, wrapper  # noqa: E402
from oshra_measure import MeasurementError, read_touchstone  # noqa: E402
from oshra_measure import model as fit  # noqa: E402
from oshra_measure.noise import read_noise_listing, worst_noise_figure_db  # noqa: E402
from oshra_measure.post import corner_volts, print_figures  # noqa: E402
from oshra_measure.sparams import band_figures  # noqa: E402

TONE_HZ = 4e9
TWO_TONES_HZ = (3.1e9, 3.2e9)

# The two tones are read over the last 10 ns of a 20 ns record, whole periods of both and of their
# products. On the extracted core in low gain at typical this reads 0.07 dB from the last 20 ns of
# a 40 ns record, in half the time.
TWO_TONE_END = 20e-9
TWO_TONE_WINDOW = 10e-9
LNA = "Xlna rfin rfout pd charge low_gain vdd 0 oshra"
PORTS = """Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50"""

# compression ramp: the small-signal hold, then 0.4 dB a ns
SMALL_SIGNAL_UNTIL = 10e-9
RAMP_DB_PER_S = 0.4e9

SUPPLY = f".include {ROOT}/benches/supply_feed.inc"


class State:
    """A gain state, low_gain at lg * dvdd, and the available powers in dBm that the bench drives
    in it: the compression ramp's small-signal level and top, and each of the two tones."""

    def __init__(self, lg, label, small_signal_dbm, ramp_top_dbm, two_tone_dbm):
        self.lg = lg
        self.label = label
        self.small_signal_dbm = small_signal_dbm
        self.ramp_top_dbm = ramp_top_dbm
        self.two_tone_dbm = two_tone_dbm

    @property
    def ramp_end(self):
        return SMALL_SIGNAL_UNTIL + (self.ramp_top_dbm - self.small_signal_dbm) / RAMP_DB_PER_S

    @property
    def ramp_corners(self):
        return [(0.0, self.small_signal_dbm), (SMALL_SIGNAL_UNTIL, self.small_signal_dbm),
                (self.ramp_end, self.ramp_top_dbm)]

    def source(self):
        return low_gain_source(self.lg)

    def card_name(self, corner):
        return f"oshra_{corner}" + ("_low_gain" if self.lg else "")


# The high-gain ramp tops 10 dB above the highest input P1dB of the extracted core, -30.3 dBm at
# slow_cold, which leaves room for a core of less gain. The low-gain ramp runs at typical alone,
# where the extracted core's P1dB is -14.1 dBm: it holds 16 dB under that, where the gain is down
# by 0.03 dB, and tops 9 dB above it, so that it is no longer than the high-gain ramp.
HIGH_GAIN = State(0, "high-gain", -45.0, -20.0, -35.0)
LOW_GAIN = State(1, "low-gain", -30.0, -5.0, -30.0)


def gain_state(environment=os.environ):
    """The state that signoff sets as SIGNOFF_LG, high gain where it is unset."""
    return LOW_GAIN if low_gain_state(environment) else HIGH_GAIN


class Dut:
    """The lines that place the LNA, or its model, in a deck."""

    def __init__(self, text, supply, instance, control="", refused=None):
        self.text = text
        self.supply = supply
        self.instance = instance
        self.control = control
        self.refused = refused


def transistors(header, netlist):
    return Dut(f".include {header}\n{netlist}\n{wrapper()}", SUPPLY, LNA)


def behavioural(card, osdi, name, dvdd):
    """The model has no supply pin, so its decks have no supply feed."""
    # an out-of-range model parameter shows on standard output only
    refused = r"out of bounds|errors occurred during initialization|unknown model type oshra_lna"
    return Dut(f".param dvdd={dvdd}\n.include {card}", "", f"N1 rfin rfout pd charge {name}", f"pre_osdi {osdi}",
               refused)


def substitute(text, old, new, deck):
    if text.count(old) != 1:
        raise NetlistError(f"benches/{deck}: expected one line '{old}', found {text.count(old)}")
    return text.replace(old, new)


def reused(deck, dut, state=None):
    """A deck of the project with its LNA swapped for the given one, in the given state or else
    SIGNOFF_LG's. signoff sets a deck's .param lg only where it runs the deck itself."""
    state = state or gain_state()
    text = (ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT))
    text = substitute(text, ".param lg=0", f".param lg={state.lg}", deck)
    text = substitute(text, f".include {ROOT}/cells/oshra.sp", dut.text, deck)
    text = substitute(text, SUPPLY, dut.supply, deck)
    # the deck's own instance may choose an inductor model, and the model is fitted to the specification's
    lines = [line for line in text.splitlines() if line.startswith(LNA)]
    text = substitute(text, lines[0] if len(lines) == 1 else LNA, dut.instance, deck)
    return substitute(text, "set num_threads=1", f"set num_threads=1\n{dut.control}", deck)


def pwl(corners):
    """The source's open-circuit amplitude as a pwl through corners of (time, dBm), 1 dB a point
    between them."""
    points = [corners[0]]
    for (begin, low), (finish, high) in zip(corners, corners[1:]):
        steps = max(1, int(np.ceil(abs(high - low))))
        points += [(begin + (finish - begin) * k / steps, low + (high - low) * k / steps) for k in range(1, steps + 1)]
    return " ".join(f"{time:.6g} {(8 * fit.Z0 * 1e-3 * 10 ** (dbm / 10)) ** 0.5:.6g}" for time, dbm in points)


def ramp(state):
    """The source's open-circuit amplitude along the state's ramp."""
    return pwl(state.ramp_corners)


def ramp_deck(dut, source, corners, end, tone=TONE_HZ):
    """A single tone whose available power follows a ramp through corners, with low_gain driven by source."""
    return f"""Oshra single-tone compression at {tone / 1e9:g} GHz
{dut.text}
{dut.supply}

Vpd pd 0 0
Vcharge charge 0 0
{source}

Vlevel level 0 pwl({pwl(corners)})
Vcarrier carrier 0 sin(0 1 {tone:g})
Btone src 0 v = v(level) * v(carrier)
{PORTS}

{dut.instance}

.option method=gear
.control
set num_threads=1
{dut.control}
save v(rfout) v(src)
tran 5p {end:g} 0 10p
wrdata compression.txt v(rfout) v(src)
.endc
.end
"""


def compression_deck(dut, state, tone=TONE_HZ):
    return ramp_deck(dut, state.source(), state.ramp_corners, state.ramp_end, tone)


def two_tone_deck(dut, state):
    amplitude = (8 * fit.Z0 * 1e-3 * 10 ** (state.two_tone_dbm / 10)) ** 0.5
    low, high = TWO_TONES_HZ
    return f"""Oshra two tones at 3.1 and 3.2 GHz, {state.two_tone_dbm:g} dBm each
{dut.text}
{dut.supply}

Vpd pd 0 0
Vcharge charge 0 0
{state.source()}

Vlow src middle sin(0 {amplitude:.6g} {low:g})
Vhigh middle 0 sin(0 {amplitude:.6g} {high:g})
{PORTS}

{dut.instance}

.control
set num_threads=1
{dut.control}
save v(rfout)
tran 1p {TWO_TONE_END:g} 0 1p
wrdata two_tone.txt v(rfout)
.endc
.end
"""


def run(folder, name, deck, refused=None):
    """Runs a deck in a folder of its own, and fails on the log lines that refused matches."""
    folder.mkdir(parents=True, exist_ok=True)
    output = simulate(folder, name, deck)
    if refused and re.search(refused, (folder / f"{name}.log").read_text(), re.I):
        raise NetlistError(f"ngspice refused the model, see {folder / f'{name}.log'}")
    return output


def compile_model(folder):
    osdi = folder / "oshra.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "oshra.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise NetlistError(f"openvaf failed, see {folder / 'openvaf.log'}")
    return osdi


def sparams(folder, dut, state=None):
    """S-parameters of one LNA, transistors or model, in a folder of their own under folder, in the
    given state or else SIGNOFF_LG's, as in each run below."""
    run(folder / "sparams", "sparams", reused("sparams.sp", dut, state), dut.refused)
    return read_touchstone(folder / "sparams" / "sparams.s2p")


def noise(folder, dut, state=None):
    run(folder / "noise", "noise", reused("noise.sp", dut, state), dut.refused)
    return folder / "noise" / "noise.txt"


def compression(folder, dut, network, tone=TONE_HZ, state=None):
    """Available input power, gain and small-signal gain along the state's ramp, from the run in folder."""
    state = state or gain_state()
    run(folder / "compression", "compression", compression_deck(dut, state, tone), dut.refused)
    return fit.compression_curve(folder / "compression" / "compression.txt", tone, SMALL_SIGNAL_UNTIL,
                                 fit.delay_at(network, tone), state.ramp_end)


def two_tones(folder, dut, state=None):
    state = state or gain_state()
    run(folder / "two_tone", "two_tone", two_tone_deck(dut, state), dut.refused)
    time, output = fit.read_tone_record(folder / "two_tone" / "two_tone.txt")
    return fit.iip3_dbm(time, output, *TWO_TONES_HZ, state.two_tone_dbm, start=TWO_TONE_END - TWO_TONE_WINDOW,
                        length=TWO_TONE_WINDOW)


def fitted(network, noise_path, curve=None):
    """The card's impedances, gain and noise, a3 where a compression curve is given, and the
    unfitted parameters. The wake-up filter is fitted by benches/model_transient.py."""
    params = fit.fit_impedances(network)
    params.update(fit.fit_gain(network, params))
    frequency, density = read_noise_listing(noise_path)
    params = fit.fit_noise(frequency, density, params)
    if curve is not None:
        params["a3"] = fit.fit_cubic(*curve, fit.output_divider(TONE_HZ, params))
    return {**fit.UNFITTED, **params}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # only the iip3 rows, held at typical, need a3 and the two tones
    large_signal = corner == "typical"
    try:
        state = gain_state()
        lna = transistors(os.environ["SIGNOFF_HEADER"], netlist)
        network = sparams(folder / "transistors", lna, state)
        lna_noise = noise(folder / "transistors", lna, state)
        curve = compression(folder / "transistors", lna, network, state=state) if large_signal else None
        params = fitted(network, lna_noise, curve)

        # the parameters left out keep the model's defaults: runs with pd and charge low do not
        # see the wake-up filter, and small-signal runs do not see a3
        left_out = ([] if large_signal else ["a3"]) + fit.WAKE_PARAMETERS
        name = state.card_name(corner)
        card = folder / f"{name}.mod"
        card.write_text(fit.model_card(
            name, params, [f"fitted by benches/model.py at corner {corner} in the {state.label} state (lg = {state.lg}), "
                           f"on the work tree of commit {commit()}",
                           f"{', '.join(left_out)} at the model's defaults"],
            [key for key in fit.PARAMETERS if key not in left_out]))
        osdi = compile_model(folder)
        dut = behavioural(card, osdi, name, corner_volts("DVDD"))
        figures = compare(network, lna_noise, sparams(folder / "model", dut, state),
                          noise(folder / "model", dut, state), params)
        if large_signal:
            figures["iip3_dbm"] = two_tones(folder / "model", dut, state)
        if large_signal and state is LOW_GAIN:
            figures["transistor_iip3_dbm"] = two_tones(folder / "transistors", lna, state)
        if corner == "typical":
            figures.update(shipped_card(folder / "committed", network, osdi, state))
    except (NetlistError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def committed_card(state, folder=ROOT / "model"):
    """The name and path of the typical card that the project ships for the state,
    model/oshra_typical.mod or model/oshra_typical_low_gain.mod, which the bench compares with
    the transistors as it stands and does not refit."""
    name = state.card_name("typical")
    card = Path(folder) / f"{name}.mod"
    if not card.is_file():
        raise MeasurementError(f"no committed card {card}")
    if not re.search(rf"^\.model\s+{name}\s+oshra_lna\b", card.read_text(), re.M):
        raise MeasurementError(f"{card} does not define the model {name}")
    return name, card


def shipped_card(folder, network, osdi, state):
    """The committed typical card of the state against the transistors' network."""
    name, card = committed_card(state)
    shipped = sparams(folder, behavioural(card, osdi, name, corner_volts("DVDD")), state)
    return {"card_s21_error_db": fit.s21_error_db(network, shipped), "card_s21_min_db": model_s21_min_db(shipped)}


def model_s21_min_db(model_network):
    """Least S21 in the band of a run of the model."""
    # the model is unilateral, and its S12 of exactly zero has no level in dB
    with np.errstate(divide="ignore"):
        return band_figures(model_network)["s21_min_db"]


def compare(network, noise_path, model_network, model_noise_path, params):
    return {
        "s21_error_db": fit.s21_error_db(network, model_network),
        "nf_error_db": fit.nf_error_db(noise_path, model_noise_path),
        "s21_min_db": band_figures(network)["s21_min_db"],
        "model_s21_min_db": model_s21_min_db(model_network),
        "nf_max_db": worst_noise_figure_db(noise_path),
        "model_nf_max_db": worst_noise_figure_db(model_noise_path),
        "en_nv": 1e9 * params["en"],
        "en_rise_nv": 1e9 * params["en_rise"],
        "en_middle_nv": 1e9 * params["en_middle"],
    }


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


if __name__ == "__main__":
    sys.exit(main())
