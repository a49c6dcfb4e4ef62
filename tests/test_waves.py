import functools
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import middlebrook  # noqa: E402
import pulse_shape  # noqa: E402
import waves  # noqa: E402

READERS = [
    pulse_shape.load_wave,
    middlebrook.read_injections,
    functools.partial(waves.load_columns, vectors=2, script="test"),
]


@pytest.mark.parametrize("read", READERS)
def test_missing_file_fails(tmp_path, read):
    with pytest.raises(SystemExit):
        read(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("read", READERS)
def test_garbled_file_fails(tmp_path, read):
    path = tmp_path / "wave.txt"
    path.write_text("time out\n1 2 x\n")
    with pytest.raises(SystemExit):
        read(str(path))


def test_two_scales_fail(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, time, time * 2, time]))
    with pytest.raises(SystemExit, match="two scales"):
        waves.load_columns(str(path), 2, "test")


def test_injection_half_height():
    time = np.linspace(0, 2e-6, 201)
    inject = np.interp(time, [0, 1e-6, 1.1e-6, 2e-6], [0, 0, -0.05, -0.05])
    assert waves.injection(time, inject, "test") == pytest.approx(1.05e-6, rel=1e-6)


def test_flat_injection_fails():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(SystemExit, match="no injection"):
        waves.injection(time, np.zeros_like(time), "test")


def test_baseline_keeps_the_edge_out():
    # a capacitor current of 400 nA on the first half of a 5 ns edge, 1 nA at rest
    time = np.arange(0, 2e-6, 1e-9)
    current = np.where((time >= 1.0e-6) & (time < 1.0025e-6), 400e-9, 1e-9)
    assert waves.baseline(time, current, 1.0025e-6, "test") == pytest.approx(1e-9, rel=1e-9)


def test_baseline_without_samples_before_fails():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(SystemExit):
        waves.baseline(time, np.ones_like(time), 5e-9, "test")
