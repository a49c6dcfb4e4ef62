"""Equivalent noise charge from the output noise spectrum and the pulse gain of the noise bench."""
import sys

import numpy as np

import waves

SCRIPT = "enc"
EDGE_SHARE = 0.05  # largest share of the noise power allowed outside the swept band


def output_noise(frequency, density):
    """RMS output noise in volts from a spectrum in V/sqrt(Hz).

    The power density is integrated over ln(f) with the trapezoid rule, which
    suits the logarithmic sweep of .noise. The band must be wide enough that the
    flat extension of either end would add little, so a sweep that misses the
    shaper band is refused.
    """
    if frequency.size < 20 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SystemExit(f"{SCRIPT}: the noise sweep has no rising positive frequency scale")
    if np.any(density < 0):
        raise SystemExit(f"{SCRIPT}: the noise spectrum holds a negative density")
    power = density ** 2
    log_f = np.log(frequency)
    total = float(np.sum(0.5 * (power[1:] * frequency[1:] + power[:-1] * frequency[:-1]) * np.diff(log_f)))
    if not total > 0:
        raise SystemExit(f"{SCRIPT}: the output noise is zero")
    low_edge = power[0] * frequency[0]
    high_edge = power[-1] * frequency[-1]
    if max(low_edge, high_edge) > EDGE_SHARE * total:
        raise SystemExit(f"{SCRIPT}: the noise sweep does not cover the shaper band")
    return float(np.sqrt(total))


def gain_per_electron(time, out, inject, electrons):
    """Pulse height in volts per electron."""
    _, _, height = waves.pulse_height(time, out, inject, SCRIPT)
    charge = float(np.mean(electrons))
    if not charge > 0:
        raise SystemExit(f"{SCRIPT}: the injected charge is not positive")
    return height / charge


def load_spectrum(path):
    frequency, (density,) = waves.load_columns(path, 1, SCRIPT)
    return frequency, density


def gain_and_noise(pulse, spectrum):
    """Gain in volts per electron and rms output noise in volts from the noise bench's files."""
    time, (out, inject, electrons) = waves.load_columns(pulse, 3, SCRIPT)
    return gain_per_electron(time, out, inject, electrons), output_noise(*load_spectrum(spectrum))


def main():
    pulse = sys.argv[1] if len(sys.argv) > 1 else "noise_pulse.txt"
    spectrum = sys.argv[2] if len(sys.argv) > 2 else "noise_spectrum.txt"
    quiet = sys.argv[3] if len(sys.argv) > 3 else "noise_noleak.txt"

    gain, noise = gain_and_noise(waves.run_file(pulse), waves.run_file(spectrum))
    noise_noleak = output_noise(*load_spectrum(waves.run_file(quiet)))

    print(f"gain_uv_e = {gain * 1e6:.4f}")
    print(f"out_noise_uv = {noise * 1e6:.2f}")
    print(f"enc_e = {noise / gain:.2f}")
    print(f"enc_noleak_e = {noise_noleak / gain:.2f}")


if __name__ == "__main__":
    main()
