import csv

import pytest

from measure.crossed import CrossedError, figures, main, records

LOG = """stab_aux ss_cold_low: dc_loop_gain_db=31.223, pm_deg=66.659, ugf_mhz=92.395
stab_aux ff_hot_1v62: dc_loop_gain_db=30.65, pm_deg=41.5, ugf_mhz=61.552
rfmix ss_cold_low: gain_db=8.3971, tail_v=0.18447, tr1=6.1e-08..6.2e-08
rfmix ff_hot_1v62: ngspice: Error: no such vector gain, Error: no such vector tail
row aux_cmfb_pm, missed on the schematic: 41.5 deg (at least 45) at ff_hot_1v62; 2 values from 41.5 to 66.659
Not a sign-off. Schematic of rfmix, auxmix; runs in build/signoff/crossed/spec
"""

BENCHES = ["stab_aux", "rfmix"]
CORNERS = ["ss_cold_low", "ff_hot_1v62"]
ROWS = {"stab_aux.pm_deg": "aux_cmfb_pm"}

CONFIG = """kind = "models"
[[corner]]
name = "ss_cold_low"
[[corner]]
name = "ff_hot_1v62"
[[bench]]
name = "stab_aux"
[[bench]]
name = "rfmix"
[[spec]]
name = "aux_cmfb_pm"
figure = "stab_aux.pm_deg"
min = 45
"""


def test_reads_known_figures():
    table, failed = records(LOG, BENCHES, CORNERS, ROWS, "cmd")
    values = {(r[0], r[1], r[2]): r[3] for r in table}
    assert values[("stab_aux", "ss_cold_low", "dc_loop_gain_db")] == "31.223"
    assert values[("stab_aux", "ff_hot_1v62", "pm_deg")] == "41.5"
    assert values[("rfmix", "ss_cold_low", "tail_v")] == "0.18447"
    assert values[("rfmix", "ss_cold_low", "tr1")] == "6.1e-08..6.2e-08"
    assert failed == ["rfmix at ff_hot_1v62"]


def test_row_verdict_and_failed_run_are_kept():
    table, _ = records(LOG, BENCHES, CORNERS, ROWS, "cmd")
    margin = [r for r in table if r[2] == "pm_deg"]
    assert {r[5] for r in margin} == {"aux_cmfb_pm"}
    assert {r[6] for r in margin} == {"missed on the schematic"}
    assert {r[7] for r in margin} == {"41.5 deg (at least 45) at ff_hot_1v62; 2 values from 41.5 to 66.659"}
    crashed = [r for r in table if r[0] == "rfmix" and r[1] == "ff_hot_1v62"]
    assert len(crashed) == 1 and crashed[0][6] == "run failed"
    assert crashed[0][7].startswith("ngspice: Error")
    assert all(r[4] == "schematic of rfmix, auxmix" for r in table)


def test_missing_figure_of_a_row_is_listed():
    log = LOG.replace(", pm_deg=66.659", "")
    table, _ = records(log, BENCHES, CORNERS, ROWS, "cmd")
    empty = [r for r in table if r[2] == "pm_deg" and r[1] == "ss_cold_low"]
    assert len(empty) == 1 and empty[0][3] == ""


def test_missing_line_fails():
    log = LOG.replace("stab_aux ff_hot_1v62:", "stab_aux ff_hot:")
    with pytest.raises(CrossedError):
        records(log, BENCHES, CORNERS, ROWS, "cmd")


@pytest.mark.parametrize("item", ["gain_db=none", "gain_db 8.4", "gain_db=8.4.1", "=8.4"])
def test_garbled_figure_fails(item):
    with pytest.raises(CrossedError):
        figures(item, "rfmix", "tt")


def test_main_writes_csv_and_reports_failed_run(tmp_path):
    config = tmp_path / "crossed.toml"
    config.write_text(CONFIG)
    log = tmp_path / "crossed.log"
    log.write_text(LOG)
    out = tmp_path / "crossed.csv"
    assert main(["crossed", str(config), str(log), str(out), "signoff sim x"]) == 1
    with open(out) as handle:
        rows = list(csv.DictReader(handle))
    assert rows[0]["command"] == "signoff sim x"
    assert any(r["figure"] == "ugf_mhz" and r["value"] == "92.395" for r in rows)


def test_main_fails_on_missing_log(tmp_path):
    config = tmp_path / "crossed.toml"
    config.write_text(CONFIG)
    out = tmp_path / "crossed.csv"
    assert main(["crossed", str(config), str(tmp_path / "none.log"), str(out), "x"]) == 1
    assert not out.exists()
