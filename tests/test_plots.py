import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TAU = 300e-9
T_INJECT = 1e-6


def crrc(time, peak, t_inject=T_INJECT, rest=0.66):
    """Negative-going CR-RC pulse of `peak` volts from `rest`, peaking TAU after the injection."""
    since = np.clip(time - t_inject, 0, None)
    return rest - peak * (since / TAU) * np.exp(1 - since / TAU)


def step(time, t_inject=T_INJECT):
    return np.where(time < t_inject, 0.0, -0.0263)


def write_wave(path, time, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


# PULSE
def test_pulse_against_its_baseline(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    path = tmp_path / "pulse_wave.txt"
    write_wave(path, time, crrc(time, 0.028), step(time))
    since, deviation = plots.pulse_deviation(str(path))
    lowest = np.argmin(deviation)
    assert deviation[lowest] == pytest.approx(-0.028, rel=1e-4)
    assert since[lowest] == pytest.approx(TAU, abs=2e-9)
    assert since[0] == pytest.approx(-T_INJECT, abs=2e-9)
    assert deviation[0] == pytest.approx(0, abs=1e-9)


def test_rising_pulse_fails(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    path = tmp_path / "pulse_wave.txt"
    write_wave(path, time, 1.32 - crrc(time, 0.028), step(time))
    with pytest.raises(SystemExit, match="below its baseline"):
        plots.pulse_deviation(str(path))


def test_pulse_with_one_vector_fails(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    path = tmp_path / "pulse_wave.txt"
    write_wave(path, time, crrc(time, 0.028))
    with pytest.raises(SystemExit):
        plots.pulse_deviation(str(path))


# RECOVERY
def test_recovery_in_percent_of_the_peak(tmp_path):
    time = np.concatenate([np.linspace(0, 10e-6, 10001)[:-1], np.linspace(10e-6, 110e-6, 1001)])
    out = crrc(time, 0.3) + 0.0015 * np.exp(-(((time - 20e-6) / 2e-6) ** 2))
    csa_out = np.full_like(time, 0.25)
    electrons = np.full_like(time, 18725.0)
    path = tmp_path / "recovery_3fc.txt"
    write_wave(path, time, out, step(time), csa_out, electrons)
    since, deviation, height, residual = plots.recovery_deviation(str(path))
    assert height == pytest.approx(0.3, rel=1e-4)
    assert np.min(deviation) == pytest.approx(-100, rel=1e-4)
    assert residual == pytest.approx(0.5, rel=0.01)
    assert since[np.argmax(deviation * (since > 3e-6))] == pytest.approx(19e-6, abs=2e-6)


def test_recovery_that_ends_early_fails(tmp_path):
    time = np.linspace(0, 3.5e-6, 3501)
    path = tmp_path / "recovery_3fc.txt"
    flat = np.zeros_like(time)
    write_wave(path, time, crrc(time, 0.3), step(time), flat, flat)
    with pytest.raises(SystemExit, match="ends before"):
        plots.recovery_deviation(str(path))


# SPECTRUM
def test_spectrum_read_right(tmp_path):
    frequency = np.logspace(1, 9, 401)
    density = 1e-6 / np.sqrt(1 + (frequency / 1e6) ** 2)
    path = tmp_path / "noise_spectrum.txt"
    np.savetxt(path, np.column_stack([frequency, density]))
    read_frequency, read_density = plots.spectrum(str(path))
    assert read_frequency == pytest.approx(frequency, rel=1e-9)
    assert read_frequency[250] == pytest.approx(1e6, rel=1e-9)
    assert read_density[250] == pytest.approx(1e-6 / np.sqrt(2), rel=1e-6)


def test_negative_density_fails(tmp_path):
    frequency = np.logspace(1, 9, 401)
    path = tmp_path / "noise_spectrum.txt"
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, -1e-7)]))
    with pytest.raises(SystemExit, match="not positive"):
        plots.spectrum(str(path))


@pytest.mark.parametrize("name", ["spectrum_words.txt", "spectrum_nan.txt", "absent.txt"])
def test_garbled_or_missing_spectrum_fails(name):
    with pytest.raises(SystemExit):
        plots.spectrum(os.path.join(CASES, name))


# PRINTED FIGURES
def test_figures_read_right():
    path = os.path.join(CASES, "enc_post.log")
    assert plots.printed_figure(path, "enc_e") == 72.82
    assert plots.printed_figure(path, "enc_noleak_e") == 71.07


def test_enc_curve_in_capacitance_order(tmp_path):
    runs = {}
    for cdet, enc in ((450, 72.82), (0, 62.09)):
        folder = tmp_path / f"cdet_{cdet}"
        folder.mkdir()
        (folder / "post.log").write_text(f"gain_uv_e = 17.3\nenc_e = {enc}\n")
        runs[cdet] = str(folder)
    assert plots.enc_curve(runs, "enc_e") == ([0, 450], [62.09, 72.82])


def test_nan_figure_fails():
    with pytest.raises(SystemExit, match="enc_e = nan"):
        plots.printed_figure(os.path.join(CASES, "enc_post_nan.log"), "enc_e")


@pytest.mark.parametrize("text, message", [
    ("enc_e = 72.8x\n", "not a number"),
    ("enc_noleak_e = 71.07\n", "0 times"),
    ("enc_e = 72.82\nenc_e = 72.82\n", "2 times"),
])
def test_garbled_figure_fails(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(SystemExit, match=message):
        plots.printed_figure(str(path), "enc_e")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        plots.printed_figure(str(tmp_path / "post.log"), "enc_e")


# WHOLE SCRIPT
def test_missing_run_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sys, "argv", ["plots.py"])
    with pytest.raises(SystemExit, match="run folder .* is missing"):
        plots.main()
    assert os.listdir(tmp_path) == []
