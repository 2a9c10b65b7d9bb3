"""Residual phase error of the detection mixer after offset cancellation."""

import re

# The simulated typical IF wanted tone is 289 mV, so k_if = 289 mV * pi / 360 = 2.52 mV/deg (the
# model at tt). The constant stays below it so that the residual is never read low.
K_IF_MV_PER_DEG = 1.85
TONE_MV = 1.0  # in-phase test tone, differential amplitude


def ramp_rate(v_start, v_end, duration):
    """Slope of the differential control VCP-VCN over one window, in V/s."""
    if duration <= 0:
        raise ValueError(f"window must be positive, got {duration}")
    return (v_end - v_start) / duration


def residual_degrees(rate_residual, rate_with_tone, tone_mv=TONE_MV, k_if=K_IF_MV_PER_DEG):
    """Residual offset referred to the input and then to I/Q phase.

    Both rates are taken on the same hold plates, so the capacitance cancels in their ratio.
    rate_with_tone is measured with the in-phase tone on top of the residual, so the tone's own
    part is the difference of the two.
    """
    if tone_mv <= 0 or k_if <= 0:
        raise ValueError("tone amplitude and k_if must be positive")
    per_mv = (rate_with_tone - rate_residual) / tone_mv
    if per_mv <= 0:
        raise ValueError(f"in-phase tone gave no positive change of slope ({per_mv:.3e} V/s per mV)")
    return rate_residual / per_mv / k_if


def parse_figures(text, names):
    """Values printed as 'name = number' by ngspice, for each of the given names."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if match is None:
            raise ValueError(f"missing value: {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise ValueError(f"garbled value for {name}: {match.group(1)}") from error
    return values
