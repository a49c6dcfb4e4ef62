"""Prints the datasheet's table of figures, in reStructuredText, from the values of sign-off runs.

Usage: datasheet_table.py CONFIG VALUES [CONFIG VALUES ...]
"""
import csv
import math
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
    for spec in config.get("spec", []):
        rows[spec["name"]] = spec
    include = config.get("include")
    if include:
        included, _ = load_config(include)
        for name, spec in included.items():
            rows.setdefault(name, spec)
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
                values.setdefault(line["row"], []).append((line["where"].split()[0], value, line["netlist"]))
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
    if netlists == {"extracted"}:
        return "extracted layout"
    return "extracted core"


def table(pairs):
    lines = []
    for config_path, values_path in pairs:
        rows, models = load_config(config_path)
        values = load_values(values_path)
        for name, spec in rows.items():
            if name not in values:
                fail(f"{values_path} holds no value of row {name}")
            found = values[name]
            numbers = [value for _, value, _ in found]
            typical = [value for corner, value, _ in found if corner == TYPICAL]
            typical_text = "" if not typical else (
                number(typical[0]) if len(set(typical)) == 1 else f"{number(min(typical))} to {number(max(typical))}")
            note = " (stretch)" if spec.get("stretch") else ""
            lines.append([name + note, number(min(numbers)), typical_text, number(max(numbers)),
                          spec.get("unit", ""), limit(spec), source(spec, {n for _, _, n in found}, models),
                          config_path])
    header = ["row", "min", "typ", "max", "unit", "limit", "source", "run of"]
    widths = [max(len(header[i]), *(len(line[i]) for line in lines)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return "\n".join(out)


def main():
    arguments = sys.argv[1:]
    if not arguments or len(arguments) % 2:
        fail("give pairs of CONFIG VALUES")
    print(table(list(zip(arguments[::2], arguments[1::2]))))


if __name__ == "__main__":
    main()
