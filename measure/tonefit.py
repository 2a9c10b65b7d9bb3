"""Least-squares tone fit at known frequencies."""

import math

import numpy as np

LO2_HZ = 115e6
WANTED_FIRST_IF_HZ = 100e6
IMAGE_FIRST_IF_HZ = 100.2e6

# Grid for the fit. Halving it moves a held-state result by well under 2 %.
GRID_STEP = 10e-12

# Products of the first IF and LO2 up to these orders, below this frequency
FIRST_IF_ORDER = 2
LO2_ORDER = 7
HIGHEST_HZ = 800e6
CLOSEST_HZ = 1e6


class FitError(ValueError):
    pass


def mixing_products(first_if_hz, lo2_hz, first_if_order=FIRST_IF_ORDER, lo2_order=LO2_ORDER,
                    highest_hz=HIGHEST_HZ):
    """Every |m*f1 + n*f2| in the band, lowest first, one entry per frequency.

    The IF carries the wanted or image tone at |f1 - f2|, the sum product at f1 + f2,
    the third-harmonic products at 3 f2 -+ f1 (244.8 MHz in the image run) and the
    feedthrough of both inputs, so all of them stand in the basis.
    """
    found = []
    for m in range(first_if_order + 1):
        for n in range(-lo2_order, lo2_order + 1):
            frequency = abs(m * first_if_hz + n * lo2_hz)
            if frequency < CLOSEST_HZ or frequency > highest_hz:
                continue
            if all(abs(frequency - other) >= CLOSEST_HZ for other in found):
                found.append(frequency)
    return tuple(sorted(found))


WANTED_BASIS_HZ = mixing_products(WANTED_FIRST_IF_HZ, LO2_HZ)
IMAGE_BASIS_HZ = mixing_products(IMAGE_FIRST_IF_HZ, LO2_HZ)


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
    if step <= 0:
        raise FitError("grid step must be positive")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise FitError(f"window {start:g}..{stop:g} s is outside the waveform "
                       f"{time[0]:g}..{time[-1]:g} s")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def fit(time, value, frequencies, trend_order=2):
    """Amplitude and phase of each tone, beside a polynomial trend.

    Returns a dict {frequency: (amplitude, phase_rad)} and the mean level, for
    value = trend(t) + sum(a_k cos(2 pi f_k t + phi_k)). The trend takes the slow
    settling of the output common mode, which would otherwise leak into a tone that
    has only a few periods in the window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not frequencies:
        raise FitError("no frequency to fit")
    if len(set(frequencies)) != len(frequencies):
        raise FitError("a frequency is listed twice")
    span = time[-1] - time[0]
    if span <= 0:
        raise FitError("the window holds no time")
    scaled = 2 * (time - time[0]) / span - 1
    columns = [np.polynomial.legendre.legval(scaled, [0] * order + [1])
               for order in range(trend_order + 1)]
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
    offset = trend_order + 1
    for index, frequency in enumerate(frequencies):
        c = coefficients[offset + 2 * index]
        s = coefficients[offset + 2 * index + 1]
        tones[frequency] = (math.hypot(c, s), math.atan2(-s, c))
    return tones, coefficients[0]


def amplitude(time, value, frequency, basis, start, stop, step=GRID_STEP):
    """Amplitude of one tone fitted with its run's own products."""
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
