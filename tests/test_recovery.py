import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import recovery  # noqa: E402
import postrun  # noqa: E402

TAU = 300e-9
TAU_F = 70e-6
T_INJECT = 2e-6
CASES = os.path.join(os.path.dirname(__file__), "cases")


def timeline():
    return np.concatenate([np.linspace(0, 10e-6, 5001)[:-1], np.linspace(10e-6, 200e-6, 1901)])


def injection(time):
    return np.where(time < T_INJECT, 0.0, -0.3)


def shaped(time, peak=0.3, sign=-1.0, bumps=()):
    """CR-RC pulse from 0.66 V plus Gaussian bumps given as (time, height in V)."""
    rel = np.clip(time - T_INJECT, 0, None)
    out = 0.66 + sign * peak * (rel / TAU) * np.exp(1 - rel / TAU)
    for centre, height in bumps:
        out += height * np.exp(-(((time - centre) / 2e-6) ** 2))
    return out


def exponential(time, step, tau=TAU_F):
    rel = time - T_INJECT
    return 0.25 + np.where(rel < 0, 0.0, step * np.exp(-np.clip(rel, 0, None) / tau))


def ramp(time, step, slew=2e3):
    """Discharge at a constant 2 mV/us, as a slewing feedback stage would give."""
    rel = time - T_INJECT
    return 0.25 + np.where(rel < 0, 0.0, np.clip(step - slew * np.clip(rel, 0, None), 0, None))


def test_known_residual():
    time = timeline()
    out = shaped(time, bumps=[(20e-6, 0.003)])
    height, residual = recovery.residual_pct(time, out, injection(time))
    assert height == pytest.approx(0.3, rel=1e-3)
    assert residual == pytest.approx(1.0, rel=0.02)


def test_pulse_tail_inside_the_settling_time_is_not_counted():
    time = timeline()
    _, residual = recovery.residual_pct(time, shaped(time), injection(time))
    assert residual == pytest.approx(100 * (10 * np.exp(-9)), rel=0.05)


def test_swapped_sign_is_refused():
    time = timeline()
    with pytest.raises(SystemExit):
        recovery.residual_pct(time, shaped(time, sign=+1.0), injection(time))


@pytest.mark.parametrize("bumps", [
    [(20e-6, 0.006), (60e-6, -0.003)],
    [(20e-6, -0.003), (60e-6, 0.006)],
    [(20e-6, 0.003), (60e-6, -0.006)],
    [(20e-6, -0.006), (60e-6, 0.003)],
])
def test_worst_deviation_in_either_order_and_sign(bumps):
    time = timeline()
    _, residual = recovery.residual_pct(time, shaped(time, bumps=bumps), injection(time))
    assert residual == pytest.approx(2.0, rel=0.02)


def test_short_record_is_refused():
    time = timeline()
    keep = time < 50e-6
    with pytest.raises(SystemExit):
        recovery.residual_pct(time[keep], shaped(time)[keep], injection(time)[keep])


def test_exponential_decay_gives_its_time_constant():
    time = timeline()
    tau, step = recovery.decay_tau(time, exponential(time, 0.12), injection(time))
    assert tau == pytest.approx(TAU_F, rel=0.01)
    assert step == pytest.approx(0.12, rel=1e-3)


def test_twice_the_time_constant_is_seen():
    time = timeline()
    tau, _ = recovery.decay_tau(time, exponential(time, 0.12, tau=TAU_F / 2), injection(time))
    assert tau == pytest.approx(TAU_F / 2, rel=0.01)


def test_exponential_discharge_has_a_small_spread():
    time = timeline()
    taus = [recovery.decay_tau(time, exponential(time, step), injection(time))[0] for step in (0.012, 0.12, 0.24)]
    assert recovery.spread_pct(taus) < 1


def test_slewing_discharge_has_a_large_spread():
    time = timeline()
    taus = [recovery.decay_tau(time, ramp(time, step), injection(time))[0] for step in (0.012, 0.12, 0.24)]
    assert recovery.spread_pct(taus) > 1000


@pytest.mark.parametrize("taus", [(50, 60, 75), (75, 60, 50), (60, 75, 50)])
def test_spread_in_any_order(taus):
    assert recovery.spread_pct(taus) == pytest.approx(50.0)


def test_no_discharge_is_refused():
    time = timeline()
    with pytest.raises(SystemExit):
        recovery.decay_tau(time, exponential(time, 0.12, tau=10e-3), injection(time))


def write_wave(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def write_run(folder, shape=exponential):
    time = timeline()
    inject = injection(time)
    write_wave(folder / "recovery_3fc.txt", time, shaped(time, bumps=[(30e-6, -0.0015)]), inject,
               shape(time, 0.12), np.full_like(time, 18725.0))
    write_wave(folder / "recovery_small.txt", time, shape(time, 0.012), inject, np.full_like(time, 1873.0))
    write_wave(folder / "recovery_large.txt", time, shape(time, 0.24), inject, np.full_like(time, 37450.0))


def run_script(folder):
    return postrun.run_post("recovery.py", folder)


def test_command_line(tmp_path):
    write_run(tmp_path)
    result, values = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["residual_pct"] == pytest.approx(0.5, rel=0.02)
    assert values["tau_3fc_us"] == pytest.approx(70.0, rel=0.01)
    assert values["tau_spread_pct"] < 1


def test_command_line_sees_slewing(tmp_path):
    write_run(tmp_path, shape=ramp)
    result, values = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["tau_spread_pct"] > 1000


def test_runs_with_the_same_charge_fail(tmp_path):
    write_run(tmp_path)
    time = timeline()
    write_wave(tmp_path / "recovery_large.txt", time, exponential(time, 0.12), injection(time),
               np.full_like(time, 18725.0))
    result, _ = run_script(tmp_path)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "recovery_small.txt")
    result, values = run_script(tmp_path)
    assert result.returncode != 0
    assert "residual_pct" not in values


@pytest.mark.parametrize("name", ["spectrum_words.txt", "spectrum_nan.txt", "wave_short.txt"])
def test_garbled_file_fails(tmp_path, name):
    write_run(tmp_path)
    with open(os.path.join(CASES, name)) as source:
        (tmp_path / "recovery_3fc.txt").write_text(source.read())
    result, _ = run_script(tmp_path)
    assert result.returncode != 0


def run_residual(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "recovery.py")
    result = subprocess.run([sys.executable, script, "--residual"], env=env, capture_output=True, text=True)
    return result, postrun.figures(result.stdout)


def test_residual_alone_needs_only_the_3fc_run(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "recovery_small.txt")
    os.remove(tmp_path / "recovery_large.txt")
    result, values = run_residual(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["residual_pct"] == pytest.approx(0.5, rel=0.02)
    assert "tau_spread_pct" not in values


def test_residual_alone_fails_without_the_3fc_run(tmp_path):
    result, values = run_residual(tmp_path)
    assert result.returncode != 0
    assert "residual_pct" not in values
