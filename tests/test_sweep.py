import pytest

from measure.sweep import SweepError, table

HEADER = "vc_v,ron_vcp_kohm,ron_vcn_kohm"
LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
vc_v,ron_vcp_kohm,ron_vcn_kohm
No. of Data Rows : 1
0.60,0.9116,0.9120
Note: Starting dynamic gmin stepping
0.65,1.463,1.47
ron_worst_kohm = 1.47
"""


def test_rows_after_the_header_in_order():
    assert table(LOG, HEADER) == [[0.60, 0.9116, 0.9120], [0.65, 1.463, 1.47]]


def test_missing_header_fails():
    with pytest.raises(SweepError):
        table(LOG, "vc_v,ron_kohm")


def test_garbled_row_fails():
    with pytest.raises(SweepError):
        table(LOG.replace("0.65,1.463", "0.65,nan?"), HEADER)


def test_header_without_rows_fails():
    with pytest.raises(SweepError):
        table("vc_v,ron_vcp_kohm,ron_vcn_kohm\nNote: done\n", HEADER)
