"""Prints the datasheet's table of figures, in reStructuredText, from the values of sign-off runs.

Usage: datasheet_table.py CONFIG VALUES [CONFIG VALUES ...]
"""
import csv
import math
import os
import re
import sys
import tomllib

SCRIPT = "datasheet_table"
TYPICAL = "tt"


def fail(message):
    raise SystemExit(f"{SCRIPT}: {message}")


def load_config(path):
    """Rows of a configuration and the files it includes, by name, and its model benches."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    rows = {}
    include = config.get("include")
    if include:
        rows, _ = load_config(include)
    for spec in config.get("spec", []):
        if spec["name"] in rows:
            fail(f"row {spec['name']} is written twice")
        rows[spec["name"]] = spec
    models = {bench["name"] for bench in config.get("bench", []) if "model" in bench["name"]}
    return rows, models


def load_values(path):
    """Values of a run by row, each with its corner, place and netlist."""
    values = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                fail(f"{path} has no row, where, value, unit and netlist columns")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError:
                    fail(f"{path}: the value of {line['row']} at {line['where']} is not a number")
                if not math.isfinite(value):
                    fail(f"{path}: the value of {line['row']} at {line['where']} is not finite")
                corner = re.split(r"[ ,]", line["where"].strip())[0]
                values.setdefault(line["row"], []).append((corner, value, line["netlist"]))
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if not values:
        fail(f"{path} holds no values")
    return values


def number(value):
    return f"{value:.4g}"


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    fail(f"row {spec['name']} has no limit")


def source(spec, netlists, models):
    bench = spec["figure"].split(".")[0]
    if bench in models:
        return "model"
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"schematic"}:
        return "extracted core"
    fail(f"row {spec['name']} mixes netlists {sorted(netlists)}")


def typical_text(spec, found):
    """The value at the typical corner, the mean of a mismatch run, or a range where there are several."""
    values = [value for corner, value, _ in found if corner == TYPICAL]
    if not values:
        return ""
    if spec.get("samples") and len(values) > 1:
        return number(sum(values) / len(values)) + " (mean)"
    if len(set(values)) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def table(pairs):
    lines = []
    for config_path, values_path in pairs:
        rows, models = load_config(config_path)
        values = load_values(values_path)
        run = os.path.splitext(os.path.basename(config_path))[0]
        for name, spec in rows.items():
            if name not in values:
                fail(f"{values_path} holds no value of row {name}")
            found = values[name]
            numbers = [value for _, value, _ in found]
            about = spec.get("about", name)
            if spec.get("samples"):
                about += f", {spec['samples']} mismatch samples"
            if spec.get("stretch"):
                about += " (stretch, gates nothing)"
            lines.append([about, f"``{name}``", number(min(numbers)), typical_text(spec, found),
                          number(max(numbers)), spec.get("unit", ""), limit(spec),
                          source(spec, {n for _, _, n in found}, models), run])
    header = ["figure", "row", "min", "typ", "max", "unit", "limit", "source", "run"]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out)


def main():
    arguments = sys.argv[1:]
    if not arguments or len(arguments) % 2:
        fail("give pairs of CONFIG VALUES")
    print(table(list(zip(arguments[::2], arguments[1::2]))))


if __name__ == "__main__":
    main()
