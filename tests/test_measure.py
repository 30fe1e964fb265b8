import numpy as np
import pytest
import skrf

from oshra_measure import (MeasurementError, band_figures, envelope, noise_figure_db,
                           read_noise_listing, read_touchstone, settle_time, stability_figures)
from oshra_measure import post
from oshra_measure.noise import BOLTZMANN, T0, in_band_share, worst_noise_figure_db
from oshra_measure.sparams import group_delay, skirt_figures
from oshra_measure.settle import (falling_edge, startup_settle_ns, toggle_settle_ns, wake_sequence_ns,
                                   wake_settle_ns)

from conftest import CASES

TONE = 4e9


# noise figure

def test_pad_noise_figure_equals_its_loss(ngspice_run):
    folder = ngspice_run("pad_noise.sp")
    assert worst_noise_figure_db(folder / "noise.txt") == pytest.approx(3.0, abs=0.02)


def test_noise_figure_of_known_densities():
    source_only = np.sqrt(4 * BOLTZMANN * T0 * 50)
    nf = noise_figure_db([0.0, source_only, source_only * np.sqrt(3)])
    assert nf == pytest.approx([0.0, 3.0103, 6.0206], abs=1e-3)


def listing(path, frequency, input_noise, output_noise):
    """A noise listing in the columns of ngspice's wrdata of inoise_spectrum and onoise_spectrum."""
    np.savetxt(path, np.column_stack([frequency, input_noise, frequency, output_noise]))
    return path


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_noise_figure_picked_in_either_order(tmp_path, worst_first):
    frequency = np.linspace(0.1e9, 20e9, 200)
    in_band = (frequency >= 3.1e9 - 1) & (frequency <= 6e9 + 1)
    source_only = np.sqrt(4 * BOLTZMANN * T0 * 50)
    ramp = np.interp(frequency, [3.1e9, 6e9], [2.0, 1.2] if worst_first else [1.2, 2.0])
    # outside the band the density is higher still, and must not be picked
    density = source_only * np.where(in_band, ramp, 5.0)
    path = listing(tmp_path / "noise.txt", frequency, density, density)
    assert worst_noise_figure_db(path) == pytest.approx(10 * np.log10(1 + 2.0**2), abs=1e-6)


def test_truncated_noise_listing_fails(ngspice_run, tmp_path):
    text = (ngspice_run("pad_noise.sp") / "noise.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasurementError, match="truncated|fields"):
        read_noise_listing(cut)


def test_noise_listing_short_of_the_sweep_fails(ngspice_run, tmp_path):
    lines = (ngspice_run("pad_noise.sp") / "noise.txt").read_text().splitlines(keepends=True)
    short = tmp_path / "short.txt"
    short.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(MeasurementError, match="needs 0.1 to 20 GHz"):
        read_noise_listing(short)
    with pytest.raises(MeasurementError, match="needs 0.1 to 20 GHz"):
        in_band_share(short)


def test_noise_listing_without_output_noise_fails(ngspice_run, tmp_path):
    lines = (ngspice_run("pad_noise.sp") / "noise.txt").read_text().splitlines()
    one_column = tmp_path / "inoise_only.txt"
    one_column.write_text("".join(" ".join(line.split()[:2]) + "\n" for line in lines))
    with pytest.raises(MeasurementError, match="2 fields where 4"):
        in_band_share(one_column)


# in-band share of the output noise

def test_flat_noise_of_the_pad_shares_by_bandwidth(ngspice_run):
    # the pad's output noise is white, so the band holds its width over the whole sweep
    share = in_band_share(ngspice_run("pad_noise.sp") / "noise.txt")
    assert share == pytest.approx(2.9 / 19.9, rel=1e-3)


@pytest.mark.parametrize("inside", [True, False])
def test_noise_share_of_a_step_in_either_place(tmp_path, inside):
    # circuit noise 3 times as strong in power inside the band as outside it, or the reverse,
    # with the source's own 290 K noise carried at the same gain everywhere
    frequency = np.linspace(0.1e9, 20e9, 200)
    in_band = (frequency >= 3.1e9 - 1) & (frequency <= 6e9 + 1)
    source = 4 * BOLTZMANN * T0 * 50
    gain = 10.0
    circuit = np.where(in_band == inside, 3.0, 1.0) * source * gain**2
    output = np.sqrt(circuit)
    input_noise = output / gain
    path = listing(tmp_path / "noise.txt", frequency, input_noise, output)
    power = (circuit + source * gain**2)
    expected = np.trapezoid(power[in_band], frequency[in_band]) / np.trapezoid(power, frequency)
    assert in_band_share(path) == pytest.approx(expected, rel=1e-9)
    # 8 against 4 units of power density, over 2.9 of 19.9 GHz, less the half steps at the edges
    assert expected == pytest.approx(0.254 if inside else 0.079, abs=0.005)


def test_garbled_noise_listing_fails(ngspice_run, tmp_path):
    lines = (ngspice_run("pad_noise.sp") / "noise.txt").read_text().splitlines(keepends=True)
    frequency, density, again, output = lines[3].split()
    lines[3] = f"{frequency} {density[:4]}x{density[5:]} {again} {output}\n"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        read_noise_listing(garbled)


# S-parameters

def test_pad_from_ngspice(ngspice_run):
    network = read_touchstone(ngspice_run("pad_sparams.sp") / "sparams.s2p")
    figures = band_figures(network)
    assert figures["s21_min_db"] == pytest.approx(-3.0, abs=0.01)
    assert figures["s11_max_db"] < -60
    stability = stability_figures(network)
    # matched 3 dB pad: K = (1 + |d|^2) / (2 |S21|^2) with |d| = |S21|^2 = 0.5
    assert stability["delta_max"] == pytest.approx(0.5012, abs=0.002)
    assert stability["k_min"] == pytest.approx(1.25, abs=0.005)


def test_hand_typed_pad():
    network = read_touchstone(CASES / "pad_3db.s2p")
    assert band_figures(network)["s21_min_db"] == pytest.approx(-3.0, abs=1e-4)
    assert network.f[2] == pytest.approx(3.1e9)


def test_truncated_touchstone_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        read_touchstone(CASES / "truncated.s2p")


def test_touchstone_short_of_the_range_fails(tmp_path):
    lines = (CASES / "pad_3db.s2p").read_text().splitlines(keepends=True)
    short = tmp_path / "short.s2p"
    short.write_text("".join(lines[:-1]))
    with pytest.raises(MeasurementError, match="needs 0.1 to 20 GHz"):
        read_touchstone(short)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_touchstone(tmp_path / "none.s2p")


def two_port(s21, s11, s12=0.01, s22=0.1):
    frequency = skrf.Frequency.from_f(np.linspace(0.1e9, 20e9, len(s21)), unit="hz")
    s = np.zeros((len(s21), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=frequency, s=s)


@pytest.mark.parametrize("reverse", [False, True])
def test_band_worst_picked_in_either_order(reverse):
    frequency = np.linspace(0.1e9, 20e9, 200)
    in_band = (frequency >= 3.1e9) & (frequency <= 6e9)
    s21 = np.where(in_band, 10 ** (np.interp(frequency, [3.1e9, 6e9], [12, 18]) / 20), 100)
    s11 = np.where(in_band, 10 ** (np.interp(frequency, [3.1e9, 6e9], [-15, -9]) / 20), 0.9)
    if reverse:
        s21 = np.where(in_band, 10 ** (np.interp(frequency, [3.1e9, 6e9], [18, 12]) / 20), 100)
        s11 = np.where(in_band, 10 ** (np.interp(frequency, [3.1e9, 6e9], [-9, -15]) / 20), 0.9)
    figures = band_figures(two_port(s21, s11))
    # the band edges fall between grid points, so the picks lie a little inside 12 and -9 dB
    assert figures["s21_min_db"] == pytest.approx(12, abs=0.1)
    assert figures["s11_max_db"] == pytest.approx(-9, abs=0.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_s22_and_ripple_picked_in_either_order(reverse):
    frequency = np.linspace(0.1e9, 20e9, 200)
    in_band = (frequency >= 3.1e9) & (frequency <= 6e9)
    ends = [-6, -12] if reverse else [-12, -6]
    s22 = np.where(in_band, 10 ** (np.interp(frequency, [3.1e9, 6e9], ends) / 20), 0.9)
    s21 = np.where(in_band, 10 ** (np.interp(frequency, [3.1e9, 6e9], [20, 15][::-1 if reverse else 1]) / 20), 100)
    figures = band_figures(two_port(s21, np.full(200, 0.1), s22=s22))
    assert figures["s22_max_db"] == pytest.approx(-6, abs=0.1)
    assert figures["ripple_db"] == pytest.approx(5, abs=0.15)


@pytest.mark.parametrize("reverse", [False, True])
def test_skirt_against_the_band(reverse):
    # 12 dB least in the band, a 9.5 dB peak below 2 GHz at either end of the skirt, 7 dB at 2.4 GHz
    frequency = np.linspace(0.1e9, 20e9, 200)
    below = np.interp(frequency, [0.1e9, 2.0e9], [9.5, 4] if reverse else [4, 9.5])
    band = np.interp(frequency, [3.1e9, 6e9], [12, 15])
    gain_db = np.select([frequency <= 2.0e9 + 1, frequency < 3.1e9 - 1, frequency <= 6e9 + 1],
                        [below, np.interp(frequency, [2.0e9, 2.4e9, 3.1e9], [9.5 if reverse else 4, 7, 12]), band],
                        -20)
    figures = skirt_figures(two_port(10 ** (gain_db / 20), np.full(200, 0.1)))
    assert figures["rejection_db"] == pytest.approx(2.5, abs=0.01)
    assert figures["s21_2g4_db"] == pytest.approx(-5.0, abs=0.01)


def test_skirt_of_a_sweep_that_starts_late_fails():
    frequency = skrf.Frequency.from_f(np.linspace(2.5e9, 20e9, 100), unit="hz")
    s = np.zeros((100, 2, 2), dtype=complex)
    s[:, 1, 0] = 10
    with pytest.raises(MeasurementError, match="fewer than two points from 0.1 to 2 GHz"):
        skirt_figures(skrf.Network(frequency=frequency, s=s))


@pytest.mark.parametrize("first, second", [(100e-12, 250e-12), (250e-12, 100e-12)])
def test_group_delay_spread_of_two_delays(first, second):
    # a phase that steps its slope at 4.5 GHz: the delay is first below and second above it
    frequency = np.linspace(0.1e9, 20e9, 4000)
    phase = -2 * np.pi * np.where(frequency < 4.5e9, first * frequency,
                                  first * 4.5e9 + second * (frequency - 4.5e9))
    figures = band_figures(two_port(10 * np.exp(1j * phase), np.full(4000, 0.1)))
    assert figures["delay_spread_ps"] == pytest.approx(150, abs=1)


def test_group_delay_of_a_line():
    frequency = np.linspace(0.1e9, 20e9, 200)
    delay = group_delay(frequency, np.exp(-2j * np.pi * frequency * 120e-12))
    assert delay == pytest.approx(np.full(200, 120e-12), rel=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_stability_worst_picked_in_either_order(reverse):
    s21 = np.linspace(2, 8, 50)
    s12 = np.full(50, 0.1)
    if reverse:
        s21 = s21[::-1]
    network = two_port(s21, np.full(50, 0.2), s12=s12, s22=np.full(50, 0.3))
    figures = stability_figures(network)
    s11, s22 = 0.2, 0.3
    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1 - s11**2 - s22**2 + delta**2) / (2 * np.abs(s12 * s21))
    assert figures["k_min"] == pytest.approx(k.min(), rel=1e-6)
    assert figures["delta_max"] == pytest.approx(delta.max(), rel=1e-6)
    assert figures["k_min"] < 1 < k.max()


# settling

def tone(envelope_of_time, stop=400e-9, step=10e-12):
    time = np.arange(0, stop, step)
    return time, envelope_of_time(time) * np.sin(2 * np.pi * TONE * time + 0.3)


def test_envelope_of_a_steady_tone():
    time, voltage = tone(lambda t: np.full_like(t, 0.02), stop=50e-9)
    _, amplitude = envelope(time, voltage, TONE)
    assert amplitude == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_rising_exponential(tau):
    time, voltage = tone(lambda t: 0.02 * (1 - np.exp(-t / tau)))
    centre, amplitude = envelope(time, voltage, TONE)
    expected = tau * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert settle_time(centre, amplitude, 0.02, 0.0) == pytest.approx(expected, abs=1.5e-9)


@pytest.mark.parametrize("tau", [15e-9, 30e-9])
def test_falling_exponential(tau):
    time, voltage = tone(lambda t: 0.02 * (1 + 2 * np.exp(-t / tau)))
    centre, amplitude = envelope(time, voltage, TONE)
    expected = tau * np.log(2 / (10 ** (1 / 20) - 1))
    assert settle_time(centre, amplitude, 0.02, 0.0) == pytest.approx(expected, abs=1.5e-9)


def test_settle_counts_from_the_start_time():
    time, voltage = tone(lambda t: 0.02 * (1 - np.exp(-np.maximum(t - 50e-9, 0) / 20e-9)))
    centre, amplitude = envelope(time, voltage, TONE)
    expected = 20e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert settle_time(centre, amplitude, 0.02, 50e-9) == pytest.approx(expected, abs=1.5e-9)


def test_record_that_never_settles_fails():
    time, voltage = tone(lambda t: 0.02 * (1 - np.exp(-t / 200e-9)))
    centre, amplitude = envelope(time, voltage, TONE)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(centre, amplitude, 0.02, 0.0)


def test_falling_edge_ignores_a_rising_one():
    time = np.linspace(0, 100e-9, 1001)
    pd = np.where((time > 10e-9) & (time < 60e-9), 1.2, 0.0)
    assert falling_edge(time, pd, 0.6) == pytest.approx(60e-9, abs=0.2e-9)


def write_wake(tmp_path, wake_envelope, reference_amplitude, fast_pulse_at=None):
    time, voltage = tone(wake_envelope)
    pd = np.where(time < 20e-9, 1.2, 0.0)
    charge = np.where(time < 70e-9, 1.2, 0.0)
    ready = np.where(time > 90e-9, 1.2, 0.0)
    fast = np.where(time < 70.2e-9, 1.0, 0.0)
    if fast_pulse_at is not None:
        fast = np.where((time > fast_pulse_at) & (time < fast_pulse_at + 1e-9), 1.0, fast)
    np.savetxt(tmp_path / "wake.txt",
               np.column_stack([time, voltage, time, pd, time, charge, time, ready, time, fast]))
    reference_time, reference_voltage = tone(lambda t: np.full_like(t, reference_amplitude), stop=30e-9)
    np.savetxt(tmp_path / "wake_ref.txt", np.column_stack([reference_time, reference_voltage]))


def test_wake_settle_against_the_reference(tmp_path):
    tau = 25e-9
    write_wake(tmp_path, lambda t: 0.02 * (t > 20e-9) * (1 - np.exp(-(t - 20e-9) / tau)), 0.02)
    settle, final, end_level = wake_settle_ns(tmp_path / "wake.txt", tmp_path / "wake_ref.txt", TONE, 0.6)
    assert settle == pytest.approx(1e9 * tau * np.log(1 / (1 - 10 ** (-1 / 20))), abs=1.0)
    assert final == pytest.approx(0.02, rel=1e-3)


def test_wake_record_that_ends_short_of_the_reference_fails(tmp_path):
    # a bias filter far slower than the record: the end of the record is 1.5 dB low
    write_wake(tmp_path, lambda t: 0.02 * 10 ** (-1.5 / 20) * (t > 20e-9), 0.02)
    with pytest.raises(MeasurementError, match="settled level"):
        wake_settle_ns(tmp_path / "wake.txt", tmp_path / "wake_ref.txt", TONE, 0.6)


def test_wake_sequence_times_and_no_pulse(tmp_path):
    write_wake(tmp_path, lambda t: np.full_like(t, 0.02), 0.02)
    window, ready, pulses = wake_sequence_ns(tmp_path / "wake.txt", 0.6, 0.5)
    assert window == pytest.approx(50, abs=0.1)
    assert ready == pytest.approx(70, abs=0.1)
    assert pulses == 0


@pytest.mark.parametrize("pulse_at", [150e-9, 300e-9])
def test_fast_pulse_after_release_is_counted(tmp_path, pulse_at):
    write_wake(tmp_path, lambda t: np.full_like(t, 0.02), 0.02, fast_pulse_at=pulse_at)
    assert wake_sequence_ns(tmp_path / "wake.txt", 0.6, 0.5)[2] == 1


def test_wake_record_with_a_missing_column_fails(tmp_path):
    write_wake(tmp_path, lambda t: np.full_like(t, 0.02), 0.02)
    rows = np.loadtxt(tmp_path / "wake.txt")
    np.savetxt(tmp_path / "wake.txt", rows[:, :8])
    with pytest.raises(MeasurementError, match="fields"):
        wake_sequence_ns(tmp_path / "wake.txt", 0.6, 0.5)


def test_post_without_the_corner_supply_fails(tmp_path, monkeypatch, capsys):
    write_wake(tmp_path, lambda t: np.full_like(t, 0.02), 0.02)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    assert post.main(["wake"]) == 1
    assert "SIGNOFF_DVDD" in capsys.readouterr().err


def test_post_fails_on_a_truncated_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "sparams.s2p").write_text((CASES / "truncated.s2p").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sparams"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_post_prints_the_figures(ngspice_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(ngspice_run("pad_sparams.sp")))
    assert post.main(["sparams"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["s21_min_db"]) == pytest.approx(-3.0, abs=0.01)


def write_startup(tmp_path, tau_ramp, tau_pd, overshoot=False, running=50e-6, after_pd=50e-6):
    time = np.linspace(0, 1.2e-6, 12001)
    supply = np.clip((time - 10e-9) / 100e-9, 0, 1)
    pd = np.where((time > 600e-9) & (time < 800e-9), 1.2, 0.0)
    sign = -1 if overshoot else 1
    current = np.where(time < 110e-9, 0.0, running * (1 - sign * np.exp(-(time - 110e-9) / tau_ramp)))
    current = np.where(pd > 0.6, 0.0, current)
    after = time >= 800e-9
    current[after] = after_pd * (1 - np.exp(-(time[after] - 800e-9) / tau_pd))
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, current, time, pd, time, supply]))


@pytest.mark.parametrize("tau_ramp, tau_pd", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_startup_settling_after_ramp_and_after_pd(tmp_path, tau_ramp, tau_pd):
    write_startup(tmp_path, tau_ramp, tau_pd)
    after_ramp, after_pd = startup_settle_ns(tmp_path / "startup.txt", 0.6, 25e-6)
    # counted from the supply's 99% point at 109 ns, the current starts at 110 ns
    assert after_ramp == pytest.approx(1 + 1e9 * tau_ramp * np.log(20), abs=0.3)
    assert after_pd == pytest.approx(1e9 * tau_pd * np.log(20), abs=0.3)


def test_startup_settling_from_above(tmp_path):
    write_startup(tmp_path, 20e-9, 10e-9, overshoot=True)
    after_ramp, _ = startup_settle_ns(tmp_path / "startup.txt", 0.6, 25e-6)
    assert after_ramp == pytest.approx(1 + 20 * np.log(20), abs=0.3)


def test_reference_stuck_after_the_pulse_fails(tmp_path):
    # the start device never fires after pd: the current stays at leakage level
    write_startup(tmp_path, 10e-9, 10e-9, after_pd=0.04e-6)
    with pytest.raises(MeasurementError, match="did not come back"):
        startup_settle_ns(tmp_path / "startup.txt", 0.6, 25e-6)


def test_reference_that_returns_five_percent_low_fails(tmp_path):
    write_startup(tmp_path, 10e-9, 10e-9, after_pd=47e-6)
    with pytest.raises(MeasurementError, match="did not come back"):
        startup_settle_ns(tmp_path / "startup.txt", 0.6, 25e-6)


def test_reference_dead_from_the_ramp_fails(tmp_path):
    write_startup(tmp_path, 10e-9, 10e-9, running=0.01e-6, after_pd=0.01e-6)
    with pytest.raises(MeasurementError, match="under the floor"):
        startup_settle_ns(tmp_path / "startup.txt", 0.6, 25e-6)


def test_startup_record_without_a_pd_pulse_fails(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    supply = np.clip(time / 100e-9, 0, 1)
    rows = np.column_stack([time, supply * 50e-6, time, 0 * time, time, supply])
    np.savetxt(tmp_path / "startup.txt", rows)
    with pytest.raises(MeasurementError, match="crossing"):
        startup_settle_ns(tmp_path / "startup.txt", 0.6, 25e-6)


@pytest.mark.parametrize("tau_ramp, tau_pd", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_post_startup_prints_the_slower_of_the_two(tmp_path, monkeypatch, capsys, tau_ramp, tau_pd):
    write_startup(tmp_path, tau_ramp, tau_pd)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    assert post.main(["startup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    slower = max(1 + 1e9 * tau_ramp * np.log(20), 1e9 * tau_pd * np.log(20))
    assert float(printed["settle_ns"]) == pytest.approx(slower, abs=0.3)


def test_post_startup_of_a_stuck_reference_prints_the_recovery_alone(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 10e-9, 10e-9, after_pd=0.04e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    assert post.main(["startup"]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert "settle_ns" not in printed
    assert float(printed["reference_ua"]) == pytest.approx(50, rel=1e-3)
    assert float(printed["recovery"]) == pytest.approx(0.04 / 50, rel=0.05)
    assert "did not come back" in captured.err


# gain toggle

# toggle_record.txt holds a 30 mV tone to 3.05 ns, where low_gain rises and the tone falls to
# 6 mV with a time constant of 0.3 ns, and from 9.05 ns, where low_gain falls, rises back with
# 1 ns; the holds are 6 ns long and the references 4 ns
TOGGLE_HOLD = 6e-9
RISE_NS = 0.3 * np.log((0.03 / 0.006 - 1) / (10 ** (1 / 20) - 1))
FALL_NS = 1.0 * np.log((1 - 0.006 / 0.03) / (1 - 10 ** (-1 / 20)))


def toggle(record, high="toggle_high_ref.txt", low="toggle_low_ref.txt"):
    return toggle_settle_ns(CASES / record, CASES / high, CASES / low, TONE, 0.6, TOGGLE_HOLD)


def toggle_run(folder, monkeypatch):
    """The good case under the names that the toggle deck writes, as a post run sees them."""
    for case, name in (("toggle_record.txt", "toggle.txt"), ("toggle_high_ref.txt", "toggle_high_ref.txt"),
                       ("toggle_low_ref.txt", "toggle_low_ref.txt")):
        (folder / name).write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")


def test_toggle_settles_after_each_edge():
    rise, fall, step_db = toggle("toggle_record.txt")
    # the envelope's 1 ns window and its 0.25 ns spacing add up to 0.25 ns
    assert rise == pytest.approx(RISE_NS, abs=0.3)
    assert fall == pytest.approx(FALL_NS, abs=0.3)
    assert step_db == pytest.approx(20 * np.log10(5), abs=0.01)


def test_post_toggle_prints_the_slower_edge(tmp_path, monkeypatch, capsys):
    toggle_run(tmp_path, monkeypatch)
    monkeypatch.setattr(post, "TOGGLE_HOLD", TOGGLE_HOLD)
    assert post.main(["toggle"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == float(printed["fall_settle_ns"])
    assert float(printed["fall_settle_ns"]) > float(printed["rise_settle_ns"])


def test_post_toggle_refuses_holds_shorter_than_the_deck(tmp_path, monkeypatch, capsys):
    # the deck's holds are 22 ns, the case's 6 ns
    toggle_run(tmp_path, monkeypatch)
    assert post.main(["toggle"]) == 1
    assert "looks truncated" in capsys.readouterr().err


def test_toggle_record_that_never_settles_fails():
    # the low-gain state comes with a time constant of 20 ns, far beyond the hold
    with pytest.raises(MeasurementError, match="after the rise.*not settled"):
        toggle("toggle_never_settles.txt")


def test_truncated_toggle_record_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        toggle("toggle_truncated.txt")


def test_garbled_toggle_record_fails():
    with pytest.raises(MeasurementError, match="line 301: not a number"):
        toggle("toggle_garbled.txt")


def test_missing_toggle_reference_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        toggle("toggle_record.txt", low=tmp_path / "toggle_low_ref.txt")


def test_toggle_hold_that_ends_off_its_reference_fails(tmp_path):
    # a low-gain level 0.5 dB under the reference's: the record settles, but not to the reference
    rows = np.loadtxt(CASES / "toggle_low_ref.txt")
    rows[:, 1] *= 10 ** (0.5 / 20)
    np.savetxt(tmp_path / "toggle_low_ref.txt", rows)
    with pytest.raises(MeasurementError, match=r"after the rise ends -0.50 dB"):
        toggle("toggle_record.txt", low=tmp_path / "toggle_low_ref.txt")


def test_toggle_without_a_gain_step_fails():
    with pytest.raises(MeasurementError, match="no gain step"):
        toggle("toggle_record.txt", low="toggle_high_ref.txt")


def test_toggle_record_where_low_gain_never_falls_fails(tmp_path):
    rows = np.loadtxt(CASES / "toggle_record.txt")
    rows[:, 3] = np.where(rows[:, 2] > 3.05e-9, 1.2, 0.0)
    np.savetxt(tmp_path / "toggle.txt", rows)
    with pytest.raises(MeasurementError, match="rises 1 and falls 0 times"):
        toggle(tmp_path / "toggle.txt")


# compression ramp

# compression_record.txt holds a -35 dBm hold to 5 ns, 2 dB/ns to -25 dBm and then to -7 dBm at
# 19 ns, through 6.4 dB of gain, 0.3 ns of delay and a compression of 1 dB at -12 dBm;
# compression_sweep.s2p is that gain and delay from 3.5 to 4.5 GHz
RAMP = (TONE, 5e-9, 19e-9, -25.0)
SWEEP = CASES / "compression_sweep.s2p"


def test_p1db_of_the_ramp():
    figures = post.p1db_figures(CASES / "compression_record.txt", SWEEP, *RAMP)
    assert figures["p1db_dbm"] == pytest.approx(-12.0, abs=0.1)
    assert figures["small_signal_gain_db"] == pytest.approx(6.4, abs=0.02)
    assert figures["s21_db"] == pytest.approx(6.4, abs=1e-6)


def test_ramp_that_never_compresses_fails():
    with pytest.raises(MeasurementError, match="top of the ramp, so P1dB lies above the ramp"):
        post.p1db_figures(CASES / "compression_linear.txt", SWEEP, *RAMP)


def test_ramp_that_starts_compressed_fails():
    with pytest.raises(MeasurementError, match="starts too high"):
        post.p1db_figures(CASES / "compression_record.txt", SWEEP, TONE, 5e-9, 19e-9, -10.0)


def test_truncated_compression_record_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        post.p1db_figures(CASES / "compression_truncated.txt", SWEEP, *RAMP)


def test_compression_record_short_of_the_ramp_fails():
    with pytest.raises(MeasurementError, match="before the ramp ends"):
        post.p1db_figures(CASES / "compression_record.txt", SWEEP, TONE, 5e-9, 25e-9, -25.0)


def test_hold_that_disagrees_with_the_sweep_fails(tmp_path):
    # a sweep 1 dB above the ramp's gain, as from the other low_gain state
    lines = SWEEP.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    scaled = [[row[0], row[1], row[2], *(f"{float(value) * 10 ** (1 / 20):.8e}" for value in row[3:5]), *row[5:]]
              for row in rows]
    (tmp_path / "sweep.s2p").write_text("\n".join([lines[0], *(" ".join(row) for row in scaled)]) + "\n")
    with pytest.raises(MeasurementError, match="not small-signal"):
        post.p1db_figures(CASES / "compression_record.txt", tmp_path / "sweep.s2p", *RAMP)


def test_sweep_without_the_tone_fails():
    with pytest.raises(MeasurementError, match="needs 5 to 5 GHz"):
        post.p1db_figures(CASES / "compression_record.txt", SWEEP, 5e9, 5e-9, 19e-9, -25.0)
