"""Model-calibrated control: the held voltage that squares the LO2 quadrature."""


class ControlError(ValueError):
    pass


def calibrated_control(control_low, phase_low, control_high, phase_high, target_deg=90.0):
    """Differential control at which the I/Q phase at the quad gates equals the target.

    The delay pair is near linear over the hold's reach, so
        phase(vc) = phase_low + slope * (vc - control_low)
        slope     = (phase_high - phase_low) / (control_high - control_low)
        vc_cal    = control_low + (target - phase_low) / slope
    """
    if control_high == control_low:
        raise ControlError("the two controls are equal")
    slope = (phase_high - phase_low) / (control_high - control_low)
    if slope == 0:
        raise ControlError("the delay pair does not move the I/Q phase")
    return control_low + (target_deg - phase_low) / slope, slope
