import pytest

from measure.record import RecordError, figures

LOG = """selfcal tt: irr_db=43.2, image_mv=1.5, ready_us=2.53
row selfcal, met on the schematic: 43.2 (at least 42) at tt
"""


def test_reads_every_figure():
    values = figures(LOG, "selfcal", "tt")
    assert values == {"irr_db": 43.2, "image_mv": 1.5, "ready_us": 2.53}


def test_other_corner_is_missing():
    with pytest.raises(RecordError):
        figures(LOG, "selfcal", "ss_cold")


def test_garbled_figure_fails():
    with pytest.raises(RecordError):
        figures("selfcal tt: irr_db=none\n", "selfcal", "tt")
