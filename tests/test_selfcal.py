import math

import numpy as np
import pytest

from measure import selfcal
from measure.selfcal import RippleError, ripple, track_opening


def control_wave(time, beat_mv=1.5, chop_mv=0.4):
    """Settling control with the 6.8 MHz beat and the 14.8 MHz chopping on it."""
    settle = 0.115 - 0.02 * np.exp(-time / 400e-9)
    beat = beat_mv * 1e-3 * np.sin(2 * math.pi * 6.8e6 * time + 0.3)
    chop = chop_mv * 1e-3 * np.sin(2 * math.pi * 14.8e6 * time)
    return settle + beat + chop


def test_beat_peak_read_beside_the_settling_trend():
    time = np.linspace(0, 3e-6, 30001)
    peak, peak_to_peak = ripple(time, control_wave(time, chop_mv=0), opening=2.5e-6)
    assert peak == pytest.approx(1.5e-3, rel=0.05)
    assert peak_to_peak == pytest.approx(3.0e-3, rel=0.05)


def test_chopping_adds_to_the_peak():
    time = np.linspace(0, 3e-6, 30001)
    alone, _ = ripple(time, control_wave(time, chop_mv=0), opening=2.5e-6)
    both, _ = ripple(time, control_wave(time, chop_mv=0.4), opening=2.5e-6)
    assert both > alone + 0.2e-3


def test_window_shorter_than_two_beats_fails():
    time = np.linspace(0, 3e-6, 30001)
    with pytest.raises(RippleError):
        ripple(time, control_wave(time), opening=2.5e-6, span=150e-9)


def test_window_before_the_waveform_fails():
    time = np.linspace(0, 3e-6, 30001)
    with pytest.raises(RippleError):
        ripple(time, control_wave(time), opening=0.2e-6)


def test_track_opening_interpolates_the_falling_edge():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    trk = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert track_opening(time, trk, 0.9) == pytest.approx(2.5e-9)


def test_track_never_opening_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(RippleError):
        track_opening(time, np.full(11, 1.8), 0.9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(Exception):
        selfcal.measure(tmp_path)
