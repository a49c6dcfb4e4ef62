import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import train_check  # noqa: E402

PERIOD = 5e-6


def train(heights, rest=0.66):
    """OUT with a triangular pulse of each height, peaking 300 ns after each hit."""
    time = np.arange(0, 2e-6 + len(heights) * PERIOD + 1e-6, 1e-9)
    out = np.full(time.size, rest)
    for index, height in enumerate(heights):
        start = train_check.FIRST + index * PERIOD
        rel = time - start
        out -= height * np.clip(1 - np.abs(rel - 300e-9) / 300e-9, 0, None)
    return time, out


def test_heights_known_answer():
    time, out = train([0.028, 0.030, 0.029])
    assert train_check.heights(time, out, PERIOD, 3) == pytest.approx([0.028, 0.030, 0.029], abs=1e-6)


def test_heights_from_the_rest_before_the_train():
    time, out = train([0.028, 0.028])
    out[time > 4e-6] -= 0.002
    assert train_check.heights(time, out, PERIOD, 2) == pytest.approx([0.028, 0.030], abs=1e-6)


def test_pulse_of_wrong_sign_fails():
    time, out = train([0.028, 0.028])
    with pytest.raises(SystemExit):
        train_check.heights(time, 1.32 - out, PERIOD, 2)


def test_record_too_short_fails():
    time, out = train([0.028, 0.028])
    with pytest.raises(SystemExit):
        train_check.heights(time, out, PERIOD, 4)
