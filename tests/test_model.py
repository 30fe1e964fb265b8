import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from oshra_measure import MeasurementError, read_touchstone
from oshra_measure import model as fit
from oshra_measure.noise import noise_figure_db, read_noise_listing
from oshra_measure.settle import envelope

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
CARD = CASES / "model_card.mod"
NAME = "oshra_case"
DVDD = 1.2
THRESHOLD = 0.5 * DVDD

PARAMS = {"rin": 50, "lin": 8e-9, "cin": 0.2e-12, "rout": 30, "cout": 0.4e-12, "gain": 0.05, "fz1": 50e6,
          "fz2": -20e9, "fp1": 4.5e9, "qp1": 2, "fp2": 5e9, "qp2": 1, "a3": -2, "en": 0.4e-9,
          "en_rise": 0.1e-9, "en_middle": 4e-9, "vth": 0.6, "vwidth": 0.03, "plateau": 0.6, "tau_charge": 8e-9, "tau_run": 1e-9}

# round values near a typical low-gain fit, 6.4 dB at 4 GHz and rising 3 dB from 3.1 to 6 GHz
LOW_GAIN_PARAMS = {**PARAMS, "rin": 35, "lin": 18e-9, "cin": 0.02e-12, "rout": 42, "cout": 1e-15, "gain": -5.6,
                   "fz1": -4.9e9, "fz2": -4.9e9, "fp1": 4.5e9, "qp1": 0.34, "fp2": 7.3e9, "qp2": 1.8}


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench("model")
transient = load_bench("model_transient")


def compile_va(source, folder):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    osdi = folder / "oshra.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    return osdi


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    return compile_va(ROOT / "model" / "oshra.va", tmp_path_factory.mktemp("osdi"))


@pytest.fixture(scope="session")
def model_runs(osdi, tmp_path_factory):
    """The benches' model runs of the test card: S-parameters, noise, compression, two tones, wake."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    dut = bench.behavioural(CARD, osdi, NAME, DVDD)
    network = bench.sparams(folder, dut, bench.HIGH_GAIN)
    bench.noise(folder, dut, bench.HIGH_GAIN)
    curve = bench.compression(folder, dut, network, state=bench.HIGH_GAIN)
    bench.two_tones(folder, dut, bench.HIGH_GAIN)
    bench.two_tones(folder / "low_gain", dut, bench.LOW_GAIN)
    wake = transient.wake(folder / "wake", dut, THRESHOLD, bench.HIGH_GAIN)
    return folder, network, curve, wake


def synthetic_network(params, frequency=np.linspace(0.1e9, 20e9, 200)):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    block = 1 / (fit.laplace(frequency) * fit.DC_BLOCK)
    z_in = fit.input_impedance(frequency, params) + block
    z_out = fit.output_impedance(frequency, params)
    s[:, 0, 0] = (z_in - fit.Z0) / (z_in + fit.Z0)
    s[:, 1, 1] = (z_out - fit.Z0) / (z_out + fit.Z0)
    s[:, 1, 0] = fit.model_s21(frequency, params)
    s[:, 0, 1] = 1e-6
    return skrf.Network(frequency=frequency, s=s, f_unit="Hz")


# the model against its own equations

def test_model_sparams_follow_the_equations(model_runs):
    _, network, _, _ = model_runs
    expected = synthetic_network(PARAMS, network.f)
    for i, j in ((1, 0), (0, 0), (1, 1)):
        assert np.max(np.abs(network.s[:, i, j] / expected.s[:, i, j] - 1)) < 1e-4


def test_model_noise_follows_the_equations(model_runs):
    folder = model_runs[0]
    frequency, density = read_noise_listing(folder / "noise" / "noise.txt")
    assert density == pytest.approx(fit.input_noise_density(frequency, PARAMS), rel=1e-3)


@pytest.mark.parametrize("state, under", [(bench.HIGH_GAIN, ""), (bench.LOW_GAIN, "low_gain")])
def test_model_iip3_follows_the_cubic(model_runs, state, under):
    folder = model_runs[0] / under
    time, output = fit.read_tone_record(folder / "two_tone" / "two_tone.txt")
    measured = fit.iip3_dbm(time, output, *bench.TWO_TONES_HZ, state.two_tone_dbm,
                            start=bench.TWO_TONE_END - bench.TWO_TONE_WINDOW, length=bench.TWO_TONE_WINDOW)

    # the product at 2 f1 - f2 of a cubic on the open-circuit output, through the output divider
    low, high = bench.TWO_TONES_HZ
    source = np.sqrt(8 * fit.Z0 * 1e-3 * 10 ** (state.two_tone_dbm / 10))
    open_circuit = [abs(fit.model_s21(f, PARAMS) / fit.output_divider(f, PARAMS)) * source / 2 for f in (low, high)]
    product = 0.75 * abs(PARAMS["a3"]) * open_circuit[0] ** 2 * open_circuit[1] * abs(
        fit.output_divider(2 * low - high, PARAMS))
    fundamental = open_circuit[0] * abs(fit.output_divider(low, PARAMS))
    expected_low = state.two_tone_dbm + 10 * np.log10(fundamental / product)
    assert measured == pytest.approx(expected_low, abs=0.1)


def test_model_p1db_follows_the_cubic(model_runs):
    _, _, curve, _ = model_runs
    divider = abs(fit.output_divider(bench.TONE_HZ, PARAMS))
    gain = abs(fit.model_s21(bench.TONE_HZ, PARAMS))
    peak = np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(PARAMS["a3"])))
    source = 2 * peak * divider / gain
    expected = 10 * np.log10(source**2 / (8 * fit.Z0) / 1e-3)
    assert fit.p1db_dbm(*curve) == pytest.approx(expected, abs=0.1)


def test_model_wakes_with_its_time_constant(model_runs):
    wake = model_runs[3]
    step = PARAMS["tau_run"] * np.log((1 - PARAMS["plateau"]) / (1 - 10 ** (-1 / 20)))
    assert wake["wake_ns"] == pytest.approx(1e9 * (wake["charge_fall"] - wake["pd_fall"] + step), abs=0.4)


def test_model_runs_with_default_parameters(osdi, tmp_path):
    card = tmp_path / "default.mod"
    card.write_text(".model oshra_default oshra_lna\n")
    dut = bench.behavioural(card, osdi, "oshra_default", DVDD)
    network = bench.sparams(tmp_path, dut, bench.HIGH_GAIN)
    curve = bench.compression(tmp_path, dut, network, state=bench.HIGH_GAIN)
    wake = transient.wake(tmp_path / "wake", dut, THRESHOLD, bench.HIGH_GAIN)
    assert np.abs(network.s[(network.f >= 3.1e9) & (network.f <= 6e9), 1, 0]).min() > 3
    assert fit.p1db_dbm(*curve) < -20
    assert 65 < wake["wake_ns"] < 70


def test_out_of_range_parameter_is_refused(osdi, tmp_path):
    card = tmp_path / "bad.mod"
    card.write_text(".model oshra_bad oshra_lna (rin=-5)\n")
    dut = bench.behavioural(card, osdi, "oshra_bad", DVDD)
    with pytest.raises(bench.NetlistError, match="refused|failed"):
        bench.run(tmp_path / "sparams", "sparams", bench.reused("sparams.sp", dut, bench.HIGH_GAIN), dut.refused)


# fits on synthetic responses

def test_fit_recovers_the_impedances():
    found = fit.fit_impedances(synthetic_network(PARAMS))
    for key in ("rin", "lin", "cin", "rout", "cout"):
        assert found[key] == pytest.approx(PARAMS[key], rel=0.01)


def test_fit_reproduces_s21():
    network = synthetic_network(PARAMS)
    params = {**fit.fit_impedances(network)}
    params.update(fit.fit_gain(network, params))
    assert fit.s21_error_db(network, synthetic_network(params)) < 0.05


def test_fit_follows_the_low_gain_s21():
    network = synthetic_network(LOW_GAIN_PARAMS)
    s21_db = [np.interp(f, network.f, network.s_db[:, 1, 0]) for f in (3.1e9, 4e9, 6e9)]
    assert 5 < s21_db[1] < 8 and s21_db[2] - s21_db[0] > 2.5
    params = {**fit.fit_impedances(network)}
    params.update(fit.fit_gain(network, params))
    assert fit.s21_error_db(network, synthetic_network(params)) < 0.05


def test_fit_reproduces_the_noise_figure():
    frequency = np.linspace(3.1e9, 6e9, 30)
    density = fit.input_noise_density(frequency, PARAMS)
    found = fit.fit_noise(frequency, density, {**PARAMS, "en": 1e-9, "en_rise": 1e-9, "en_middle": 1e-9})
    error = noise_figure_db(fit.input_noise_density(frequency, found)) - noise_figure_db(density)
    assert np.abs(error).max() < 0.01


def test_fit_recovers_a3_from_the_model_compression(model_runs):
    _, _, curve, _ = model_runs
    assert fit.fit_cubic(*curve, fit.output_divider(bench.TONE_HZ, PARAMS)) == pytest.approx(PARAMS["a3"], rel=0.03)


def test_fit_recovers_the_wake_filter(model_runs):
    wake = model_runs[3]
    found = fit.fit_wake(wake["centre"], wake["level"], wake["pd_fall"], wake["charge_fall"])
    assert found["plateau"] == pytest.approx(PARAMS["plateau"], rel=0.01)
    assert found["tau_charge"] == pytest.approx(PARAMS["tau_charge"], rel=0.05)
    assert found["tau_run"] == pytest.approx(PARAMS["tau_run"], rel=0.1)


def test_wake_fit_keeps_the_crossing_of_a_plateau_near_the_final_level():
    # dead for 20 ns after pd, then a fast rise to a plateau 0.4 dB under the final level
    centre = np.arange(0, 140e-9, 0.25e-9)
    pd_fall, charge_fall = 20e-9, 85e-9
    level = fit.first_order(centre, 0.0, pd_fall + 20e-9, 0.955, 2e-9)
    level = np.where(centre < charge_fall, level, fit.first_order(centre, 0.955, charge_fall, 1.0, 1e-9))
    found = fit.fit_wake(centre, level, pd_fall, charge_fall)
    within = 10 ** (-1 / 20)
    crossing = centre[np.argmax(level >= within)]
    model_crossing = pd_fall + found["tau_charge"] * np.log(found["plateau"] / (found["plateau"] - within))
    assert model_crossing == pytest.approx(crossing, abs=0.3e-9)


# measurements

def test_iip3_of_a_known_cubic():
    time = np.arange(0, 40e-9, 1e-12)
    amplitude, a3 = 0.01, -1.0
    drive = amplitude * (np.sin(2 * np.pi * 3.1e9 * time) + np.sin(2 * np.pi * 3.2e9 * time))
    output = drive + a3 * drive**3
    # the tones meet their products at an amplitude of sqrt(4 / 3 / |a3|), the drive is taken as -20 dBm
    expected = -20 + 10 * np.log10(4 / 3 / abs(a3) / amplitude**2)
    found = fit.iip3_dbm(time, output, 3.1e9, 3.2e9, -20, start=10e-9, length=20e-9)
    assert found == pytest.approx(expected, abs=0.05)


def test_window_that_is_not_whole_periods_fails():
    time = np.arange(0, 40e-9, 1e-12)
    output = np.sin(2 * np.pi * 3.1e9 * time)
    with pytest.raises(MeasurementError, match="whole number"):
        fit.iip3_dbm(time, output, 3.1e9, 3.2e9, -20, start=10e-9, length=15e-9)


def test_two_tone_window_past_the_record_fails():
    time = np.arange(0, 25e-9, 1e-12)
    with pytest.raises(MeasurementError, match="cover"):
        fit.iip3_dbm(time, np.sin(2 * np.pi * 3.1e9 * time), 3.1e9, 3.2e9, -20, start=10e-9, length=20e-9)


def test_compression_that_never_reaches_1db_fails():
    power = np.linspace(-45, -10, 50)
    with pytest.raises(MeasurementError, match="never falls"):
        fit.p1db_dbm(power, 20 - 0.01 * (power + 45), 20.0)


def test_expanding_gain_gives_no_cubic():
    power = np.linspace(-45, -10, 50)
    gain = 20 + 0.02 * (power + 45) - np.where(power > -20, 3 * (power + 20), 0)
    with pytest.raises(MeasurementError, match="does not compress"):
        fit.fit_cubic(power, gain, 20.0, 0.5)


def test_truncated_compression_record_fails(model_runs, tmp_path):
    text = (model_runs[0] / "compression" / "compression.txt").read_text()
    cut = tmp_path / "compression.txt"
    cut.write_text(text[: len(text) // 3])
    with pytest.raises(MeasurementError, match="truncated|fields"):
        fit.compression_curve(cut, bench.TONE_HZ, bench.SMALL_SIGNAL_UNTIL, 0.3e-9, bench.HIGH_GAIN.ramp_end)


def test_garbled_wake_record_fails(model_runs, tmp_path):
    lines = (model_runs[0] / "wake" / "wake.txt").read_text().splitlines(keepends=True)
    fields = lines[100].split()
    fields[1] = fields[1][:3] + "x" + fields[1][4:]
    lines[100] = " ".join(fields) + "\n"
    garbled = tmp_path / "wake.txt"
    garbled.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        fit.read_wake_record(garbled)


def test_wake_record_that_ends_unsettled_fails():
    time = np.arange(0, 130e-9, 5e-12)
    gain = np.where(time > 20e-9, 0.5, 0.0)
    centre, amplitude = envelope(time, gain * np.sin(2 * np.pi * 4e9 * time), 4e9)
    with pytest.raises(MeasurementError, match="settled level"):
        fit.wake_time_ns(centre, amplitude, 20e-9)


def test_noise_listings_on_other_grids_fail(tmp_path):
    for name, points in (("a.txt", 200), ("b.txt", 201)):
        frequency = np.linspace(0.1e9, 20e9, points)
        density = np.full(points, 1e-9)
        np.savetxt(tmp_path / name, np.column_stack([frequency, density, frequency, density]))
    with pytest.raises(MeasurementError, match="differ in frequency"):
        fit.nf_error_db(tmp_path / "a.txt", tmp_path / "b.txt")


def test_card_without_a_parameter_fails():
    with pytest.raises(MeasurementError, match="no value for a3"):
        fit.model_card("oshra_x", {key: value for key, value in PARAMS.items() if key != "a3"})


def test_card_holds_every_parameter():
    card = fit.model_card("oshra_x", PARAMS, ["a comment"])
    assert card.startswith("* a comment\n.model oshra_x oshra_lna (")
    for key in fit.PARAMETERS:
        assert f"+ {key}=" in card


def test_card_of_some_parameters_leaves_the_others_out():
    kept = [key for key in fit.PARAMETERS if key not in fit.WAKE_PARAMETERS]
    card = fit.model_card("oshra_x", {key: PARAMS[key] for key in kept}, keys=kept)
    assert "+ a3=" in card
    for key in fit.WAKE_PARAMETERS:
        assert f"+ {key}=" not in card


def test_published_card_says_where_it_came_from(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "oshra_typical.mod").write_text(fit.model_card("oshra_typical", PARAMS, ["fitted here"]))
    target = tmp_path / "oshra_typical.mod"
    transient.publish(run, target)
    text = target.read_text()
    assert text.startswith("* generated, do not edit by hand\n")
    assert f"model_transient.py --publish {run} {target}" in text
    assert "* fitted here\n" in text
    assert ".model oshra_typical oshra_lna (" in text


def test_publishing_without_a_typical_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no card"):
        transient.publish(tmp_path, tmp_path / "card.mod")


# gain states

@pytest.mark.parametrize("word, lg", [(None, 0), ("0", 0), ("1", 1), ("0.0", 0), ("1.0", 1)])
def test_state_is_read_from_signoff_lg(word, lg):
    environment = {} if word is None else {"SIGNOFF_LG": word}
    assert bench.gain_state(environment).lg == lg


@pytest.mark.parametrize("word", ["2", "0.5", "-1", "", "low", "nan", "1 0"])
def test_state_other_than_0_or_1_is_refused(word):
    with pytest.raises(bench.NetlistError, match="SIGNOFF_LG is .*not 0"):
        bench.gain_state({"SIGNOFF_LG": word})


def test_bench_with_a_bad_state_prints_no_figure(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt oshra_core rfin rfout\n.ends\n")
    for name, value in (("DIR", tmp_path), ("CORNER", "typical"), ("NETLIST", netlist),
                        ("HEADER", tmp_path / "header.spice"), ("DVDD", DVDD), ("LG", "2")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert "SIGNOFF_LG is '2'" in err
    assert "=" not in out
    assert not list(tmp_path.glob("*.mod"))


def test_cards_of_the_two_states_are_named_apart():
    corners = ["typical", "slow_cold", "fast_hot"]
    names = {state.card_name(corner) for state in (bench.HIGH_GAIN, bench.LOW_GAIN) for corner in corners}
    assert len(names) == 6
    assert bench.HIGH_GAIN.card_name("typical") == "oshra_typical"
    assert bench.LOW_GAIN.card_name("slow_cold") == "oshra_slow_cold_low_gain"


@pytest.mark.parametrize("deck", ["sparams.sp", "noise.sp"])
def test_reused_deck_is_set_to_the_state(deck, monkeypatch):
    dut = bench.behavioural(CARD, "oshra.osdi", NAME, DVDD)
    assert ".param lg=1\n" in bench.reused(deck, dut, bench.LOW_GAIN)
    assert ".param lg=0\n" in bench.reused(deck, dut, bench.HIGH_GAIN)
    monkeypatch.setenv("SIGNOFF_LG", "1.0")
    assert ".param lg=1\n" in bench.reused(deck, dut)


def test_reused_deck_without_a_state_parameter_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "sparams.sp").read_text().replace(".param lg=0", ".param lg=1")
    (tmp_path / "benches" / "sparams.sp").write_text(text)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.NetlistError, match="expected one line '.param lg=0'"):
        bench.reused("sparams.sp", bench.behavioural(CARD, "oshra.osdi", NAME, DVDD), bench.LOW_GAIN)


@pytest.mark.parametrize("state", [bench.HIGH_GAIN, bench.LOW_GAIN])
def test_own_decks_drive_low_gain_at_the_state(state):
    dut = bench.behavioural(CARD, "oshra.osdi", NAME, DVDD)
    line = f"Vlow_gain low_gain 0 {{{state.lg} * dvdd}}"
    for deck in (bench.compression_deck(dut, state), bench.two_tone_deck(dut, state), transient.wake_deck(dut, state)):
        assert deck.count("Vlow_gain") == 1 and line in deck


def test_two_tones_are_at_the_state_level():
    dut = bench.behavioural(CARD, "oshra.osdi", NAME, DVDD)
    for state, dbm in ((bench.HIGH_GAIN, -35), (bench.LOW_GAIN, -30)):
        amplitude = float(re.search(r"^Vlow src middle sin\(0 (\S+) ", bench.two_tone_deck(dut, state), re.M)[1])
        assert 10 * np.log10(amplitude**2 / (8 * fit.Z0) / 1e-3) == pytest.approx(dbm, abs=1e-3)


@pytest.mark.parametrize("state", [bench.HIGH_GAIN, bench.LOW_GAIN])
def test_ramp_holds_then_rises_to_the_state_top(state):
    values = [float(word) for word in bench.ramp(state).split()]
    times, dbm = np.array(values[::2]), 10 * np.log10(np.array(values[1::2]) ** 2 / (8 * fit.Z0) / 1e-3)
    assert dbm[0] == pytest.approx(state.small_signal_dbm, abs=1e-3)
    assert times[1] == pytest.approx(bench.SMALL_SIGNAL_UNTIL) and dbm[1] == pytest.approx(dbm[0], abs=1e-3)
    assert times[-1] == pytest.approx(state.ramp_end) and dbm[-1] == pytest.approx(state.ramp_top_dbm, abs=1e-3)
    assert np.all(np.diff(times) > 0) and np.allclose(np.diff(dbm[1:]), 1, atol=1e-3)


def test_published_low_gain_card_comes_from_a_low_gain_run(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "oshra_typical_low_gain.mod").write_text(fit.model_card("oshra_typical_low_gain", PARAMS, ["fitted here"]))
    target = tmp_path / "oshra_typical_low_gain.mod"
    transient.publish(run, target)
    assert ".model oshra_typical_low_gain oshra_lna (" in target.read_text()
    with pytest.raises(MeasurementError, match="no card .*oshra_typical.mod"):
        transient.publish(run, tmp_path / "oshra_typical.mod")


@pytest.mark.parametrize("state, name", [(bench.HIGH_GAIN, "oshra_typical"), (bench.LOW_GAIN, "oshra_typical_low_gain")])
def test_committed_card_of_each_state_is_its_own(state, name, tmp_path):
    assert bench.committed_card(state) == (name, ROOT / "model" / f"{name}.mod")
    with pytest.raises(MeasurementError, match=f"no committed card .*{name}.mod"):
        bench.committed_card(state, tmp_path)
    # the other state's card under this state's file name is refused
    other = "oshra_typical" if state.lg else "oshra_typical_low_gain"
    (tmp_path / f"{name}.mod").write_text(fit.model_card(other, PARAMS, ["fitted here"]))
    with pytest.raises(MeasurementError, match=f"does not define the model {name}$"):
        bench.committed_card(state, tmp_path)


# the planted fault

def test_planted_fault_moves_s21_by_more_than_1db(tmp_path):
    patch = ROOT / "tests" / "faults" / "model_zero_sum.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    copy = tmp_path / "tree"
    (copy / "model").mkdir(parents=True)
    shutil.copy(ROOT / "model" / "oshra.va", copy / "model" / "oshra.va")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    osdi = compile_va(copy / "model" / "oshra.va", tmp_path)
    dut = bench.behavioural(CARD, osdi, NAME, DVDD)
    bench.run(tmp_path / "sparams", "sparams", bench.reused("sparams.sp", dut), dut.refused)
    network = read_touchstone(tmp_path / "sparams" / "sparams.s2p")
    assert fit.s21_error_db(synthetic_network(PARAMS, network.f), network) > 1
