"""The Verilog-A model of the LNA at one corner: its S-parameters and noise against the
transistors', and at typical its IIP3 from two tones. benches/model_transient.py fits the whole
card and compares the model's compression and wake-up.

The S-parameter and noise runs reuse the project's own sparams and noise decks with the LNA
swapped for the model, so that both are measured alike.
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

from core_netlist import NetlistError, simulate, wrapper  # noqa: E402
from oshra_measure import MeasurementError, read_touchstone  # noqa: E402
from oshra_measure import model as fit  # noqa: E402
from oshra_measure.noise import read_noise_listing, worst_noise_figure_db  # noqa: E402
from oshra_measure.post import corner_volts, print_figures  # noqa: E402
from oshra_measure.sparams import band_figures  # noqa: E402

TONE_HZ = 4e9
TWO_TONES_HZ = (3.1e9, 3.2e9)
TWO_TONE_DBM = -35.0
LNA = "Xlna rfin rfout pd charge vdd 0 oshra"
PORTS = """Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50"""

# available power in dBm: held for the small-signal gain, then a ramp of 0.4 dB a ns up to 10 dB
# above the highest input P1dB of the extracted core (-30.3 dBm at slow_cold), which leaves room
# for a core of less gain
SMALL_SIGNAL_DBM = -45.0
SMALL_SIGNAL_UNTIL = 10e-9
RAMP_TOP_DBM = -20.0
RAMP_END = SMALL_SIGNAL_UNTIL + (RAMP_TOP_DBM - SMALL_SIGNAL_DBM) / 0.4e9
RAMP_DBM = ((0, SMALL_SIGNAL_DBM), (SMALL_SIGNAL_UNTIL, SMALL_SIGNAL_DBM), (RAMP_END, RAMP_TOP_DBM))

SUPPLY = f".include {ROOT}/benches/supply_feed.inc"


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


def reused(deck, dut):
    """A deck of the project with its LNA swapped for the given one."""
    text = (ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT))
    text = substitute(text, f".include {ROOT}/cells/oshra.sp", dut.text, deck)
    text = substitute(text, SUPPLY, dut.supply, deck)
    # the deck's own instance may choose an inductor model, and the model is fitted to the specification's
    lines = [line for line in text.splitlines() if line.startswith(LNA)]
    text = substitute(text, lines[0] if len(lines) == 1 else LNA, dut.instance, deck)
    return substitute(text, "set num_threads=1", f"set num_threads=1\n{dut.control}", deck)


def ramp():
    """The source's open-circuit amplitude, 1 dB a point along the ramp."""
    points = []
    (start, low), (hold, _), (end, high) = RAMP_DBM
    points.append((start, low))
    steps = int(round(high - low))
    points += [(hold + (end - hold) * k / steps, low + (high - low) * k / steps) for k in range(steps + 1)]
    return " ".join(f"{time:.6g} {(8 * fit.Z0 * 1e-3 * 10 ** (dbm / 10)) ** 0.5:.6g}" for time, dbm in points)


def compression_deck(dut, tone=TONE_HZ):
    return f"""Oshra single-tone compression at {tone / 1e9:g} GHz
{dut.text}
{dut.supply}

Vpd pd 0 0
Vcharge charge 0 0

Vlevel level 0 pwl({ramp()})
Vcarrier carrier 0 sin(0 1 {tone:g})
Btone src 0 v = v(level) * v(carrier)
{PORTS}

{dut.instance}

.option method=gear
.control
set num_threads=1
{dut.control}
save v(rfout) v(src)
tran 5p {RAMP_END:g} 0 10p
wrdata compression.txt v(rfout) v(src)
.endc
.end
"""


def two_tone_deck(dut):
    amplitude = (8 * fit.Z0 * 1e-3 * 10 ** (TWO_TONE_DBM / 10)) ** 0.5
    low, high = TWO_TONES_HZ
    return f"""Oshra two tones at 3.1 and 3.2 GHz, {TWO_TONE_DBM:g} dBm each
{dut.text}
{dut.supply}

Vpd pd 0 0
Vcharge charge 0 0

Vlow src middle sin(0 {amplitude:.6g} {low:g})
Vhigh middle 0 sin(0 {amplitude:.6g} {high:g})
{PORTS}

{dut.instance}

.control
set num_threads=1
{dut.control}
save v(rfout)
tran 1p 40n 0 1p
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


def sparams(folder, dut):
    """S-parameters of one LNA, transistors or model, in a folder of their own under folder."""
    run(folder / "sparams", "sparams", reused("sparams.sp", dut), dut.refused)
    return read_touchstone(folder / "sparams" / "sparams.s2p")


def noise(folder, dut):
    run(folder / "noise", "noise", reused("noise.sp", dut), dut.refused)
    return folder / "noise" / "noise.txt"


def compression(folder, dut, network, tone=TONE_HZ):
    """Available input power, gain and small-signal gain along the ramp, from the run in folder."""
    run(folder / "compression", "compression", compression_deck(dut, tone), dut.refused)
    return fit.compression_curve(folder / "compression" / "compression.txt", tone, SMALL_SIGNAL_UNTIL,
                                 fit.delay_at(network, tone), RAMP_END)


def two_tones(folder, dut):
    run(folder / "two_tone", "two_tone", two_tone_deck(dut), dut.refused)
    time, output = fit.read_tone_record(folder / "two_tone" / "two_tone.txt")
    return fit.iip3_dbm(time, output, *TWO_TONES_HZ, TWO_TONE_DBM, start=20e-9, length=20e-9)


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

    # only the iip3 row, held at typical, needs a3 and the two tones
    large_signal = corner == "typical"
    try:
        lna = transistors(os.environ["SIGNOFF_HEADER"], netlist)
        network = sparams(folder / "transistors", lna)
        lna_noise = noise(folder / "transistors", lna)
        curve = compression(folder / "transistors", lna, network) if large_signal else None
        params = fitted(network, lna_noise, curve)

        # the parameters left out keep the model's defaults: runs with pd and charge low do not
        # see the wake-up filter, and small-signal runs do not see a3
        left_out = ([] if large_signal else ["a3"]) + fit.WAKE_PARAMETERS
        name = f"oshra_{corner}"
        card = folder / f"{name}.mod"
        card.write_text(fit.model_card(
            name, params, [f"fitted by benches/model.py at corner {corner}, on the work tree of commit {commit()}",
                           f"{', '.join(left_out)} at the model's defaults"],
            [key for key in fit.PARAMETERS if key not in left_out]))
        osdi = compile_model(folder)
        dut = behavioural(card, osdi, name, corner_volts("DVDD"))
        figures = compare(network, lna_noise, sparams(folder / "model", dut), noise(folder / "model", dut), params)
        if large_signal:
            figures["iip3_dbm"] = two_tones(folder / "model", dut)
    except (NetlistError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def compare(network, noise_path, model_network, model_noise_path, params):
    # the model is unilateral, and its S12 of exactly zero has no level in dB
    with np.errstate(divide="ignore"):
        model_s21_min_db = band_figures(model_network)["s21_min_db"]
    return {
        "s21_error_db": fit.s21_error_db(network, model_network),
        "nf_error_db": fit.nf_error_db(noise_path, model_noise_path),
        "s21_min_db": band_figures(network)["s21_min_db"],
        "model_s21_min_db": model_s21_min_db,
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
