import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure import tonefit  # noqa: E402
from model import spice  # noqa: E402
from model.control import ControlError, calibrated_control  # noqa: E402

CONTROL_CM_RATIO = 8 / 13
LO2_HZ = 115e6
LO2_ERROR_DEG = 4
SOURCE_AMPLITUDE = 40e-3
IQ_GAIN_ERROR = 0.005
FIT_WINDOW = (0.1e-6, 0.5e-6)
FIRST_IF_BASIS_HZ = (100e6, 200e6, 800e6, 900e6, 1000e6, 1100e6, 1800e6, 1900e6, 2000e6)

DELAY_POINTS = 7

# Denser near the null at typical, which sits near +0.11 V
IRR_CONTROLS_V = (-0.34, -0.12, 0.0, 0.06, 0.10, 0.14, 0.22, 0.34)

MACRO_PINS = "rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn"

DELAY_HEADER = "control_v,vcp_v,vcn_v,phase_deg,correction_deg"
IRR_HEADER = "control_v,vcp_v,vcn_v,phase_deg,phase_error_deg,image_mv,wanted_mv,irr_db,gain_ratio"


# HELD CONTROL
def plate_reach(vdd):
    """Upper and lower plate excursions about the common mode, the delay bench's vc_high and vc_low."""
    if vdd < 1.7:
        return 0.100, -0.120
    if vdd < 1.9:
        return 0.117, -0.223
    return 0.078, -0.262


def plates(control, vdd):
    """Plate voltages (vcp, vcn) that detmix holds for a differential control.

    The plates sit symmetric about the common mode until the upper one reaches its clip,
    which then stays there while the lower plate takes the rest.
    """
    high, low = plate_reach(vdd)
    if abs(control) > high - low + 1e-9:
        raise ValueError(f"control {control:+.3f} V is beyond the reach at {vdd} V")
    common = CONTROL_CM_RATIO * vdd
    upper = common + min(abs(control) / 2, high)
    lower = upper - abs(control)
    return (upper, lower) if control >= 0 else (lower, upper)


# QUADRATURE AT THE QUAD GATES
def quadrature_run(setup, controls, name):
    """I/Q phase at the IF mixer quad gates for each held control, LO2 alone."""
    vdd = setup["vdd"]
    lines = ["vdd vdd 0 {vdd}", "venrx enrx 0 {vdd}", "voff off 0 0"]
    saves = []
    measures = []

    # Every instance has its own LO2 sources and terminations, so the edges at its pins match
    # those of a single macro.
    for index, control in enumerate(controls):
        vcp, vcn = plates(control, vdd)
        pins = " ".join(f"{pin}{index}" for pin in MACRO_PINS.split())
        lines += [f"r{pin}{index} {pin}{index} 0 50"
                  for pin in ("rfp", "rfn", "lo1ip", "lo1in", "lo1qp", "lo1qn")]
        lines += [
            f"xlo2i{index} lo2ip{index} lo2in{index} lo_pair period={{1/{LO2_HZ}}} tedge=200p delay=0",
            f"xlo2q{index} lo2qp{index} lo2qn{index} lo_pair period={{1/{LO2_HZ}}} tedge=200p "
            f"delay={{(0.25+{LO2_ERROR_DEG}/360)/{LO2_HZ}}}",
            f"iref{index} vdd iref{index} 10u",
            f"x{index} {pins} if{index}p if{index}n iref{index} enrx off off off off vdd 0 daeweavercal",
            f"xload{index} if{index}p if{index}n if_load",
            f".ic v(x{index}.vcp)={vcp:.5f} v(x{index}.vcn)={vcn:.5f}",
        ]
        saves += [f"v(x{index}.quad{node})" for node in ("ip", "in", "qp", "qn")]
        measures += [
            f"let i{index} = v(x{index}.quadip) - v(x{index}.quadin)",
            f"let q{index} = v(x{index}.quadqp) - v(x{index}.quadqn)",
            f"meas tran ti{index} when i{index}=0 rise=1 td=200n",
            f"meas tran tq{index} when q{index}=0 rise=1 td=ti{index}",
            f"let phase{index} = (tq{index} - ti{index})*{LO2_HZ}*360",
            f'echo "phase{index} = $&phase{index}"',
        ]
    control = "\n".join([f"save {' '.join(saves)}", "tran 10p 300n 0 100p"] + measures)
    text = spice.deck(f"curves: LO2 quadrature at {len(controls)} held controls", setup,
                      "\n".join(lines), control)
    figures = spice.run(text, name, setup["folder"])
    return spice.require(figures, [f"phase{index}" for index in range(len(controls))], name)


# TONE RUNS
def tone_run(setup, name, frequency, control, first_if=False):
    """One 0.5 us receive-mode run with the plates held by .ic."""
    vcp, vcn = plates(control, setup["vdd"])
    body = f"""
vdd vdd 0 {{vdd}}
iref vdd iref 10u
venrx enrx 0 {{vdd}}
voff off 0 0
xlo lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn lo_quad lo2_error_deg={LO2_ERROR_DEG}
xrf rfp rfn rf_pair amp={SOURCE_AMPLITUDE} fa={frequency} ta_on=0 ta_off=1
xdut {MACRO_PINS} ifp ifn iref enrx off off off off vdd 0 daeweavercal iq_gain_err={IQ_GAIN_ERROR}
xload ifp ifn if_load
.ic v(xdut.vcp)={vcp:.5f} v(xdut.vcn)={vcn:.5f}
"""
    saves = "v(ifp) v(ifn)"
    if first_if:
        saves += " v(xdut.if1ip) v(xdut.if1in) v(xdut.if1qp) v(xdut.if1qn)"
    control_lines = [f"save {saves}", "tran 10p 0.5u 0 25p", "let vif = v(ifp) - v(ifn)",
                     "wrdata if.txt vif"]
    if first_if:
        control_lines += [
            "let vfi = v(xdut.if1ip) - v(xdut.if1in)",
            "let vfq = v(xdut.if1qp) - v(xdut.if1qn)",
            "wrdata first_if_i.txt vfi",
            "wrdata first_if_q.txt vfq",
        ]
    control_lines.append('echo "done = 1"')
    folder = setup["folder"] / name
    folder.mkdir(exist_ok=True)
    text = spice.deck(f"curves: {name} tone", setup, body, "\n".join(control_lines))
    spice.require(spice.run(text, name, folder), ["done"], name)
    return folder


def fitted(path, frequency, basis):
    time, value = tonefit.read_wrdata(path)
    return tonefit.amplitude(time, value, frequency, basis, *FIT_WINDOW)


def squaring_control(controls, phases):
    """Control at which the quadrature reads 90 deg, between the two points that bracket it."""
    for index in range(len(controls) - 1):
        if (phases[index] - 90) * (phases[index + 1] - 90) <= 0:
            control, _ = calibrated_control(controls[index], phases[index],
                                            controls[index + 1], phases[index + 1])
            return control
    raise ControlError("no two controls bracket 90 deg")


# BENCHES
def delay_sweep(setup):
    high, low = plate_reach(setup["vdd"])
    controls = np.linspace(low - high, high - low, DELAY_POINTS)
    phases = quadrature_run(setup, controls, "quadrature")
    centre = phases[DELAY_POINTS // 2]
    rows = [[control, *plates(control, setup["vdd"]), phase, phase - centre]
            for control, phase in zip(controls, phases)]
    return rows, {
        "up_deg": abs(phases[-1] - centre),
        "down_deg": abs(phases[0] - centre),
    }


def irr_sweep(setup):
    controls = list(IRR_CONTROLS_V)
    phases = quadrature_run(setup, controls, "quadrature")
    wanted_control = squaring_control(controls, phases)

    folder = tone_run(setup, "wanted", 900e6, wanted_control, first_if=True)
    wanted = fitted(folder / "if.txt", 15e6, tonefit.WANTED_BASIS_HZ)
    path_i = fitted(folder / "first_if_i.txt", 100e6, FIRST_IF_BASIS_HZ)
    path_q = fitted(folder / "first_if_q.txt", 100e6, FIRST_IF_BASIS_HZ)
    gain_ratio = path_i / path_q

    rows = []
    for index, (control, phase) in enumerate(zip(controls, phases)):
        folder = tone_run(setup, f"image_{index}", 1100.2e6, control)
        image = fitted(folder / "if.txt", 14.8e6, tonefit.IMAGE_BASIS_HZ)
        rows.append([control, *plates(control, setup["vdd"]), phase, phase - 90, image * 1e3,
                     wanted * 1e3, tonefit.rejection_db(wanted, image), gain_ratio])
    return rows, {
        "wanted_control_mv": wanted_control * 1e3,
        "wanted_mv": wanted * 1e3,
        "gain_ratio": gain_ratio,
    }


BENCHES = {"delay": (delay_sweep, DELAY_HEADER), "irr": (irr_sweep, IRR_HEADER)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: sweep.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench, header = BENCHES[argv[1]]
    try:
        setup = spice.corner()
        rows, figures = bench(setup)
    except (spice.SimulationError, ControlError, tonefit.FitError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    print(header)
    for row in rows:
        print(",".join(f"{value:.6g}" for value in row))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
