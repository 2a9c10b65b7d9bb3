"""Model-calibrated control: where the calibration loop holds the plates at a corner."""

import numpy as np

from model import detector, loop, macro


def calibrated(setup):
    """Held control and the loop's terms, from the detector and calibration-mode runs."""
    probe = macro.CONTROL_PROBE
    det = detector.transient(setup)
    small = detector.small_signal(setup)
    low = macro.calibration(setup, "cal_low", 0.0)
    middle = macro.calibration(setup, "cal_middle", probe / 2)
    high = macro.calibration(setup, "cal_high", probe)
    shifted = macro.calibration(setup, "cal_shift", 0.0, macro.LO2_ERROR_DEG + macro.PHASE_STEP_DEG)

    axis = loop.phase_axis(low["residual"], shifted["residual"])
    t_low, d_low = loop.components(low["residual"], axis)
    t_middle, d_middle = loop.components(middle["residual"], axis)
    t_high, d_high = loop.components(high["residual"], axis)
    t_shift, _ = loop.components(shifted["residual"], axis)
    reference = low["aux"] / abs(low["aux"]) + high["aux"] / abs(high["aux"])
    phi = loop.detector_angle(axis, reference, det["skew_rad"])

    # The delay cells' phase bends over the control, so t and d are quadratics through three runs.
    # The detector's nominal offset stays out of the null, because the offset bench's |mean| +
    # 3 sigma carries it into the held figures.
    points = [(0.0, t_low, d_low), (probe / 2, t_middle, d_middle), (probe, t_high, d_high)]
    offset = det["base_rate"] / det["gain_per_s"]
    null, output_slope = loop.null_control(points, phi)

    frequency, network = small["input_network"]
    delay = loop.group_delay(frequency, network, macro.F_IMAGE_IF)
    frequency, track = small["track"]
    integrator = loop.integrator_frequency(det["gain_per_s"], output_slope)
    gain, _ = loop.loop_gain(frequency, track, integrator, delay)
    dc_gain, pole = loop.low_frequency(frequency, gain)

    # A loop without gain, or with the wrong sign, leaves the plates where RSTH set them.
    if dc_gain > 0:
        control = null * dc_gain / (1 + dc_gain)
        tau = loop.time_constant(dc_gain, pole)
    else:
        control, tau = 0.0, None
    try:
        ugf, margin = loop.crossing(frequency, gain)
    except loop.LoopError:
        ugf, margin = None, None

    t_curve = loop.quadratic([(c, t) for c, t, _ in points])
    d_curve = loop.quadratic([(c, d) for c, _, d in points])

    # TRK opens at a random phase of the chopping ripple and the 6.8 MHz beat, so the held control
    # is taken at their peaks, on the side that grows the phase error.
    residual = abs(complex(np.polyval(t_curve, control), np.polyval(d_curve, control)))
    ripple = det["ripple_per_v"] * residual
    beat = det["beat_per_v"] * (low["sum"] + middle["sum"] + high["sum"]) / 3
    side = np.polyval(t_curve, control)
    t_slope = 2 * t_curve[0] * control + t_curve[1]
    direction = (1.0 if side >= 0 else -1.0) * (1.0 if t_slope >= 0 else -1.0)
    held = control + direction * (ripple + beat)
    noise_frequency, noise_density = small["noise"]
    noise_gain = np.interp(noise_frequency, frequency, gain.real) + 1j * np.interp(noise_frequency, frequency, gain.imag)
    return {
        "det": det,
        "small": small,
        "phi": phi,
        "null": null,
        "output_slope": output_slope,
        "balance": control,
        "control": held,
        "ripple": ripple,
        "beat": beat,
        "delay": delay,
        "integrator": integrator,
        "ugf": ugf,
        "margin": margin,
        "dc_gain": dc_gain,
        "pole": pole,
        "tau": tau,
        "t": t_curve,
        "d": d_curve,
        "offset": offset,
        "phase_step": t_shift - t_low,
        "sum": (low["sum"] + middle["sum"] + high["sum"]) / 3,
        "uncalibrated": abs(low["residual"]),
        "noise_rms": loop.closed_loop_noise(noise_frequency, noise_density, noise_gain),
    }
