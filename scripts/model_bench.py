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
RISE_END = 200e-9
SETTLE_CANDIDATES = np.exp(np.linspace(np.log(20e-9), np.log(2e-6), 400))
CORE_RECORD = 12.9e-6  # the large charge goes in at 13 us
SHAPER_RECORD = 4.9e-6  # the large step comes at 5 us
SHAPE_SPAN = 5.0       # pulse fitted up to this many peaking times after the step


def fail(message):
    raise SystemExit(f"{SCRIPT}: {message}")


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
    rest = waves.baseline(time, csa_out, t_inject, SCRIPT)
    deviation = csa_out - rest
    tau, step = exponential_decay(time, deviation, t_inject)
    if not step > 0:
        fail("CSA_OUT does not step up")

    cap_charge = cumulative_charge(time, cap_current - waves.baseline(time, cap_current, t_inject, SCRIPT))
    replica_charge = cumulative_charge(time, replica_current - waves.baseline(time, replica_current, t_inject, SCRIPT))
    after = (time >= t_inject + DECAY_START) & (time <= t_inject + DECAY_END)
    capacitance, _ = np.polyfit(deviation[after], cap_charge[after], 1)
    if not capacitance > 0:
        fail("the C1 copy carries no charge with CSA_OUT")
    early = (time >= t_inject + SETTLE_START) & (time <= t_inject + SETTLE_END)
    deficit = step * np.exp(-(time[early] - t_inject) / tau) - deviation[early]
    late, settle_tau = settling(time[early] - t_inject, deficit, SETTLE_CANDIDATES)

    # The fast edge is one pole with the same delay, the area of what it still lacks.
    edge = (time >= t_inject) & (time <= t_inject + RISE_END)
    since = time[edge] - t_inject
    missing = step * np.exp(-since / tau) - late * np.exp(-since / settle_tau) - deviation[edge]
    rise = float(cumulative_charge(time[edge], missing)[-1]) / (step - late)
    if not rise >= 0:
        fail("CSA_OUT leads the injection")

    start, end = np.nonzero(after)[0][[0, -1]]
    lost = cap_charge[start] - cap_charge[end]
    if not lost > 0:
        fail("C1 loses no charge over the decay window")
    ratio = (replica_charge[end] - replica_charge[start]) / lost
    return {"rest": rest, "step": step, "tau": tau, "capacitance": float(capacitance),
            "ratio": float(ratio), "settle_share": late / step, "settle_tau": settle_tau, "rise": rise}


def shaper_pulse(time, tau_1, tau_0, quality):
    """Unit-charge response of a real pole and a pole pair, each of unit gain, zero before 0.

    The response is the sum of the residues of the three poles, H(s) = 1 / ((1 + s tau_1)
    (1 + s tau_0 / quality + s^2 tau_0^2)), so it holds for a pair that rings or not.
    """
    poles = [complex(-1 / tau_1)] + list(np.roots([tau_0 ** 2, tau_0 / quality, 1.0]).astype(complex))
    t = np.clip(np.asarray(time, dtype=float), 0.0, None)
    response = np.zeros(t.size)
    for index, pole in enumerate(poles):
        others = np.prod([pole - other for number, other in enumerate(poles) if number != index])
        response += (np.exp(pole * t) / (tau_1 * tau_0 ** 2 * others)).real
    return response


def unit_pulse(tau_1, tau_0, quality):
    """Peak time and peak of the response, from a scan of 2000 points and a parabola."""
    span = tau_1 + tau_0 / quality + 2 * quality * tau_0 + tau_0
    step = 2 * span / 2000
    response = shaper_pulse(np.arange(2000) * step, tau_1, tau_0, quality)
    index = int(np.argmax(response))
    if not 0 < index < 1999 or not np.all(np.isfinite(response)):
        return None
    before, peak, after = response[index - 1:index + 2]
    curvature = before - 2 * peak + after
    if not curvature < 0:
        return None
    return ((index + 0.5 * (before - after) / curvature) * step,
            peak - 0.125 * (after - before) ** 2 / curvature)


def fit_shaper(time, pulse, peaking):
    """Real pole, pole pair and rms misfit of the shaper model fitted to a unit-peak pulse.

    `pulse` is the measured pulse scaled to a peak of 1, against the time from the step. For
    each pole ratio tau_1 / tau_0 and quality factor on a grid, tau_0 is set so that the model
    peaks where the measured pulse does, and the pair with the least rms misfit is refined on
    a finer grid around it.
    """
    if not peaking > 0:
        fail("the pulse has no peaking time")

    def misfit(ratio, quality):
        found = unit_pulse(ratio, 1.0, quality)
        if found is None:
            return np.inf, 0.0
        tau_0 = peaking / found[0]
        model = shaper_pulse(time, ratio * tau_0, tau_0, quality) * tau_0 / found[1]
        return float(np.sqrt(np.mean((model - pulse) ** 2))), tau_0

    ratios = np.geomspace(0.01, 10.0, 40)
    qualities = np.linspace(0.313, 2.013, 35)
    best = min((misfit(ratio, quality)[0], ratio, quality) for ratio in ratios for quality in qualities)
    if not np.isfinite(best[0]):
        fail("the shaper fit found no pulse")
    _, ratio, quality = best
    finer = min((misfit(r, q)[0], r, q)
                for r in np.geomspace(ratio / 1.2, ratio * 1.2, 11)
                for q in np.linspace(max(0.2, quality - 0.05), quality + 0.05, 11))
    error, ratio, quality = finer
    tau_0 = misfit(ratio, quality)[1]
    return float(ratio * tau_0), float(tau_0), float(quality), error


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
    baseline = waves.baseline(time, out, t_step, SCRIPT)
    pulse = baseline - out
    index = int(np.argmax(pulse))
    peak = float(pulse[index])
    if not peak > 0 or np.max(-pulse) > peak:
        fail("OUT does not fall after the step further than it rises")
    peaking = pulse_shape.peaking_time(time, out, drive)
    rest_current = waves.baseline(time, drive_current, t_step, SCRIPT)
    charge = -float(cumulative_charge(time, drive_current - rest_current)[-1])
    if not charge > 0:
        fail("the step drives no charge into the shaper")

    span = (time >= t_step) & (time <= t_step + SHAPE_SPAN * peaking)
    tau_1, tau_0, quality, residual = fit_shaper(time[span] - t_step, pulse[span] / peak, peaking)
    step = float(np.mean(drive[time >= time[-1] - 1e-6])) - waves.baseline(time, drive, t_step, SCRIPT)
    return {"baseline": baseline, "peak": peak, "charge": charge, "step": step, "peaking": peaking,
            "tau_1": tau_1, "tau_0": tau_0, "quality": quality, "residual": residual}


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
    csa_top = spice_run.figure(log, "csa_top_v", "model_core", SCRIPT)

    # SHAPER
    log = simulate(folder, header, netlist, "model_shaper", "model_shaper.sp", "model_shaper.txt",
                   f"vrest={core['rest']:.6g} vstep={core['step']:.6g}")
    time, (out, drive, drive_current) = waves.load_columns(os.path.join(folder, "model_shaper.txt"), 3, SCRIPT)
    shaper = shaper_figures(time, out, drive, drive_current)
    out_low = spice_run.figure(log, "out_low_v", "model_shaper", SCRIPT)

    # NOISE
    rshot = 2 * BOLTZMANN * (temp + 273.15) / (E_CHARGE * LEAKAGE)
    simulate(folder, header, netlist, "model_noise", "model_noise.sp", "model_noise.txt",
             f"rshot={rshot:.6g}", channel=True)
    frequency, (density,) = waves.load_columns(os.path.join(folder, "model_noise.txt"), 1, SCRIPT)
    out_noise = enc.output_noise(frequency, density)

    # WHOLE CHANNEL
    log = simulate(folder, header, netlist, "model_channel", "pulse.sp", "pulse_wave.txt",
                   f"qe={ELECTRONS}", channel=True)
    channel_peak = spice_run.figure(log, "peak_mv", "model_channel", SCRIPT)
    time, (out, inject) = waves.load_columns(os.path.join(folder, "pulse_wave.txt"), 2, SCRIPT)
    channel_peaking = pulse_shape.peaking_time(time, out, inject)
    if not channel_peak > 0:
        fail("the channel gives no pulse")

    # MODEL
    volts_per_electron = core["step"] / ELECTRONS
    shaper_gain = shaper["peak"] / (core["capacitance"] * shaper["step"])
    peak_per_electron = volts_per_electron * core["capacitance"] * shaper_gain
    params = {
        "CSA_REST_V": core["rest"], "CSA_V_PER_E": volts_per_electron, "CSA_TOP_V": csa_top,
        "TAU_F_S": core["tau"], "CSA_SETTLE_SHARE": core["settle_share"], "CSA_SETTLE_S": core["settle_tau"],
        "CSA_RISE_S": core["rise"], "CIN_F": core["capacitance"], "PZ_RATIO": core["ratio"],
        "TAU_1_S": shaper["tau_1"], "TAU_0_S": shaper["tau_0"], "SHAPER_Q": shaper["quality"],
        "SHAPER_V_PER_C": shaper_gain, "OUT_REST_V": shaper["baseline"], "OUT_LOW_V": out_low,
        "ENC_E": out_noise / peak_per_electron, "STEP_S": 1e-9, "SEED": 1,
    }
    model_sim.write_params(os.path.join(folder, "model_params.txt"), params)
    model = model_sim.figures(model_sim.run(folder, "model_pulse", params, [f"+charge_e={ELECTRONS}"]))
    model_peak, model_gain, model_peaking = (model[name] for name in ("peak_mv", "gain_mv_fc", "peaking_ns"))

    print(f"csa_step_mv = {core['step'] * 1e3:.4f}")
    print(f"tau_f_us = {core['tau'] * 1e6:.3f}")
    print(f"settle_share_pct = {core['settle_share'] * 100:.3f}")
    print(f"settle_ns = {core['settle_tau'] * 1e9:.1f}")
    print(f"rise_ns = {core['rise'] * 1e9:.2f}")
    print(f"cin_ff = {core['capacitance'] * 1e15:.2f}")
    print(f"cin_shaper_ff = {shaper['charge'] / core['step'] * 1e15:.2f}")
    print(f"pz_ratio = {core['ratio']:.4f}")
    print(f"tau_1_ns = {shaper['tau_1'] * 1e9:.2f}")
    print(f"tau_0_ns = {shaper['tau_0'] * 1e9:.2f}")
    print(f"shaper_q = {shaper['quality']:.3f}")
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
