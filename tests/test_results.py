import pytest

from doc import results

CONFIG = """
[[spec]]
name = "gain"
figure = "irr.gain_db"
min = 6
unit = "dB"

[[spec]]
name = "wakeup"
figure = "model.wakeup_us"
max = 3
unit = "us"
"""

VALUES = """row,where,value,unit,netlist
gain,tt,15.02,dB,extracted
gain,ss_cold,18.2,dB,extracted
wakeup,tt,2.75,us,schematic
wakeup,ss_cold,2.75,us,schematic
"""


def write(tmp_path, config=CONFIG, values=VALUES):
    (tmp_path / "c.toml").write_text(config)
    (tmp_path / "v.csv").write_text(values)
    return tmp_path / "c.toml", tmp_path / "v.csv"


def test_table_has_a_column_per_corner(tmp_path):
    config, values = write(tmp_path)
    text = results.table(config, values, ["tt", "ss_cold"])
    lines = text.splitlines()
    assert lines[2] == "| gain | irr.gain_db | >= 6 | dB | 15.02 | 18.2 | extracted detmix |"
    assert lines[3] == "| wakeup | model.wakeup_us | <= 3 | us | 2.75 | 2.75 | model |"


def test_missing_row_fails(tmp_path):
    config, values = write(tmp_path, values=VALUES.replace("wakeup", "sleep"))
    with pytest.raises(results.ResultsError):
        results.table(config, values, ["tt"])


def test_empty_values_fail(tmp_path):
    config, values = write(tmp_path, values="row,where,value,unit,netlist\n")
    with pytest.raises(results.ResultsError):
        results.table(config, values, ["tt"])
