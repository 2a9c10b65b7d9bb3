"""Held image rejection from the selfcal run's IF waveform."""

import os
import sys
from pathlib import Path

from measure import tonefit

# Fit windows inside the deck's tone schedule (image until 3.05 us, then wanted)
IMAGE_WINDOW = (2.65e-6, 3.05e-6)
WANTED_WINDOW = (3.15e-6, 3.55e-6)
SOURCE_AMPLITUDE = 40e-3


def measure(path):
    time, value = tonefit.read_wrdata(path)
    image = tonefit.amplitude(time, value, 14.8e6, tonefit.IMAGE_BASIS_HZ, *IMAGE_WINDOW)
    wanted = tonefit.amplitude(time, value, 15e6, tonefit.WANTED_BASIS_HZ, *WANTED_WINDOW)
    return {
        "irr_db": tonefit.rejection_db(wanted, image),
        "image_mv": image * 1e3,
        "wanted_mv": wanted * 1e3,
        "held_gain_db": tonefit.rejection_db(wanted, SOURCE_AMPLITUDE),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder / "if.txt")
    except tonefit.FitError as error:
        print(f"selfcal: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
