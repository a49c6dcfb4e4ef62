import cmath
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import loop_break  # noqa: E402
from loop_break import Loop  # noqa: E402
import spice_run  # noqa: E402

ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "scripts", "loop_break.py")
TOY = os.path.join(HERE, "cases", "toy_loop.spice")
TOY_DECK = os.path.join(HERE, "cases", "toy_harness.sp")

STAGE = """\
.subckt stage VDD VSS IN OUT
x1 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u
xload OUT VDD VDD VDD sg13_lv_pmos w=1u l=1u
c1 OUT IN 1p
xcm OUT VSS cap_cmim w=10u l=10u
.ends stage
.subckt sense VDD VSS IN OUT
x2 D OUT VSS VSS sg13_lv_nmos w=1u l=1u
xcf OUT IN cap_cmim w=4u l=4u
r1 VDD D 10k
x3 Q D VSS VSS sg13_lv_nmos w=1u l=1u
r2 VDD Q 10k
.ends sense
.subckt top VDD VSS IN OUT
xa VDD VSS IN OUT stage
xb VDD VSS IN OUT sense
.ends top
"""

# The same top, flattened the way an extraction writes it.
FLAT = """\
.subckt top VDD VSS IN OUT
X0 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u
X1 OUT VDD VDD VDD sg13_lv_pmos w=1u l=1u
C0 OUT IN 1p
X2 OUT VSS cap_cmim w=10u l=10u
X3 xb_D OUT VSS VSS sg13_lv_nmos w=1u l=1u
X4 OUT IN cap_cmim w=4u l=4u
R0 VDD xb_D 10k
X5 xb_Q xb_D VSS VSS sg13_lv_nmos w=1u l=1u
R1 VDD xb_Q 10k
Cw0 OUT VSS 2f
.ends top
"""


def read(path):
    with open(path) as stream:
        return stream.read()


def lines_of(opened, cell):
    """Device lines of one opened cell by name."""
    block = opened.split(f".subckt {cell}_open")[1].split(f".ends {cell}_open")[0]
    return {line.split()[0]: line.split() for line in block.splitlines()[1:] if line.strip()}


def toy_loop_gain(freq):
    """The toy loop worked out by hand: Thevenin driver, RC into a buffer, RC into the amplifier."""
    s = 2j * math.pi * freq
    thevenin = 1 / (1 / 5e3 + 1 / 10e3)
    returned = 1e3 + 1 / (s * 1.59155e-9)
    divider = 10e3 / 15e3 * returned / (thevenin + returned)
    return 1000 * divider / (1 + s * 1e3 * 1.59155e-9) / (1 + s * 1e3 * 15.9155e-12)


def toy_margin():
    """Unity crossing of the hand-worked toy loop by bisection on log frequency."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(toy_loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(cmath.phase(toy_loop_gain(low)))
    return 180 + phase, low


def run_toy(tmp_path, cell="toy", deck=TOY_DECK):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    loop = Loop(deck, cell, "OUT", ("p",))
    return loop_break.measure(loop, str(tmp_path), str(header), TOY, deck)


# OPENING BY NET
def test_gates_and_passives_across_move_and_the_rest_stays():
    opened, ports = loop_break.open_cell(STAGE, "stage", "OUT", ("IN",))
    lines = lines_of(opened, "stage")
    assert ports == ["VDD", "VSS", "IN", "OUT", "OUT_FB"]
    assert lines["c1"][1:3] == ["OUT_FB", "IN"]
    assert lines["x1"][1:3] == ["OUT", "IN"]
    assert lines["xload"][1:3] == ["OUT", "VDD"]
    assert lines["xcm"][1:3] == ["OUT", "VSS"]


def test_children_are_reconnected_or_split():
    opened, ports = loop_break.open_cell(STAGE, "top", "OUT", ("IN",))
    top = lines_of(opened, "top")
    stage = lines_of(opened, "stage")
    assert ports == ["VDD", "VSS", "IN", "OUT", "OUT_FB"]
    assert top["xb"][1:6] == ["VDD", "VSS", "IN", "OUT_FB", "sense"]
    assert top["xa"][1:7] == ["VDD", "VSS", "IN", "OUT", "OUT_FB", "stage_open"]
    assert stage["c1"][1:3] == ["OUT_FB", "IN"]
    assert stage["x1"][1] == "OUT"
    assert "sense_open" not in opened


def test_flat_extraction_opens_like_the_hierarchy():
    opened, ports = loop_break.open_cell(FLAT, "top", "OUT", ("IN",))
    lines = lines_of(opened, "top")
    assert ports == ["VDD", "VSS", "IN", "OUT", "OUT_FB"]
    moved = sorted(name for name, words in lines.items() if "OUT_FB" in words[1:])
    assert moved == ["C0", "X3", "X4"]
    assert lines["Cw0"][1:3] == ["OUT", "VSS"]


def test_inner_net_of_a_child_comes_out_under_its_flat_name():
    opened, ports = loop_break.open_cell(STAGE, "top", "xb/D", ())
    assert ports[-2:] == ["xb_D", "xb_D_FB"]
    assert lines_of(opened, "top")["xb"][5:8] == ["xb_D", "xb_D_FB", "sense_open"]
    sense = lines_of(opened, "sense")
    assert sense["r1"][1:3] == ["VDD", "D"]
    assert sense["x3"][1:3] == ["Q", "D_FB"]


def test_inner_net_needs_both_sides():
    text = STAGE.replace("x3 Q D VSS VSS", "x3 Q Q VSS VSS")
    with pytest.raises(SystemExit, match="feedback and driving side"):
        loop_break.open_cell(text, "top", "xb/D", ())


def test_continuation_lines_are_read():
    text = STAGE.replace("c1 OUT IN 1p", "c1 OUT\n+ IN 1p")
    opened, _ = loop_break.open_cell(text, "stage", "OUT", ("IN",))
    assert lines_of(opened, "stage")["c1"][1:3] == ["OUT_FB", "IN"]


@pytest.mark.parametrize("cell, net, across, message", [
    ("shaper", "OUT", ("IN",), "no subcircuit"),
    ("stage", "VCAS", (), "not in stage"),
    ("stage", "VSS", (), "feedback side"),
    ("top", "xc/D", (), "no instance xc"),
    ("top", "xb/IN", (), "port of sense"),
])
def test_bad_break_fails(cell, net, across, message):
    with pytest.raises(SystemExit, match=message):
        loop_break.open_cell(STAGE, cell, net, across)


def test_name_clash_fails():
    text = STAGE.replace("xcm OUT VSS", "xcm OUT_FB VSS")
    with pytest.raises(SystemExit, match="already a net"):
        loop_break.open_cell(text, "stage", "OUT", ("IN",))


def test_unknown_element_fails():
    text = STAGE.replace("c1 OUT IN 1p", "k1 l1 l2 0.5")
    with pytest.raises(SystemExit, match="no rule"):
        loop_break.open_cell(text, "stage", "OUT", ("IN",))


# THE PROJECT'S LOOPS
def project_netlist():
    return "".join(read(os.path.join(ROOT, "spice", f"{name}.spice"))
                   for name in ("csa_core", "csa_fwd", "csa_fb", "shaper", "bias"))


def test_charge_loop_opens_between_forward_and_feedback_stage():
    loop = loop_break.LOOPS["loop"]
    opened, ports = loop_break.open_cell(project_netlist(), loop.cell, loop.net, loop.across)
    core = lines_of(opened, "csa_core")
    assert ports[-1] == "OUT_FB"
    assert core["xforward"][4] == "OUT"
    assert core["xfeedback"][4] == "OUT_FB"


def test_shaper_opens_between_output_stage_and_feedback():
    loop = loop_break.LOOPS["shaper_loop"]
    opened, _ = loop_break.open_cell(project_netlist(), loop.cell, loop.net, loop.across)
    lines = lines_of(opened, "shaper")
    assert sorted(name for name, words in lines.items() if "OUT_FB" in words[1:]) == ["xc2", "xg2b"]
    assert {"xpout", "xnout", "xcc"} <= {name for name, words in lines.items() if "OUT" in words[1:]}


def test_booster_opens_at_the_cascode_gate():
    loop = loop_break.LOOPS["boost"]
    opened, ports = loop_break.open_cell(project_netlist(), loop.cell, loop.net, loop.across)
    lines = lines_of(opened, "csa_fwd")
    assert ports[-2:] == ["xforward_VCAS", "xforward_VCAS_FB"]
    assert [name for name, words in lines.items() if "VCAS_FB" in words[1:]] == ["xt2"]
    assert lines["xt2"][2] == "VCAS_FB"


@pytest.mark.parametrize("name", sorted(loop_break.LOOPS))
def test_harness_instance_fits_the_opened_ports(name):
    loop = loop_break.LOOPS[name]
    _, ports = loop_break.open_cell(project_netlist(), loop.cell, loop.net, loop.across)
    instances = [line.split() for line in read(os.path.join(ROOT, loop.deck)).splitlines()
                 if line.split() and line.split()[-1] == f"{loop.cell}_open"]
    assert len(instances) == 1
    assert len(instances[0]) - 2 == len(ports)


# INJECTIONS THROUGH NGSPICE
def test_toy_margin_matches_hand_analysis(tmp_path):
    expected, unity = toy_margin()
    assert 20 < expected < 70
    margin, measured_unity = run_toy(tmp_path)
    assert margin == pytest.approx(expected, abs=0.5)
    assert measured_unity == pytest.approx(unity, rel=0.01)


def test_header_parameters_override_the_deck(tmp_path):
    deck = tmp_path / "harness.sp"
    deck.write_text(read(TOY_DECK).replace("vsupply vdd 0 1", ".param rs=1\nvsupply vdd 0 {rs}"))
    header = tmp_path / "header.spice"
    header.write_text(".param rs=2\n")
    text = spice_run.compose(deck.read_text(), ["cells.spice"], [f'.include "{header}"'], "loop_break")
    assert text.index(".param rs=1") < text.index(str(header)) < text.index(".control")


def test_toy_positive_feedback_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        run_toy(tmp_path, "toy_positive")


def test_simulation_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(read(TOY_DECK).replace("vsupply vdd 0 1", "vsupply vdd 0 1\nxmissing out 0 no_such_cell"))
    with pytest.raises(SystemExit, match="simulation failed"):
        run_toy(tmp_path, deck=str(deck))


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text(read(TOY_DECK).split(".control")[0] + ".end\n")
    with pytest.raises(SystemExit, match="no .control"):
        run_toy(tmp_path, deck=str(deck))


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    loop = Loop(TOY_DECK, "toy", "OUT", ("p",))
    with pytest.raises(SystemExit):
        loop_break.measure(loop, str(tmp_path), str(header), str(tmp_path / "absent.spice"), TOY_DECK)


def test_command_without_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT, "boost"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_unknown_bench_fails():
    result = subprocess.run([sys.executable, SCRIPT, "charge"], capture_output=True, text=True)
    assert result.returncode != 0
