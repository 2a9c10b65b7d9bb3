import math

import pytest

from measure.offset import (hold_capacitance, integration_current, mim_capacitance,
                            parse_figures, residual_degrees)

NETLIST = """
.subckt other A B VSS
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends other
.subckt detmix INP INN LOP LON VCP VCN IB EN OC TRK RSTH VDD VSS
XC7 yp VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC9 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC10 VCN VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42
.ends detmix
"""


def test_mim_capacitance_known_value():
    # 2 fF/um2 over 1764 um2 plus 0.19 fF/um over 168 um
    assert mim_capacitance(42, 42) == pytest.approx(3.5599e-12, rel=1e-4)


def test_hold_capacitance_reads_the_vcp_plate():
    assert hold_capacitance(NETLIST) == pytest.approx(mim_capacitance(42, 42), rel=1e-9)


def test_integration_current_sign_and_scale():
    # 3 pF ramped by +2 mV in 100 ns takes +60 nA; a falling ramp gives the opposite sign
    assert integration_current(3e-12, 0.1, 0.102, 100e-9) == pytest.approx(60e-9, rel=1e-9)
    assert integration_current(3e-12, 0.102, 0.1, 100e-9) == pytest.approx(-60e-9, rel=1e-9)


def test_residual_known_answer():
    # 300 nA per mV from the tone, 60 nA residual: 0.2 mV at the input, 0.1 deg at 2 mV/deg
    assert residual_degrees(60e-9, 360e-9) == pytest.approx(0.1, rel=1e-9)
    assert residual_degrees(-60e-9, 240e-9) == pytest.approx(-0.1, rel=1e-9)


def test_residual_from_synthetic_ramps():
    capacitance = 3.56e-12
    window = 2 / 14.8e6
    residual_slope = 0.004 / window
    tone_slope = residual_slope + 0.02 / window
    current_residual = integration_current(capacitance, 0.0, residual_slope * window, window)
    current_tone = integration_current(capacitance, 0.5, 0.5 + tone_slope * window, window)
    assert residual_degrees(current_residual, current_tone) == pytest.approx(0.1, rel=1e-9)


def test_tone_without_gain_fails():
    with pytest.raises(ValueError):
        residual_degrees(60e-9, 60e-9)
    with pytest.raises(ValueError):
        residual_degrees(60e-9, 10e-9)


def test_parse_figures_reads_and_rejects():
    text = "vd_res_start = 1.5e-03\nvd_res_end = -2e-4\n"
    values = parse_figures(text, ["vd_res_start", "vd_res_end"])
    assert math.isclose(values["vd_res_end"], -2e-4)
    with pytest.raises(ValueError, match="missing value: vd_tone_end"):
        parse_figures(text, ["vd_tone_end"])
    with pytest.raises(ValueError):
        parse_figures("vd_res_start = $&vd_res_start\n", ["vd_res_start"])
    with pytest.raises(ValueError, match="garbled"):
        parse_figures("vd_res_start = 1.2.3\n", ["vd_res_start"])


def test_missing_hold_capacitor_fails():
    with pytest.raises(ValueError, match="no detmix"):
        hold_capacitance(".subckt other A VSS\n.ends other\n")
    with pytest.raises(ValueError, match="no cap_mim_m3_1 on VCP"):
        hold_capacitance(".subckt detmix VCP VSS\nXR1 VCP VSS r w=1 l=1\n.ends detmix\n")
