"""Saturation margin of every signal-path device at the operating point, each found by its nets."""
import math
import os
import re
from dataclasses import dataclass

import spice_run
from loop_break import read_cells, terminals

SCRIPT = "headroom"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "headroom.sp")
CHANNEL = os.path.join(ROOT, "spice", "channel.spice")
MOS_MODEL = re.compile(r"^sg13_lv_([np])mos$", re.I)
BOLTZMANN = 1.380649e-23
E_CHARGE = 1.602177e-19
WEAK_INVERSION_VT = 4  # a weak-inversion drain current is within 2 % of its saturated value at 4 kT/q
QUANTITIES = ("vds", "vgs", "vdss")


@dataclass(frozen=True)
class Device:
    name: str    # schematic instance, for the report only
    cell: str
    kind: str    # n or p
    drain: str   # nets as flat names inside the cell, as an extraction writes them
    gate: str
    source: str
    bulk: str


SIGNAL_PATH = (
    Device("xt0", "csa_core", "n", "xforward_D0", "IN", "VSS", "VSS"),
    Device("xt0c", "csa_core", "n", "xforward_F", "xforward_VCN", "xforward_D0", "VSS"),
    Device("xt1", "csa_core", "p", "xforward_F", "xforward_G1", "VDD", "VDD"),
    Device("xt2", "csa_core", "p", "OUT", "xforward_VCAS", "xforward_F", "xforward_F"),
    Device("xt3", "csa_core", "n", "OUT", "xforward_G3", "VSS", "VSS"),
    Device("xnk", "csa_core", "n", "xfeedback_NK", "xfeedback_D1", "xfeedback_NSB", "VSS"),
    Device("xnst1", "csa_core", "n", "xfeedback_NK", "xfeedback_D1", "xfeedback_NST", "VSS"),
    Device("xnkc", "csa_core", "n", "IN", "xfeedback_D1", "xfeedback_NK", "VSS"),
    Device("xpda", "shaper", "p", "DA", "DA", "VDD", "VDD"),
    Device("xpdb", "shaper", "p", "DB", "DB", "VDD", "VDD"),
    Device("xpoa", "shaper", "p", "NA", "DA", "VDD", "VDD"),
    Device("xpob", "shaper", "p", "VG", "DB", "VDD", "VDD"),
    Device("xnna", "shaper", "n", "NA", "NA", "NAS", "VSS"),
    Device("xnnb", "shaper", "n", "VG", "NA", "NBS", "VSS"),
    Device("xptail", "shaper", "p", "TAIL", "VBP", "VDD", "VDD"),
    Device("xpin1", "shaper", "p", "D1", "VG", "TAIL", "TAIL"),
    Device("xpin2", "shaper", "p", "D2", "VGF", "TAIL", "TAIL"),
    Device("xnld1", "shaper", "n", "D1", "D1", "VSS", "VSS"),
    Device("xnld2", "shaper", "n", "D2", "D1", "VSS", "VSS"),
    Device("xpout", "shaper", "p", "OUT", "VBP", "VDD", "VDD"),
    Device("xnout", "shaper", "n", "OUT", "D2", "VSS", "VSS"),
)

# Rows by group. A diode-connected device has V_DS equal to its V_GS, which exceeds its V_DSAT by
# construction, so the diodes (xpda, xpdb, xnna, xnld1) are printed but judged by no row. The
# standing sink is one channel drawn as two units in series; its drain half xnst1 is the one that
# can leave saturation, while its source half runs at a few mV by construction and is not read.
GROUPS = {
    "core": ("xt0", "xt0c", "xt1", "xt2", "xt3"),
    "sink": ("xnk", "xnst1", "xnkc"),
    "fold": ("xpoa", "xpob", "xnnb"),
    "ota": ("xptail", "xpin1", "xpin2", "xnld2", "xpout", "xnout"),
}

# The reference device of the beta multiplier, whose drain should sit at its gate.
REFERENCE = Device("xmref2", "bias", "n", "nref", "vn", "vs", "VSS")


@dataclass(frozen=True)
class Leaf:
    path: tuple  # instance names from the cell down to the MOS
    kind: str
    nets: tuple  # drain, gate, source, bulk as flat names, lower case


def fail(message):
    raise SystemExit(f"{SCRIPT}: {message}")


# NETLIST
def flatten(cells, name, prefix=(), outer=None):
    """Every sg13_lv MOS under cell `name`, with its nets named flat from that cell."""
    cell = cells.get(name.lower())
    if cell is None:
        fail(f"no subcircuit {name} in the netlist")
    ports = {port.lower(): (outer[index] if outer else port.lower()) for index, port in enumerate(cell.ports)}
    leaves = []
    for words in cell.body:
        if words[0].startswith(".") or words[0][0].lower() != "x":
            continue
        places, model = terminals(words, cells)
        nets = tuple(ports.get(words[i].lower(), "_".join(prefix + (words[i],)).lower()) for i in places)
        found = MOS_MODEL.match(model)
        if found:
            if len(nets) != 4:
                fail(f"{words[0]} in {cell.name} has {len(nets)} terminals")
            leaves.append(Leaf(prefix + (words[0].lower(),), found.group(1).lower(), nets))
        elif model.lower() in cells:
            child = cells[model.lower()]
            if len(nets) != len(child.ports):
                fail(f"{words[0]} in {cell.name} has {len(nets)} nets for the {len(child.ports)} ports of {child.name}")
            leaves += flatten(cells, child.name, prefix + (words[0].lower(),), nets)
    return leaves


def matches(leaves, device):
    """The leaves that are `device`: same kind, gate and bulk, and drain and source either way round."""
    drain, gate, source, bulk = (net.lower() for net in (device.drain, device.gate, device.source, device.bulk))
    return [leaf for leaf in leaves if leaf.kind == device.kind and leaf.nets[1] == gate
            and leaf.nets[3] == bulk and sorted((leaf.nets[0], leaf.nets[2])) == sorted((drain, source))]


def instance_in(text, parent, cell):
    """The instance name of `cell` inside `parent`."""
    cells = read_cells(text)
    if parent.lower() not in cells:
        fail(f"no subcircuit {parent}")
    found = [words[0].lower() for words in cells[parent.lower()].body
             if words[0][0].lower() == "x" and terminals(words, cells)[1].lower() == cell.lower()]
    if len(found) != 1:
        fail(f"{parent} holds {len(found)} instances of {cell}")
    return found[0]


def locate(netlist_text, channel_text, devices):
    """The simulator's names of every instance of each device, by device name.

    A schematic device split into fingers by the extraction gives several instances.
    """
    cells = read_cells(netlist_text)
    located = {}
    leaves = {}
    for device in devices:
        if device.cell not in leaves:
            leaves[device.cell] = flatten(cells, device.cell)
        found = matches(leaves[device.cell], device)
        if not found:
            fail(f"no {device.kind}MOS with the nets of {device.name} in {device.cell}")
        top = ("xdut", instance_in(channel_text, "channel", device.cell))
        located[device.name] = [f"@n.{'.'.join(top + leaf.path)}.nsg13_lv_{device.kind}mos" for leaf in found]
    return located


# SIMULATOR OUTPUT
def probes(located):
    return [f"print {name}[{quantity}]" for names in located.values() for name in names for quantity in QUANTITIES]


def read_probes(log):
    """Every `@device[quantity] = value` line of a log, by its name."""
    values = {}
    for match in re.finditer(r"^(@\S+\[\w+\])\s*=\s*(\S+)\s*$", log, re.M):
        try:
            value = float(match.group(2))
        except ValueError:
            fail(f"{match.group(1)} is not a number: {match.group(2)}")
        if not math.isfinite(value):
            fail(f"{match.group(1)} is not finite")
        values[match.group(1).lower()] = value
    return values


def saturation_voltage(vdss, temp_c):
    """PSP's V_DSAT, at least 4 kT/q, which is what saturation means in weak inversion."""
    return max(vdss, WEAK_INVERSION_VT * BOLTZMANN * (temp_c + 273.15) / E_CHARGE)


def device_points(located, values, temp_c):
    """Per device, the instance with the least margin: (margin, V_DS, V_DSAT, V_GS) in volts."""
    points = {}
    for device, names in located.items():
        worst = None
        for name in names:
            try:
                vds, vgs, vdss = (values[f"{name}[{quantity}]".lower()] for quantity in QUANTITIES)
            except KeyError as error:
                fail(f"the log has no {error.args[0]}")
            if vds < 0:
                fail(f"{name} reads a negative V_DS, which the model reports from its own source")
            vdsat = saturation_voltage(vdss, temp_c)
            point = (vds - vdsat, vds, vdsat, vgs)
            if worst is None or point[0] < worst[0]:
                worst = point
        points[device] = worst
    return points


def smallest(points):
    """The device with the least margin and its point; the first listed wins a tie."""
    if not points:
        fail("no device to judge")
    return min(points.items(), key=lambda item: item[1][0])


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        fail(f"the corner's environment is incomplete: {error}")
    try:
        with open(netlist) as stream:
            netlist_text = stream.read()
        with open(CHANNEL) as stream:
            channel_text = stream.read()
        with open(DECK) as stream:
            deck_text = stream.read()
    except OSError as error:
        fail(f"cannot read an input: {error}")

    devices = SIGNAL_PATH + (REFERENCE,)
    located = locate(netlist_text + "\n" + channel_text, channel_text, devices)
    text = spice_run.compose(deck_text, [netlist, CHANNEL], [f'.include "{header}"'], SCRIPT)
    lines = text.splitlines()
    end = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(end) != 1:
        fail("the bench deck needs exactly one .endc")
    lines[end[0]:end[0]] = probes(located) + ["wrdata headroom_op.txt v(vdd)"]
    log = spice_run.run(folder, "headroom", "\n".join(lines) + "\n", "headroom_op.txt", SCRIPT)

    points = device_points(located, read_probes(log), temp)
    reference = points.pop(REFERENCE.name)
    for group, members in GROUPS.items():
        name, (margin, vds, vdsat, _) = smallest({device: points[device] for device in members})
        print(f"{group}_margin_mv = {margin * 1e3:.1f}")
        print(f"least {group} margin in {name}: V_DS {vds * 1e3:.1f} mV against V_DSAT {vdsat * 1e3:.1f} mV")
    for device, point in points.items():
        print(f"{device}_mv = {point[0] * 1e3:.1f}")
    print(f"ref2_drain_gate_mv = {(reference[1] - reference[3]) * 1e3:.1f}")

if __name__ == "__main__":
    main()
