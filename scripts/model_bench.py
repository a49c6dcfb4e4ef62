"""Parameters of the channel model from block simulations, and the model's pulse against the channel's."""
import os
import re

import numpy as np

import enc
import model_sim
import pulse_shape
import spice_run
import waves

SCRIPT = "model_bench"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

ELECTRONS = 1640
E_CHARGE = 1.602177e-19
BOLTZMANN = 1.380649e-23
LEAKAGE = 100e-12

# FIT WINDOWS, FROM THE INJECTION
DECAY_START = 2e-6     # the replica and the discharge have settled
DECAY_END = 11e-6
SETTLE_START = 50e-9   # after the fast edge of CSA_OUT
SETTLE_END = 1e-6
SETTLE_CANDIDATES = np.exp(np.linspace(np.log(20e-9), np.log(2e-6), 400))
SETTLE_GAP = 5e-3
CORE_RECORD = 12.9e-6  # the large charge goes in at 13 us
SHAPER_RECORD = 4.9e-6  # the large step comes at 5 us
SHAPE_SPAN = 1.0       # pulse fitted up to this many peaking times after the peak


def fail(message):
    raise SystemExit(f"{SCRIPT}: {message}")


def figure(log, name, run):
    """One printed value of a run's log."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if match is None:
        fail(f"no {name} in {run}.log")
    try:
        value = float(match.group(1))
    except ValueError:
        fail(f"{name} in {run}.log is not a number")
    if not np.isfinite(value):
        fail(f"{name} in {run}.log is not finite")
    return value


def standing(time, signal, t_inject):
    """Mean of a signal at rest, over the microsecond that ends 10 ns before the edge's midpoint."""
    before = (time >= t_inject - 1e-6) & (time <= t_inject - 10e-9)
    if np.count_nonzero(before) < 10:
        fail("too few samples before the edge")
    return float(np.mean(signal[before]))


def cumulative_charge(time, current):
    """Running integral of a current, trapezoid rule, from the first sample."""
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def exponential_decay(time, deviation, t_inject):
    """Time constant and height at the injection of a log-linear fit over the decay window."""
    window = (time >= t_inject + DECAY_START) & (time <= t_inject + DECAY_END)
    if np.count_nonzero(window) < 10:
        fail("too few samples in the decay window")
    if np.any(deviation[window] <= 0):
        fail("CSA_OUT falls below its rest level in the decay window")
    slope, intercept = np.polyfit(time[window] - t_inject, np.log(deviation[window]), 1)
    if not slope < 0:
        fail("CSA_OUT does not decay")
    return -1.0 / slope, float(np.exp(intercept))


def core_figures(time, csa_out, inject, cap_current, replica_current):
    """CSA rest, step, discharge, shaper input capacitance and replica ratio of the core run.

    The step is the fitted exponential taken back to the injection. The capacitance is the
    slope of the charge through the C1 copy against CSA_OUT, and the replica ratio the charge
    the replica gives over the decay window against the charge that C1 loses there, so 1 is
    an exact pole-zero cancellation.
    """
    keep = time <= CORE_RECORD
    time, csa_out, inject = time[keep], csa_out[keep], inject[keep]
    cap_current, replica_current = cap_current[keep], replica_current[keep]
    t_inject = waves.injection(time, inject, SCRIPT)
    rest = standing(time, csa_out, t_inject)
    deviation = csa_out - rest
    tau, step = exponential_decay(time, deviation, t_inject)
    if not step > 0:
        fail("CSA_OUT does not step up")

    cap_charge = cumulative_charge(time, cap_current - standing(time, cap_current, t_inject))
    replica_standing = standing(time, replica_current, t_inject)
    replica_charge = cumulative_charge(time, replica_current - replica_standing)
    after = (time >= t_inject + DECAY_START) & (time <= t_inject + DECAY_END)
    capacitance, _ = np.polyfit(deviation[after], cap_charge[after], 1)
    if not capacitance > 0:
        fail("the C1 copy carries no charge with CSA_OUT")
    early = (time >= t_inject + SETTLE_START) & (time <= t_inject + SETTLE_END)
    deficit = step * np.exp(-(time[early] - t_inject) / tau) - deviation[early]
    late, settle_tau = settling(time[early] - t_inject, deficit, SETTLE_CANDIDATES)

    start, end = np.nonzero(after)[0][[0, -1]]
    lost = cap_charge[start] - cap_charge[end]
    if not lost > 0:
        fail("C1 loses no charge over the decay window")
    ratio = (replica_charge[end] - replica_charge[start]) / lost
    return {"rest": rest, "step": step, "tau": tau, "capacitance": float(capacitance),
            "ratio": float(ratio), "replica_standing": replica_standing,
            "settle_share": late / step, "settle_tau": settle_tau}


def two_pole_pulse(time, tau_1, tau_2):
    """Unit-peak pulse of two cascaded real poles, zero before time 0."""
    t = np.clip(time, 0.0, None)
    peak_time = np.log(tau_1 / tau_2) * tau_1 * tau_2 / (tau_1 - tau_2)
    return ((np.exp(-t / tau_1) - np.exp(-t / tau_2))
            / (np.exp(-peak_time / tau_1) - np.exp(-peak_time / tau_2)))


def poles_for_peaking(ratio, peaking):
    """The two poles, the longer first, of a given ratio whose pulse peaks at `peaking`."""
    tau_2 = peaking * (ratio - 1) / (ratio * np.log(ratio))
    return ratio * tau_2, tau_2


def fit_two_poles(time, pulse, peaking):
    """Poles of the two-pole pulse that peaks where the measured one does and fits its shape best.

    `pulse` is the measured pulse scaled to a peak of 1, against the time from the step. The
    pole ratio is searched on a grid from 1.02 to 20, so the fitted pulse keeps the measured
    peaking time exactly. Returns the poles and the rms misfit.
    """
    if not peaking > 0:
        fail("the pulse has no peaking time")
    ratios = np.exp(np.linspace(np.log(1.02), np.log(20.0), 2000))
    misfits = [np.sqrt(np.mean((two_pole_pulse(time, *poles_for_peaking(ratio, peaking)) - pulse) ** 2))
               for ratio in ratios]
    best = int(np.argmin(misfits))
    tau_1, tau_2 = poles_for_peaking(ratios[best], peaking)
    return float(tau_1), float(tau_2), float(misfits[best])


def settling(time, deficit, candidates):
    """Height at time 0 and time constant of the exponential that fits a deficit best.

    For each candidate time constant the height is a linear least-squares fit, so a deficit
    of either sign is fitted.
    """
    best = None
    for tau in candidates:
        shape = np.exp(-time / tau)
        height = float(np.dot(shape, deficit) / np.dot(shape, shape))
        misfit = float(np.sum((deficit - height * shape) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, height, float(tau))
    return best[1], best[2]


def shaper_figures(time, out, drive, drive_current):
    """Baseline, peak per charge, poles and fit residual of the shaper's step response."""
    keep = time <= SHAPER_RECORD
    time, out, drive, drive_current = time[keep], out[keep], drive[keep], drive_current[keep]
    t_step = waves.injection(time, drive, SCRIPT)
    baseline = standing(time, out, t_step)
    pulse = baseline - out
    index = int(np.argmax(pulse))
    peak = float(pulse[index])
    if not peak > 0:
        fail("OUT does not fall after the step")
    peaking = pulse_shape.peaking_time(time, out, drive)
    rest_current = standing(time, drive_current, t_step)
    charge = -float(cumulative_charge(time, drive_current - rest_current)[-1])
    if not charge > 0:
        fail("the step drives no charge into the shaper")

    span = (time >= t_step) & (time <= t_step + peaking + SHAPE_SPAN * peaking)
    tau_1, tau_2, residual = fit_two_poles(time[span] - t_step, pulse[span] / peak, peaking)
    step = standing(time, drive, time[-1] + 10e-9) - standing(time, drive, t_step)
    return {"baseline": baseline, "peak": peak, "charge": charge, "step": step, "peaking": peaking,
            "tau_1": tau_1, "tau_2": tau_2, "residual": residual}


def strip_cells(text):
    """A bench deck without its own includes of the project's cells."""
    return "\n".join(line for line in text.splitlines()
                     if not re.match(r"\s*\.include\s+\"?spice/", line, re.I)) + "\n"


def read_deck(name):
    try:
        with open(os.path.join(BENCHES, name)) as stream:
            return strip_cells(stream.read())
    except OSError as error:
        fail(f"cannot read {name}: {error}")


def simulate(folder, header, netlist, name, deck, output, parameters, channel=False):
    includes = [netlist] + ([os.path.join(ROOT, "spice", "channel.spice")] if channel else [])
    overrides = [f'.include "{header}"'] + ([f".param {parameters}"] if parameters else [])
    text = spice_run.compose(read_deck(deck), includes, overrides, SCRIPT)
    return spice_run.run(folder, name, text, output, SCRIPT)


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        fail(f"the corner's environment is incomplete: {error}")

    # CORE
    log = simulate(folder, header, netlist, "model_core", "model_core.sp", "model_core.txt", "")
    time, (csa_out, inject, cap_current, replica_current) = waves.load_columns(
        os.path.join(folder, "model_core.txt"), 4, SCRIPT)
    core = core_figures(time, csa_out, inject, cap_current, replica_current)
    csa_top = figure(log, "csa_top_v", "model_core")

    # SHAPER
    log = simulate(folder, header, netlist, "model_shaper", "model_shaper.sp", "model_shaper.txt",
                   f"vrest={core['rest']:.6g} vstep={core['step']:.6g}")
    time, (out, drive, drive_current) = waves.load_columns(os.path.join(folder, "model_shaper.txt"), 3, SCRIPT)
    shaper = shaper_figures(time, out, drive, drive_current)
    out_low = figure(log, "out_low_v", "model_shaper")

    # NOISE
    rshot = 2 * BOLTZMANN * (temp + 273.15) / (E_CHARGE * LEAKAGE)
    simulate(folder, header, netlist, "model_noise", "model_noise.sp", "model_noise.txt",
             f"rshot={rshot:.6g}", channel=True)
    frequency, (density,) = waves.load_columns(os.path.join(folder, "model_noise.txt"), 1, SCRIPT)
    out_noise = enc.output_noise(frequency, density)

    # WHOLE CHANNEL
    log = simulate(folder, header, netlist, "model_channel", "pulse.sp", "pulse_wave.txt",
                   f"qe={ELECTRONS}", channel=True)
    channel_peak = figure(log, "peak_mv", "model_channel")
    time, (out, inject) = waves.load_columns(os.path.join(folder, "pulse_wave.txt"), 2, SCRIPT)
    channel_peaking = pulse_shape.peaking_time(time, out, inject)
    if not channel_peak > 0:
        fail("the channel gives no pulse")

    # MODEL
    # The model's exact solution divides by the gap between the settling time constant and each
    # shaper pole, so a fit that lands within 0.5 % of a pole is moved 0.5 % away from it.
    for pole in (shaper["tau_1"], shaper["tau_2"]):
        if abs(core["settle_tau"] / pole - 1) < SETTLE_GAP:
            core["settle_tau"] = pole * (1 + SETTLE_GAP if core["settle_tau"] >= pole else 1 - SETTLE_GAP)
    volts_per_electron = core["step"] / ELECTRONS
    shaper_gain = shaper["peak"] / (core["capacitance"] * shaper["step"])
    peak_per_electron = volts_per_electron * core["capacitance"] * shaper_gain
    params = {
        "CSA_REST_V": core["rest"], "CSA_V_PER_E": volts_per_electron, "CSA_TOP_V": csa_top,
        "TAU_F_S": core["tau"], "CSA_SETTLE_SHARE": core["settle_share"],
        "CSA_SETTLE_S": core["settle_tau"], "CIN_F": core["capacitance"], "PZ_RATIO": core["ratio"],
        "TAU_1_S": shaper["tau_1"], "TAU_2_S": shaper["tau_2"], "SHAPER_V_PER_C": shaper_gain,
        "OUT_REST_V": shaper["baseline"], "OUT_LOW_V": out_low,
        "ENC_E": out_noise / peak_per_electron, "STEP_S": 1e-9, "SEED": 1,
    }
    model_sim.write_params(os.path.join(folder, "model_params.txt"), params)
    model = model_sim.run(folder, "model_pulse", params,
                          [f"+charge_e={ELECTRONS}"])
    model_peak = figure(model, "peak_mv", "model_pulse")
    model_gain = figure(model, "gain_mv_fc", "model_pulse")
    model_peaking = figure(model, "peaking_ns", "model_pulse")

    print(f"csa_step_mv = {core['step'] * 1e3:.4f}")
    print(f"tau_f_us = {core['tau'] * 1e6:.3f}")
    print(f"settle_share_pct = {core['settle_share'] * 100:.3f}")
    print(f"settle_ns = {core['settle_tau'] * 1e9:.1f}")
    print(f"cin_ff = {core['capacitance'] * 1e15:.2f}")
    print(f"cin_shaper_ff = {shaper['charge'] / core['step'] * 1e15:.2f}")
    print(f"pz_ratio = {core['ratio']:.4f}")
    print(f"tau_1_ns = {shaper['tau_1'] * 1e9:.2f}")
    print(f"tau_2_ns = {shaper['tau_2'] * 1e9:.2f}")
    print(f"shape_residual_pct = {shaper['residual'] * 100:.3f}")
    print(f"shaper_mv_fc = {shaper_gain * 1e-12:.4f}")
    print(f"enc_e = {params['ENC_E']:.2f}")
    print(f"channel_peak_mv = {channel_peak:.4f}")
    print(f"channel_peaking_ns = {channel_peaking * 1e9:.2f}")
    print(f"peak_mv = {model_peak:.4f}")
    print(f"gain_mv_fc = {model_gain:.3f}")
    print(f"peaking_ns = {model_peaking:.2f}")
    print(f"amp_error_pct = {abs(model_peak - channel_peak) / channel_peak * 100:.3f}")


if __name__ == "__main__":
    main()
