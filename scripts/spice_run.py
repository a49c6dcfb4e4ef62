"""Decks that a command bench writes around the cells, and their batch ngspice runs."""
import math
import os
import re
import subprocess

FAILED = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open|unknown (model|subckt)|"
                    r"too (few|many) parameters", re.I | re.M)


def compose(deck_text, includes, overrides, script):
    """A bench deck with `includes` after its title line and `overrides` ahead of .control.

    The overrides come after the deck's own netlist, so that the corner's header and the
    script's parameters replace the deck's defaults.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SystemExit(f"{script}: the bench deck has no title line")
    body = lines[1:]
    try:
        control = next(i for i, line in enumerate(body) if line.strip().lower() == ".control")
    except StopIteration:
        raise SystemExit(f"{script}: the bench deck has no .control section")
    return "\n".join([lines[0]] + [f'.include "{path}"' for path in includes] + body[:control]
                     + list(overrides) + body[control:]) + "\n"


def run(folder, name, text, output, script, init=None):
    """Write the deck name.sp in folder, run ngspice on it and return its log.

    `output` is the file, or a tuple of the files, that the deck writes; each is removed first,
    so none can be left from an earlier run. `init` names a folder whose .spiceinit ngspice reads,
    where the environment does not set one. A non-zero exit, an error in the log or a missing
    output file fails the script.
    """
    with open(os.path.join(folder, f"{name}.sp"), "w") as stream:
        stream.write(text)
    paths = [os.path.join(folder, file) for file in ((output,) if isinstance(output, str) else output)]
    for path in paths:
        if os.path.exists(path):
            os.remove(path)
    env = None if init is None else dict(os.environ, SPICE_USERINIT_DIR=init)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=env)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    errors = [match.group(0).strip() for match in FAILED.finditer(log)]
    if result.returncode != 0 or errors or not all(os.path.exists(path) for path in paths):
        raise SystemExit(f"{script}: the simulation failed (exit {result.returncode}, {errors[:3]}), "
                         f"see {name}.log")
    return log


def figure(log, name, run, script):
    """The first value printed as `name = number` at the start of a line of a run's log."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if match is None:
        raise SystemExit(f"{script}: no {name} in {run}.log")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SystemExit(f"{script}: {name} in {run}.log is not a number")
    if not math.isfinite(value):
        raise SystemExit(f"{script}: {name} in {run}.log is not finite")
    return value

