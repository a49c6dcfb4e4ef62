"""Readers and pulse measurements shared by the post scripts of the benches."""
import os

import numpy as np

BASELINE_WINDOW = 1e-6  # baseline averaged over this span before the injection
EDGE_GAP = 10e-9        # and ending this long before the edge's midpoint


def run_file(name):
    """Path of a file that the deck wrote in its run folder."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def read_table(path, columns, script):
    """Rows of a text table with exactly `columns` numeric columns, at least 10 of them."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{script}: cannot read {path}: {error}")
    if data.shape[0] < 10 or data.shape[1] != columns:
        raise SystemExit(f"{script}: {path} has shape {data.shape}, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{script}: {path} holds a value that is not a number")
    return data


def load_columns(path, vectors, script):
    """Scale and vectors of an ngspice wrdata file holding `vectors` vectors.

    wrdata writes the scale before every vector, so the file has 2 * vectors
    columns. Every scale column must agree with the first.
    """
    data = read_table(path, 2 * vectors, script)
    scale = data[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(data[:, column], scale):
            raise SystemExit(f"{script}: {path} mixes two scales")
    if np.any(np.diff(scale) <= 0):
        raise SystemExit(f"{script}: the scale of {path} does not rise")
    return scale, [data[:, column] for column in range(1, 2 * vectors, 2)]


def baseline(time, signal, t_inject, script):
    """Mean of `signal` over the span that ends 10 ns before the midpoint of the injection edge.

    The gap keeps the first half of the edge out, where a current through a capacitor is large.
    """
    before = (time >= t_inject - BASELINE_WINDOW) & (time <= t_inject - EDGE_GAP)
    if np.count_nonzero(before) < 2:
        raise SystemExit(f"{script}: no baseline before the injection")
    return float(np.mean(signal[before]))


def injection(time, inject, script):
    """Time at which the injection step crosses half its height, inside the record."""
    start = inject[0]
    height = abs(inject[-1] - start)
    if height < 1e-6:
        raise SystemExit(f"{script}: no injection step found")
    index = np.nonzero(np.abs(inject - start) >= 0.5 * height)[0][0]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = abs(inject[index - 1] - start), abs(inject[index] - start)
    t_inject = t0 + (0.5 * height - v0) * (t1 - t0) / (v1 - v0)
    if not time[0] < t_inject < time[-1]:
        raise SystemExit(f"{script}: the injection lies outside the record")
    return t_inject


def pulse_height(time, out, inject, script, until=None):
    """Baseline and height of the negative-going shaper pulse, in volts.

    The height is taken at the lowest sample after the injection (up to `until`
    seconds after it). A pulse that rises further above the baseline than it
    falls below it has the wrong sign and is refused.
    """
    t_inject = injection(time, inject, script)
    rest = baseline(time, out, t_inject, script)
    after = time >= t_inject
    if until is not None:
        after &= time <= t_inject + until
    if np.count_nonzero(after) < 3:
        raise SystemExit(f"{script}: no samples after the injection")
    below = rest - np.min(out[after])
    above = np.max(out[after]) - rest
    if below < 1e-5 or above > below:
        raise SystemExit(f"{script}: OUT does not go below its baseline")
    return t_inject, rest, below
