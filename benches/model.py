"""The Verilog-A model of the LNA, fitted at one corner and checked against the transistors.

The S-parameter and noise runs reuse the project's own sparams and noise decks with the LNA
swapped for the model, so that both are measured alike. With --publish RUN_FOLDER CARD, the
card of a typical run is copied into the project instead.
"""

import argparse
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

# available power in dBm: held for the small-signal gain, then a ramp of 0.4 dB a ns
RAMP_DBM = ((0, -45.0), (10e-9, -45.0), (97.5e-9, -10.0))
RAMP_END = 97.5e-9
SMALL_SIGNAL_UNTIL = 10e-9

# pd falls at 20 ns and charge 60 ns later, as the sequencer does at charge_cycles = 4
PD_FALL = 20e-9
CHARGE_FALL = 80e-9
WAKE_END = 130e-9
REFERENCE_END = 30e-9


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
    text = substitute(text, LNA, dut.instance, deck)
    return substitute(text, "set num_threads=1", f"set num_threads=1\n{dut.control}", deck)


def ramp():
    """The source's open-circuit amplitude, 1 dB a point along the ramp."""
    points = []
    (start, low), (hold, _), (end, high) = RAMP_DBM
    points.append((start, low))
    steps = int(round(high - low))
    points += [(hold + (end - hold) * k / steps, low + (high - low) * k / steps) for k in range(steps + 1)]
    return " ".join(f"{time:.6g} {(8 * fit.Z0 * 1e-3 * 10 ** (dbm / 10)) ** 0.5:.6g}" for time, dbm in points)


def compression_deck(dut):
    return f"""Oshra single-tone compression at 4 GHz
{dut.text}
{dut.supply}

Vpd pd 0 0
Vcharge charge 0 0

Vlevel level 0 pwl({ramp()})
Vcarrier carrier 0 sin(0 1 {TONE_HZ:g})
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


def wake_deck(dut):
    return f"""Oshra wake-up from power-down, pd and charge from sources, -40 dBm tone at 4 GHz
{dut.text}
{dut.supply}
.param waking=1

Vpd pd 0 pwl(0 {{waking * dvdd}} {PD_FALL:g} {{waking * dvdd}} {PD_FALL + 100e-12:g} 0)
Vcharge charge 0 pwl(0 {{waking * dvdd}} {CHARGE_FALL:g} {{waking * dvdd}} {CHARGE_FALL + 100e-12:g} 0)

* -40 dBm available from 50 ohm is 6.32 mV peak open-circuit
Vtone src 0 sin(0 6.325m {TONE_HZ:g})
{PORTS}

{dut.instance}

.option method=gear
.control
set num_threads=1
{dut.control}
save v(rfout) v(pd) v(charge)

* reference: the same tone from the settled operating point with pd and charge low
alterparam waking=0
reset
tran 5p {REFERENCE_END:g} 0 10p
wrdata wake_ref.txt v(rfout)

alterparam waking=1
reset
tran 5p {WAKE_END:g} 0 10p
wrdata wake.txt v(rfout) v(pd) v(charge)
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


def wake_figures(folder, threshold):
    centre, level, pd_fall, charge_fall = fit.wake_envelope(
        folder / "wake.txt", folder / "wake_ref.txt", TONE_HZ, threshold)
    return {"centre": centre, "level": level, "pd_fall": pd_fall, "charge_fall": charge_fall,
            "wake_ns": fit.wake_time_ns(centre, level, pd_fall)}


def measure(folder, dut, threshold, two_tones):
    """The runs of one LNA, transistors or model, in folders of their own under folder."""
    for name, deck in (("sparams", reused("sparams.sp", dut)), ("noise", reused("noise.sp", dut)),
                       ("compression", compression_deck(dut)), ("wake", wake_deck(dut))):
        run(folder / name, name, deck, dut.refused)
    if two_tones:
        run(folder / "two_tone", "two_tone", two_tone_deck(dut), dut.refused)

    network = read_touchstone(folder / "sparams" / "sparams.s2p")
    curve = fit.compression_curve(folder / "compression" / "compression.txt", TONE_HZ, SMALL_SIGNAL_UNTIL,
                                  fit.delay_at(network, TONE_HZ))
    wake = wake_figures(folder / "wake", threshold)
    return network, curve, wake


def fitted(folder, network, curve, wake):
    params = fit.fit_impedances(network)
    params.update(fit.fit_gain(network, params))
    frequency, density = read_noise_listing(folder / "noise" / "noise.txt")
    params = fit.fit_noise(frequency, density, params)
    params["a3"] = fit.fit_cubic(*curve, fit.output_divider(TONE_HZ, params))
    params.update(fit.fit_wake(wake["centre"], wake["level"], wake["pd_fall"], wake["charge_fall"]))
    return {**fit.UNFITTED, **params}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    two_tones = corner == "typical"
    try:
        threshold = 0.5 * corner_volts("DVDD")
        lna = measure(folder / "transistors", transistors(os.environ["SIGNOFF_HEADER"], netlist), threshold,
                      two_tones=False)
        params = fitted(folder / "transistors", *lna)

        name = f"oshra_{corner}"
        card = folder / f"{name}.mod"
        card.write_text(fit.model_card(
            name, params, [f"fitted by benches/model.py at corner {corner}, on the work tree of commit {commit()}"]))
        osdi = compile_model(folder)
        dut = behavioural(card, osdi, name, corner_volts("DVDD"))
        model = measure(folder / "model", dut, threshold, two_tones)
        figures = compare(folder, lna, model, params, two_tones)
    except (NetlistError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def compare(folder, lna, model, params, two_tones):
    (network, curve, wake), (model_network, model_curve, model_wake) = lna, model
    # the model is unilateral, and its S12 of exactly zero has no level in dB
    with np.errstate(divide="ignore"):
        model_s21_min_db = band_figures(model_network)["s21_min_db"]
    figures = {
        "s21_error_db": fit.s21_error_db(network, model_network),
        "nf_error_db": fit.nf_error_db(folder / "transistors" / "noise" / "noise.txt",
                                       folder / "model" / "noise" / "noise.txt"),
        "wake_error_ns": abs(model_wake["wake_ns"] - wake["wake_ns"]),
        "s21_min_db": band_figures(network)["s21_min_db"],
        "model_s21_min_db": model_s21_min_db,
        "nf_max_db": worst_noise_figure_db(folder / "transistors" / "noise" / "noise.txt"),
        "model_nf_max_db": worst_noise_figure_db(folder / "model" / "noise" / "noise.txt"),
        "wake_ns": wake["wake_ns"],
        "model_wake_ns": model_wake["wake_ns"],
        "p1db_dbm": fit.p1db_dbm(*curve),
        "model_p1db_dbm": fit.p1db_dbm(*model_curve),
        "a3": params["a3"],
        "en_nv": 1e9 * params["en"],
        "en_middle_nv": 1e9 * params["en_middle"],
        "plateau": params["plateau"],
        "tau_charge_ns": 1e9 * params["tau_charge"],
        "tau_run_ns": 1e9 * params["tau_run"],
    }
    if two_tones:
        time, output = fit.read_tone_record(folder / "model" / "two_tone" / "two_tone.txt")
        figures["iip3_dbm"] = fit.iip3_dbm(time, output, *TWO_TONES_HZ, TWO_TONE_DBM, start=20e-9, length=20e-9)
    return figures


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def publish(run_folder, target):
    """The card of a typical run, under the lines that say where it came from."""
    card = Path(run_folder) / "oshra_typical.mod"
    if not card.is_file():
        raise MeasurementError(f"no card {card}: run the model bench at the typical corner first")
    lines = ["* generated, do not edit by hand",
             f"* written by python3 benches/model.py --publish {run_folder} {target}",
             f"* from the model bench's typical run in {run_folder}"]
    Path(target).write_text("\n".join(lines) + "\n" + card.read_text())


if __name__ == "__main__":
    if len(sys.argv) > 1:
        parser = argparse.ArgumentParser(description="copy a typical run's card into the project")
        parser.add_argument("--publish", nargs=2, metavar=("RUN_FOLDER", "CARD"), required=True)
        arguments = parser.parse_args()
        try:
            publish(*arguments.publish)
        except MeasurementError as error:
            print(f"error: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(main())
