"""Peaking-time trim: the TRIM_TP code that centres the peaking time at 27 C, then the crossings at that code."""
import os
import re
import sys

import pulse_shape
import spice_run

SCRIPT = "trim_search"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# TRIM DAC
STEP = 100e-9          # A per code
CODES = 63             # codes 1 to 63, 0.1 to 6.3 uA
DEFAULT_CODE = 10      # 1 uA, the setting of every other bench

# SEARCH AND CROSSINGS
TARGET = 300e-9
SEARCH_TEMP = 27
SEARCH_VDD = 1.2
SEARCH_CDET = "450f"
CROSSINGS = [(0, "250f"), (0, "450f"), (70, "250f"), (70, "450f")]

DECK = os.path.join(ROOT, "benches", "trim.sp")
WAVE = "trim_wave.txt"

ELECTRONS = 1640
CHARGE_FC = ELECTRONS * 1.602177e-4


def fail(message):
    raise SystemExit(f"{SCRIPT}: {message}")


def code_current(code):
    """Trim current in amperes for a DAC code."""
    if not 1 <= code <= CODES:
        fail(f"code {code} is outside 1 to {CODES}")
    return code * STEP


def at_end(code):
    """1 when the code is an end of the DAC, where the target may lie beyond the range."""
    return int(code in (1, CODES))


def deck(text, header, netlist, temp, cdet, code, vdd=None):
    """The trim bench deck at one temperature, detector capacitance and trim code.

    Without `vdd` the supply is the one the corner's header sets.
    """
    includes = [netlist, os.path.join(ROOT, "spice", "channel.spice")]
    overrides = [f'.include "{header}"', f".temp {temp}",
                 f".param cdet={cdet} itrim={code_current(code):.6g}"]
    if vdd is not None:
        overrides.append(f".param vdd={vdd}")
    return spice_run.compose(text, includes, overrides, SCRIPT)


def figure(log, name, run):
    """One printed value of a run's log."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if match is None:
        fail(f"no {name} in {run}.log")
    try:
        return float(match.group(1))
    except ValueError:
        fail(f"{name} in {run}.log is not a number")


def simulate(folder, header, netlist, temp, cdet, code, vdd=None):
    """Peaking time in seconds, sensitivity in mV/fC and pin headroom in mV of one run."""
    try:
        with open(DECK) as stream:
            text = stream.read()
    except OSError as error:
        fail(f"cannot read the bench deck: {error}")
    supply = "corner" if vdd is None else f"{vdd}v"
    name = f"trim_{temp}c_{supply}_{cdet}_{code}"
    log = spice_run.run(folder, name, deck(text, header, netlist, temp, cdet, code, vdd), WAVE, SCRIPT)
    peak = figure(log, "peak_mv", name)
    headroom = figure(log, "pin_headroom_mv", name)
    time, out, inject = pulse_shape.load_wave(os.path.join(folder, WAVE))
    return pulse_shape.peaking_time(time, out, inject), peak / CHARGE_FC, headroom


def search(peaking, target=TARGET, codes=CODES):
    """Code whose peaking time is nearest the target.

    `peaking(code)` must fall as the code rises. Bisection keeps the last code above the target
    and the first below it, then the nearer of the two wins.
    """
    low, high = 1, codes
    t_low, t_high = peaking(low), peaking(high)
    if t_low < t_high:
        fail("the peaking time rises with the trim code")
    if t_low <= target:
        return low
    if t_high >= target:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        t_middle = peaking(middle)
        if t_middle >= target:
            low, t_low = middle, t_middle
        else:
            high, t_high = middle, t_middle
    return low if t_low - target <= target - t_high else high


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        fail(f"{error.args[0]} is not set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            fail(f"no file {path}")
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)

    # RUNS
    # The search has already simulated the chosen code, and the crossings repeat the default
    # code when the search picks it, so each setting runs once.
    results = {}

    def run(temp, cdet, code, vdd=None):
        key = (temp, cdet, code, vdd)
        if key not in results:
            results[key] = simulate(folder, header, netlist, temp, cdet, code, vdd)
        return results[key]

    code = search(lambda c: run(SEARCH_TEMP, SEARCH_CDET, c, SEARCH_VDD)[0])
    centred, _, _ = run(SEARCH_TEMP, SEARCH_CDET, code, SEARCH_VDD)
    print(f"code = {code}")
    print(f"itrim_ua = {code_current(code) * 1e6:.2f}")
    print(f"at_end = {at_end(code)}")
    print(f"tpeak_27c_ns = {centred * 1e9:.2f}")

    # The search runs at 1.2 V, the crossings at the corner's own supply.
    trimmed, untrimmed, gains, headrooms = [], [], [], []
    for temp, cdet in CROSSINGS:
        t_untrimmed, _, _ = run(temp, cdet, DEFAULT_CODE)
        t_trimmed, gain, headroom = run(temp, cdet, code)
        untrimmed.append(t_untrimmed)
        trimmed.append(t_trimmed)
        gains.append(gain)
        headrooms.append(headroom)
        print(f"untrimmed_{temp}c_{cdet}_ns = {t_untrimmed * 1e9:.2f}")
        print(f"trimmed_{temp}c_{cdet}_ns = {t_trimmed * 1e9:.2f}")
        print(f"trimmed_gain_{temp}c_{cdet}_mv_fc = {gain:.2f}")
    print(f"untrimmed_min_ns = {min(untrimmed) * 1e9:.2f}")
    print(f"untrimmed_max_ns = {max(untrimmed) * 1e9:.2f}")
    print(f"trimmed_min_ns = {min(trimmed) * 1e9:.2f}")
    print(f"trimmed_max_ns = {max(trimmed) * 1e9:.2f}")
    print(f"trimmed_gain_min_mv_fc = {min(gains):.2f}")
    print(f"trimmed_gain_max_mv_fc = {max(gains):.2f}")
    print(f"pin_headroom_mv = {min(headrooms):.1f}")


if __name__ == "__main__":
    main()
