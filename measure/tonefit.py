"""Least-squares tone fit at known frequencies."""

import math

import numpy as np

WANTED_BASIS_HZ = (15e6, 100e6, 115e6, 130e6, 215e6)
IMAGE_BASIS_HZ = (14.8e6, 100.2e6, 115e6, 129.8e6, 215.2e6)


class FitError(ValueError):
    pass


def resample(time, value, start, stop, step):
    """Linear interpolation of a simulator waveform onto a uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise FitError("time and value must be 1-D arrays of equal length")
    if time.size < 2 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise FitError("waveform is empty or holds non-finite samples")
    if np.any(np.diff(time) < 0):
        raise FitError("time is not monotonic")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise FitError(f"window {start:g}..{stop:g} s is outside the waveform "
                       f"{time[0]:g}..{time[-1]:g} s")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def fit(time, value, frequencies):
    """Amplitude and phase of each tone, with a DC term.

    Returns a dict {frequency: (amplitude, phase_rad)} and the DC level,
    for value = dc + sum(a_k cos(2 pi f_k t + phi_k)).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not frequencies:
        raise FitError("no frequency to fit")
    if len(set(frequencies)) != len(frequencies):
        raise FitError("a frequency is listed twice")
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        columns += [np.cos(omega * time), np.sin(omega * time)]
    basis = np.column_stack(columns)
    if basis.shape[0] < basis.shape[1] * 4:
        raise FitError("too few samples for the basis")
    coefficients, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise FitError("basis is singular over this window")
    tones = {}
    for index, frequency in enumerate(frequencies):
        c = coefficients[1 + 2 * index]
        s = coefficients[2 + 2 * index]
        tones[frequency] = (math.hypot(c, s), math.atan2(-s, c))
    return tones, coefficients[0]


def amplitude(time, value, frequency, basis, start, stop, step=0.1e-9):
    """Amplitude of one tone fitted with its run's own spurs."""
    if frequency not in basis:
        raise FitError(f"{frequency:g} Hz is not in the fit basis")
    grid, sampled = resample(time, value, start, stop, step)
    tones, _ = fit(grid, sampled, list(basis))
    return tones[frequency][0]


def rejection_db(wanted_amplitude, image_amplitude):
    if wanted_amplitude <= 0 or image_amplitude <= 0:
        raise FitError("tone amplitudes must be positive")
    return 20 * math.log10(wanted_amplitude / image_amplitude)


def read_wrdata(path, columns=2):
    """Read an ngspice wrdata file of (time, value) pairs into arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise FitError(f"{path} holds {data.shape} values, expected {columns} columns")
    return data[:, 0], data[:, 1]
