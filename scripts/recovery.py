"""Return to baseline after 3 fC, and the discharge time constant of the charge amplifier."""
import sys

import numpy as np

import waves

SCRIPT = "recovery"
SETTLE = 3e-6  # the residual is judged from this long after the injection
MIN_TAIL = 100e-6  # shortest record after the injection that shows the slow tail
FIT_TOP = 0.8  # decay fitted while the CSA step is between these shares of its height
FIT_BOTTOM = 0.2


def residual_pct(time, out, inject):
    """Peak of OUT in volts, and its largest later deviation from baseline in % of the peak."""
    t_inject, rest, height = waves.pulse_height(time, out, inject, SCRIPT, until=SETTLE)
    if time[-1] < t_inject + MIN_TAIL:
        raise SystemExit(f"{SCRIPT}: the record ends {(time[-1] - t_inject) * 1e6:.1f} us after the injection")
    tail = time >= t_inject + SETTLE
    return height, float(np.max(np.abs(out[tail] - rest))) / height * 100


def decay_tau(time, csa_out, inject):
    """Time constant of a log-linear fit to the CSA step as it decays from 80 % to 20 %.

    An exponential discharge gives the same value at every amplitude. A discharge
    at constant current gives a value that grows with the step.
    """
    t_inject = waves.injection(time, inject, SCRIPT)
    rest = waves.baseline(time, csa_out, t_inject, SCRIPT)
    after = np.nonzero(time >= t_inject)[0]
    deviation = csa_out[after] - rest
    top = int(np.argmax(np.abs(deviation)))
    step = deviation[top]
    if abs(step) < 1e-4:
        raise SystemExit(f"{SCRIPT}: CSA_OUT does not step after the injection")
    share = deviation[top:] / step
    below = np.nonzero(share < FIT_BOTTOM)[0]
    end = below[0] if below.size else share.size
    if np.min(share[:end]) > 0.5:
        raise SystemExit(f"{SCRIPT}: CSA_OUT does not decay to half its step within the record")
    window = np.nonzero(share[:end] <= FIT_TOP)[0]
    if window.size < 5:
        raise SystemExit(f"{SCRIPT}: too few samples in the decay")
    fit_time = time[after][top:][window]
    slope, _ = np.polyfit(fit_time - fit_time[0], np.log(share[window]), 1)
    if not slope < 0:
        raise SystemExit(f"{SCRIPT}: the fitted decay does not fall")
    return -1.0 / slope, step


def spread_pct(values):
    """(max - min) / min in %."""
    return (max(values) - min(values)) / min(values) * 100


def load_decay(name):
    time, (csa_out, inject, electrons) = waves.load_columns(waves.run_file(name), 3, SCRIPT)
    return time, csa_out, inject, float(np.mean(electrons))


def main():
    arguments = [word for word in sys.argv[1:] if word != "--residual"]
    primary = waves.run_file(arguments[0] if arguments else "recovery_3fc.txt")
    time, (out, inject, csa_out, electrons) = waves.load_columns(primary, 4, SCRIPT)
    height, residual = residual_pct(time, out, inject)
    if "--residual" in sys.argv[1:]:
        print(f"peak_3fc_mv = {height * 1e3:.2f}")
        print(f"residual_pct = {residual:.4f}")
        return

    runs = [load_decay("recovery_small.txt"), (time, csa_out, inject, float(np.mean(electrons))),
            load_decay("recovery_large.txt")]
    charges = [run[3] for run in runs]
    if not 0 < charges[0] < charges[1] < charges[2]:
        raise SystemExit(f"{SCRIPT}: the three charges {charges} do not rise from small to large")
    fits = [decay_tau(*run[:3]) for run in runs]
    steps = [abs(step) for _, step in fits]
    if not steps[0] < steps[1] < steps[2]:
        raise SystemExit(f"{SCRIPT}: the CSA steps {steps} do not grow with the charge")
    taus = [tau for tau, _ in fits]

    print(f"peak_3fc_mv = {height * 1e3:.2f}")
    print(f"residual_pct = {residual:.4f}")
    print(f"tau_small_us = {taus[0] * 1e6:.2f}")
    print(f"tau_3fc_us = {taus[1] * 1e6:.2f}")
    print(f"tau_large_us = {taus[2] * 1e6:.2f}")
    print(f"tau_spread_pct = {spread_pct(taus):.2f}")


if __name__ == "__main__":
    main()
