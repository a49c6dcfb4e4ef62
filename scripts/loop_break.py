"""Phase margin of a loop inside a cell, opened at one net for Middlebrook's two injections."""
import os
import re
import sys
from dataclasses import dataclass

import middlebrook
import spice_run

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
INJECTION_FILE = middlebrook.INJECTION_FILE
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.I)
CAPACITOR_MODELS = {"cap_cmim", "cap_rfcmim"}
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "m": 4}


@dataclass
class Loop:
    deck: str            # harness deck in benches/, which instantiates {cell}_open
    cell: str
    net: str             # path through instances, such as xforward/VCAS
    across: tuple = ()   # nets whose two-terminal passives to the opened net close the loop
    fixtures: tuple = ()  # cells the harness takes from spice/ where the netlist lacks them


# The feedback side of a net is every MOS gate on it and every resistor or capacitor from it
# to a net in `across`. Drains, sources and everything else stay on the driving side, so the
# same break holds on a schematic and on an extraction, whose device names differ.
LOOPS = {
    "loop": Loop("benches/loop.sp", "csa_core", "OUT", ("IN",)),
    "core_loop": Loop("benches/loop.sp", "csa_core", "OUT", ("IN",), ("shaper", "bias")),
    "boost": Loop("benches/boost.sp", "csa_core", "xforward/VCAS"),
    "shaper_loop": Loop("benches/shaper_loop.sp", "shaper", "OUT", ("VG",)),
}

def fail(message):
    raise SystemExit(f"loop_break: {message}")


# NETLIST
def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    return line.split("$")[0].split(";")[0].split()


@dataclass
class Cell:
    name: str
    ports: list
    params: list
    body: list  # token lists, comments dropped


def read_cells(text):
    """Every .subckt of a netlist by lower-case name."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = tokens(line)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                fail(f"{current.name} has no .ends")
            current = Cell(words[1], [w for w in words[2:] if "=" not in w],
                           [w for w in words[2:] if "=" in w], [])
        elif keyword == ".ends":
            if current is None:
                fail(".ends without .subckt")
            cells[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(words)
    if current is not None:
        fail(f"{current.name} has no .ends")
    return cells


def terminals(words, cells):
    """(positions of the net words, model or None) of one device line."""
    kind = words[0][0].lower()
    positional = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
    if kind == "x":
        if len(positional) < 2:
            fail(f"{words[0]} has no model")
        return positional[:-1], words[positional[-1]]
    if kind == "m":
        return positional[:4], words[positional[4]] if len(positional) > 4 else None
    count = TERMINALS.get(kind)
    if count is None:
        fail(f"{words[0]}: no rule for this kind of element")
    return positional[:count], None


def is_gate(words, model, slot):
    kind = words[0][0].lower()
    return slot == 1 and (kind == "m" or (kind == "x" and model and MOS_MODEL.match(model)))


def is_passive(words, model):
    kind = words[0][0].lower()
    return kind in "rc" or (kind == "x" and model is not None and model.lower() in CAPACITOR_MODELS)


def nets_of(cell, cells):
    found = {port.lower() for port in cell.ports}
    for words in cell.body:
        if not words[0].startswith("."):
            found |= {words[i].lower() for i in terminals(words, cells)[0]}
    return found


# OPENING
def open_net(cells, name, net, across, opened):
    """Split `net` of cell `name`: the feedback side moves to a new net, net_FB.

    Returns how the split fell ("none", "all" or "split") and the cell {name}_open, which
    has net_FB as its last port. Opened children that it uses are added to `opened`.
    """
    cell = cells[name.lower()]
    low = net.lower()
    returned = f"{net}_FB"
    if returned.lower() in nets_of(cell, cells):
        fail(f"{returned} is already a net of {cell.name}")
    across = {a.lower() for a in across}
    moved = stayed = 0
    body = []
    for words in cell.body:
        words = list(words)
        if words[0].startswith("."):
            body.append(words)
            continue
        places, model = terminals(words, cells)
        on_net = [slot for slot, index in enumerate(places) if words[index].lower() == low]
        child = cells.get(model.lower()) if words[0][0].lower() == "x" and model else None
        if child is not None and on_net:
            if len(on_net) > 1:
                fail(f"{words[0]} has more than one pin on {net}")
            slot = on_net[0]
            child_across = [child.ports[s] for s, i in enumerate(places) if words[i].lower() in across]
            way, child_open = open_net(cells, child.name, child.ports[slot], child_across, opened)
            if way == "all":
                words[places[slot]] = returned
                moved += 1
            elif way == "split":
                opened[child_open.name] = child_open
                words[places[-1] + 1] = child_open.name
                words.insert(places[-1] + 1, returned)
                moved += 1
                stayed += 1
            else:
                stayed += 1
        for slot in ([] if child is not None else on_net):
            index = places[slot]
            others = {words[i].lower() for i in places if i != index}
            if is_gate(words, model, slot) or (is_passive(words, model) and others & across):
                words[index] = returned
                moved += 1
            else:
                stayed += 1
        body.append(words)
    way = "none" if moved == 0 else "all" if stayed == 0 else "split"
    return way, Cell(f"{cell.name}_open", cell.ports + [returned], cell.params, body)


def open_cell(text, name, path, across=()):
    """The netlist text of {name}_open, opened at `path`, and its port list.

    The opened cell has the original ports, then the net itself where it is inner, then
    its feedback side. An inner net is named by its flat name, such as xforward_VCAS, both
    on a hierarchical schematic and on a flat extraction.
    """
    cells = read_cells(text)
    if name.lower() not in cells:
        fail(f"no subcircuit {name} in the netlist")
    cell = cells[name.lower()]
    parts = path.split("/")
    flat = "_".join(parts)
    opened = {}
    if flat.lower() in nets_of(cell, cells):
        is_port = flat.lower() in (port.lower() for port in cell.ports)
        way, top = open_net(cells, cell.name, flat, across, opened)
        if way == "none":
            fail(f"nothing on {flat} of {cell.name} is on the feedback side")
        if way == "all" and not is_port:
            fail(f"nothing is left on the driving side of {flat} in {cell.name}")
        if not is_port:
            top.ports = cell.ports + [flat, f"{flat}_FB"]
    elif len(parts) > 1:
        top = descend(cells, cell, parts, across, opened)
    else:
        fail(f"net {path} is not in {cell.name}")
    opened[top.name] = top
    return write_cells(opened.values()), top.ports


def descend(cells, cell, parts, across, opened):
    """Open an inner net of a child instance and bring both sides out as ports."""
    instance = parts[0]
    flat = "_".join(parts)
    lines = [words for words in cell.body if words[0].lower() == instance.lower()]
    if not lines:
        fail(f"no instance {instance} in {cell.name}")
    model = terminals(lines[0], cells)[1]
    child = cells.get(model.lower())
    if child is None:
        fail(f"{instance} in {cell.name} is not a subcircuit of the netlist")
    inner = "_".join(parts[1:])
    if inner.lower() in (port.lower() for port in child.ports):
        fail(f"{'/'.join(parts)} is a port of {child.name}: open it one level up")
    if inner.lower() in nets_of(child, cells):
        way, child_open = open_net(cells, child.name, inner, across, opened)
        if way != "split":
            fail(f"{'/'.join(parts)} has no feedback and driving side both")
        child_open.ports = child.ports + [inner, f"{inner}_FB"]
    elif len(parts) > 2:
        child_open = descend(cells, child, parts[1:], across, opened)
    else:
        fail(f"net {'/'.join(parts)} is not in {cell.name}")
    opened[child_open.name] = child_open

    body = []
    for words in cell.body:
        words = list(words)
        if words[0].lower() == instance.lower():
            model_index = terminals(words, cells)[0][-1] + 1
            words[model_index:model_index + 1] = [flat, f"{flat}_FB", child_open.name]
        body.append(words)
    return Cell(f"{cell.name}_open", cell.ports + [flat, f"{flat}_FB"], cell.params, body)


def write_cells(cells):
    text = []
    for cell in cells:
        text.append(" ".join([".subckt", cell.name] + cell.ports + cell.params))
        text += [" ".join(words) for words in cell.body]
        text.append(f".ends {cell.name}")
    return "\n".join(text) + "\n"


# SIMULATION
def fixtures(loop, text):
    """Schematics of the fixture cells that the netlist does not hold."""
    have = read_cells(text)
    added = []
    for name in loop.fixtures:
        if name.lower() not in have:
            path = os.path.join(ROOT, "spice", f"{name}.spice")
            try:
                with open(path) as stream:
                    added.append(stream.read())
            except OSError as error:
                fail(f"cannot read the fixture {name}: {error}")
    return added


def measure(loop, folder, header, netlist, deck=None):
    """Run both injections in folder and return (phase margin in degrees, unity frequency in Hz)."""
    try:
        with open(netlist) as stream:
            text = stream.read()
        with open(deck or os.path.join(ROOT, loop.deck)) as stream:
            deck_text = stream.read()
    except OSError as error:
        fail(f"cannot read an input: {error}")
    if not os.path.isfile(header):
        fail(f"no header file {header}")
    opened, _ = open_cell(text, loop.cell, loop.net, loop.across)

    with open(os.path.join(folder, "cells_open.spice"), "w") as stream:
        stream.write("\n".join([text.rstrip("\n")] + fixtures(loop, text) + [opened]))
    overrides = [f'.include "{os.path.abspath(header)}"']
    spice_run.run(folder, "loop", spice_run.compose(deck_text, ["cells_open.spice"], overrides, "loop_break"),
                  INJECTION_FILE, "loop_break")
    output = os.path.join(folder, INJECTION_FILE)

    freq, tv, ti = middlebrook.read_injections(output)
    return middlebrook.phase_margin(freq, middlebrook.loop_gain(tv, ti))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        fail(f"usage: loop_break.py {'|'.join(LOOPS)}")
    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        fail(f"{error.args[0]} is not set")
    margin, unity = measure(LOOPS[sys.argv[1]], folder, header, netlist)
    print(f"pm_deg = {margin:.2f}")
    print(f"unity_mhz = {unity * 1e-6:.4g}")


if __name__ == "__main__":
    main()
