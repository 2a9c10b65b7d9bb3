import math

import numpy as np
import pytest

from measure import iq_gain, tonefit


def simulator_points(start, stop, largest_step, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * largest_step, largest_step, int(2 * (stop - start) / largest_step))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def one_path(amplitude, phase, seed):
    """One path's IF: the 15 MHz tone beside its own first-IF and LO2 products."""
    time = simulator_points(0.0, iq_gain.WINDOW[1], 40e-12, seed)
    components = [(15e6, amplitude, phase), (100e6, 0.12, 0.7), (115e6, 0.03, -1.1),
                  (85e6, 0.01, 2.2), (215e6, 0.09, 0.4), (245e6, 0.02, -2.5), (130e6, 0.004, 1.0)]
    value = np.full_like(time, 0.02)
    for frequency, amp, angle in components:
        value += amp * np.cos(2 * math.pi * frequency * time + angle)
    return time, value


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_gain_error_beside_spurs(tmp_path):
    write(tmp_path / "iq_i.txt", *one_path(0.0951, 0.3, seed=1))
    write(tmp_path / "iq_q.txt", *one_path(0.0950, 1.9, seed=2))
    figures = iq_gain.measure(tmp_path)
    assert figures["error_pct"] == pytest.approx(0.1053, abs=0.002)
    assert figures["amp_i_mv"] == pytest.approx(95.1, rel=1e-4)


def test_larger_q_path_gives_negative_error(tmp_path):
    write(tmp_path / "iq_i.txt", *one_path(0.0950, 0.3, seed=1))
    write(tmp_path / "iq_q.txt", *one_path(0.0970, -0.8, seed=2))
    assert iq_gain.measure(tmp_path)["error_pct"] == pytest.approx(-2.0619, abs=0.002)


def test_error_is_ratio_minus_one_in_percent():
    assert iq_gain.error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert iq_gain.error_pct(1.0, 1.01) == pytest.approx(-0.990099, rel=1e-6)


def test_missing_path_fails(tmp_path):
    write(tmp_path / "iq_i.txt", *one_path(0.0951, 0.3, seed=1))
    with pytest.raises(tonefit.FitError):
        iq_gain.measure(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write(tmp_path / "iq_i.txt", *one_path(0.0951, 0.3, seed=1))
    (tmp_path / "iq_q.txt").write_text("0 0.1\n1e-9 nan-ish\n")
    with pytest.raises(tonefit.FitError):
        iq_gain.measure(tmp_path)


def test_waveform_short_of_the_window_fails(tmp_path):
    time, value = one_path(0.0951, 0.3, seed=1)
    keep = time < 0.8 * iq_gain.WINDOW[1]
    write(tmp_path / "iq_i.txt", time[keep], value[keep])
    write(tmp_path / "iq_q.txt", *one_path(0.0950, 1.9, seed=2))
    with pytest.raises(tonefit.FitError):
        iq_gain.measure(tmp_path)


def test_dead_path_fails():
    with pytest.raises(tonefit.FitError):
        iq_gain.error_pct(0.1, 0.0)
