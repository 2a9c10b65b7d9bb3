import math

import pytest

from measure.offset import K_IF_MV_PER_DEG, parse_figures, ramp_rate, residual_degrees

WINDOW = 2 / 14.8e6


def test_k_if_not_above_simulated_typical():
    # 216.5 mV wanted tone at typical
    assert K_IF_MV_PER_DEG <= 216.5 * math.pi / 360


def test_ramp_rate_sign_and_scale():
    assert ramp_rate(0.1, 0.102, 100e-9) == pytest.approx(2e4, rel=1e-9)
    assert ramp_rate(0.102, 0.1, 100e-9) == pytest.approx(-2e4, rel=1e-9)
    with pytest.raises(ValueError):
        ramp_rate(0.1, 0.2, 0)


def test_residual_known_answer():
    # tone adds 20 mV per window per mV, residual 3.7 mV per window: 0.185 mV at the input,
    # 0.1 deg at 1.85 mV/deg
    rate_residual = ramp_rate(0.0, 0.0037, WINDOW)
    rate_tone = ramp_rate(0.5, 0.5 + 0.0037 + 0.020, WINDOW)
    assert residual_degrees(rate_residual, rate_tone) == pytest.approx(0.1, rel=1e-9)


def test_residual_sign_follows_the_residual():
    rate_residual = ramp_rate(0.0, -0.0037, WINDOW)
    rate_tone = ramp_rate(0.0, -0.0037 + 0.020, WINDOW)
    assert residual_degrees(rate_residual, rate_tone) == pytest.approx(-0.1, rel=1e-9)


def test_swapped_windows_do_not_pass_as_the_same_answer():
    rate_residual = ramp_rate(0.0, 0.0037, WINDOW)
    rate_tone = ramp_rate(0.0, 0.0237, WINDOW)
    assert residual_degrees(rate_residual, rate_tone) == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(ValueError):
        residual_degrees(rate_tone, rate_residual)


def test_tone_amplitude_and_k_if_scale_the_answer():
    rate_residual, rate_tone = 1e4, 1e4 + 2e5
    base = residual_degrees(rate_residual, rate_tone)
    assert residual_degrees(rate_residual, rate_tone, tone_mv=2.0) == pytest.approx(2 * base)
    assert residual_degrees(rate_residual, rate_tone, k_if=3.7) == pytest.approx(base / 2)


def test_tone_without_gain_fails():
    with pytest.raises(ValueError):
        residual_degrees(1e4, 1e4)
    with pytest.raises(ValueError):
        residual_degrees(1e4, 5e3)


def test_parse_figures_reads_and_rejects():
    text = "vd_res_start = 1.5e-03\nvd_res_end = -2e-4\n"
    values = parse_figures(text, ["vd_res_start", "vd_res_end"])
    assert math.isclose(values["vd_res_end"], -2e-4)
    with pytest.raises(ValueError, match="missing value: vd_tone_end"):
        parse_figures(text, ["vd_tone_end"])
    with pytest.raises(ValueError, match="garbled"):
        parse_figures("vd_res_start = $&vd_res_start\n", ["vd_res_start"])
    with pytest.raises(ValueError, match="garbled"):
        parse_figures("vd_res_start = 1.2.3\n", ["vd_res_start"])
    with pytest.raises(ValueError, match="missing"):
        parse_figures("vd_res_start =\n", ["vd_res_start"])
