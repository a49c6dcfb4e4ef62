import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import enc  # noqa: E402
import postrun  # noqa: E402

Q = 1.602177e-19
TAU = 300e-9
LEAKAGE = 100e-12
GAIN = 4e13  # V per coulomb into the CR-RC, so 1640 e- peak at about 3.9 mV
CASES = os.path.join(os.path.dirname(__file__), "cases")


def shot_spectrum(current=LEAKAGE, tau=TAU):
    """Output density of shot noise 2qI through an ideal charge amplifier and CR-RC."""
    frequency = np.logspace(1, 9, 401)
    omega_tau = 2 * np.pi * frequency * tau
    transfer = GAIN * tau / (1 + omega_tau ** 2)
    return frequency, np.sqrt(2 * Q * current) * transfer


def pulse(electrons=1640, gain=GAIN, sign=-1.0, tau=TAU):
    """OUT for a charge step at 0.2 us, negative-going from a 0.35 V baseline."""
    time = np.linspace(0, 1e-6, 2001)
    rel = np.clip(time - 0.2e-6, 0, None)
    out = 0.35 + sign * electrons * Q * gain * (rel / tau) * np.exp(-rel / tau)
    inject = np.where(time < 0.2e-6, 0.0, -0.0263)
    return time, out, inject, np.full_like(time, float(electrons))


def enc_of(frequency, density, wave):
    time, out, inject, electrons = wave
    return enc.output_noise(frequency, density) / enc.gain_per_electron(time, out, inject, electrons)


def write_run(folder, frequency, density, wave, quiet_density=None):
    time, out, inject, electrons = wave
    np.savetxt(folder / "noise_pulse.txt", np.column_stack([time, out, time, inject, time, electrons]))
    np.savetxt(folder / "noise_spectrum.txt", np.column_stack([frequency, density]))
    quiet = density if quiet_density is None else quiet_density
    np.savetxt(folder / "noise_noleak.txt", np.column_stack([frequency, quiet]))


def run_script(folder):
    return postrun.run_post("enc.py", folder)[0]


figures = postrun.figures


# sqrt(0.924 x 2 q I tp) / q = 18.6 e- for 100 pA at 300 ns
def test_shot_noise_through_crrc():
    assert enc_of(*shot_spectrum(), pulse()) == pytest.approx(18.6, rel=0.02)


def test_four_times_the_current_doubles_enc():
    assert enc_of(*shot_spectrum(current=4 * LEAKAGE), pulse()) == pytest.approx(37.2, rel=0.02)


def test_twice_the_gain_halves_enc():
    assert enc_of(*shot_spectrum(), pulse(gain=2 * GAIN)) == pytest.approx(9.3, rel=0.02)


def test_charge_is_read_from_the_file():
    assert enc_of(*shot_spectrum(), pulse(electrons=3280)) == pytest.approx(18.6, rel=0.02)


def test_positive_pulse_is_refused():
    with pytest.raises(SystemExit):
        enc_of(*shot_spectrum(), pulse(sign=+1.0))


def test_sweep_that_misses_the_band_is_refused():
    frequency, density = shot_spectrum()
    keep = frequency >= 1e6
    with pytest.raises(SystemExit):
        enc.output_noise(frequency[keep], density[keep])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        enc.load_spectrum(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("name", ["spectrum_words.txt", "spectrum_nan.txt", "wave_short.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(SystemExit):
        enc.load_spectrum(os.path.join(CASES, name))


def test_command_line(tmp_path):
    frequency, density = shot_spectrum()
    write_run(tmp_path, frequency, density, pulse(), quiet_density=density / 2)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["enc_e"] == pytest.approx(18.6, rel=0.02)
    assert values["enc_noleak_e"] == pytest.approx(9.3, rel=0.02)
    assert values["gain_uv_e"] == pytest.approx(Q * GAIN / np.e * 1e6, rel=0.01)


def test_command_line_without_a_spectrum_fails(tmp_path):
    frequency, density = shot_spectrum()
    write_run(tmp_path, frequency, density, pulse())
    os.remove(tmp_path / "noise_noleak.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "enc_e" not in result.stdout


def test_gain_and_noise_from_the_files(tmp_path):
    frequency, density = shot_spectrum()
    write_run(tmp_path, frequency, density, pulse())
    gain, noise = enc.gain_and_noise(str(tmp_path / "noise_pulse.txt"), str(tmp_path / "noise_spectrum.txt"))
    assert noise / gain == pytest.approx(18.6, rel=0.02)
    assert gain == pytest.approx(Q * GAIN / np.e, rel=0.01)
