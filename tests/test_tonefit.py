import math

import numpy as np
import pytest

from measure import tonefit


def synthetic(components, start=0.0, stop=0.5e-6, step=0.05e-9, dc=0.0):
    time = np.arange(start, stop + step / 2, step)
    value = np.full_like(time, dc)
    for frequency, amp, phase in components:
        value += amp * np.cos(2 * math.pi * frequency * time + phase)
    return time, value


def test_wanted_run_recovers_amplitude_beside_spurs():
    time, value = synthetic([(15e6, 0.225, 0.3), (215e6, 0.2, 1.0),
                             (100e6, 0.05, 0.0), (115e6, 0.02, 2.0), (130e6, 0.01, -1.0)], dc=1.3)
    amp = tonefit.amplitude(time, value, 15e6, tonefit.WANTED_BASIS_HZ, 0.1e-6, 0.5e-6)
    assert amp == pytest.approx(0.225, rel=1e-4)


def test_image_run_needs_its_own_spurs():
    # A 1 mV residual beside a 215.2 MHz product 200 times larger.
    time, value = synthetic([(14.8e6, 1e-3, 0.7), (215.2e6, 0.2, 0.1), (129.8e6, 0.02, 0.4)])
    own = tonefit.amplitude(time, value, 14.8e6, tonefit.IMAGE_BASIS_HZ, 0.1e-6, 0.5e-6)
    assert own == pytest.approx(1e-3, rel=1e-3)
    wrong_basis = (14.8e6, 100.2e6, 115e6, 130e6, 215e6)
    wrong = tonefit.amplitude(time, value, 14.8e6, wrong_basis, 0.1e-6, 0.5e-6)
    assert abs(wrong - 1e-3) > abs(own - 1e-3)


def test_phase_sign_and_amplitude_scale():
    time, value = synthetic([(15e6, 2.0, -0.5)])
    tones, dc = tonefit.fit(time, value, [15e6])
    amp, phase = tones[15e6]
    assert amp == pytest.approx(2.0, rel=1e-6)
    assert phase == pytest.approx(-0.5, abs=1e-6)
    assert dc == pytest.approx(0.0, abs=1e-9)


def test_nonuniform_time_is_resampled():
    time = np.sort(np.concatenate([np.linspace(0, 0.5e-6, 3001), np.linspace(0.2e-6, 0.21e-6, 500)]))
    value = 0.1 * np.cos(2 * math.pi * 15e6 * time)
    amp = tonefit.amplitude(time, value, 15e6, tonefit.WANTED_BASIS_HZ, 0.05e-6, 0.45e-6)
    assert amp == pytest.approx(0.1, rel=1e-3)


def test_rejection_in_both_orders():
    assert tonefit.rejection_db(0.2, 0.002) == pytest.approx(40.0)
    assert tonefit.rejection_db(0.002, 0.2) == pytest.approx(-40.0)


def test_window_outside_waveform_fails():
    time, value = synthetic([(15e6, 0.1, 0.0)], stop=0.3e-6)
    with pytest.raises(tonefit.FitError):
        tonefit.amplitude(time, value, 15e6, tonefit.WANTED_BASIS_HZ, 0.1e-6, 0.5e-6)


def test_frequency_missing_from_basis_fails():
    time, value = synthetic([(15e6, 0.1, 0.0)])
    with pytest.raises(tonefit.FitError):
        tonefit.amplitude(time, value, 14.8e6, tonefit.WANTED_BASIS_HZ, 0.1e-6, 0.5e-6)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "if.txt"
    path.write_text("1e-9 0.1\nnot a number\n")
    with pytest.raises(tonefit.FitError):
        tonefit.read_wrdata(path)
    with pytest.raises(tonefit.FitError):
        tonefit.read_wrdata(tmp_path / "missing.txt")


def test_nan_in_waveform_fails():
    time, value = synthetic([(15e6, 0.1, 0.0)])
    value[100] = np.nan
    with pytest.raises(tonefit.FitError):
        tonefit.amplitude(time, value, 15e6, tonefit.WANTED_BASIS_HZ, 0.1e-6, 0.4e-6)
