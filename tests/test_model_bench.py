import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402

T_INJECT = 1e-6
STEP = 9.4e-3
TAU_F = 120e-6
C1 = 1.0e-12


def core_time():
    return np.concatenate([np.linspace(0, 2e-6, 20001)[:-1], np.linspace(2e-6, 21e-6, 3801)])


def core_run(ratio=1.2, share=0.05, settle=300e-9, rise=10e-9, standing=-1.2e-9):
    """CSA_OUT, injection, C1 current and replica current of a core with known figures."""
    time = core_time()
    rel = np.clip(time - T_INJECT, 0, None)
    after = time >= T_INJECT
    deviation = np.where(after, STEP * (np.exp(-rel / TAU_F) - share * np.exp(-rel / settle)
                                        - (1 - share) * np.exp(-rel / rise)), 0.0)
    csa_out = 0.243 + deviation
    inject = np.where(after, -0.026, 0.0)
    cap_current = C1 * np.gradient(deviation, time)
    replica = standing + np.where(after, ratio * C1 * STEP / TAU_F * np.exp(-rel / TAU_F), 0.0)
    return time, csa_out, inject, cap_current, replica


def test_core_figures_known_answer():
    figures = model_bench.core_figures(*core_run())
    assert figures["rest"] == pytest.approx(0.243, abs=1e-6)
    assert figures["step"] == pytest.approx(STEP, rel=2e-3)
    assert figures["tau"] == pytest.approx(TAU_F, rel=1e-2)
    assert figures["capacitance"] == pytest.approx(C1, rel=1e-2)
    assert figures["ratio"] == pytest.approx(1.2, rel=1e-2)
    assert figures["settle_share"] == pytest.approx(0.05, rel=0.05)
    assert figures["settle_tau"] == pytest.approx(300e-9, rel=0.05)
    assert figures["rise"] == pytest.approx(10e-9, rel=0.05)


@pytest.mark.parametrize("ratio", [0.8, 1.0, 2.0])
def test_core_ratio_follows_the_replica(ratio):
    assert model_bench.core_figures(*core_run(ratio=ratio))["ratio"] == pytest.approx(ratio, rel=1e-2)


def test_core_settling_of_either_sign():
    assert model_bench.core_figures(*core_run(share=-0.03))["settle_share"] == pytest.approx(-0.03, rel=0.05)


def test_core_step_down_fails():
    time, csa_out, inject, cap_current, replica = core_run()
    with pytest.raises(SystemExit):
        model_bench.core_figures(time, 0.486 - csa_out, inject, -cap_current, replica)


def test_core_without_injection_fails():
    time, csa_out, inject, cap_current, replica = core_run()
    with pytest.raises(SystemExit):
        model_bench.core_figures(time, csa_out, np.zeros_like(inject), cap_current, replica)


def shaper_run(tau_1=40e-9, tau_0=200e-9, quality=0.8, peak=0.03, step=9.4e-3):
    time = np.linspace(0, 7.9e-6, 7901)
    after = time >= T_INJECT
    peak_time, height = model_bench.unit_pulse(tau_1, tau_0, quality)
    pulse = peak * np.where(after, model_bench.shaper_pulse(time - T_INJECT, tau_1, tau_0, quality), 0.0) / height
    out = 0.66 - pulse
    drive = 0.25 + np.where(after, step, 0.0)
    current = -C1 * np.gradient(drive, time)
    return time, out, drive, current


def test_shaper_pulse_of_real_poles_known_answer():
    # a pair with Q = 0.4 and tau_0 = 100 ns is two poles of 200 and 50 ns
    time = np.linspace(0, 2e-6, 2001)
    taus = (300e-9, 200e-9, 50e-9)
    want = sum(tau * np.exp(-time / tau) / np.prod([tau - other for other in taus if other != tau]) for tau in taus)
    assert np.allclose(model_bench.shaper_pulse(time, 300e-9, 100e-9, 0.4), want, rtol=1e-9, atol=1e-3)


def test_unit_pulse_peak_scales_with_time():
    peak_time, height = model_bench.unit_pulse(40e-9, 200e-9, 0.8)
    longer_time, longer_height = model_bench.unit_pulse(80e-9, 400e-9, 0.8)
    assert longer_time == pytest.approx(2 * peak_time, rel=1e-6)
    assert longer_height == pytest.approx(height / 2, rel=1e-6)


def test_shaper_figures_known_answer():
    figures = model_bench.shaper_figures(*shaper_run())
    assert figures["baseline"] == pytest.approx(0.66, abs=1e-9)
    assert figures["peak"] == pytest.approx(0.03, rel=1e-3)
    assert figures["step"] == pytest.approx(9.4e-3, rel=1e-6)
    assert figures["charge"] == pytest.approx(C1 * 9.4e-3, rel=1e-3)
    assert figures["tau_0"] == pytest.approx(200e-9, rel=0.05)
    assert figures["quality"] == pytest.approx(0.8, rel=0.05)
    assert figures["residual"] < 0.01


def test_shaper_fit_sees_a_ringing_pair():
    figures = model_bench.shaper_figures(*shaper_run(tau_1=100e-9, tau_0=150e-9, quality=1.5))
    assert figures["quality"] == pytest.approx(1.5, rel=0.05)
    assert figures["tau_0"] == pytest.approx(150e-9, rel=0.05)
    assert figures["tau_1"] == pytest.approx(100e-9, rel=0.2)


def test_shaper_pulse_of_wrong_sign_fails():
    time, out, drive, current = shaper_run()
    with pytest.raises(SystemExit):
        model_bench.shaper_figures(time, 1.32 - out, drive, current)


def test_settling_picks_the_time_constant():
    time = np.linspace(50e-9, 1e-6, 951)
    height, tau = model_bench.settling(time, 2e-4 * np.exp(-time / 150e-9), model_bench.SETTLE_CANDIDATES)
    assert height == pytest.approx(2e-4, rel=0.02)
    assert tau == pytest.approx(150e-9, rel=0.02)


def test_strip_cells_keeps_other_includes():
    text = '* title\n.include spice/channel.spice\n.include "spice/csa_core.spice"\n.include other.lib\nr1 a b 1k\n'
    assert model_bench.strip_cells(text) == "* title\n.include other.lib\nr1 a b 1k\n"
