import csv
import importlib.util
import io
from contextlib import redirect_stdout
from pathlib import Path

import pytest

from measure.curves import CurvesError, main, records, table
from model.control import ControlError

ROOT = Path(__file__).resolve().parent.parent

HEADER = "control_v,phase_deg,correction_deg"
LOG = """ngspice run: quadrature
control_v,phase_deg,correction_deg
-0.34,101.5,7.25
0,94.25,0
0.34,86.5,-7.75
up_deg = 7.75
"""


def sweep_module():
    spec = importlib.util.spec_from_file_location("sweep", ROOT / "benches" / "curves" / "sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_log(build, corner, text):
    folder = build / "spec" / "delay_sweep" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


# TABLE
def test_rows_below_the_header_in_order():
    assert table(LOG, HEADER) == [[-0.34, 101.5, 7.25], [0.0, 94.25, 0.0], [0.34, 86.5, -7.75]]


def test_missing_header_fails():
    with pytest.raises(CurvesError):
        table(LOG, "control_v,phase_deg")


def test_short_row_fails():
    with pytest.raises(CurvesError):
        table(LOG.replace("0,94.25,0", "0,94.25"), HEADER)


def test_unreadable_row_fails():
    with pytest.raises(CurvesError):
        table(LOG.replace("86.5", "86.5?"), HEADER)


def test_nan_row_fails():
    with pytest.raises(CurvesError):
        table(LOG.replace("86.5", "nan"), HEADER)


def test_header_without_rows_fails():
    with pytest.raises(CurvesError):
        table(HEADER + "\nup_deg = 7.75\n", HEADER)


# RECORDS
def test_corners_in_the_order_asked(tmp_path):
    write_log(tmp_path, "tt", LOG)
    write_log(tmp_path, "ss_cold", LOG.replace("101.5", "99.5"))
    found = records(tmp_path, "delay_sweep", ["ss_cold", "tt"], HEADER)
    assert [(corner, reason) for corner, _, reason in found] == [("ss_cold", ""), ("tt", "")]
    assert found[0][1][0][1] == 99.5
    assert found[1][1][0][1] == 101.5


def test_missing_corner_is_a_failed_entry(tmp_path):
    write_log(tmp_path, "tt", LOG)
    found = records(tmp_path, "delay_sweep", ["tt", "ff_cold"], HEADER)
    assert found[1][0] == "ff_cold"
    assert found[1][1] == []
    assert "command.log" in found[1][2]


def run_main(argv):
    out = io.StringIO()
    with redirect_stdout(out):
        status = main(["curves"] + argv)
    return status, list(csv.reader(io.StringIO(out.getvalue())))


def test_csv_carries_status_netlist_and_command(tmp_path):
    write_log(tmp_path, "tt", LOG)
    status, rows = run_main([str(tmp_path), "delay_sweep", "tt", HEADER, "schematic", "make curves"])
    assert status == 0
    assert rows[0] == ["corner", "control_v", "phase_deg", "correction_deg", "status", "netlist",
                       "command"]
    assert rows[3] == ["tt", "0.34", "86.5", "-7.75", "ran", "schematic", "make curves"]


def test_failed_corner_is_recorded_and_fails(tmp_path):
    write_log(tmp_path, "tt", LOG)
    write_log(tmp_path, "ss_hot", "sweep: quadrature: ngspice exit 1\n")
    status, rows = run_main([str(tmp_path), "delay_sweep", "ss_hot,tt", HEADER, "schematic", "x"])
    assert status == 1
    assert rows[1][:4] == ["ss_hot", "", "", ""]
    assert rows[1][4].startswith("failed: ")
    assert [row[0] for row in rows[2:]] == ["tt"] * 3


def test_main_fails_on_a_missing_log(tmp_path):
    status, rows = run_main([str(tmp_path), "delay_sweep", "tt", HEADER, "schematic", "x"])
    assert status == 1
    assert rows[1][4].startswith("failed: ")


# HELD PLATES AND SQUARING CONTROL
def test_plates_symmetric_below_the_clip():
    sweep = sweep_module()
    vcp, vcn = sweep.plates(0.1, 1.8)
    assert vcp - vcn == pytest.approx(0.1)
    assert (vcp + vcn) / 2 == pytest.approx(8 / 13 * 1.8)


def test_plates_clip_the_upper_plate_either_way():
    sweep = sweep_module()
    common = 8 / 13 * 1.8
    vcp, vcn = sweep.plates(0.34, 1.8)
    assert vcp == pytest.approx(common + 0.117)
    assert vcn == pytest.approx(common - 0.223)
    vcp, vcn = sweep.plates(-0.34, 1.8)
    assert vcn == pytest.approx(common + 0.117)
    assert vcp == pytest.approx(common - 0.223)


def test_plates_beyond_the_reach_fail():
    with pytest.raises(ValueError):
        sweep_module().plates(0.3, 1.62)


def test_squaring_control_between_the_bracketing_points():
    sweep = sweep_module()
    assert sweep.squaring_control([-0.2, 0.0, 0.2], [101.0, 96.0, 86.0]) == pytest.approx(0.12)
    assert sweep.squaring_control([-0.2, 0.0, 0.2], [79.0, 84.0, 94.0]) == pytest.approx(0.12)


def test_squaring_control_out_of_reach_fails():
    with pytest.raises(ControlError):
        sweep_module().squaring_control([-0.2, 0.0, 0.2], [110.0, 105.0, 100.0])


# PLOT SCRIPT
def plots_module():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_without_its_waveforms_fails(tmp_path, capsys):
    assert plots_module().main(["plots", str(tmp_path), "--only", "wakeup_control"]) == 1
    assert "wakeup_control" in capsys.readouterr().err


def test_plot_without_its_record_fails(tmp_path, capsys):
    status = plots_module().main(["plots", str(tmp_path), "--runs", str(tmp_path), "--only",
                                  "irr_vs_phase,delay_vs_control"])
    assert status == 1
    error = capsys.readouterr().err
    assert "irr_sweep.csv" in error and "delay_sweep.csv" in error


def test_hold_figures_missing_from_the_model_run_fail(tmp_path, capsys):
    folder = tmp_path / "spec" / "model" / "tt_temp_105"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("theta_start_deg = 0.7\ndroop_mv = 1.9\n")
    assert plots_module().main(["plots", str(tmp_path), "--only", "hold_droop"]) == 1
    assert "droop_deg" in capsys.readouterr().err
