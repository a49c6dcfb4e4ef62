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


def test_table_known_answer(tmp_path):
    config, values = write(tmp_path)
    lines = datasheet_table.table([(config, values)]).splitlines()
    gain = next(line.split() for line in lines if line.startswith("gain "))
    assert gain[1:5] == ["100.1", "111.7", "120", "mV/fC"]
    assert " ".join(gain[5:8]) == "80 to 130"
    assert "extracted core" in " ".join(gain)
    model = next(line for line in lines if line.startswith("model_gain"))
    assert model.split()[1:4] == ["99.5", "108.2", "108.2"] and " model " in model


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
