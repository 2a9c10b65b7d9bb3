"""Hold: plate leakage of the extracted detmix under mismatch, droop and rejection after the hold."""

import math
import re
import statistics

from model import spice

HOLD_TIME = 1e-3
DROOP_BUDGET_DEG = 0.46
MISMATCH_SAMPLES = 10

# RSTH with TRK closed sets the plates and the detector outputs to the control common mode, and then
# RSTH, TRK and EN fall together, as in the hold bench. Without the loop, plates set anywhere else
# drift with the detector's own offset and with charge from its outputs (82 mV in 0.5 us at tt,
# 105 C), so the leakage is taken at the common mode, within 0.16 V of every calibrated control.
HOLD_START = 300e-9
WINDOW = (1.3e-6, 21.3e-6)
TEST_CURRENT = 200e-12


class HoldError(ValueError):
    pass


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    switched, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise HoldError("the header does not set MC_MM_SWITCH=0 exactly once")
    seeded, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", switched)
    if count != 1:
        raise HoldError("the header does not set one seed")
    return seeded


def _deck(title, header_path, netlist, vdd, test_current):
    return f"""* {title}
.include {header_path}
.include {netlist}
.options gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-9 chgtol=1e-18
vdd vdd 0 {vdd}
iib vdd ib PWL(0 10u {HOLD_START:g} 10u {HOLD_START + 1e-9:g} 0)
ven en 0 PWL(0 0 10n 0 10.2n {vdd} {HOLD_START:g} {vdd} {HOLD_START + 0.2e-9:g} 0)
vrst rsth 0 PWL(0 0 10n 0 10.2n {vdd} {HOLD_START:g} {vdd} {HOLD_START + 0.2e-9:g} 0)
voc oc 0 0
vtrk trk 0 PWL(0 0 10n 0 10.2n {vdd} {HOLD_START:g} {vdd} {HOLD_START + 0.2e-9:g} 0)
vlop lops 0 {vdd - 0.12:.4f}
vlon lons 0 {vdd - 1.10:.4f}
rlop lops lop 30k
rlon lons lon 30k
clop lop 0 15f
clon lon 0 15f
vinp inps 0 {vdd - 0.45:.4f}
vinn inns 0 {vdd - 0.45:.4f}
rinp inps inp 1k
rinn inns inn 1k
cvcp vcp 0 20f
cvcn vcn 0 20f
xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix
itp 0 vcp PWL(0 0 0.8u 0 0.9u {test_current:g})
itn 0 vcn PWL(0 0 0.8u 0 0.9u {test_current:g})
.control
set num_threads=1
save v(vcp) v(vcn)
tran 10n {WINDOW[1] + 0.2e-6:g} 0 20n
meas tran vp_a find v(vcp) at={WINDOW[0]:g}
meas tran vp_b find v(vcp) at={WINDOW[1]:g}
meas tran vn_a find v(vcn) at={WINDOW[0]:g}
meas tran vn_b find v(vcn) at={WINDOW[1]:g}
let slope_p = (vp_b - vp_a) / {WINDOW[1] - WINDOW[0]:g}
let slope_n = (vn_b - vn_a) / {WINDOW[1] - WINDOW[0]:g}
echo "slope_p = $&slope_p"
echo "slope_n = $&slope_n"
echo "vp_held = $&vp_a"
echo "vn_held = $&vn_a"
.endc
.end
"""


def _slopes(setup, name, header_path, test_current):
    text = _deck(f"model: hold plates ({name})", header_path, setup["netlist"], setup["vdd"], test_current)
    figures = spice.run(text, name, setup["folder"])
    return spice.require(figures, ["slope_p", "slope_n", "vp_held", "vn_held"], name)


def plate_capacitance(slope, slope_with_test, test_current=TEST_CURRENT):
    change = slope_with_test - slope
    if change <= 0:
        raise HoldError("the test current did not raise the plate's slope")
    return test_current / change


def leakage(setup, samples=MISMATCH_SAMPLES):
    """Plate capacitances and leakage currents, nominal and over fixed mismatch seeds.

    A current into a plate is positive. The capacitance comes from the nominal plates with and
    without the test current; every mismatch sample reuses it, which moves the leakage by the
    capacitors' own mismatch of well under 1 %.
    """
    header = setup["header"]
    text = header.read_text()
    paths = []
    for seed in range(1, samples + 1):
        path = setup["folder"] / f"header_seed{seed}.spice"
        path.write_text(mismatch_header(text, seed))
        paths.append(path)
    slope_p, slope_n, vp, vn = _slopes(setup, "hold_nominal", header, 0.0)
    test_p, test_n, _, _ = _slopes(setup, "hold_test", header, TEST_CURRENT)
    cap_p = plate_capacitance(slope_p, test_p)
    cap_n = plate_capacitance(slope_n, test_n)
    currents = []
    for seed, path in enumerate(paths, start=1):
        sample_p, sample_n, _, _ = _slopes(setup, f"hold_seed{seed}", path, 0.0)
        currents.append((cap_p * sample_p, cap_n * sample_n))
    return {
        "cap_p": cap_p,
        "cap_n": cap_n,
        "nominal": (cap_p * slope_p, cap_n * slope_n),
        "held": (vp, vn),
        "samples": currents,
    }


def differential_bound(samples):
    """|mean| + 3 sigma of the differential leakage over the samples."""
    differences = [current_p - current_n for current_p, current_n in samples]
    if len(differences) < 2:
        raise HoldError("at least two mismatch samples are needed")
    return abs(statistics.fmean(differences)) + 3 * statistics.stdev(differences)


def side_bound(samples):
    """Largest leakage of either plate over the samples, with its sign."""
    currents = [current for pair in samples for current in pair]
    return max(currents, key=abs)


def droop(differential, common, capacitance, hold_time=HOLD_TIME):
    """Differential and common-mode plate movement over the hold."""
    if capacitance <= 0:
        raise HoldError("the plate capacitance must be positive")
    return differential * hold_time / capacitance, common * hold_time / capacitance


def allowed_leakage(slope_deg_per_v, capacitance, budget_deg=DROOP_BUDGET_DEG, hold_time=HOLD_TIME):
    """Differential leakage that uses the droop budget in the hold time."""
    if slope_deg_per_v == 0:
        raise HoldError("the delay slope is zero")
    return budget_deg / abs(slope_deg_per_v) * capacitance / hold_time


def gain_error_change(held, drooped):
    """Change of the I/Q gain error between two quadrature states, from the LO2 amplitudes."""
    before = held["amplitude_i"] / held["amplitude_q"]
    after = drooped["amplitude_i"] / drooped["amplitude_q"]
    return after / before - 1


def hold_rejection(theta_start_deg, phase_droop_deg, delta_start, delta_change):
    """Rejection at the end of the hold, with every term taken at its worst sign."""
    theta = math.radians(abs(theta_start_deg) + abs(phase_droop_deg))
    delta = abs(delta_start) + abs(delta_change)
    return 10 * math.log10(4 / (theta ** 2 + delta ** 2))
