import math

import numpy as np
import pytest

from measure import tonefit


def synthetic(components, start=0.0, stop=0.5e-6, step=0.05e-9, dc=0.0):
    time = np.arange(start, stop + step, step)
    value = np.full_like(time, dc)
    for frequency, amp, phase in components:
        value += amp * np.cos(2 * math.pi * frequency * time + phase)
    return time, value


def test_wanted_run_recovers_amplitude_beside_spurs():
    time, value = synthetic([(15e6, 0.225, 0.3), (215e6, 0.2, 1.0),
                             (100e6, 0.05, 0.0), (115e6, 0.02, 2.0), (130e6, 0.01, -1.0)], dc=1.3)
    amp = tonefit.amplitude(time, value, 15e6, tonefit.WANTED_BASIS_HZ, 0.1e-6, 0.5e-6)
    assert amp == pytest.approx(0.225, rel=1e-4)


def simulator_points(start, stop, largest_step, seed=7):
    """Irregular time points like a transient's, no step longer than largest_step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * largest_step, largest_step, int(2 * (stop - start) / largest_step))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def waveform(time, components, dc=0.0):
    value = np.full_like(time, dc)
    for frequency, amp, phase in components:
        value += amp * np.cos(2 * math.pi * frequency * time + phase)
    return value


# Held image run at tt: 0.45 mV of image beside the sum and third-harmonic products
HELD_IMAGE = [(14.8e6, 0.45e-3, 0.4), (215.2e6, 0.1, 1.3), (244.8e6, 0.03, -2.0)]


def test_held_image_beside_sum_and_third_harmonic_products():
    time = simulator_points(0.0, 0.5e-6, 100e-12)
    value = waveform(time, HELD_IMAGE)
    amp = tonefit.amplitude(time, value, 14.8e6, tonefit.IMAGE_BASIS_HZ, 0.1e-6, 0.5e-6)
    assert amp == pytest.approx(0.45e-3, rel=0.02)


def test_basis_without_the_third_harmonic_product_reads_wrong():
    time = simulator_points(0.0, 0.5e-6, 100e-12)
    value = waveform(time, HELD_IMAGE)
    short = (14.8e6, 100.2e6, 115e6, 129.8e6, 215.2e6)
    amp = tonefit.amplitude(time, value, 14.8e6, short, 0.1e-6, 0.5e-6)
    assert abs(amp / 0.45e-3 - 1) > 0.05


# Products above 1 % of the image in the irr image and wanted runs at tt, read off a
# Blackman-window spectrum of their IF waveforms (amplitude in V, phase arbitrary).
# The two above 1.9 GHz stay out of the basis and must not disturb the fit.
IMAGE_RUN_TT = [(14.8e6, 0.539e-3, 0.4), (85.4e6, 0.446e-3, 1.0), (144.6e6, 0.391e-3, -0.3),
                (215.2e6, 97.3e-3, 1.3), (244.8e6, 27.9e-3, -2.0), (315.4e6, 0.138e-3, 0.2),
                (374.6e6, 0.159e-3, 2.2), (675.2e6, 5.54e-3, 0.9), (704.8e6, 3.35e-3, -1.1),
                (1985.2e6, 7.7e-3, 0.5), (2014.8e6, 2.75e-3, -0.6)]
WANTED_RUN_TT = [(15e6, 217.1e-3, 0.2), (215e6, 0.223e-3, 0.8), (445e6, 17.5e-3, -1.4),
                 (475e6, 6.64e-3, 2.9), (905e6, 3.05e-3, 0.1), (1785e6, 9.09e-3, -2.2)]


def test_image_read_among_the_products_of_the_run():
    time = simulator_points(0.0, 0.5e-6, 25e-12)
    value = waveform(time, IMAGE_RUN_TT, dc=1.2)
    amp = tonefit.amplitude(time, value, 14.8e6, tonefit.IMAGE_BASIS_HZ, 0.1e-6, 0.5e-6)
    assert amp == pytest.approx(0.539e-3, rel=0.02)


def test_wanted_read_among_the_products_of_the_run():
    time = simulator_points(0.0, 0.5e-6, 25e-12)
    value = waveform(time, WANTED_RUN_TT, dc=1.2)
    amp = tonefit.amplitude(time, value, 15e6, tonefit.WANTED_BASIS_HZ, 0.1e-6, 0.5e-6)
    assert amp == pytest.approx(217.1e-3, rel=0.002)


def test_halving_the_grid_moves_the_result_less_than_two_percent():
    time = simulator_points(0.0, 0.5e-6, 100e-12)
    value = waveform(time, HELD_IMAGE)
    coarse = tonefit.amplitude(time, value, 14.8e6, tonefit.IMAGE_BASIS_HZ, 0.1e-6, 0.5e-6)
    fine = tonefit.amplitude(time, value, 14.8e6, tonefit.IMAGE_BASIS_HZ, 0.1e-6, 0.5e-6,
                             step=tonefit.GRID_STEP / 2)
    assert abs(fine / coarse - 1) < 0.02


def test_slow_drift_does_not_leak_into_the_image():
    # 2 mV of settling over the window is four times the image
    time = simulator_points(0.0, 0.5e-6, 100e-12)
    value = waveform(time, HELD_IMAGE) + 2e-3 * (time / 0.5e-6) ** 2
    amp = tonefit.amplitude(time, value, 14.8e6, tonefit.IMAGE_BASIS_HZ, 0.1e-6, 0.5e-6)
    assert amp == pytest.approx(0.45e-3, rel=0.02)


def test_products_of_each_run():
    for frequency in (14.8e6, 85.4e6, 100.2e6, 115e6, 129.8e6, 215.2e6, 244.8e6, 345e6):
        assert any(abs(f - frequency) < 1 for f in tonefit.IMAGE_BASIS_HZ)
    for frequency in (15e6, 85e6, 100e6, 115e6, 130e6, 215e6, 245e6, 345e6):
        assert any(abs(f - frequency) < 1 for f in tonefit.WANTED_BASIS_HZ)
    assert not any(abs(f - 15e6) < 1 for f in tonefit.IMAGE_BASIS_HZ)
    assert not any(abs(f - 14.8e6) < 1 for f in tonefit.WANTED_BASIS_HZ)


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
