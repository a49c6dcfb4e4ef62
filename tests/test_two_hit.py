import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import two_hit  # noqa: E402
import postrun  # noqa: E402

TAU = 300e-9
TAU_F = 70e-6


def timeline():
    return np.concatenate([np.linspace(0, 20e-6, 20001)[:-1], np.linspace(20e-6, 150e-6, 1301)])


def step(time, at):
    return np.where(time < at, 0.0, -0.47)


def crrc(time, at, peak):
    rel = np.clip(time - at, 0, None)
    return -peak * (rel / TAU) * np.exp(1 - rel / TAU)


def record(first=0.3, second=0.27, at=(2e-6, 12e-6), bump=0.0):
    time = timeline()
    out = 0.66 + crrc(time, at[0], first) + crrc(time, at[1], second)
    out += bump * np.exp(-(((time - 40e-6) / 2e-6) ** 2))
    csa = 0.25 + sum(np.where(time < t, 0.0, 0.12 * np.exp(-np.clip(time - t, 0, None) / TAU_F)) for t in at)
    return time, out, step(time, at[0]), step(time, at[1]), csa


def test_known_heights_residual_and_swing():
    first, second, residual, swing = two_hit.measure(*record(bump=0.0027))
    assert first == pytest.approx(0.3, rel=1e-3)
    assert second == pytest.approx(0.27, rel=1e-3)
    assert residual == pytest.approx(1.0, rel=0.02)
    assert swing == pytest.approx(0.12 + 0.12 * np.exp(-10e-6 / TAU_F), rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 0.15), (0.15, 0.3)])
def test_heights_are_not_swapped(first, second):
    measured_first, measured_second, _, _ = two_hit.measure(*record(first, second))
    assert measured_first == pytest.approx(first, rel=1e-3)
    assert measured_second == pytest.approx(second, rel=1e-3)


def test_second_hit_before_the_first_fails():
    time, out, first, second, csa = record()
    with pytest.raises(SystemExit, match="does not come after"):
        two_hit.measure(time, out, second, first, csa)


def test_rising_pulse_fails():
    time, out, first, second, csa = record()
    with pytest.raises(SystemExit):
        two_hit.measure(time, 1.32 - out, first, second, csa)


def test_script_prints_figures(tmp_path):
    time, out, first, second, csa = record()
    columns = [time, out, time, first, time, second, time, csa]
    np.savetxt(tmp_path / "two_hit.txt", np.column_stack(columns))
    result, figures = postrun.run_post("two_hit.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["second_loss_pct"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("name", ["spectrum_words.txt", None])
def test_missing_or_garbled_record_fails(tmp_path, name):
    if name:
        (tmp_path / "two_hit.txt").write_text(open(os.path.join(os.path.dirname(__file__), "cases", name)).read())
    result, _ = postrun.run_post("two_hit.py", tmp_path)
    assert result.returncode != 0
