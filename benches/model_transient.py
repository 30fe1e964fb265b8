"""The whole card of the Verilog-A model at one corner and in one gain state, and the model's
compression and wake-up against the transistors'.

The card is fitted as benches/model.py fits it, with a3 from the compression ramp and the
wake-up filter from a transistor run with pd and charge driven at the sequencer's timing. With
--publish RUN_FOLDER CARD, the card of a typical run is copied into the project instead.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_netlist import NetlistError  # noqa: E402
from model import (PORTS, TONE_HZ, behavioural, commit, compile_model, compression, fitted, gain_state,  # noqa: E402
                   noise, run, sparams, transistors)
from oshra_measure import MeasurementError  # noqa: E402
from oshra_measure import model as fit  # noqa: E402
from oshra_measure.post import corner_volts, print_figures  # noqa: E402

# pd falls at 20 ns and charge 65 ns later, where the sequencer releases at charge_cycles = 4
# with pd falling in the middle of a clock period, as in the wake bench
PD_FALL = 20e-9
CHARGE_FALL = 85e-9
WAKE_END = 135e-9
REFERENCE_END = 30e-9


def wake_deck(dut, state):
    return f"""Oshra wake-up from power-down, pd and charge from sources, -40 dBm tone at 4 GHz
{dut.text}
{dut.supply}
.param waking=1

Vpd pd 0 pwl(0 {{waking * dvdd}} {PD_FALL:g} {{waking * dvdd}} {PD_FALL + 100e-12:g} 0)
Vcharge charge 0 pwl(0 {{waking * dvdd}} {CHARGE_FALL:g} {{waking * dvdd}} {CHARGE_FALL + 100e-12:g} 0)
{state.source()}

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


def wake(folder, dut, threshold, state=None):
    """The wake-up run of one LNA, transistors or model, in folder, in the given state or else SIGNOFF_LG's."""
    run(folder, "wake", wake_deck(dut, state or gain_state()), dut.refused)
    centre, level, pd_fall, charge_fall = fit.wake_envelope(
        folder / "wake.txt", folder / "wake_ref.txt", TONE_HZ, threshold)
    return {"centre": centre, "level": level, "pd_fall": pd_fall, "charge_fall": charge_fall,
            "wake_ns": fit.wake_time_ns(centre, level, pd_fall)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        state = gain_state()
        threshold = 0.5 * corner_volts("DVDD")
        lna = transistors(os.environ["SIGNOFF_HEADER"], netlist)
        network = sparams(folder / "transistors", lna, state)
        curve = compression(folder / "transistors", lna, network, state=state)
        params = fitted(network, noise(folder / "transistors", lna, state), curve)
        lna_wake = wake(folder / "transistors" / "wake", lna, threshold, state)
        params.update(fit.fit_wake(lna_wake["centre"], lna_wake["level"], lna_wake["pd_fall"],
                                   lna_wake["charge_fall"]))

        name = state.card_name(corner)
        card = folder / f"{name}.mod"
        card.write_text(fit.model_card(
            name, params,
            [f"fitted by benches/model_transient.py at corner {corner} in the {state.label} state (lg = {state.lg}), "
             f"on the work tree of commit {commit()}"]))
        osdi = compile_model(folder)
        dut = behavioural(card, osdi, name, corner_volts("DVDD"))
        model_curve = compression(folder / "model", dut, sparams(folder / "model", dut, state), state=state)
        model_wake = wake(folder / "model" / "wake", dut, threshold, state)
    except (NetlistError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures({
        "wake_error_ns": abs(model_wake["wake_ns"] - lna_wake["wake_ns"]),
        "wake_ns": lna_wake["wake_ns"],
        "model_wake_ns": model_wake["wake_ns"],
        "p1db_dbm": fit.p1db_dbm(*curve),
        "model_p1db_dbm": fit.p1db_dbm(*model_curve),
        "a3": params["a3"],
        "plateau": params["plateau"],
        "tau_charge_ns": 1e9 * params["tau_charge"],
        "tau_run_ns": 1e9 * params["tau_run"],
    })
    return 0


def publish(run_folder, target):
    """The card of a typical run, under the lines that say where it came from. The card in the run
    folder must have the target's name, oshra_typical.mod in high gain or oshra_typical_low_gain.mod
    in low gain, so that neither state's run is published as the other's."""
    card = Path(run_folder) / Path(target).name
    if not card.is_file():
        raise MeasurementError(f"no card {card}: run the model_transient bench at the typical corner "
                               f"in the state of {Path(target).name} first")
    lines = ["* generated, do not edit by hand",
             f"* written by python3 benches/model_transient.py --publish {run_folder} {target}",
             f"* from the model_transient bench's typical run in {run_folder}"]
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
