"""Peaking-time trim: the TRIM_TP code that centres the peaking time at 27 C, then the crossings at that code."""
import os

import enc
import model_bench
import pulse_shape
import spice_run
import waves

SCRIPT = "trim_search"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# TRIM DAC
STEP = 100e-9          # A per code
CODES = 63             # codes 1 to 63, 0.1 to 6.3 uA

# SEARCH AND CROSSINGS
TARGET = 300e-9
SEARCH_TEMP = 27
SEARCH_VDD = 1.2
SEARCH_CDET = "450f"
CROSSINGS = [(0, "250f"), (0, "450f"), (70, "250f"), (70, "450f")]

DECK = os.path.join(ROOT, "benches", "trim.sp")
WAVE = "trim_wave.txt"

# NOISE AT THE CHOSEN CODE
# The noise bench as it stands, with the trim current of the chosen code, at 450 fF and 100 pA.
NOISE_DECK = os.path.join(ROOT, "benches", "noise.sp")
NOISE_CROSSINGS = [(0, 1.08), (0, 1.32), (70, 1.08), (70, 1.32)]
NOISE_FILES = ("noise_pulse.txt", "noise_spectrum.txt", "noise_noleak.txt")

ELECTRONS = 1640
CHARGE_FC = ELECTRONS * 1.602177e-4


def fail(message):
    raise SystemExit(f"{SCRIPT}: {message}")


def code_current(code):
    """Trim current in amperes for a DAC code."""
    if not 1 <= code <= CODES:
        fail(f"code {code} is outside 1 to {CODES}")
    return code * STEP


def deck(text, header, netlist, temp, cdet, code, vdd=None):
    """The trim bench deck at one temperature, detector capacitance and trim code.

    Without `vdd` the supply is the one the corner's header sets.
    """
    includes = [netlist, os.path.join(ROOT, "spice", "channel.spice")]
    overrides = [f'.include "{header}"', f".temp {temp}",
                 f".param cdet={cdet} idac={code_current(code):.6g}"]
    if vdd is not None:
        overrides.append(f".param vdd={vdd}")
    return spice_run.compose(text, includes, overrides, SCRIPT)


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
    peak = spice_run.figure(log, "peak_mv", name, SCRIPT)
    headroom = spice_run.figure(log, "pin_headroom_mv", name, SCRIPT)
    time, out, inject = pulse_shape.load_wave(os.path.join(folder, WAVE))
    peaking = pulse_shape.peaking_time(time, out, inject)
    if not peaking < time[-1] - waves.injection(time, inject, SCRIPT) - 10e-9:
        fail(f"the pulse of {name} peaks at the end of its record")
    return peaking, peak / CHARGE_FC, headroom


def noise_deck(text, header, netlist, temp, vdd, code):
    """The noise bench deck at one temperature and supply with the trim current of `code`.

    The deck's own includes of the cells give way to the corner's netlist, as signoff's do.
    """
    stripped = model_bench.strip_cells(text)
    if len(text.splitlines()) - len(stripped.splitlines()) != 2:
        fail("the noise deck does not include the core and the channel once each")
    includes = [netlist, os.path.join(ROOT, "spice", "channel.spice")]
    overrides = [f'.include "{header}"', f".temp {temp}", f".param vdd={vdd}",
                 f".param cdet=450f ileak=100p itrim={code_current(code):.6g}"]
    return spice_run.compose(stripped, includes, overrides, SCRIPT)


def noise(folder, header, netlist, temp, vdd, code):
    """ENC in electrons rms of the noise bench at one temperature and supply, at `code`."""
    try:
        with open(NOISE_DECK) as stream:
            text = stream.read()
    except OSError as error:
        fail(f"cannot read the noise deck: {error}")
    name = f"noise_{temp}c_{round(vdd * 1000)}mv_{code}"
    spice_run.run(folder, name, noise_deck(text, header, netlist, temp, vdd, code), NOISE_FILES, SCRIPT)
    gain, noise_v = enc.gain_and_noise(*(os.path.join(folder, wave) for wave in NOISE_FILES[:2]))
    return noise_v / gain


def search(peaking, target=TARGET, codes=CODES):
    """Code whose peaking time is nearest the target, and whether the target lies beyond an end.

    `peaking(code)` must fall as the code rises. The bisection starts between two codes outside
    the DAC (0 and codes + 1) that count as above and below the target, so it runs
    ceil(log2(codes + 1)) simulations, and never the same code twice.
    """
    low, high = 0, codes + 1
    times = {}
    while high - low > 1:
        middle = (low + high) // 2
        times[middle] = peaking(middle)
        if times[middle] >= target:
            low = middle
        else:
            high = middle
    ordered = [times[code] for code in sorted(times)]
    if any(later > earlier for earlier, later in zip(ordered, ordered[1:])):
        fail("the peaking time rises with the trim code")
    if low == 0:
        return high, 1
    if high == codes + 1:
        return low, 1
    return (low if times[low] - target <= target - times[high] else high), 0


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

    # SEARCH AT 27 C AND 1.2 V
    searched = {}

    def centre(code):
        searched[code] = simulate(folder, header, netlist, SEARCH_TEMP, SEARCH_CDET, code, SEARCH_VDD)
        return searched[code][0]

    code, at_end = search(centre)
    print(f"code = {code}")
    print(f"itrim_ua = {code_current(code) * 1e6:.2f}")
    print(f"at_end = {at_end}")
    print(f"search_runs = {len(searched)}")
    print(f"tpeak_27c_ns = {searched[code][0] * 1e9:.2f}")
    print(f"gain_27c_mv_fc = {searched[code][1]:.2f}")

    # CROSSINGS AT THE CORNER'S SUPPLY
    trimmed, gains, headrooms = [], [], [searched[code][2]]
    for temp, cdet in CROSSINGS:
        peaking, gain, headroom = simulate(folder, header, netlist, temp, cdet, code)
        trimmed.append(peaking)
        gains.append(gain)
        headrooms.append(headroom)
        print(f"trimmed_{temp}c_{cdet}_ns = {peaking * 1e9:.2f}")
        print(f"trimmed_gain_{temp}c_{cdet}_mv_fc = {gain:.2f}")
    print(f"trimmed_min_ns = {min(trimmed) * 1e9:.2f}")
    print(f"trimmed_max_ns = {max(trimmed) * 1e9:.2f}")
    print(f"trimmed_gain_min_mv_fc = {min(gains):.2f}")
    print(f"trimmed_gain_max_mv_fc = {max(gains):.2f}")
    print(f"pin_headroom_mv = {min(headrooms):.1f}")

    # NOISE AT THE CHOSEN CODE, AT THE SUPPLY AND TEMPERATURE CROSSINGS
    encs = []
    for temp, vdd in NOISE_CROSSINGS:
        encs.append(noise(folder, header, netlist, temp, vdd, code))
        print(f"trimmed_enc_{temp}c_{round(vdd * 1000)}mv_e = {encs[-1]:.2f}")
    print(f"trimmed_enc_max_e = {max(encs):.2f}")


if __name__ == "__main__":
    main()
