import math

import pytest

from measure.mismatch import MismatchError
from measure.split import rows, split

MODEL = {"t_curve_mv_per_v2": 0.0, "t_slope_mv_per_v": -20.0, "t_zero_mv": 3.0, "d_curve_mv_per_v2": 0.0,
         "d_slope_mv_per_v": 1.0, "d_zero_mv": 0.5, "wanted_mv": 200.0}


def test_known_split():
    # at 0.1 V: t = 1 mV, d = 0.6 mV, so theta = 10 mrad and delta = 0.6 %
    parts = split({"vc_held_mv": 100.0, "irr_db": 40.0, "wanted_mv": 200.0}, MODEL)
    assert parts["theta_deg"] == pytest.approx(math.degrees(0.01))
    assert parts["delta_pct"] == pytest.approx(0.6)
    assert parts["gain_share"] == pytest.approx(0.36 / 1.36)
    assert parts["split_irr_db"] == pytest.approx(10 * math.log10(4 / 1.36e-4))


def test_curvature_counts_at_the_held_control():
    # 50 mV/V^2 of curvature adds 0.5 mV to t at 0.1 V: theta = 15 mrad
    bent = dict(MODEL, t_curve_mv_per_v2=50.0)
    parts = split({"vc_held_mv": 100.0, "irr_db": 40.0, "wanted_mv": 200.0}, bent)
    assert parts["theta_deg"] == pytest.approx(math.degrees(0.015))
    assert parts["delta_pct"] == pytest.approx(0.6)


def test_sign_of_the_control_matters():
    plus = split({"vc_held_mv": 100.0, "irr_db": 0, "wanted_mv": 0}, MODEL)
    minus = split({"vc_held_mv": -100.0, "irr_db": 0, "wanted_mv": 0}, MODEL)
    assert plus["theta_deg"] == pytest.approx(math.degrees(0.01))
    assert minus["theta_deg"] == pytest.approx(math.degrees(0.05))


def write(folder, seed, text, log="run.log"):
    sample = folder / f"tt_sample_{seed}"
    sample.mkdir(parents=True)
    (sample / log).write_text(text)


def test_seeds_pair_up_and_a_missing_run_is_listed(tmp_path):
    wake, model = tmp_path / "wake", tmp_path / "model"
    model_log = "".join(f"{key} = {value}\n" for key, value in MODEL.items())
    for seed in (2, 1):
        write(wake, seed, "irr_db = 41.5\nvc_held_mv = 100\nwanted_mv = 201\n")
    write(model, 1, model_log, "command.log")
    table = rows(wake, model, "tt")
    assert [row["seed"] for row in table] == [1, 2]
    assert table[0]["status"] == "ran" and table[0]["irr_db"] == 41.5
    assert table[1]["status"].startswith("failed")


def test_garbled_model_log_fails(tmp_path):
    wake, model = tmp_path / "wake", tmp_path / "model"
    write(wake, 1, "irr_db = 41.5\nvc_held_mv = 100\nwanted_mv = 201\n")
    write(model, 1, "t_slope_mv_per_v = x\n", "command.log")
    assert rows(wake, model, "tt")[0]["status"].startswith("failed: no")
    with pytest.raises(MismatchError):
        rows(tmp_path / "nothing", model, "tt")
