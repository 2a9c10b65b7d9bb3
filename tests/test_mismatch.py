import pytest

from measure.mismatch import MismatchError, rows, sample_figures

RUN_LOG = """No. of Data Rows : 311
t_ready             =  2.537600e-06
ready_us = 2.5376
vc_held_mv = 115.02
vcm_held_mv = nan
"""
POST_LOG = "irr_db = 53.6100\nimage_mv = 0.4500\n"


def make_sample(root, seed, run_log=RUN_LOG, post_log=POST_LOG):
    folder = root / f"tt_sample_{seed}"
    folder.mkdir()
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_deck_and_post_figures_are_read(tmp_path):
    values = sample_figures(make_sample(tmp_path, 1))
    assert values == {"t_ready": 2.5376e-06, "ready_us": 2.5376, "vc_held_mv": 115.02,
                      "irr_db": 53.61, "image_mv": 0.45}


def test_samples_in_seed_order_and_a_failed_one_is_kept(tmp_path):
    make_sample(tmp_path, 10)
    make_sample(tmp_path, 2, post_log=None)
    table = rows(tmp_path, "tt", ["irr_db", "ready_us"])
    assert [row[0] for row in table] == [2, 10]
    assert table[0][1] == "" and table[0][-1] == "failed: no irr_db"
    assert table[1][1:3] == [53.61, 2.5376] and table[1][-1] == "ran"


def test_garbled_value_is_not_a_figure(tmp_path):
    make_sample(tmp_path, 1)
    table = rows(tmp_path, "tt", ["vcm_held_mv"])
    assert table[0][-1] == "failed: no vcm_held_mv"


def test_no_samples_fails(tmp_path):
    with pytest.raises(MismatchError):
        rows(tmp_path, "tt", ["irr_db"])


def test_sample_without_a_run_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(MismatchError):
        rows(tmp_path, "tt", ["irr_db"])
