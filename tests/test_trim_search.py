import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import trim_search  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "trim_search.py")


def falling(slope, offset):
    """Peaking time in seconds that falls by `slope` ns per code, with calls counted."""
    calls = []

    def peaking(code):
        calls.append(code)
        return (offset - slope * code) * 1e-9
    return peaking, calls


# SEARCH
def test_known_code_is_found():
    # 404 ns at code 0 and 4 ns per code put 300 ns exactly at code 26
    peaking, _ = falling(4.0, 404.0)
    assert trim_search.search(peaking, 300e-9, 63) == (26, 0)


def test_nearer_neighbour_wins():
    # 301 ns at code 33 and 298 ns at code 34
    peaking, _ = falling(3.0, 400.0)
    assert trim_search.search(peaking, 298.6e-9, 63) == (34, 0)
    assert trim_search.search(peaking, 301.4e-9, 63) == (33, 0)


def test_a_doubled_slope_moves_the_code():
    peaking, _ = falling(8.0, 404.0)
    assert trim_search.search(peaking, 300e-9, 63) == (13, 0)


def test_curved_trim_law():
    # 280 ns plus 200 ns / (code + 1) is 300 ns at code 9, and with 400 ns at code 19
    assert trim_search.search(lambda code: (280 + 200 / (code + 1)) * 1e-9, 300e-9, 63) == (9, 0)
    assert trim_search.search(lambda code: (280 + 400 / (code + 1)) * 1e-9, 300e-9, 63) == (19, 0)


def test_search_runs_six_codes_once_each():
    peaking, calls = falling(1.0, 340.0)
    assert trim_search.search(peaking, 300e-9, 63) == (40, 0)
    assert len(calls) == 6
    assert len(set(calls)) == 6


@pytest.mark.parametrize("slope, offset, code", [(1.0, 250.0, 1), (1.0, 400.0, 63)])
def test_out_of_range_stops_at_an_end(slope, offset, code):
    peaking, calls = falling(slope, offset)
    assert trim_search.search(peaking, 300e-9, 63) == (code, 1)
    assert code in calls
    assert len(calls) == 6


def test_end_code_inside_the_range_is_not_flagged():
    # code 63 gives 300.5 ns, beyond the target, then 299.6 ns, which codes 62 and 63 bracket
    peaking, _ = falling(1.0, 363.5)
    assert trim_search.search(peaking, 300e-9, 63) == (63, 1)
    peaking, _ = falling(1.0, 362.6)
    assert trim_search.search(peaking, 300e-9, 63) == (63, 0)


def test_rising_peaking_time_fails():
    peaking, _ = falling(-4.0, 200.0)
    with pytest.raises(SystemExit, match="rises"):
        trim_search.search(peaking, 300e-9, 63)


# DAC
def test_code_current():
    assert trim_search.code_current(10) == pytest.approx(1e-6)
    assert trim_search.code_current(trim_search.CODES) == pytest.approx(6.3e-6)


@pytest.mark.parametrize("code", [0, 64, -3])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(SystemExit, match="outside"):
        trim_search.code_current(code)


# DECK
def test_deck_sets_temperature_and_trim():
    with open(trim_search.DECK) as stream:
        text = trim_search.deck(stream.read(), "/h.spice", "/n.spice", 70, "250f", 25)
    assert text.index('.include "/n.spice"') < text.index(".include benches/channel_setup.inc")
    assert text.index("channel_setup.inc") < text.index('.include "/h.spice"') < text.index(".temp 70")
    assert text.index(".temp 70") < text.index(".param cdet=250f idac=2.5e-06") < text.index(".control")
    assert "csa_core.spice" not in text
    assert ".param vdd" not in text


def test_search_deck_sets_the_supply_after_the_header():
    with open(trim_search.DECK) as stream:
        text = trim_search.deck(stream.read(), "/h.spice", "/n.spice", 27, "450f", 10, 1.2)
    assert text.index('.include "/h.spice"') < text.index(".param vdd=1.2") < text.index(".control")


def test_bench_feeds_the_pin_from_a_mirror():
    with open(trim_search.DECK) as stream:
        text = stream.read()
    assert "itrim vdd trim" not in text
    assert ".param itrim=0" in text
    assert "iref dacref 0 {idac}" in text
    assert "xpdacout trim dacref vdd vdd sg13_lv_pmos" in text
    assert "let pin_headroom_mv = (vdd_v - pin_v) * 1000" in text
    assert "print peak_mv pin_headroom_mv" in text


def test_noise_deck_takes_the_corner_netlist_and_the_code():
    with open(trim_search.NOISE_DECK) as stream:
        text = trim_search.noise_deck(stream.read(), "/h.spice", "/n.spice", 70, 1.08, 5)
    assert "csa_core.spice" not in text
    assert text.count("channel.spice") == 1
    assert text.index('.include "/n.spice"') < text.index(".include benches/channel_setup.inc")
    assert text.index("itrim=1u") < text.index('.include "/h.spice"') < text.index(".temp 70")
    assert text.index(".param vdd=1.08") < text.index(".param cdet=450f ileak=100p itrim=5e-07")
    assert text.index("itrim=5e-07") < text.index(".control")


def test_noise_deck_without_its_cell_includes_fails():
    with pytest.raises(SystemExit, match="core and the channel"):
        trim_search.noise_deck("* noise\n.control\n.endc\n", "/h.spice", "/n.spice", 0, 1.32, 10)


def test_noise_crossings_take_in_every_supply_and_temperature_end():
    assert sorted(trim_search.NOISE_CROSSINGS) == [(0, 1.08), (0, 1.32), (70, 1.08), (70, 1.32)]


# COMMAND LINE
def run(env):
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_missing_variable_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = run(env)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    result = run(env)
    assert result.returncode != 0
    assert "no file" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt channel VDD VSS IN OUT\nxq OUT IN nowhere\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    result = run(env)
    assert result.returncode != 0
    assert "trim_search:" in result.stderr


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.zeros((5, 3)))
    with pytest.raises(SystemExit):
        trim_search.pulse_shape.load_wave(str(path))
