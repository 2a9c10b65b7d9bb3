"""Calibration loop: residual decomposition, held control, loop gain, margin and wake-up."""

import cmath
import math
import re

import numpy as np


class LoopError(ValueError):
    pass


# RESIDUAL DECOMPOSITION
def phase_axis(residual, residual_shifted):
    """Unit phasor along which the image residual moves when only the LO2 phase error grows."""
    step = residual_shifted - residual
    if abs(step) == 0:
        raise LoopError("an LO2 phase step did not move the image residual")
    return step / abs(step)


def components(residual, axis):
    """Phase part t and gain part d of a residual phasor, residual = axis * (t + j d)."""
    rotated = residual / axis
    return rotated.real, rotated.imag


def errors_rad(t, d, wanted):
    """I/Q phase and gain error from the residual's parts.

    A per-path amplitude a leaves a*theta from a phase error and a*delta from a gain error
    against a wanted tone of 2a, so theta = 2 t / wanted and delta = 2 d / wanted.
    """
    if wanted <= 0:
        raise LoopError("the wanted tone must be positive")
    return 2 * t / wanted, 2 * d / wanted


def rejection_db(theta_rad, delta):
    """IRR = 4 / (theta^2 + delta^2)."""
    power = theta_rad ** 2 + delta ** 2
    if power <= 0:
        raise LoopError("no phase or gain error: the rejection is unbounded")
    return 10 * math.log10(4 / power)


# DETECTOR NULL
def detector_angle(axis, reference, skew):
    """Angle phi between the phase axis and what the detector multiplies by.

    The detector's output is K * Re(x * exp(-j (phi_lo + psi))) for an input phasor x, with
    phi_lo the auxiliary fundamental's phase and psi the detector's own skew. For
    x = axis * (t + j d) that is K (t cos(phi) - d sin(phi)).
    """
    return cmath.phase(axis) - cmath.phase(reference) - skew


def detector_output(t, d, phi):
    return t * math.cos(phi) - d * math.sin(phi)


def quadratic(points):
    """Coefficients (a, b, c) of y = a x^2 + b x + c through three (x, y) points."""
    xs = [x for x, _ in points]
    if len(points) != 3 or len(set(xs)) != 3:
        raise LoopError("a quadratic needs three runs at three controls")
    a, b, c = np.polyfit(xs, [y for _, y in points], 2)
    return float(a), float(b), float(c)


def null_control(points, phi, offset=0.0):
    """Control at which the detector's output and its input offset sum to zero.

    points are (control, t, d) at three controls, and the output is taken as a quadratic in the
    control through them. Returns the null nearest the middle run and the output's slope there.
    """
    a, b, c = quadratic([(control, detector_output(t, d, phi)) for control, t, d in points])
    c += offset
    if abs(a) < 1e-12 * max(abs(b), 1e-30):
        roots = [] if b == 0 else [-c / b]
    else:
        discriminant = b * b - 4 * a * c
        if discriminant < 0:
            roots = []
        else:
            root = math.sqrt(discriminant)
            roots = [(-b + root) / (2 * a), (-b - root) / (2 * a)]
    if not roots:
        raise LoopError("the detector's output never crosses zero over the control")
    middle = sorted(control for control, _, _ in points)[1]
    null = min(roots, key=lambda control: abs(control - middle))
    slope = 2 * a * null + b
    if slope == 0:
        raise LoopError("the control does not move the detector's output")
    return null, slope


# LOOP GAIN
def integrator_frequency(gain_per_s, output_slope):
    """Loop crossing of the ideal integrator, in rad/s.

    The plates move at K times the detector's output, and the output moves with the control
    by output_slope (V of IF per V of control). The loop is negative feedback only when their
    product is negative.
    """
    return -gain_per_s * output_slope


def loop_gain(frequency, track, integrator, delay):
    """L(j w) = w_int * S(j w) * exp(-j w T_d).

    S is the tracking transfer from the gates to the plates, scaled so that it equals 1/(j w) where
    it behaves as an integrator; the transient's gain K sets the level there, because the LO
    chops in the loop and is static in the small-signal run.
    """
    frequency = np.asarray(frequency, dtype=float)
    track = np.asarray(track, dtype=complex)
    omega = 2 * math.pi * frequency
    deviation = np.abs(np.angle(track, deg=True) + 90)
    index = int(np.argmin(deviation))
    if deviation[index] > 10:
        raise LoopError("the tracking transfer never behaves as an integrator")
    scale = 1 / (omega[index] * abs(track[index]))
    return integrator * track * scale * np.exp(-1j * omega * delay), frequency[index]


def crossing(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain on a rising frequency grid."""
    magnitude = np.abs(loop)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1:
        raise LoopError("the loop gain is below one at the lowest frequency")
    if below.size == 0:
        raise LoopError("the loop gain never falls below one")
    index = below[0]
    fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    log_f = math.log(frequency[index]) + fraction * (math.log(frequency[index + 1]) - math.log(frequency[index]))
    phase = np.unwrap(np.angle(loop))
    at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return math.exp(log_f), 180 + math.degrees(at)


def low_frequency(frequency, loop):
    """DC loop gain A0 and output pole p0 (rad/s) from the lowest point of the sweep.

    Near DC L = A0 / (1 + j w/p0), so 1/L = (1 + j w/p0)/A0. A negative A0 is positive feedback.
    """
    inverse = 1 / complex(loop[0])
    if inverse.real == 0 or inverse.imag == 0:
        raise LoopError("the loop gain has no output pole below the sweep")
    omega = 2 * math.pi * float(frequency[0])
    return 1 / inverse.real, omega * inverse.real / inverse.imag


def time_constant(dc_gain, pole):
    """Closed-loop time constant of the dominant pole, 1 / (p0 (1 + A0))."""
    if pole <= 0 or dc_gain <= -1:
        raise LoopError("the loop has no settling time constant")
    return 1 / (pole * (1 + dc_gain))


def group_delay(frequency, response, at):
    """-d(phase)/d(omega) of a response at one frequency."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(response, dtype=complex)))
    slope = np.gradient(phase, 2 * math.pi * frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise LoopError(f"{at:g} Hz is outside the sweep")
    return -float(np.interp(at, frequency, slope))


def closed_loop_noise(frequency, density, loop):
    """RMS of an open-loop output noise density shaped by 1/(1 + L), integrated over the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    shaped = (np.asarray(density, dtype=float) / np.abs(1 + np.asarray(loop))) ** 2
    return math.sqrt(float(np.trapezoid(shaped, frequency)))


# WAKE-UP
CLOCK_HZ = 32e6
SEQUENCE_NAMES = ("BIAS_CYCLES", "OC_CYCLES", "CAL_CYCLES", "HOLD_CYCLES")


def sequence(rtl_text):
    """Phase lengths and synchronizer depth, read from the sequencer's own source."""
    found = {}
    for name in SEQUENCE_NAMES:
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", rtl_text)
        if match is None:
            raise LoopError(f"the sequencer declares no {name}")
        found[name] = int(match.group(1))
    match = re.search(r"logic\s*\[(\d+):0\]\s*en_sync\s*;", rtl_text)
    if match is None:
        raise LoopError("the sequencer declares no en_sync synchronizer")
    found["SYNC_STAGES"] = int(match.group(1)) + 1
    return found


def sequence_times(phases, clock_hz):
    """Latest times after EN of TRK closing, TRK opening and READY rising.

    The first clock edge comes up to one period after EN. BIAS starts on the edge after the
    synchronizer fills, TRK closes with CAL, opens with HOLD, and READY rises on HOLD's last cycle.
    """
    period = 1 / clock_hz
    bias_edge = phases["SYNC_STAGES"] + 1
    cal_edge = bias_edge + phases["BIAS_CYCLES"] + phases["OC_CYCLES"]
    hold_edge = cal_edge + phases["CAL_CYCLES"]
    ready_edge = hold_edge + phases["HOLD_CYCLES"] - 1
    return cal_edge * period, hold_edge * period, ready_edge * period


def block_phases(phases, clock_hz, start):
    """RSTH falling, OC falling and TRK closing in a detmix block run whose RSTH rises at start.

    RSTH is high for the BIAS cycles, OC rises as RSTH falls and falls two cycles before the OC
    phase ends, and TRK closes as the OC phase ends.
    """
    period = 1 / clock_hz
    reset_end = start + phases["BIAS_CYCLES"] * period
    offset_end = reset_end + (phases["OC_CYCLES"] - 2) * period
    track = reset_end + phases["OC_CYCLES"] * period
    return reset_end, offset_end, track


def settling(tau, start_deg, final_deg, target_deg, band_deg=0.1):
    """Time for the loop to bring the phase within a band of the calibrated target.

    The phase moves from start to the loop's own final value with the time constant tau. Where
    the final value itself lies outside the band the target is never reached, and None is returned.
    """
    if tau <= 0:
        raise LoopError("tau must be positive")
    static = abs(final_deg - target_deg)
    if static >= band_deg:
        return None
    swing = abs(start_deg - final_deg)
    margin = band_deg - static
    return 0.0 if swing <= margin else tau * math.log(swing / margin)


def wakeup(track_close, track_open, ready, settle):
    """Enable to held control within 0.1 deg of final.

    The control is held once TRK opens. If the loop has not settled by then, the figure is the
    time that a longer CAL phase would need, which is later than the fixed sequence's READY.
    """
    late = track_close + settle - track_open
    return ready + max(0.0, late)
