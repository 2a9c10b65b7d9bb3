"""irr: calibrated rejection on transistors, with the hold at the model-calibrated control."""

import math
import sys

from measure import tonefit
from model import detector, loop, macro, spice
from model.calibrate import calibrated


def main():
    try:
        setup = spice.corner()
        cal = calibrated(setup)
        if cal["tau"] is None:
            raise loop.LoopError(f"the calibration loop has no gain (DC loop gain {cal['dc_gain']:.3g})")
        control = cal["control"]
        path = macro.wanted(setup, control)
        folder = macro.tone_run(setup, "image", 1100.2e6, control)
        image = macro.fitted(folder / "if.txt", macro.F_IMAGE_IF, tonefit.IMAGE_BASIS_HZ)

        # Before calibration: the calibration run with both plates at the control common mode.
        # The wanted tone moves by well under 0.1 dB over the control's reach.
        image_uncal = cal["uncalibrated"]
    except (spice.SimulationError, detector.DetectorError, loop.LoopError, tonefit.FitError,
            OSError) as error:
        print(f"irr: {error}", file=sys.stderr)
        return 1
    wanted = path["wanted"]
    print(f"control_mv = {control * 1e3:.2f}")
    print(f"balance_mv = {cal['balance'] * 1e3:.2f}")
    print(f"null_mv = {cal['null'] * 1e3:.2f}")
    print(f"detector_phi_deg = {math.degrees(cal['phi']):.3f}")
    print(f"wanted_mv = {wanted * 1e3:.4f}")
    print(f"image_mv = {image * 1e3:.5f}")
    print(f"gain_db = {macro.gain_db(wanted):.3f}")
    print(f"irr_db = {tonefit.rejection_db(wanted, image):.3f}")
    print(f"image_uncal_mv = {image_uncal * 1e3:.5f}")
    print(f"irr_uncal_db = {tonefit.rejection_db(wanted, image_uncal):.3f}")
    print(f"first_if_i_mv = {path['first_if_i'] * 1e3:.4f}")
    print(f"first_if_q_mv = {path['first_if_q'] * 1e3:.4f}")
    print(f"gain_ratio = {path['first_if_i'] / path['first_if_q']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
