import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table  # noqa: E402

CONFIG = '''
[[bench]]
name = "model"
command = "true"

[[spec]]
name = "gain"
figure = "pulse.gain_mv_fc"
min = 80
max = 130
unit = "mV/fC"

[[spec]]
name = "model_gain"
figure = "model.gain_mv_fc"
max = 130
unit = "mV/fC"
'''

VALUES = """row,where,value,unit,netlist
gain,tt cdet=250f,111.7,mV/fC,schematic
gain,ss cdet=250f,120.0,mV/fC,schematic
gain,ff cdet=450f,100.1,mV/fC,schematic
model_gain,tt,108.2,mV/fC,schematic
model_gain,ff,99.5,mV/fC,schematic
"""


def write(tmp_path, config=CONFIG, values=VALUES):
    config_path = tmp_path / "config.toml"
    values_path = tmp_path / "values.csv"
    config_path.write_text(config)
    values_path.write_text(values)
    return str(config_path), str(values_path)


def rows_of(text):
    """Cells of each row of the list table, by row name."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
            if len(current) == 9:
                rows[current[1].strip("`")] = current
    return rows


def test_table_known_answer(tmp_path):
    config, values = write(tmp_path)
    rows = rows_of(datasheet_table.table([(config, values)]))
    assert rows["gain"][2:7] == ["100.1", "111.7", "120", "mV/fC", "80 to 130"]
    assert rows["gain"][7] == "extracted core"
    assert rows["model_gain"][2:5] == ["99.5", "108.2", "108.2"] and rows["model_gain"][7] == "model"
    assert rows["model_gain"][8] == "config"


def test_layout_and_mismatch_rows(tmp_path):
    config = CONFIG + '''
[[spec]]
name = "spread"
figure = "baseline.out_mv"
max = 10
unit = "mV"
samples = 30
'''
    values = VALUES.replace("schematic", "layout") + '''spread,"tt, sample 1",4.0,mV,layout
spread,"tt, sample 2",6.0,mV,layout
'''
    config_path, values_path = write(tmp_path, config, values)
    rows = rows_of(datasheet_table.table([(config_path, values_path)]))
    assert rows["gain"][7] == "extracted layout"
    assert rows["spread"][2:5] == ["4", "5 (mean)", "6"]


def test_missing_row_value_fails(tmp_path):
    config, values = write(tmp_path, values="\n".join(VALUES.splitlines()[:4]) + "\n")
    with pytest.raises(SystemExit):
        datasheet_table.table([(config, values)])


@pytest.mark.parametrize("bad", ["gain,tt,high,mV/fC,schematic", "gain,tt,nan,mV/fC,schematic"])
def test_garbled_value_fails(tmp_path, bad):
    config, values = write(tmp_path, values=VALUES + bad + "\n")
    with pytest.raises(SystemExit):
        datasheet_table.table([(config, values)])


def test_missing_file_fails(tmp_path):
    config, _ = write(tmp_path)
    with pytest.raises(SystemExit):
        datasheet_table.table([(config, str(tmp_path / "none.csv"))])
