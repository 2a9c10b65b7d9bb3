"""I/Q gain error at the IF from the iq_gain run's two one-path waveforms."""

import os
import sys
from pathlib import Path

from measure import tonefit

# LO1 and the RF tone start at 250 ns. The fit starts 50 ns later, when the first IF has
# settled to within 0.03 %, and 200 ns holds a whole number of periods of every product on
# the 5 MHz grid.
WINDOW = (300e-9, 500e-9)
IF_HZ = 15e6


def path_amplitude(path):
    time, value = tonefit.read_wrdata(path)
    return tonefit.amplitude(time, value, IF_HZ, tonefit.WANTED_BASIS_HZ, *WINDOW)


def error_pct(amplitude_i, amplitude_q):
    """I amplitude over Q amplitude, minus 1, in percent."""
    if not amplitude_i > 0 or not amplitude_q > 0:
        raise tonefit.FitError("both path amplitudes must be positive")
    return (amplitude_i / amplitude_q - 1) * 100


def measure(folder):
    amplitude_i = path_amplitude(folder / "iq_i.txt")
    amplitude_q = path_amplitude(folder / "iq_q.txt")
    return {
        "amp_i_mv": amplitude_i * 1e3,
        "amp_q_mv": amplitude_q * 1e3,
        "error_pct": error_pct(amplitude_i, amplitude_q),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except tonefit.FitError as error:
        print(f"iq_gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
