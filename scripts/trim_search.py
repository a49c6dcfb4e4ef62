"""Peaking-time trim: the TRIM_TP code that centres the peaking time at 27 C, then the crossings at that code."""
import os
import re
import subprocess
import sys

import pulse_shape

SCRIPT = "trim_search"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# TRIM DAC
STEP = 100e-9          # A per code
CODES = 63             # codes 1 to 63, 0.1 to 6.3 uA
DEFAULT_CODE = 10      # 1 uA, the setting of every other bench

# SEARCH AND CROSSINGS
TARGET = 300e-9
SEARCH_TEMP = 27
SEARCH_CDET = "450f"
CROSSINGS = [(0, "250f"), (0, "450f"), (70, "250f"), (70, "450f")]

FAILED = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open|unknown (model|subckt)|"
                    r"too (few|many) parameters", re.I | re.M)

BENCH = """\
vsupply vdd 0 {{vdd}}
xdut vdd 0 in out csa_out trim channel
cload out 0 100f

* DETECTOR AND INJECTION
cdetector in 0 {cdet}
ileakage in 0 100p
vinject inj 0 pwl(0 0 1u 0 1.005u {step})
cinject inj in 10f

* TRIM DAC
itrim vdd trim {itrim}
rtrim vdd trim 1g

.control
set num_threads=1
tran 1n 2u
meas tran base_v avg v(out) from=0.5u to=1u
meas tran min_v min v(out) from=1u to=2u
let peak_mv = (base_v - min_v) * 1000
print peak_mv
wrdata {wave} v(out) v(inj)
.endc
.end
"""

ELECTRONS = 1640
CHARGE_FC = ELECTRONS * 1.602177e-4


def fail(message):
    raise SystemExit(f"{SCRIPT}: {message}")


def code_current(code):
    """Trim current in amperes for a DAC code."""
    if not 1 <= code <= CODES:
        fail(f"code {code} is outside 1 to {CODES}")
    return code * STEP


def deck(header, netlist, temp, cdet, code, wave):
    """A pulse deck at one temperature, detector capacitance and trim code."""
    step = -ELECTRONS * 1.602177e-19 / 10e-15
    lines = [
        f"* peaking time at {temp} C, {cdet}, trim code {code}",
        f'.include "{header}"',
        f".temp {temp}",
        f'.include "{netlist}"',
        f'.include "{os.path.join(ROOT, "spice", "csa_core.spice")}"',
        f'.include "{os.path.join(ROOT, "spice", "channel.spice")}"',
        "",
        BENCH.format(cdet=cdet, step=f"{step:.6g}", itrim=f"{code_current(code):.6g}", wave=wave),
    ]
    return "\n".join(lines)


def simulate(folder, header, netlist, temp, cdet, code):
    """Peaking time in seconds and sensitivity in mV/fC of one run."""
    name = f"trim_{temp}c_{cdet}_{code}"
    wave = f"{name}.txt"
    with open(os.path.join(folder, f"{name}.sp"), "w") as stream:
        stream.write(deck(header, netlist, temp, cdet, code, wave))
    path = os.path.join(folder, wave)
    if os.path.exists(path):
        os.remove(path)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    errors = [match.group(0).strip() for match in FAILED.finditer(log)]
    peak = re.search(r"^peak_mv\s*=\s*(\S+)", log, re.M)
    if result.returncode != 0 or errors or peak is None or not os.path.exists(path):
        fail(f"the simulation failed (exit {result.returncode}, {errors[:3]}), see {name}.log")
    time, out, inject = pulse_shape.load_wave(path)
    return pulse_shape.peaking_time(time, out, inject), float(peak.group(1)) / CHARGE_FC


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

    code = search(lambda c: simulate(folder, header, netlist, SEARCH_TEMP, SEARCH_CDET, c)[0])
    centred, _ = simulate(folder, header, netlist, SEARCH_TEMP, SEARCH_CDET, code)
    print(f"code = {code}")
    print(f"itrim_ua = {code_current(code) * 1e6:.2f}")
    print(f"tpeak_27c_ns = {centred * 1e9:.2f}")

    trimmed, untrimmed, gains = [], [], []
    for temp, cdet in CROSSINGS:
        t_untrimmed, _ = simulate(folder, header, netlist, temp, cdet, DEFAULT_CODE)
        t_trimmed, gain = simulate(folder, header, netlist, temp, cdet, code)
        untrimmed.append(t_untrimmed)
        trimmed.append(t_trimmed)
        gains.append(gain)
        print(f"untrimmed_{temp}c_{cdet}_ns = {t_untrimmed * 1e9:.2f}")
        print(f"trimmed_{temp}c_{cdet}_ns = {t_trimmed * 1e9:.2f}")
        print(f"trimmed_gain_{temp}c_{cdet}_mv_fc = {gain:.2f}")
    print(f"untrimmed_min_ns = {min(untrimmed) * 1e9:.2f}")
    print(f"untrimmed_max_ns = {max(untrimmed) * 1e9:.2f}")
    print(f"trimmed_min_ns = {min(trimmed) * 1e9:.2f}")
    print(f"trimmed_max_ns = {max(trimmed) * 1e9:.2f}")
    print(f"trimmed_gain_min_mv_fc = {min(gains):.2f}")
    print(f"trimmed_gain_max_mv_fc = {max(gains):.2f}")


if __name__ == "__main__":
    main()
