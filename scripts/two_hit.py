"""Second of two 3 fC hits 10 us apart: its height against the first, and its return to baseline."""
import sys

import numpy as np

import recovery
import waves

SCRIPT = "two_hit"


def measure(time, out, first, second, csa_out):
    """Both pulse heights in volts, the residual after the second in %, and the CSA swing in volts."""
    t_first = waves.injection(time, first, SCRIPT)
    t_second = waves.injection(time, second, SCRIPT)
    if not t_first < t_second:
        raise SystemExit(f"{SCRIPT}: the second hit does not come after the first")
    _, _, height_first = waves.pulse_height(time, out, first, SCRIPT, until=t_second - t_first)
    height_second, residual = recovery.residual_pct(time, out, second)
    rest = waves.baseline(time, csa_out, t_first, SCRIPT)
    swing = float(np.max(csa_out[time >= t_first]) - rest)
    return height_first, height_second, residual, swing


def main():
    path = waves.run_file(sys.argv[1] if len(sys.argv) > 1 else "two_hit.txt")
    time, (out, first, second, csa_out) = waves.load_columns(path, 4, SCRIPT)
    height_first, height_second, residual, swing = measure(time, out, first, second, csa_out)
    print(f"first_mv = {height_first * 1e3:.2f}")
    print(f"second_mv = {height_second * 1e3:.2f}")
    print(f"second_loss_pct = {(1 - height_second / height_first) * 100:.3f}")
    print(f"residual_pct = {residual:.4f}")
    print(f"csa_swing_mv = {swing * 1e3:.1f}")


if __name__ == "__main__":
    main()
