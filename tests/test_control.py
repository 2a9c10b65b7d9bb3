import pytest

from model.control import ControlError, calibrated_control


def test_known_line():
    # 25 deg per volt through 94 deg at zero control: 90 deg at -0.16 V.
    control, slope = calibrated_control(-0.2, 89.0, 0.2, 99.0)
    assert slope == pytest.approx(25.0)
    assert control == pytest.approx(-0.16)


def test_probe_order_does_not_matter():
    a, _ = calibrated_control(-0.2, 89.0, 0.2, 99.0)
    b, _ = calibrated_control(0.2, 99.0, -0.2, 89.0)
    assert a == pytest.approx(b)


def test_negative_slope_moves_the_other_way():
    control, slope = calibrated_control(-0.2, 99.0, 0.2, 89.0)
    assert slope == pytest.approx(-25.0)
    assert control == pytest.approx(0.16)


def test_flat_delay_pair_fails():
    with pytest.raises(ControlError):
        calibrated_control(-0.2, 94.0, 0.2, 94.0)
    with pytest.raises(ControlError):
        calibrated_control(0.2, 90.0, 0.2, 94.0)
