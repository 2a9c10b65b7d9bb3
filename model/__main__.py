"""model: calibration loop, wake-up and hold from block runs at the corner signoff asks for."""

import math
import sys

import numpy as np

from measure import tonefit
from measure.offset import K_IF_MV_PER_DEG
from model import detector, hold, loop, macro, spice
from model.calibrate import calibrated

SETTLE_BAND_DEG = 0.1
HOT_TEMP = 105

# The model follows the loop for the length of a hold, so a wake-up that never settles reads as this
WAKEUP_HORIZON = 1e-3

# Residual phase after offset cancellation, |mean| + 3 sigma of the offset bench's 30 samples on
# the extracted detmix (.ci/run on a clean clone of commit 57e51ef). The bench takes four minutes
# on eight cores, so the model takes its figure as a design input.
OFFSET_3SIGMA_DEG = 0.447

# The offset is a voltage at the detector input, which the offset bench refers through its own
# constant, so in degrees it grows as a corner's k_if falls.
OFFSET_3SIGMA_MV = OFFSET_3SIGMA_DEG * K_IF_MV_PER_DEG


def main():
    try:
        setup = spice.corner()
        phases = loop.sequence((spice.ROOT / "rtl" / "wake_seq.sv").read_text())
        cal = calibrated(setup)
        control = cal["control"]
        hot = setup["temp"] >= HOT_TEMP

        path = macro.wanted(setup, control, short=True)
        wanted = path["wanted"]

        def errors(c):
            t = float(np.polyval(cal["t"], c))
            d = float(np.polyval(cal["d"], c))
            return loop.errors_rad(t, d, wanted)

        theta_held, delta_held = errors(control)
        theta_start, _ = errors(0.0)
        slope_if = math.degrees(2 * (2 * cal["t"][0] * control + cal["t"][1]) / wanted)
        step_check = math.degrees(2 * cal["phase_step"] / wanted) / macro.PHASE_STEP_DEG

        # ripple and beat are in the held control already, noise and offset are added at 3 sigma
        ripple_deg = abs(slope_if) * cal["ripple"]
        beat_deg = abs(slope_if) * cal["beat"]
        noise_deg = abs(slope_if) * cal["noise_rms"]
        k_if = wanted * math.pi / 360 * 1e3
        offset_deg = OFFSET_3SIGMA_MV / k_if
        worst_deg = abs(math.degrees(theta_held)) + offset_deg + 3 * noise_deg
        theta_balance, _ = errors(cal["balance"])

        # wake-up
        theta_null, _ = errors(cal["null"])
        close, open_, ready = loop.sequence_times(phases, loop.CLOCK_HZ)
        settle = None
        if cal["tau"] is not None:
            settle = loop.settling(cal["tau"], math.degrees(theta_start), math.degrees(theta_balance),
                                   math.degrees(theta_null), SETTLE_BAND_DEG)
        if settle is None:
            wake = WAKEUP_HORIZON
            print(f"model: the loop never brings the control within {SETTLE_BAND_DEG} deg of the "
                  f"calibrated control (DC loop gain {cal['dc_gain']:.3g}); the wake-up is printed "
                  f"as the {WAKEUP_HORIZON * 1e6:.0f} us that the model follows", file=sys.stderr)
        else:
            wake = loop.wakeup(close, open_, ready, settle)

        # hold
        if hot:
            leak = hold.leakage(setup)
            differential = hold.differential_bound(leak["samples"])
            side = hold.side_bound(leak["samples"])
            capacitance = min(leak["cap_p"], leak["cap_n"])
            droop_diff, droop_common = hold.droop(differential, side, capacitance)
            # the differential droop is taken in the direction that grows the phase error
            direction = math.copysign(1.0, theta_held * slope_if) if theta_held != 0 else 1.0
            states = [(control, 0.0), (control + direction * droop_diff, droop_common)]
            quad = macro.quadrature(setup, "quadrature", states)
            phase_droop = quad[1]["phase_deg"] - quad[0]["phase_deg"]
            delta_change = hold.gain_error_change(quad[0], quad[1])
            irr_hold = hold.hold_rejection(worst_deg, phase_droop, delta_held, delta_change)
            allowed = hold.allowed_leakage(slope_if, capacitance)
    except (spice.SimulationError, detector.DetectorError, loop.LoopError, hold.HoldError,
            tonefit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "wakeup_us": wake * 1e6,
        "irr_db": loop.rejection_db(theta_held, delta_held),
        "irr_mismatch_db": loop.rejection_db(math.radians(worst_deg), delta_held),
        "k_if_mv_per_deg": k_if,
        "gain_db": macro.gain_db(wanted),
        "gain_ratio": path["first_if_i"] / path["first_if_q"],
        "control_mv": control * 1e3,
        "balance_mv": cal["balance"] * 1e3,
        "null_mv": cal["null"] * 1e3,
        "wanted_mv": wanted * 1e3,
        "t_curve_mv_per_v2": cal["t"][0] * 1e3,
        "t_slope_mv_per_v": cal["t"][1] * 1e3,
        "t_zero_mv": cal["t"][2] * 1e3,
        "d_curve_mv_per_v2": cal["d"][0] * 1e3,
        "d_slope_mv_per_v": cal["d"][1] * 1e3,
        "d_zero_mv": cal["d"][2] * 1e3,
        "theta_held_deg": math.degrees(theta_held),
        "delta_held_pct": delta_held * 100,
        "theta_uncal_deg": math.degrees(theta_start),
        "slope_deg_per_v": slope_if,
        "phase_step_ratio": step_check,
        "detector_phi_deg": math.degrees(cal["phi"]),
        "detector_skew_deg": math.degrees(cal["det"]["skew_rad"]),
        "loop_dc_gain": cal["dc_gain"],
        "loop_pole_hz": cal["pole"] / (2 * math.pi),
        "loop_delay_ns": cal["delay"] * 1e9,
        "static_error_deg": math.degrees(theta_balance - theta_null),
        "ready_us": ready * 1e6,
        "ripple_deg": ripple_deg,
        "beat_deg": beat_deg,
        "noise_deg": noise_deg,
        "noise_resistor_share": cal["small"]["resistor_share"],
        "offset_deg": offset_deg,
        "detector_offset_mv": cal["offset"] * 1e3,
        "offset_mv": OFFSET_3SIGMA_MV,
        "theta_worst_deg": worst_deg,
    }
    if cal["margin"] is not None:
        figures.update({"loop_pm_deg": cal["margin"], "loop_ugf_mhz": cal["ugf"] / 1e6})
    else:
        print("model: the loop gain never crosses one, so it has no phase margin", file=sys.stderr)
    if cal["tau"] is not None:
        figures["tau_ns"] = cal["tau"] * 1e9
    if settle is not None:
        figures["settle_us"] = settle * 1e6
    if hot:
        figures.update({
            "irr_hold_db": irr_hold,
            "theta_start_deg": worst_deg,
            "hold_cap_pf": capacitance * 1e12,
            "leak_p_pa": leak["nominal"][0] * 1e12,
            "leak_n_pa": leak["nominal"][1] * 1e12,
            "leak_diff_3sigma_pa": differential * 1e12,
            "leak_side_pa": abs(side) * 1e12,
            "leak_allowed_pa": allowed * 1e12,
            "droop_mv": droop_diff * 1e3,
            "droop_common_mv": droop_common * 1e3,
            "droop_deg": abs(phase_droop),
            "gain_error_change_pct": delta_change * 100,
        })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("noise_deg is an estimate from .noise with the LO held static", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
