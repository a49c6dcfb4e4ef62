import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spice_run  # noqa: E402

LOG = "csa_top_v           =  9.158066e-01 at=  2.255784e-05\ncsa_top_v = 9.1580660000e-01\n"


def test_figure_reads_the_first_value():
    assert spice_run.figure(LOG, "csa_top_v", "run", "test") == pytest.approx(0.9158066)


@pytest.mark.parametrize("log", ["", "other = 1\n", "csa_top_v = nan\n", "csa_top_v = high\n",
                                 " x csa_top_v = 1\n"])
def test_figure_missing_or_garbled_fails(log):
    with pytest.raises(SystemExit):
        spice_run.figure(log, "csa_top_v", "run", "test")


def test_figure_among_others():
    assert spice_run.figure("peak_mv = 2.65e+01\npin_headroom_mv = 612.5\n", "pin_headroom_mv", "x", "test") == 612.5


@pytest.mark.parametrize("log", ["peak_mv = 26.5\n", "pin_headroom_mv = none\n"])
def test_failure_names_the_figure(log):
    with pytest.raises(SystemExit, match="pin_headroom_mv"):
        spice_run.figure(log, "pin_headroom_mv", "x", "test")



# RUNS
DECK = "* two outputs\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nwrdata {0} v(a)\nwrdata {1} v(a)\n.endc\n.end\n"


def test_run_checks_every_output(tmp_path):
    (tmp_path / "second.txt").write_text("stale\n")
    text = DECK.format("first.txt", "other.txt")
    with pytest.raises(SystemExit, match="see two.log"):
        spice_run.run(str(tmp_path), "two", text, ("first.txt", "second.txt"), "test")
    assert not (tmp_path / "second.txt").exists()


def test_run_with_every_output_written(tmp_path):
    text = DECK.format("first.txt", "second.txt")
    spice_run.run(str(tmp_path), "two", text, ("first.txt", "second.txt"), "test")
    assert (tmp_path / "first.txt").exists() and (tmp_path / "second.txt").exists()
