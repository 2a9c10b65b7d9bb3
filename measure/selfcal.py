"""Held image rejection and control ripple from the selfcal run's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import tonefit

# Fit windows inside the deck's tone schedule (image until 3.30 us, then wanted)
IMAGE_WINDOW = (2.90e-6, 3.30e-6)
WANTED_WINDOW = (3.40e-6, 3.80e-6)
SOURCE_AMPLITUDE = 40e-3

# Two periods of the 6.8 MHz beat before TRK opens, clear of the opening edge
RIPPLE_SPAN = 320e-9

# The trend is fitted beside the beat and the chopping, which would tilt it otherwise
RIPPLE_TONES_HZ = (6.8e6, 14.8e6, 29.6e6)
RIPPLE_GUARD = 2e-9

# Largest differential delay slope of the I/Q pair over the corners (irr prints 52.8 at ss_cold)
LARGEST_SLOPE_DEG_PER_V = 53.0


class RippleError(ValueError):
    pass


def track_opening(time, trk, threshold):
    """Time at which TRK first falls through the threshold."""
    time = np.asarray(time, dtype=float)
    trk = np.asarray(trk, dtype=float)
    above = trk > threshold
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise RippleError("TRK never opens")
    index = falls[0]
    fraction = (trk[index] - threshold) / (trk[index] - trk[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def ripple(time, control, opening, span=RIPPLE_SPAN, guard=RIPPLE_GUARD):
    """Peak and peak-to-peak of the control about its linear trend before TRK opens."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if span < 300e-9:
        raise RippleError("the window must hold two beat periods, at least 300 ns")
    start, stop = opening - span - guard, opening - guard
    if start < time[0]:
        raise RippleError(f"the ripple window starts at {start:g} s, before the waveform")
    grid = np.arange(start, stop, 0.1e-9)
    sampled = np.interp(grid, time, control)
    if not np.all(np.isfinite(sampled)):
        raise RippleError("the control holds non-finite samples")
    scaled = (grid - start) / span
    columns = [np.ones_like(grid), scaled]
    for frequency in RIPPLE_TONES_HZ:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    coefficients, _, _, _ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    residual = sampled - coefficients[0] - coefficients[1] * scaled
    return float(np.max(np.abs(residual))), float(np.ptp(residual))


def measure(folder):
    time, value = tonefit.read_wrdata(folder / "if.txt")
    image = tonefit.amplitude(time, value, 14.8e6, tonefit.IMAGE_BASIS_HZ, *IMAGE_WINDOW)
    wanted = tonefit.amplitude(time, value, 15e6, tonefit.WANTED_BASIS_HZ, *WANTED_WINDOW)

    time, control = tonefit.read_wrdata(folder / "control.txt")
    trk_time, trk = tonefit.read_wrdata(folder / "trk.txt")
    opening = track_opening(trk_time, trk, 0.5 * np.max(trk))
    peak, peak_to_peak = ripple(time, control, opening)
    return {
        "irr_db": tonefit.rejection_db(wanted, image),
        "image_mv": image * 1e3,
        "wanted_mv": wanted * 1e3,
        "held_gain_db": tonefit.rejection_db(wanted, SOURCE_AMPLITUDE),
        "trk_open_us": opening * 1e6,
        "ripple_pp_mv": peak_to_peak * 1e3,
        "ripple_peak_mv": peak * 1e3,
        "ripple_peak_deg": peak * LARGEST_SLOPE_DEG_PER_V,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except (tonefit.FitError, RippleError) as error:
        print(f"selfcal: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
