"""Detection mixer block runs: conversion, skew, ripple, beat, loop shape, noise and hold leakage."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import tonefit
from model import loop, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import stab_det  # noqa: E402

F_LO = 14.8e6
PERIOD = 1 / F_LO
F_SUM = 215.2e6
F_BEAT = 15 * F_LO - F_SUM

# AUXILIARY OUTPUT AT THE DETMIX LO PORT
# auxmix levels and output impedance at every corner, from benches/blocks/detmix_lodrive.sp
LO_HIGH_BELOW_VDD = 0.12
LO_LOW_BELOW_VDD = 1.08
LO_EDGE = 17.5e-9
LO_ROUT = 10e3

# IF PORT AS THE IFMIX LOAD DRIVES IT
IF_ROUT = 900
IF_CM_BELOW_VDD = 0.45

# WAKE-UP TIMING OF THE BLOCK RUN
T_RESET = 1e-9

# TEST TONES
# Each tone settles for five LO periods and is read over the next three.
TONE_AMPLITUDE = 2e-3
SUM_AMPLITUDE = 20e-3
SETTLE_PERIODS = 5
READ_PERIODS = 3
BASE_AFTER_TRACK = 150e-9

# HOLD
HOLD_WINDOW = (1.3e-6, 21.3e-6)
HOLD_TEST_CURRENT = 200e-12


class DetectorError(RuntimeError):
    pass


def block_timing():
    """RSTH, OC and TRK edges of the block run, from the sequencer's own phase lengths."""
    try:
        rtl = (spice.ROOT / "rtl" / "wake_seq.sv").read_text()
        phases = loop.sequence(rtl)
    except (OSError, loop.LoopError) as error:
        raise DetectorError(f"the sequencer's timing can't be read: {error}") from error
    reset_end, offset_end, track = loop.block_phases(phases, loop.CLOCK_HZ, T_RESET)
    return {"reset_end": reset_end, "offset_end": offset_end, "track": track}


def _schedule():
    """Start and read window of the baseline and of each test tone, on whole LO periods."""
    read = READ_PERIODS * PERIOD
    segment = (SETTLE_PERIODS + READ_PERIODS) * PERIOD
    base_start = block_timing()["track"] + BASE_AFTER_TRACK
    base = (base_start, base_start + read)
    starts = [base[1] + 10e-9 + index * segment for index in range(3)]
    windows = [(start + SETTLE_PERIODS * PERIOD, start + segment) for start in starts]
    return base, starts, windows


def _sources(vdd, with_tones):
    high, low = vdd - LO_HIGH_BELOW_VDD, vdd - LO_LOW_BELOW_VDD
    lo_delay = 1e-9
    lines = [
        f"vlop lops 0 PULSE({low:.4f} {high:.4f} {lo_delay:g} {LO_EDGE:g} {LO_EDGE:g} "
        f"{PERIOD / 2 - LO_EDGE:.6e} {PERIOD:.6e})",
        f"vlon lons 0 PULSE({high:.4f} {low:.4f} {lo_delay:g} {LO_EDGE:g} {LO_EDGE:g} "
        f"{PERIOD / 2 - LO_EDGE:.6e} {PERIOD:.6e})",
    ]
    if with_tones:
        _, starts, windows = _schedule()
        ends = [window[1] for window in windows]
        reference = lo_delay + LO_EDGE / 2
        tone = (
            f"{TONE_AMPLITUDE}*sin(2*pi*{F_LO}*(time-{reference:.6e}))*u(time-{starts[0]:.6e})*u({ends[0]:.6e}-time)"
            f" + {TONE_AMPLITUDE}*cos(2*pi*{F_LO}*(time-{reference:.6e}))*u(time-{starts[1]:.6e})*u({ends[1]:.6e}-time)"
            f" + {SUM_AMPLITUDE}*sin(2*pi*{F_SUM}*time)*u(time-{starts[2]:.6e})*u({ends[2]:.6e}-time)"
        )
        lines.append(f"btone tone 0 V = {tone}")
    else:
        lines.append("vtone tone 0 0")
    cm = vdd - IF_CM_BELOW_VDD
    lines += [
        f"rlop lops lop {LO_ROUT:g}",
        f"rlon lons lon {LO_ROUT:g}",
        "clop lop 0 15f",
        "clon lon 0 15f",
        f"binp inps 0 V = {cm:.4f} + 0.5*v(tone)",
        f"binn inns 0 V = {cm:.4f} - 0.5*v(tone)",
        f"rinp inps inp {IF_ROUT}",
        f"rinn inns inn {IF_ROUT}",
        "rload inp inn 10k",
        "cloadp inp 0 2p",
        "cloadn inn 0 2p",
        "cvcp vcp 0 20f",
        "cvcn vcn 0 20f",
        "xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix",
    ]
    return "\n".join(lines)


def _cell_deck(title, setup, body, control, options=""):
    lines = [f"* {title}", f".include {setup['header']}", f".include {setup['netlist']}"]
    if options:
        lines.append(options)
    lines += [body.strip(), ".control", "set num_threads=1", control.strip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _line_fit(time, value, start, stop, tones):
    """Slope of a waveform over a window beside the chopping tones, and the peak about that fit."""
    grid, sampled = tonefit.resample(time, value, start, stop, 0.05e-9)
    centred = grid - grid.mean()
    columns = [np.ones_like(grid), centred]
    for frequency in tones:
        columns += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, sampled, rcond=None)
    if rank < basis.shape[1]:
        raise DetectorError("the slope fit is singular")
    trend = coefficients[0] + coefficients[1] * centred
    return coefficients[1], float(np.max(np.abs(sampled - trend))), coefficients


def _phasor(time, value, frequency, basis, start, stop):
    grid, sampled = tonefit.resample(time, value, start, stop, 0.05e-9)
    tones, _ = tonefit.fit(grid, sampled, list(basis), trend_order=1)
    amplitude, phase = tones[frequency]
    return amplitude * complex(math.cos(phase), math.sin(phase))


def conversion(rates, inputs, references):
    """Detector gain and skew from two tones at different phases.

    Each plate slope is r = K * A * cos(alpha - psi), with alpha the tone's phase against the LO
    port's fundamental. Written as P cos(alpha) + Q sin(alpha) with P = K cos(psi) and
    Q = K sin(psi), two tones give P and Q.
    """
    rows, rhs = [], []
    for rate, tone, reference in zip(rates, inputs, references):
        if abs(tone) == 0 or abs(reference) == 0:
            raise DetectorError("a test tone or the LO fundamental is missing")
        alpha = math.atan2(tone.imag, tone.real) - math.atan2(reference.imag, reference.real)
        rows.append([abs(tone) * math.cos(alpha), abs(tone) * math.sin(alpha)])
        rhs.append(rate)
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 1e-3 * np.abs(matrix).max() ** 2:
        raise DetectorError("the two test tones are nearly in phase")
    p, q = np.linalg.solve(matrix, np.array(rhs))
    return math.hypot(p, q), math.atan2(q, p)


def transient(setup):
    """Detector gain (plate slope per volt of tone at INP), skew, ripple and beat per volt."""
    vdd = setup["vdd"]
    base, _, windows = _schedule()
    stop = windows[-1][1] + 5e-9
    edge = block_timing()
    reset, offset, track = (edge[name] * 1e9 for name in ("reset_end", "offset_end", "track"))
    start = T_RESET * 1e9
    body = f"""
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 PWL(0 0 {start:g}n 0 {start + 0.2:g}n {vdd})
vrst rsth 0 PWL(0 0 {start:g}n 0 {start + 0.2:g}n {vdd} {reset:.4f}n {vdd} {reset + 0.2:.4f}n 0)
voc oc 0 PWL(0 0 {reset:.4f}n 0 {reset + 0.2:.4f}n {vdd} {offset:.4f}n {vdd} {offset + 0.2:.4f}n 0)
vtrk trk 0 PWL(0 0 {track:.4f}n 0 {track + 0.2:.4f}n {vdd})
{_sources(vdd, True)}
"""
    control = f"""
option method=gear
save v(vcp) v(vcn) v(lop) v(lon) v(inp) v(inn)
tran 0.2n {stop:.6e}
let vd = v(vcp) - v(vcn)
let vlo = v(lop) - v(lon)
let vin = v(inp) - v(inn)
wrdata detector_vd.txt vd
wrdata detector_lo.txt vlo
wrdata detector_in.txt vin
echo "done = 1"
"""
    folder = setup["folder"]
    text = _cell_deck("model: detmix conversion, skew, ripple and beat", setup, body, control)
    spice.require(spice.run(text, "detector", folder), ["done"], "detector")
    time, vd = tonefit.read_wrdata(folder / "detector_vd.txt")
    time_lo, lo = tonefit.read_wrdata(folder / "detector_lo.txt")
    time_in, vin = tonefit.read_wrdata(folder / "detector_in.txt")

    chopping = (2 * F_LO, 4 * F_LO)
    base_rate, _, _ = _line_fit(time, vd, *base, chopping)
    rates, inputs, references = [], [], []
    ripple_peak = 0.0
    lo_basis = (F_LO, 3 * F_LO, 5 * F_LO)
    for window in windows[:2]:
        rate, peak, _ = _line_fit(time, vd, *window, chopping)
        rates.append(rate - base_rate)
        ripple_peak = max(ripple_peak, peak)
        inputs.append(_phasor(time_in, vin, F_LO, (F_LO, 3 * F_LO), *window))
        references.append(_phasor(time_lo, lo, F_LO, lo_basis, *window))
    gain, skew = conversion(rates, inputs, references)

    # 6.8 MHz beat of the sum product with the 15th LO harmonic
    window = windows[2]
    beat = _phasor(time, vd, F_BEAT, (F_BEAT, 2 * F_LO), *window)
    sum_in = _phasor(time_in, vin, F_SUM, (F_SUM,), *window)
    return {
        "gain_per_s": gain,
        "skew_rad": skew,
        "ripple_per_v": ripple_peak / TONE_AMPLITUDE,
        "beat_per_v": abs(beat) / abs(sum_in),
        "base_rate": base_rate,
    }


def _operating_point(setup):
    """Offset-servo gate voltages that C1 and C2 hold once OC ends, from a DC run with OC high."""
    vdd = setup["vdd"]
    body = f"""
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
voc oc 0 {vdd}
vtrk trk 0 0
vrst rsth 0 0
{_static_lo(vdd)}
"""
    control = """
op
print v(xdut.c1p) v(xdut.c1n)
let servo_p = v(xdut.c1p)
let servo_n = v(xdut.c1n)
echo "servo_p = $&servo_p"
echo "servo_n = $&servo_n"
"""
    text = _cell_deck("model: detmix offset servo", setup, body, control)
    return spice.require(spice.run(text, "detector_op", setup["folder"]), ["servo_p", "servo_n"],
                         "detector_op")


def _static_lo(vdd):
    cm = vdd - IF_CM_BELOW_VDD
    return f"""
vlop lop 0 {vdd - LO_HIGH_BELOW_VDD:.4f}
vlon lon 0 {vdd - LO_LOW_BELOW_VDD:.4f}
vinp inps 0 {cm:.4f} ac 0.5
vinn inns 0 {cm:.4f} ac 0.5 180
rinp inps inp {IF_ROUT}
rinn inns inn {IF_ROUT}
rload inp inn 10k
cloadp inp 0 2p
cloadn inn 0 2p
cvcp vcp 0 20f
cvcn vcn 0 20f
xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix
"""


def small_signal(setup):
    """Tracking transfer from the input gates to the plates, input network, and plate noise.

    The LO port is static, TRK closed and OC low. C1 and C2 float in DC once S1-S2 open, so
    their loop-breaking resistors are opened and the gates of the offset servo are held at the
    voltages that OC left, as the capacitors hold them.
    """
    servo_p, servo_n = _operating_point(setup)
    paths = stab_det.resistor_paths(Path(setup["netlist"]).read_text())
    vdd = setup["vdd"]
    body = f"""
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
voc oc 0 0
vtrk trk 0 {vdd}
vrst rsth 0 0
{_static_lo(vdd)}
vservop xdut.c1pg 0 {servo_p:.6f}
vservon xdut.c1ng 0 {servo_n:.6f}
igp 0 xdut.gp dc 0 ac 0
ign 0 xdut.gn dc 0 ac 0
"""
    control = f"""
alter {paths['xrocp']} resistance = 1e15
alter {paths['xrocn']} resistance = 1e15

* INPUT NETWORK, IF SOURCE TO THE PAIR'S GATES
ac dec 40 1e5 1e8
let gin = (v(xdut.gp) - v(xdut.gn)) / (v(inps) - v(inns))
wrdata input_network.txt gin

* GATES TO PLATES
alter vinp acmag = 0
alter vinn acmag = 0
alter igp acmag = 0.5e-6
alter ign acmag = 0.5e-6
alter ign acphase = 180
ac dec 40 1e2 1e8
let track = (v(vcp) - v(vcn)) / (v(xdut.gp) - v(xdut.gn))
wrdata gate_to_plates.txt track

* PLATE NOISE
alter igp acmag = 0
alter ign acmag = 0
alter vinn acmag = 0
alter vinp acmag = 1
noise v(vcp,vcn) vinp dec 20 1e3 1e8 1
print all > noise_total.txt
setplot previous
wrdata plate_noise.txt onoise_spectrum
echo "done = 1"
"""
    # KLU breaks .noise, so this run uses the sparse solver
    text = _cell_deck("model: detmix tracking transfer and noise", setup, body, control,
                      options=".options sparse")
    spice.require(spice.run(text, "detector_ac", setup["folder"]), ["done"], "detector_ac")
    folder = setup["folder"]
    network = _complex_wrdata(folder / "input_network.txt")
    track = _complex_wrdata(folder / "gate_to_plates.txt")
    noise = tonefit.read_wrdata(folder / "plate_noise.txt")
    resistor_share = resistor_noise_share((folder / "noise_total.txt").read_text())
    return {"input_network": network, "track": track, "noise": noise, "resistor_share": resistor_share}


def resistor_noise_share(text):
    """Share of the integrated output noise power that the poly resistors' bodies make.

    ngspice has left resistor noise out on some model cards, so a share of zero fails the run.
    """
    total, resistors = None, 0.0
    for line in text.splitlines():
        match = re.match(r"^\s*onoise_total(\S*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "":
            total = value
        elif re.fullmatch(r"_r\..*\.rbody", name):
            resistors += value ** 2
    if total is None or total <= 0:
        raise DetectorError("the noise run printed no total output noise")
    share = resistors / total ** 2
    if share <= 0:
        raise DetectorError("the poly resistors make no noise in this run")
    return share


def _complex_wrdata(path):
    """Frequency and complex value from an ngspice wrdata file of a complex vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DetectorError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 3:
        raise DetectorError(f"{path} holds {data.shape} values, expected a complex vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]
