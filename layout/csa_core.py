import os
import pya

# DEVICE SIZES
# name: (PCell, w um, l um, ng), as in spice/csa_fwd.spice and spice/csa_fb.spice
SIZES = {
    # forward stage
    "xt0": ("nmos", 80, 0.5, 16),
    "xt0c": ("nmos", 80, 1, 16),
    "xd0s": ("pmos", 1, 3, 1),
    "xd0c": ("nmos", 2, 1, 1),
    "xc0": ("nmos", 40, 10, 4),
    "xd1": ("pmos", 8.76, 3, 1),
    "xt1": ("pmos", 120, 3, 12),
    "xt2": ("pmos", 40, 0.5, 4),
    "xbf": ("pmos", 16, 1, 2),
    "xb4": ("nmos", 1.7, 4, 1),
    "xb1": ("pmos", 1.4, 3, 1),
    "xb2": ("nmos", 5, 4, 1),
    "xb3": ("nmos", 2.1, 4, 1),
    "xcb0": ("nmos", 100, 10, 10),
    "xd3": ("nmos", 28, 4, 2),
    "xc30": ("nmos", 100, 10, 10),
    "xc31": ("nmos", 100, 10, 10),
    "xt3": ("nmos", 112, 4, 8),
    # feedback stage
    "xmb0": ("nmos", 2, 2, 1),
    "xmb1": ("nmos", 2, 2, 1),
    "xmb2": ("pmos", 4, 2, 1),
    "xmt1": ("pmos", 4, 2, 1),
    "xmt2": ("pmos", 4, 2, 1),
    "xmrf": ("pmos", 4, 2, 1),
    "xmrd": ("pmos", 8, 2, 2),
    "xmdr": ("nmos", 1.5, 1, 1),
    "xmns": ("pmos", 4, 2, 1),
    "xcrf": ("nmos", 4, 4, 1),
    "xmp1": ("pmos", 10, 1, 2),
    "xmp2": ("pmos", 10, 1, 2),
    "xmd1": ("nmos", 30, 1, 15),
    "xmd2": ("nmos", 30, 1, 15),
    "xnf": ("nmos", 0.15, 100, 1),
    "xpf": ("pmos", 0.15, 20, 1),
    "xpfo": ("pmos", 0.15, 20, 1),
    "xnk": ("nmos", 0.15, 100, 1),
    "xnst1": ("nmos", 0.15, 100, 1),
    "xnst2": ("nmos", 0.15, 100, 1),
    "xnkc": ("nmos", 1, 4, 1),
    "xnr": ("nmos", 6, 100, 40),
    "xpr": ("pmos", 0.5, 10, 1),
    "xpro": ("pmos", 0.5, 10, 1),
    "xnrk": ("nmos", 6, 100, 40),
    "xns": ("nmos", 0.15, 100, 1),
    "xps": ("pmos", 0.15, 20, 1),
    "xpso": ("pmos", 0.15, 20, 1),
    "xnsk": ("nmos", 0.15, 100, 1),
    "xmc": ("pmos", 0.15, 50, 1),
    "xmcc": ("pmos", 0.15, 0.5, 1),
    "xmvr": ("pmos", 1.5, 50, 10),
    "xnvr1": ("nmos", 1.05, 100, 7),
    "xnvr2": ("nmos", 1.05, 100, 7),
    # start-up
    "xntm1": ("nmos", 1.8, 100, 12),
    "xntm2": ("nmos", 1.8, 100, 12),
    "xmlp": ("pmos", 2, 0.5, 1),
    "xmln": ("nmos", 0.15, 4, 1),
    "xmep": ("pmos", 0.5, 0.5, 1),
    "xmen": ("nmos", 0.5, 0.5, 1),
    "xmi1p": ("pmos", 0.5, 1, 1),
    "xmi1n": ("nmos", 0.5, 1, 1),
    "xmi2p": ("pmos", 0.5, 0.5, 1),
    "xmi2n": ("nmos", 0.5, 0.5, 1),
    "xmg1p": ("pmos", 0.5, 0.5, 1),
    "xmg2p": ("pmos", 0.5, 0.5, 1),
    "xmg1n": ("nmos", 0.5, 0.5, 1),
    "xmg2n": ("nmos", 0.5, 0.5, 1),
    "xmsn": ("nmos", 1, 0.5, 1),
    "xmsv": ("nmos", 1, 0.5, 1),
    "xnbs1": ("nmos", 0.15, 100, 1),
    "xnbs2": ("nmos", 0.15, 50, 1),
    "xnbk1": ("nmos", 0.15, 100, 1),
    "xnbk2": ("nmos", 0.15, 50, 1),
}

# name: (PCell, w um, l um, b)
RESISTORS = {
    "xd0": ("rppd", 0.5, 104, 4),
    "xr1": ("rhigh", 0.5, 96, 18),
    "xrb": ("rppd", 0.5, 96, 19),
    "xr3": ("rppd", 0.5, 96, 19),
    "xrc0": ("rppd", 0.5, 96, 19),
    "xrra": ("rppd", 0.5, 94.2, 3),
    "xrrb": ("rppd", 0.5, 78, 3),
    "xrns": ("rppd", 0.5, 150, 0),
    "xrd": ("rhigh", 0.5, 97, 0),
}
SPLIT = {"xrns": 2}  # drawn as halves in series to keep the row height

# name: side in um (square MIM)
CAPACITORS = {
    "xcint": 44.7,
    "xctm": 30,
    "xc1": 28.6,
    "xcl": 14.1,
    "xcc": 11,
    "xcmc": 6,
    "xcnk": 6,
    "xcf": 4.0,
}

PORTS = ["VDD", "VSS", "IN", "OUT", "PZ", "IB_IN", "IB_FC", "IB_BST", "IB_FB"]
PROBED = ["F", "VCAS"]
# Track and trunk order, left to right. The supplies appear several times as shields, and a blank
# widens the gap. IN, F, OUT and VCAS sit next to the devices with a supply on either side, and
# VDD lines keep other signals off G1, where they would bypass the T1 gate filter. PZ stands alone
# near the devices, where its tracks are short. VSS lines keep the signal nets off the slow nodes
# of the feedback stage (NK, IR, MC, IS, IF), and VSS, not VDD, flanks IN. MC has VDD on one
# side, so that part of its wiring adds to xcmc and MC comes up near VDD at power-up; with VSS on
# both sides MC started at a third of VDD and took 0.7 ms to charge, and with VDD on both it
# followed a supply step too far. The start-up nets, which are still once the channel runs, stand
# at the far left, and VSS lines fence off VR, the servo capacitor's return.
SUPPLIES = ["VSS", "VDD"]
ORDER = ["TMR", "LATE", "EARLY", "RUN", "STUP", "SVX", "SVB", "VSS", "VR", "VSS",
         "VDD", "IB_IN", "VDD", "G1", "VDD", "VCND", "X0", "IB_BST", "GB", "FB", "IB_FC", "G3", "VSS", "IR", "VSS", "VDD",
         "MC", "VSS", "IS", "VSS", "D2", "S2", "IB_FB", "DR", "VC", "VREF", "PB", "VSS", "IF", "VSS", "D1", "S1", "VSS", "NK",
         "VSS", "NSB", "NS", "D0", "VSS", "VCN", "VSS", "", "PZ", "", "VSS", "", "VCAS", "", "VDD", "", "OUT", "", "VSS", "",
         "F", "", "VDD", "", "VSS", "", "IN", "", "VSS"]

PITCH = 0.8   # between stubs and between tracks
UNIT = 1.2    # column pitch of the unit arrays

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("csa_core")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
          "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
          "TV1": (125, 0), "TM1": (126, 0), "M3.label": (30, 25)}
layer = {key: ly.layer(*value) for key, value in LAYERS.items()}
METALS = ["M1", "M2", "M3", "M4", "M5"]
VIAS = ["V1", "V2", "V3", "V4"]


def snap(value):
    return round(value * 200) / 200


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(x, y, low, high):
    for level in range(low, high + 1):
        square(METALS[level - 1], x, y, 0.4)
    for level in range(low, high):
        square(VIAS[level - 1], x, y, 0.19)


def variant(pcell, params):
    return ly.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})


def place(pcell, params, x, y, rotation=0):
    cell = variant(pcell, params)
    trans = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def boxes(cell, name, trans):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted([box.to_dtype(ly.dbu).transformed(trans) for box in (p.bbox() for p in region.each())],
                  key=lambda b: (b.left, b.bottom))


# ROWS, STUBS AND TRACKS
class Row:
    def __init__(self, top_y):
        self.top = top_y
        self.low = top_y
        self.stubs = []
        self.used = []
        self.x = 2.0 + len(ORDER) * 1.2 + 6.0

    def free(self, x):
        return all(abs(x - other) >= PITCH - 1e-6 for other in self.used)

    def take(self, x):
        if not self.free(x):
            raise ValueError(f"stub slot at {x:.3f} is taken")
        self.used.append(x)
        return x

    def slot(self, left, right):
        x = left
        while x <= right + 1e-6:
            if self.free(x):
                return self.take(snap(x))
            x += 0.05
        raise ValueError(f"no stub slot in {left:.2f}..{right:.2f}")

    def stub(self, net, x, y, level):
        self.stubs.append((net, x, y, level))
        self.low = min(self.low, y - 0.3)

    def extent(self, y):
        self.low = min(self.low, y)


TRACKS = []  # (net, y, x_right)


def close(row):
    present = {net for net, *_ in row.stubs}
    if present - set(ORDER):
        raise ValueError(f"no track place in ORDER for {sorted(present - set(ORDER))}")
    # reversed, so that the nets placed next to the devices take the top tracks and short stubs
    order = [net for net in ORDER[::-1] if net in present or net in SUPPLIES or not net]
    ys = {}
    for n, net in enumerate(order):
        ys.setdefault(net, row.low - 0.8 - PITCH * n)
    right = {}
    for net, x, y, level in row.stubs:
        via(x, y, min(level, 3), max(level, 3))
        rect("M3", x - 0.1, y, x + 0.1, ys[net])
        via(x, ys[net], 3, 4)
        right[net] = max(right.get(net, x), x)
    end = max(right.values())
    for n, net in enumerate(order):
        if net:
            TRACKS.append((net, row.low - 0.8 - PITCH * n, right.get(net, end) if net not in SUPPLIES else end))
    return row.low - 0.8 - PITCH * len(order) - 2.5


def trunks():
    lines = [(net, 2.0 + n * 1.2) for n, net in enumerate(ORDER) if net]
    for net, x in lines:
        ys = [y for name, y, _ in TRACKS if name == net]
        rect("M3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
    for net, y, right in TRACKS:
        xs = [x for name, x in lines if name == net]
        rect("M4", min(xs) - 0.2, y - 0.15, right + 0.2, y + 0.15)
        for x in xs:
            via(x, y, 3, 4)
    for net in PORTS + PROBED:
        x = next(x for name, x in lines if name == net)
        ys = [y for name, y, _ in TRACKS if name == net]
        top.shapes(layer["M3.label"]).insert(pya.DText(net, pya.DTrans(x, (min(ys) + max(ys)) / 2)))


# TAPS
def tap_strip(row, x1, x2, y, net, well=False):
    """Horizontal substrate or well tie with contacts along its whole length."""
    rect("Activ", x1, y - 0.2, x2, y + 0.2)
    if not well:
        rect("pSD", x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    rect("M1", x1, y - 0.15, x2, y + 0.15)
    for k in range(int((x2 - x1 - 0.46) / 0.5) + 1):
        square("Cont", x1 + 0.23 + k * 0.5, y, 0.16)
    x = row.slot(x1 + 0.3, x2 - 0.3)
    row.stub(net, x, y, 1)
    row.extent(y - 0.4)


def tap_column(x1, y1, y2, well=False):
    rect("Activ", x1, y1, x1 + 0.4, y2)
    if not well:
        rect("pSD", x1 - 0.1, y1 - 0.1, x1 + 0.5, y2 + 0.1)
    rect("M1", x1 + 0.05, y1, x1 + 0.35, y2)
    for k in range(int((y2 - y1 - 0.46) / 0.5) + 1):
        square("Cont", x1 + 0.2, y1 + 0.23 + k * 0.5, 0.16)


def ring(x1, y1, x2, y2):
    for a, b, c, d in ((x1, y1, x2, y1 + 0.4), (x1, y2 - 0.4, x2, y2),
                       (x1, y1, x1 + 0.4, y2), (x2 - 0.4, y1, x2, y2)):
        rect("Activ", a, b, c, d)
        rect("M1", a, b, c, d)
        rect("pSD", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    for k in range(int((x2 - x1 - 0.4) / 0.5) + 1):
        square("Cont", x1 + 0.2 + k * 0.5, y1 + 0.2, 0.16)
        square("Cont", x1 + 0.2 + k * 0.5, y2 - 0.2, 0.16)
    for k in range(int((y2 - y1 - 1.4) / 0.5) + 1):
        square("Cont", x1 + 0.2, y1 + 0.7 + k * 0.5, 0.16)
        square("Cont", x2 - 0.2, y1 + 0.7 + k * 0.5, 0.16)


# TRANSISTORS IN ROWS
def mos(row, name, gate, source, drain, w=None, ng=None, gap=1.0, top_y=None, far=None):
    """One PCell with a gate bar on top and its source and drain on two Metal2 buses below.

    A net named in far leaves its bus at the right end, 3 um from the other stubs.
    """
    pcell, w_total, length, fingers = SIZES[name]
    w = w_total if w is None else w
    ng = fingers if ng is None else ng
    cell = variant(pcell, {"w": f"{w}u", "l": f"{length}u", "ng": ng})
    here = pya.DCplxTrans()
    strips = boxes(cell, "M1", here)
    gates = boxes(cell, "GatPoly", here)
    active = boxes(cell, "Activ", here)[0]
    poly_top = max(b.top for b in gates)
    metal_top = max(b.top for b in strips)
    yc = max(poly_top + 0.15, metal_top + 0.4)
    width = active.width()
    span = max(width + 0.4, 3 * PITCH + 0.4)
    x0 = snap(row.x)
    y0 = snap((row.top if top_y is None else top_y) - (yc + 0.2))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y0)))

    # gate bar, since the PCell leaves its gates without contacts
    left, right = x0 + gates[0].left, x0 + gates[-1].right
    rect("GatPoly", left, y0 + poly_top - 0.05, right, y0 + yc + 0.15)
    xg = row.slot(left + 0.2, max(left + 0.2, right - 0.2))
    square("Cont", xg, y0 + yc, 0.16)
    via(xg, y0 + yc, 1, 2)
    row.stub(gate, xg, y0 + yc, 2)

    # source and drain buses
    bottom = y0 + active.bottom
    levels = {0: bottom - 0.6, 1: bottom - 1.4}
    for k, strip in enumerate(strips):
        xs, ys = x0 + strip.center().x, levels[k % 2]
        rect("M1", xs - 0.08, ys - 0.2, xs + 0.08, y0 + strip.bottom + 0.05)
        via(xs, ys, 1, 2)
    for k, net in ((0, source), (1, drain)):
        xs = [x0 + s.center().x for n, s in enumerate(strips) if n % 2 == k]
        bus_left, bus_right = min(xs) - 0.2, max(max(xs) + 0.2, x0 + span - 0.2)
        if net == far:
            bus_right += 3.0
        rect("M2", bus_left, levels[k] - 0.2, bus_right, levels[k] + 0.2)
        if net == far:
            row.stub(net, row.take(snap(bus_right - 0.2)), levels[k], 2)
        else:
            row.stub(net, row.slot(bus_left + 0.2, bus_right - 0.2), levels[k], 2)
    row.extent(bottom - 1.6)
    row.x = x0 + max(width, span) + (3.0 if far else 0.0) + gap
    return x0, y0, bottom - 1.6


# UNIT ARRAYS
def unit_array(row, pcell, length, units, y_bottom):
    """Vertical 0.15 um units at a fixed column pitch, with ties and dummies given in the list.

    Each gate or drain net that several units share has a bus of its own, one pitch above the last;
    a net marked with ! is the unit's own and leaves it on a stub. All units share one source net.
    A unit ("pair", first, second, gate, end, end) is a channel drawn as two units in series in
    two columns, joined at the top; each end is the source net or a net of its own, which leaves
    its column's foot one pitch under the source bus.
    """
    x0 = snap(row.x)
    gate_y = y_bottom + (1.2 if length >= 2 else 0.37 + length / 2)
    source_y = y_bottom - 0.7
    drain_y = y_bottom + length + 1.3
    columns = []
    for unit in units:
        if unit[0] == "pair":
            _, first, second, gate, end_first, end_second = unit
            columns += [(first, gate, "^", end_first), (second, gate, "^", end_second)]
        else:
            columns.append(unit)
    shared = {"g": [], "d": [], "s": []}
    for unit in columns:
        if unit[0] not in ("tap", "dummy"):
            for kind, net in zip("gds", unit[1:]):
                if net[0] not in "!^" and net not in shared[kind]:
                    shared[kind].append(net)
    if len(shared["s"]) > 1:
        raise ValueError(f"one source net to an array, not {shared['s']}")
    levels = {("g", net): gate_y + PITCH * k for k, net in enumerate(shared["g"])}
    levels.update({("d", net): drain_y + PITCH * k for k, net in enumerate(shared["d"])})
    levels.update({("s", net): source_y for net in shared["s"]})
    own_y = drain_y + PITCH * max(1, len(shared["d"]))
    foot_y = source_y - PITCH
    buses = {}
    tops = []
    for k, unit in enumerate(columns):
        xu = snap(x0 + k * UNIT)
        if unit[0] == "tap":
            tap_column(xu + 0.1, source_y - 0.9, drain_y + 0.2, pcell == "pmos")
            row.stub(unit[1], row.take(xu + 0.3), source_y - 0.7, 1)
            continue
        unit_length = SIZES[unit[0]][2] if unit[0] in SIZES else length
        cell, trans = place(pcell, {"w": "0.15u", "l": f"{unit_length}u", "ng": 1}, xu + 0.3, y_bottom, 90)
        strips = boxes(cell, "M1", trans)
        strips.sort(key=lambda b: b.bottom)
        low, high = strips[0], strips[-1]
        xs = low.center().x
        poly = boxes(cell, "GatPoly", trans)[0]
        dummy = unit[0] == "dummy"
        gate = None if dummy else unit[1]
        yg = gate_y if dummy or gate[0] == "!" else levels[("g", gate)]
        rect("GatPoly", poly.right - 0.05, yg - 0.15, xu + 0.67, yg + 0.15)
        square("Cont", xu + 0.52, yg, 0.16)
        rect("M1", xu + 0.37, yg - 0.2, xu + 0.67, yg + 0.2)
        if dummy:
            # tied to the tie column beside it
            side = unit[1]
            edge = xu - 0.8 if side < 0 else xu + UNIT + 0.25
            rect("M1", min(edge, xu + 0.02), low.bottom, max(edge, xu + 0.28), low.top)
            rect("M1", min(edge, xu + 0.02), high.bottom, max(edge, xu + 0.28), high.top)
            rect("M1", min(edge, xu + 0.37), gate_y - 0.2, max(edge, xu + 0.67), gate_y + 0.2)
            continue
        name, gate, drain, source = unit
        square("V1", xu + 0.52, yg, 0.19)
        square("M2", xu + 0.52, yg, 0.4)
        if gate[0] == "!":
            # own gate, led out over the next column
            rect("M2", xu + 0.32, yg - 0.2, xu + 1.92, yg + 0.2)
            row.stub(gate[1:], row.take(xu + 1.72), yg, 2)
        else:
            buses.setdefault(("g", gate), []).append(xu + 0.52)
        if source[0] == "!":
            rect("M1", xs - 0.08, foot_y - 0.2, xs + 0.08, low.top)
            via(xs, foot_y, 1, 2)
            row.stub(source[1:], row.take(xs), foot_y, 2)
        else:
            rect("M1", xs - 0.08, source_y - 0.2, xs + 0.08, low.top)
            via(xs, source_y, 1, 2)
            buses.setdefault(("s", source), []).append(xs)
        if drain == "^":
            # the top of a pair's column, joined to the other column's
            tops.append(high)
            if len(tops) == 2:
                # up the shorter column, which is empty above its channel, and across at the top
                short, tall = sorted(tops, key=lambda b: b.top)
                rect("M1", short.left, short.bottom, short.right, tall.top)
                rect("M1", min(short.left, tall.left), tall.bottom, max(short.right, tall.right), tall.top)
                tops = []
        elif drain[0] == "!":
            rect("M1", xs - 0.08, high.bottom, xs + 0.08, own_y + 0.2)
            via(xs, own_y, 1, 2)
            row.stub(drain[1:], row.take(xs), own_y, 2)
        else:
            y = levels[("d", drain)]
            rect("M1", xs - 0.08, high.bottom, xs + 0.08, y + 0.2)
            via(xs, y, 1, 2)
            buses.setdefault(("d", drain), []).append(xs)
    for (kind, net), xs in buses.items():
        y = levels[(kind, net)]
        if len(xs) > 1:
            rect("M2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        row.stub(net, row.slot(min(xs) + 0.2, max(xs) + 0.2) if len(xs) > 1 else row.take(xs[0]), y, 2)
    row.extent(foot_y - 0.5)
    row.x = x0 + len(columns) * UNIT + 1.0
    return x0


# RESISTORS AND CAPACITORS
def resistor(row, name, first, second, y_bottom):
    pcell, w, length, bends = RESISTORS[name]
    pieces = SPLIT.get(name, 1)
    pads = []
    outline = pya.DBox()
    for piece in range(pieces):
        cell, trans = place(pcell, {"w": f"{w}u", "l": f"{length / pieces}u", "b": bends}, row.x + 0.3, y_bottom)
        pads += sorted(boxes(cell, "M1", trans), key=lambda b: b.bottom)
        outline += cell.dbbox().transformed(trans)
        row.x += cell.dbbox().width() + 3.0
    if pieces == 2:
        # join the two halves at the top
        upper = [pad for pad in pads if pad.bottom > y_bottom]
        rect("M1", upper[0].left, upper[0].bottom, upper[1].right, upper[1].top)
        pads = [pad for pad in pads if pad.bottom < y_bottom]
    else:
        pads.sort(key=lambda b: b.bottom)
    for pad, net in zip(pads, (first, second)):
        x, y = pad.center().x, pad.center().y
        if y > y_bottom + 1:
            square("V1", x, y, 0.19)
            square("M1", x, y, 0.4)
            rect("M2", x - 0.2, y - 0.2, x + 1.2, y + 0.2)
            x = x + 1.0
            row.stub(net, row.take(x), y, 2)
        else:
            row.stub(net, row.take(x), y, 1)
    row.extent(y_bottom - 0.7)
    return outline.left, outline.right, outline.top


def mim(row, name, top_net, bottom_net, y_bottom):
    side = CAPACITORS[name]
    cell = variant("cmim", {"w": f"{side}u", "l": f"{side}u"})
    plate = boxes(cell, "TM1", pya.DCplxTrans())[0]
    x0 = snap(row.x + 0.6)
    while not (row.free(x0 + 0.4) and row.free(x0 + plate.right - 0.82)):
        x0 = snap(x0 + 0.05)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y_bottom)))
    xb, xt = x0 + 0.4, x0 + plate.right - 0.82

    # bottom plate tab
    rect("M5", xb - 0.3, y_bottom - 2.0, xb + 0.3, y_bottom - 0.5)
    row.stub(bottom_net, row.take(xb), y_bottom - 1.7, 5)

    # top plate tab, flush with the plate edge to avoid a TM1 sliver
    rect("TM1", xt - 0.82, y_bottom - 3.5, xt + 0.82, y_bottom + plate.bottom + 0.5)
    square("TV1", xt, y_bottom - 2.8, 0.42)
    square("M5", xt, y_bottom - 2.8, 0.62)
    row.stub(top_net, row.take(xt), y_bottom - 2.8, 5)
    row.extent(y_bottom - 3.6)
    row.x = x0 + side + 3.0


# OUTPUT LOAD
row = Row(0.0)
base = -102.5
mim(row, "xcl", "OUT", "VSS", base)

# UNIT ARRAYS
# The feedback unit xnf sits in the middle of its 40 replica units, and xnk among the 40 of xnrk,
# so that both ratios hold. Tie columns every 15 units keep the 100 um channels within LU.b.
# These units all sit on NSB, which the start-up switches to VSS.
replica = [("xnr", "D2", "IR", "NSB")] * 20
left = [("tap", "VSS"), ("dummy", -1)]
right = [("dummy", 1), ("tap", "VSS")]
half_units = (left + replica[:13] + [("tap", "VSS")] + replica[13:] + [("xnk", "D1", "!NK", "NSB")]
              + replica[:7] + [("tap", "VSS")] + replica[7:] + right)
half_units = [("xnrk", "D1", "PZ", "NSB") if unit[0] == "xnr" else unit for unit in half_units]
unit_array(row, "nmos", 100, half_units, base)
long_units = (left + replica[:13] + [("tap", "VSS")] + replica[13:] + [("xnf", "D2", "!IF", "NSB")]
              + replica[:7] + [("tap", "VSS")] + replica[7:] + right)
unit_array(row, "nmos", 100, long_units, base)

# The units that stay on NS: the servo's, the servo reference's, the timer's and the standing
# sink's, and the servo boost units on SVB. The reference and the timer take as many side 1 as
# side 2 units, in mirrored halves, so that their sums follow no steering. The longer channels
# are drawn as two units in series, 100 um and 100 um or 50 um.
vr = [("xnvr1", "D1", "VR", "NS")] * 7 + [("xnvr2", "D2", "VR", "NS")] * 7
timer = [("xntm1", "D1", "TMR", "NS")] * 6 + [("xntm2", "D2", "TMR", "NS")] * 6
ns_units = (left + vr + [("tap", "VSS")] + timer + [("tap", "VSS")] + timer[::-1] + [("tap", "VSS")]
            + [("xns", "D1", "!IS", "NS"), ("xnsk", "D2", "!VC", "NS"),
               ("pair", "xnst2", "xnst1", "D1", "NS", "!NK"), ("tap", "VSS"),
               ("pair", "xnbs2", "xnbs1", "D1", "!SVB", "!IS"), ("pair", "xnbk2", "xnbk1", "D2", "!SVB", "!VC")]
            + right)
unit_array(row, "nmos", 100, ns_units, base)

# The servo reference diode and the compensation device are the same 0.15 um by 50 um PMOS unit,
# in one n-well on VDD.
row.x += 2.0
pmos_start, pmos_length = row.x, SIZES["xmc"][2]
pmos_units = ([("tap", "VDD"), ("dummy", -1)] + [("xmvr", "VR", "VR", "VDD")] * 10
              + [("xmc", "!VC", "!MC", "VDD"), ("dummy", 1), ("tap", "VDD")])
unit_array(row, "pmos", pmos_length, pmos_units, base)
rect("NWell", pmos_start - 1.0, base - 2.6, row.x, base + pmos_length + 4.0)
row.x += 2.0

# The capacitors of the slow feedback nodes sit beside their devices, so that the tracks of MC,
# NK, VC, VR and TMR end here. The servo capacitor sits over the small ones.
caps_start = row.x
for name, top_net, bottom_net in (("xcmc", "VDD", "MC"), ("xcnk", "NK", "VSS"), ("xcc", "VCAS", "VSS"),
                                  ("xctm", "VDD", "TMR")):
    mim(row, name, top_net, bottom_net, base)
end, row.x = row.x, caps_start
mim(row, "xcint", "VR", "VC", base + 38.0)
row.x = max(end, row.x)

# RESISTORS
row.x += 2.0
for name, first, second in (("xd0", "X0", "VSS"), ("xrns", "NS", "VSS"), ("xrra", "DR", "VREF"),
                            ("xrrb", "VREF", "VSS"),
                            ("xrd", "S1", "S2"), ("xrb", "IB_BST", "GB"), ("xr3", "IB_FC", "G3"),
                            ("xrc0", "VCND", "VCN")):
    resistor(row, name, first, second, base)

# T1 gate filter resistor over a VDD well, which the kit's LVS takes as its body
well_left = row.x
row.x += 1.5
_, well_right, well_top = resistor(row, "xr1", "IB_IN", "G1", base)
tap_column(well_left, base - 0.3, base + 10.0, well=True)
row.stub("VDD", row.take(well_left + 0.2), base - 0.1, 1)
rect("NWell", well_left - 0.6, base - 1.0, well_right + 1.0, well_top + 1.0)
row.x += 1.0

# CAPACITORS
mim(row, "xc1", "VDD", "G1", base)

# MOS FILTER CAPACITORS
# Each 100 um MOS capacitor is drawn as two halves stacked beside the MIM capacitors.
start = row.x
for k, (name, gate) in enumerate((("xc30", "G3"), ("xc30", "G3"), ("xc31", "G3"), ("xc31", "G3"),
                                  ("xcb0", "GB"), ("xcb0", "GB"))):
    row.x = start
    _, _, low = mos(row, name, gate, "VSS", "VSS", w=50, ng=5, top_y=-1.0 - 15.0 * k)
    tap_strip(row, start, row.x - 1.0, low - 0.5, "VSS")
start = row.x
_, _, low = mos(row, "xc0", "VCN", "VSS", "VSS", top_y=-1.0)
tap_strip(row, start, row.x - 1.0, low - 0.5, "VSS")
y = close(row)

# REPLICA, SERVO AND FEEDBACK COPIES
# xpro comes first and turns its drain to the left, to keep the PZ tracks short.
row = Row(y)
start = row.x
for name, gate, source, drain in (("xpro", "IR", "PZ", "VDD"), ("xpr", "IR", "VDD", "IR"),
                                  ("xpf", "IF", "VDD", "IF"), ("xps", "IS", "VDD", "IS"),
                                  ("xpso", "IS", "VDD", "VC")):
    mos(row, name, gate, source, drain)

# FEEDBACK PAIR
mos(row, "xmp1", "VDD", "VDD", "VDD", w=5, ng=1)
for name, gate, source, drain in (("xmp1", "OUT", "S1", "D1"), ("xmp2", "VREF", "S2", "D2"),
                                  ("xmp2", "VREF", "S2", "D2"), ("xmp1", "OUT", "S1", "D1")):
    mos(row, name, gate, source, drain, w=5, ng=1)
mos(row, "xmp1", "VDD", "VDD", "VDD", w=5, ng=1, gap=4.0)
feedback_end = row.x - 3.0

# SOURCE T1, CASCODE BIAS AND BOOSTER
forward_start = row.x
mos(row, "xt1", "VDD", "VDD", "VDD", w=10, ng=1)
mos(row, "xt1", "G1", "VDD", "F", w=60, ng=6)
mos(row, "xd1", "IB_IN", "VDD", "IB_IN")
mos(row, "xt1", "G1", "VDD", "F", w=60, ng=6)
mos(row, "xt1", "VDD", "VDD", "VDD", w=10, ng=1)
mos(row, "xd0s", "G1", "VDD", "VCND")
mos(row, "xb1", "FB", "VDD", "VCAS", gap=4.0)
forward_end = row.x - 3.0

# PMOS BIAS MIRROR
# Units of 2 um placed about one centre, two for each 4 um device and four for xmrd.
mirror_start = row.x
mirror = [("xmt1", "S1"), ("xmt2", "S2"), ("xmrd", "DR"), ("xmrf", "VREF"), ("xmns", "NS"), ("xmrd", "DR"),
          ("xmb2", "PB")]
mos(row, "xmb2", "VDD", "VDD", "VDD", w=2, ng=1)
for name, drain in mirror + mirror[::-1]:
    mos(row, name, "PB", "VDD", drain, w=2, ng=1)
mos(row, "xmb2", "VDD", "VDD", "VDD", w=2, ng=1, gap=4.0)
mirror_end = row.x - 3.0

# START-UP LOGIC, PMOS HALF
logic_start = row.x
for name, gate, drain in (("xmlp", "TMR", "LATE"), ("xmep", "LATE", "EARLY"), ("xmi1p", "TMR", "RUN"),
                          ("xmi2p", "RUN", "STUP"), ("xmg1p", "LATE", "SVB"), ("xmg2p", "STUP", "SVB")):
    mos(row, name, gate, "VDD", drain)
logic_end = row.x - 1.0

tie = row.low - 0.4
for first, last in ((start, feedback_end), (forward_start, forward_end), (mirror_start, mirror_end),
                    (logic_start, logic_end)):
    tap_strip(row, first, last, tie, "VDD", well=True)
    rect("NWell", first - 1.0, tie - 1.0, last + 0.5, row.top + 0.5)
y = close(row)

# INPUT NODE
# Every device on IN sits at the left of this row, so IN needs one short track and no trunk.
row = Row(y - 1.0)
island = row.x
_, _, low_mcc = mos(row, "xmcc", "PB", "IN", "MC", gap=2.0, far="IN")
_, _, low_pfo = mos(row, "xpfo", "IF", "IN", "VDD", gap=3.0, far="IN")
island_end = row.x - 3.0
island_tie = min(low_mcc, low_pfo) - 0.6
mim(row, "xcf", "OUT", "IN", row.top - 6.0)
row.x -= 1.0
mos(row, "xnkc", "D1", "NK", "IN", gap=3.0)

# INPUT DEVICE AND ITS CASCODE
x0, _, _ = mos(row, "xt0", "IN", "VSS", "D0")
mos(row, "xt0c", "VCN", "D0", "F")
mos(row, "xd0c", "VCND", "X0", "VCND", gap=3.0)
guard = (x0 - 1.0, row.low - 1.0, row.x - 2.0, row.top + 1.0)
ring(*guard)
row.stub("VSS", row.slot(guard[0] + 0.5, guard[2] - 0.5), guard[1] + 0.2, 1)
row.extent(guard[1] - 0.5)

# The output cascode sits in its own well at F.
cascode = row.x + 1.0
row.x = cascode
mos(row, "xt2", "VCAS", "F", "OUT")
mos(row, "xbf", "FB", "F", "FB", gap=4.0)
cascode_end = row.x - 2.5

# SINK MIRROR AND BOOSTER BIAS
start = row.x
mos(row, "xt3", "VSS", "VSS", "VSS", w=10, ng=1)
mos(row, "xt3", "G3", "VSS", "OUT", w=56, ng=4)
mos(row, "xd3", "IB_FC", "VSS", "IB_FC")
mos(row, "xt3", "G3", "VSS", "OUT", w=56, ng=4)
mos(row, "xt3", "VSS", "VSS", "VSS", w=10, ng=1, gap=2.0)
mos(row, "xb3", "IB_BST", "VSS", "IB_BST")
mos(row, "xb2", "GB", "VSS", "VCAS")
mos(row, "xb4", "GB", "VSS", "FB", gap=3.0)

# SIDE DIODES AND BIAS INPUT
mos(row, "xmd1", "VSS", "VSS", "VSS", w=2, ng=1)
for name in ("xmd1", "xmd2") * 3:
    net = "D1" if name == "xmd1" else "D2"
    mos(row, name, net, "VSS", net, w=10, ng=5)
mos(row, "xmd1", "VSS", "VSS", "VSS", w=2, ng=1, gap=2.0)
mos(row, "xmb0", "VSS", "VSS", "VSS", w=1, ng=1)
for name, drain in (("xmb0", "IB_FB"), ("xmb1", "PB"), ("xmb1", "PB"), ("xmb0", "IB_FB")):
    mos(row, name, "IB_FB", "VSS", drain, w=1, ng=1)
mos(row, "xmb0", "VSS", "VSS", "VSS", w=1, ng=1, gap=2.0)
mos(row, "xcrf", "VREF", "VSS", "VSS")
mos(row, "xmdr", "DR", "VSS", "DR")

# START-UP LOGIC, NMOS HALF, AND ITS SWITCHES
for name, gate, source, drain in (("xmln", "TMR", "VSS", "LATE"), ("xmen", "LATE", "VSS", "EARLY"),
                                  ("xmi1n", "TMR", "VSS", "RUN"), ("xmi2n", "RUN", "VSS", "STUP"),
                                  ("xmg1n", "LATE", "SVX", "SVB"), ("xmg2n", "STUP", "VSS", "SVX"),
                                  ("xmsn", "LATE", "NS", "NSB"), ("xmsv", "EARLY", "VSS", "NSB")):
    mos(row, name, gate, source, drain)
tie = row.low - 0.4
# The island's well stops under its own tie, so that the IN stubs leave it at once.
tap_strip(row, island, island_end, island_tie, "VDD", well=True)
rect("NWell", island - 1.0, island_tie - 1.0, island_end + 0.5, row.top + 0.5)
tap_strip(row, cascode, cascode_end, tie, "F", well=True)
rect("NWell", cascode - 1.0, tie - 1.0, cascode_end + 1.0, row.top + 0.5)
tap_strip(row, start, row.x - 1.0, tie, "VSS")
y = close(row)

trunks()

# OUTPUT
target = globals().get("gds", "build/csa_core.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
ly.write(target)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(target, "sg13g2")
    view.max_hier()
    properties = os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(png, 1000, 620)
