import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import headroom  # noqa: E402
from headroom import Device  # noqa: E402

CHANNEL = """\
.subckt channel VDD VSS IN OUT
xcore VDD VSS IN MID core
xload VDD VSS MID OUT load
.ends channel
"""

HIERARCHY = """\
.subckt stage VDD VSS IN OUT
xt0 D0 IN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xt0c OUT VCN D0 VSS sg13_lv_nmos w=8u l=1u ng=2
xd VCN VCN VSS VSS sg13_lv_nmos w=1u l=1u
r1 VDD OUT 10k
.ends stage
.subckt core VDD VSS IN OUT
xforward VDD VSS IN OUT stage
xpull OUT OUT VDD VDD sg13_lv_pmos w=1u l=1u
.ends core
.subckt load VDD VSS IN OUT
xp OUT IN VDD VDD sg13_lv_pmos w=1u l=1u
.ends load
"""

# The same core as an extraction writes it: flat, fingers apart, drain and source either way.
EXTRACTED = """\
.subckt core VDD VSS IN OUT
X0 xforward_D0 IN VSS VSS sg13_lv_nmos w=4u l=0.5u
X1 VSS IN xforward_D0 VSS sg13_lv_nmos w=4u l=0.5u
X2 xforward_D0 xforward_VCN OUT VSS sg13_lv_nmos w=8u l=1u
X3 xforward_VCN xforward_VCN VSS VSS sg13_lv_nmos w=1u l=1u
X4 OUT OUT VDD VDD sg13_lv_pmos w=1u l=1u
X5 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u
R0 VDD OUT 10k
C0 OUT VSS 2f
.ends core
.subckt load VDD VSS IN OUT
xp OUT IN VDD VDD sg13_lv_pmos w=1u l=1u
.ends load
"""

INPUT = Device("t0", "core", "n", "xforward_D0", "IN", "VSS", "VSS")
CASCODE = Device("t0c", "core", "n", "OUT", "xforward_VCN", "xforward_D0", "VSS")
LOAD = Device("p", "load", "p", "OUT", "IN", "VDD", "VDD")


def test_hierarchy_is_found_by_nets():
    located = headroom.locate(HIERARCHY + CHANNEL, CHANNEL, (INPUT, CASCODE, LOAD))
    assert located == {
        "t0": ["@n.xdut.xcore.xforward.xt0.nsg13_lv_nmos"],
        "t0c": ["@n.xdut.xcore.xforward.xt0c.nsg13_lv_nmos"],
        "p": ["@n.xdut.xload.xp.nsg13_lv_pmos"],
    }


def test_extraction_is_found_by_nets():
    located = headroom.locate(EXTRACTED + CHANNEL, CHANNEL, (INPUT, CASCODE))
    assert located == {
        "t0": ["@n.xdut.xcore.x0.nsg13_lv_nmos", "@n.xdut.xcore.x1.nsg13_lv_nmos"],
        "t0c": ["@n.xdut.xcore.x2.nsg13_lv_nmos"],
    }


@pytest.mark.parametrize("device", [
    Device("t0", "core", "p", "xforward_D0", "IN", "VSS", "VSS"),      # wrong kind
    Device("t0", "core", "n", "xforward_D0", "OUT", "VSS", "VSS"),     # wrong gate
    Device("t0", "core", "n", "xforward_D0", "IN", "VSS", "VDD"),      # wrong bulk
    Device("t0", "missing", "n", "xforward_D0", "IN", "VSS", "VSS"),   # no such cell
])
def test_device_that_is_not_there_fails(device):
    with pytest.raises(SystemExit):
        headroom.locate(EXTRACTED + CHANNEL, CHANNEL, (device,))


def test_cell_placed_twice_fails():
    channel = CHANNEL.replace("xload VDD VSS MID OUT load", "xload VDD VSS MID OUT core")
    with pytest.raises(SystemExit):
        headroom.locate(EXTRACTED + channel, channel, (INPUT,))


LOG = """\
Doing analysis at TEMP = 70.000000
@n.xdut.xcore.x0.nsg13_lv_nmos[vds] = 2.0000000000e-01
@n.xdut.xcore.x0.nsg13_lv_nmos[vgs] = 2.4000000000e-01
@n.xdut.xcore.x0.nsg13_lv_nmos[vdss] = 1.5000000000e-01
@n.xdut.xcore.x1.nsg13_lv_nmos[vds] = 2.0000000000e-01
@n.xdut.xcore.x1.nsg13_lv_nmos[vgs] = 2.4000000000e-01
@n.xdut.xcore.x1.nsg13_lv_nmos[vdss] = 1.6000000000e-01
@n.xdut.xcore.x2.nsg13_lv_nmos[vds] = 5.0000000000e-01
@n.xdut.xcore.x2.nsg13_lv_nmos[vgs] = 1.0000000000e-02
@n.xdut.xcore.x2.nsg13_lv_nmos[vdss] = 9.0000000000e-02
"""
LOCATED = {"t0": ["@n.xdut.xcore.x0.nsg13_lv_nmos", "@n.xdut.xcore.x1.nsg13_lv_nmos"],
           "t0c": ["@n.xdut.xcore.x2.nsg13_lv_nmos"]}


def test_margin_known_answer():
    points = headroom.device_points(LOCATED, headroom.read_probes(LOG), 70.0)
    # the worse finger of t0 counts
    assert points["t0"][0] == pytest.approx(0.04)
    assert points["t0"][2] == pytest.approx(0.16)
    # weak inversion: 4 kT/q at 70 C stands in for the model's 90 mV
    assert points["t0c"][2] == pytest.approx(4 * 1.380649e-23 * 343.15 / 1.602177e-19)
    assert points["t0c"][0] == pytest.approx(0.5 - 0.11830, abs=1e-4)


def test_saturation_voltage_below_the_floor():
    assert headroom.saturation_voltage(0.05, 0.0) == pytest.approx(0.09413, abs=1e-4)
    assert headroom.saturation_voltage(0.30, 0.0) == 0.30


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_smallest_in_either_order(order):
    values = {"a": (0.12, 0.3, 0.18, 0.2), "b": (0.05, 0.2, 0.15, 0.2)}
    points = {name: values[name] for name in order}
    assert headroom.smallest(points)[0] == "b"


def test_smallest_of_nothing_fails():
    with pytest.raises(SystemExit):
        headroom.smallest({})


def test_missing_probe_fails():
    log = "\n".join(line for line in LOG.splitlines() if "x2.nsg13_lv_nmos[vdss]" not in line)
    with pytest.raises(SystemExit, match="x2"):
        headroom.device_points(LOCATED, headroom.read_probes(log), 70.0)


@pytest.mark.parametrize("value", ["nan", "high", "inf"])
def test_garbled_probe_fails(value):
    log = LOG.replace("5.0000000000e-01", value)
    with pytest.raises(SystemExit):
        headroom.read_probes(log)


def test_negative_drain_voltage_fails():
    log = LOG.replace("[vds] = 5.0000000000e-01", "[vds] = -5.0000000000e-01")
    with pytest.raises(SystemExit):
        headroom.device_points(LOCATED, headroom.read_probes(log), 70.0)


def test_signal_path_is_found_in_the_schematic():
    root = os.path.join(os.path.dirname(__file__), "..")
    text = ""
    for name in ("csa_core", "csa_fwd", "csa_fb", "shaper", "bias"):
        with open(os.path.join(root, "spice", f"{name}.spice")) as stream:
            text += stream.read() + "\n"
    with open(os.path.join(root, "spice", "channel.spice")) as stream:
        channel = stream.read()
    located = headroom.locate(text + channel, channel, headroom.SIGNAL_PATH + (headroom.REFERENCE,))
    assert all(len(names) == 1 for names in located.values())
    assert located["xt1"] == ["@n.xdut.xcore.xforward.xt1.nsg13_lv_pmos"]


def test_every_device_is_judged_unless_it_is_a_diode():
    grouped = [name for members in headroom.GROUPS.values() for name in members]
    assert len(grouped) == len(set(grouped))
    for device in headroom.SIGNAL_PATH:
        assert (device.name in grouped) != (device.drain == device.gate), device.name
