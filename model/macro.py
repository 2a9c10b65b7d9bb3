"""Whole-macro block runs: LO2 quadrature at held controls, receive tones and calibration tones."""

import cmath
import math

import numpy as np

from measure import tonefit
from model import spice

CONTROL_CM_RATIO = 8 / 13  # detmix reference string
LO2_ERROR_DEG = 4
PHASE_STEP_DEG = 1.0
CONTROL_PROBE = 0.2
SOURCE_AMPLITUDE = 40e-3
IQ_GAIN_ERROR = 0.005
F_LO2 = 115e6
F_IMAGE_IF = 14.8e6
F_WANTED_IF = 15e6
F_SUM = 215.2e6

MACRO_PINS = "rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn"

# First IF at the two rfmix outputs in the wanted run, with its feedthrough neighbours
FIRST_IF_BASIS_HZ = (100e6, 200e6, 800e6, 900e6, 1000e6, 1100e6, 1800e6, 1900e6, 2000e6)

# The limited auxiliary output carries the odd harmonics of 14.8 MHz beside the IF's own products
AUX_BASIS_HZ = tuple(sorted(set(tonefit.IMAGE_BASIS_HZ) | {44.4e6, 74.0e6}))

QUADRATURE_STOP = 250e-9
QUADRATURE_READ = (150e-9, 250e-9)
TONE_STOP = 0.5e-6
TONE_WINDOW = (0.1e-6, 0.5e-6)
TONE_STEP = 25e-12

# The wake-up bench's step, which gives the same held rejection as the receive runs' 25 ps
CAL_STEP = 100e-12
# The image residual's phasor moves by about 1 % between windows from 0.06 us to 0.4 us.
CAL_STOP = 0.2e-6
CAL_WINDOW = (0.06e-6, 0.2e-6)


def plates(control_diff, common_shift=0.0):
    """.ic expressions of the two plates for a differential control about the common mode."""
    centre = f"{CONTROL_CM_RATIO}*vdd + {common_shift:.6f}"
    return f"{{{centre} + {control_diff / 2:.6f}}}", f"{{{centre} - {control_diff / 2:.6f}}}"


def quadrature(setup, name, states):
    """I/Q phase and the two LO amplitudes at the IF mixer quad gates, LO2 alone.

    states is a list of (differential control, common-mode shift) of the plates. Every state is
    one macro instance, so all of them share the LO2 sources.
    """
    body = [
        "vdd vdd 0 {vdd}",
        "venrx enrx 0 {vdd}",
        "voff off 0 0",
        "xlo2i lo2ip lo2in lo_pair period={1/115e6} tedge=200p delay=0",
        f"xlo2q lo2qp lo2qn lo_pair period={{1/115e6}} tedge=200p delay={{(0.25+{LO2_ERROR_DEG}/360)/115e6}}",
        "rrfp rfp 0 50", "rrfn rfn 0 50",
        "rlo1ip lo1ip 0 50", "rlo1in lo1in 0 50", "rlo1qp lo1qp 0 50", "rlo1qn lo1qn 0 50",
    ]
    saves, control = [], []
    for index, (control_diff, shift) in enumerate(states):
        body += [
            f"iref{index} vdd iref{index} 10u",
            f"x{index} {MACRO_PINS} if{index}p if{index}n iref{index} enrx off off off off vdd 0 daeweavercal",
            f"xload{index} if{index}p if{index}n if_load",
        ]
        high, low = plates(control_diff, shift)
        body.append(f".ic v(x{index}.vcp)={high} v(x{index}.vcn)={low}")
        saves += [f"v(x{index}.quadip)", f"v(x{index}.quadin)", f"v(x{index}.quadqp)", f"v(x{index}.quadqn)"]
        control += [
            f"let i{index} = v(x{index}.quadip) - v(x{index}.quadin)",
            f"let q{index} = v(x{index}.quadqp) - v(x{index}.quadqn)",
            f"wrdata {name}_i{index}.txt i{index}",
            f"wrdata {name}_q{index}.txt q{index}",
        ]
    control = [f"save {' '.join(saves)}", f"tran 10p {QUADRATURE_STOP:g} 0 50p"] + control + ['echo "done = 1"']
    text = spice.deck(f"model: LO2 quadrature ({name})", setup, "\n".join(body), "\n".join(control))
    spice.require(spice.run(text, name, setup["folder"]), ["done"], name)

    results = []
    basis = (F_LO2, 3 * F_LO2, 5 * F_LO2)
    for index in range(len(states)):
        time_i, value_i = tonefit.read_wrdata(setup["folder"] / f"{name}_i{index}.txt")
        time_q, value_q = tonefit.read_wrdata(setup["folder"] / f"{name}_q{index}.txt")
        phase_i = _crossing(time_i, value_i, QUADRATURE_READ[0])
        phase_q = _crossing(time_q, value_q, phase_i)
        amplitude_i = _amplitude(time_i, value_i, basis)
        amplitude_q = _amplitude(time_q, value_q, basis)
        results.append({
            "phase_deg": (phase_q - phase_i) * F_LO2 * 360,
            "amplitude_i": amplitude_i,
            "amplitude_q": amplitude_q,
        })
    return results


def _crossing(time, value, after):
    """First rising zero crossing after a time, by linear interpolation."""
    time = np.asarray(time)
    value = np.asarray(value)
    rising = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0) & (time[:-1] > after))
    if rising.size == 0:
        raise spice.SimulationError(f"no rising crossing after {after:g} s")
    index = rising[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def _amplitude(time, value, basis):
    grid, sampled = tonefit.resample(time, value, *QUADRATURE_READ, tonefit.GRID_STEP)
    tones, _ = tonefit.fit(grid, sampled, list(basis))
    return tones[basis[0]][0]


def _tone_body(frequency, control_diff, lo2_error_deg, calibrating):
    """The macro with its LOs, one RF tone and the IF load, the plates set by .ic.

    In receive mode only ENRX is high. In calibration mode ENRX and ENCAL are high and OC, TRK and
    RSTH stay low, so the plates hold the control that the .ic gives them.
    """
    high, low = plates(control_diff)
    enable, enables = ("on", "on on off off off") if calibrating else ("enrx", "enrx off off off off")
    return f"""
vdd vdd 0 {{vdd}}
iref vdd iref 10u
v{enable} {enable} 0 {{vdd}}
voff off 0 0
xlo lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn lo_quad lo2_error_deg={lo2_error_deg}
xrf rfp rfn rf_pair amp={SOURCE_AMPLITUDE} fa={frequency} ta_on=0 ta_off=1
xdut {MACRO_PINS} ifp ifn iref {enables} vdd 0 daeweavercal iq_gain_err={IQ_GAIN_ERROR}
xload ifp ifn if_load
.ic v(xdut.vcp)={high} v(xdut.vcn)={low}
"""


def tone_run(setup, name, frequency, control_diff, first_if=False, max_step=TONE_STEP, stop=TONE_STOP):
    """One 0.5 us receive-mode run with the hold set by .ic; returns its folder."""
    body = _tone_body(frequency, control_diff, LO2_ERROR_DEG, calibrating=False)
    first_if_nodes = "v(xdut.if1ip) v(xdut.if1in) v(xdut.if1qp) v(xdut.if1qn)" if first_if else ""
    control = f"""
save v(ifp) v(ifn) {first_if_nodes}
tran 10p {stop:g} 0 {max_step:g}
let vif = v(ifp) - v(ifn)
wrdata if.txt vif
"""
    if first_if:
        control += """
let vfi = v(xdut.if1ip) - v(xdut.if1in)
let vfq = v(xdut.if1qp) - v(xdut.if1qn)
wrdata first_if_i.txt vfi
wrdata first_if_q.txt vfq
"""
    control += 'echo "done = 1"\n'
    folder = setup["folder"] / name
    folder.mkdir(exist_ok=True)
    text = spice.deck(f"model: {name} tone", setup, body, control)
    spice.require(spice.run(text, name, folder), ["done"], name)
    return folder


def fitted(path, frequency, basis, window=TONE_WINDOW):
    time, value = tonefit.read_wrdata(path)
    return tonefit.amplitude(time, value, frequency, basis, *window)


def phasor(path, frequency, basis, window):
    """Complex amplitude of one tone, value = Re(phasor * exp(j w t))."""
    time, value = tonefit.read_wrdata(path)
    grid, sampled = tonefit.resample(time, value, *window, tonefit.GRID_STEP)
    tones, _ = tonefit.fit(grid, sampled, list(basis))
    amplitude, phase = tones[frequency]
    return cmath.rect(amplitude, phase)


def wanted(setup, control_diff, short=False):
    """Wanted tone at the IF and the first-IF amplitudes of the two paths.

    The short run takes the calibration runs' step and length, for the model.
    """
    step, stop, window = (CAL_STEP, CAL_STOP, CAL_WINDOW) if short else (TONE_STEP, TONE_STOP, TONE_WINDOW)
    folder = tone_run(setup, "wanted", 900e6, control_diff, first_if=True, max_step=step, stop=stop)
    return {
        "wanted": fitted(folder / "if.txt", F_WANTED_IF, tonefit.WANTED_BASIS_HZ, window),
        "first_if_i": fitted(folder / "first_if_i.txt", 100e6, FIRST_IF_BASIS_HZ, window),
        "first_if_q": fitted(folder / "first_if_q.txt", 100e6, FIRST_IF_BASIS_HZ, window),
    }


def calibration(setup, name, control_diff, lo2_error_deg=LO2_ERROR_DEG):
    """Calibration mode with the tone at the image and the plates held open at a control.

    Returns the image residual and the sum product at the IF (the detmix input) and the
    auxiliary reference at the detmix LO port, as phasors on one time base.
    """
    body = _tone_body(1100.2e6, control_diff, lo2_error_deg, calibrating=True)
    control = f"""
save v(ifp) v(ifn) v(xdut.auxp) v(xdut.auxn)
tran 10p {CAL_STOP:g} 0 {CAL_STEP:g}
let vif = v(ifp) - v(ifn)
let vaux = v(xdut.auxp) - v(xdut.auxn)
wrdata if.txt vif
wrdata aux.txt vaux
echo "done = 1"
"""
    folder = setup["folder"] / name
    folder.mkdir(exist_ok=True)
    text = spice.deck(f"model: calibration tone ({name})", setup, body, control)
    spice.require(spice.run(text, name, folder), ["done"], name)
    return {
        "control": control_diff,
        "residual": phasor(folder / "if.txt", F_IMAGE_IF, tonefit.IMAGE_BASIS_HZ, CAL_WINDOW),
        "sum": abs(phasor(folder / "if.txt", F_SUM, tonefit.IMAGE_BASIS_HZ, CAL_WINDOW)),
        "aux": phasor(folder / "aux.txt", F_IMAGE_IF, AUX_BASIS_HZ, CAL_WINDOW),
    }


def gain_db(wanted_amplitude):
    return 20 * math.log10(wanted_amplitude / SOURCE_AMPLITUDE)
