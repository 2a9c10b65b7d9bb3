"""irr: calibrated rejection with the hold at the model-calibrated control.

The first model squares the LO2 quadrature at the IF mixer quad gates from a
two-point block run of the delay pair. It leaves out the RF and IF mixers' own
I/Q phase mismatch, the detection offset, the loop's static error and the gain
error leaking through the auxiliary phase skew, all of which the closed loop in
the selfcal run corrects or suffers.
"""

import sys

from measure import tonefit
from model import spice
from model.control import ControlError, calibrated_control

CONTROL_CM_RATIO = 8 / 13  # detmix reference string
CONTROL_PROBE = 0.2
LO2_ERROR_DEG = 4
SOURCE_AMPLITUDE = 40e-3
FIT_WINDOW = (0.1e-6, 0.5e-6)
IQ_GAIN_ERROR = 0.005

# First IF at the two rfmix outputs in the wanted run, with its feedthrough neighbours
FIRST_IF_BASIS_HZ = (100e6, 200e6, 800e6, 900e6, 1000e6, 1100e6, 1800e6, 1900e6, 2000e6)

MACRO_PINS = "rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn"


def quadrature_run(setup):
    """I/Q phase at the quad gates at two held controls, LO2 alone."""
    body = f"""
vdd vdd 0 {{vdd}}
iref_low vdd iref_low 10u
iref_high vdd iref_high 10u
venrx enrx 0 {{vdd}}
voff off 0 0
xlo2i lo2ip lo2in lo_pair period={{1/115e6}} tedge=200p delay=0
xlo2q lo2qp lo2qn lo_pair period={{1/115e6}} tedge=200p delay={{(0.25+{LO2_ERROR_DEG}/360)/115e6}}
rrfp rfp 0 50
rrfn rfn 0 50
rlo1ip lo1ip 0 50
rlo1in lo1in 0 50
rlo1qp lo1qp 0 50
rlo1qn lo1qn 0 50
xlow {MACRO_PINS} iflp ifln iref_low enrx off off off off vdd 0 daeweavercal
xhigh {MACRO_PINS} ifhp ifhn iref_high enrx off off off off vdd 0 daeweavercal
xloadl iflp ifln if_load
xloadh ifhp ifhn if_load
.ic v(xlow.vcp)={{{CONTROL_CM_RATIO}*vdd - {CONTROL_PROBE / 2}}} v(xlow.vcn)={{{CONTROL_CM_RATIO}*vdd + {CONTROL_PROBE / 2}}}
.ic v(xhigh.vcp)={{{CONTROL_CM_RATIO}*vdd + {CONTROL_PROBE / 2}}} v(xhigh.vcn)={{{CONTROL_CM_RATIO}*vdd - {CONTROL_PROBE / 2}}}
"""
    control = """
save v(xlow.quadip) v(xlow.quadin) v(xlow.quadqp) v(xlow.quadqn) v(xhigh.quadip) v(xhigh.quadin) v(xhigh.quadqp) v(xhigh.quadqn)
tran 10p 300n 0 50p
let il = v(xlow.quadip) - v(xlow.quadin)
let ql = v(xlow.quadqp) - v(xlow.quadqn)
let ih = v(xhigh.quadip) - v(xhigh.quadin)
let qh = v(xhigh.quadqp) - v(xhigh.quadqn)
meas tran til when il=0 rise=1 td=200n
meas tran tql when ql=0 rise=1 td=til
meas tran tih when ih=0 rise=1 td=200n
meas tran tqh when qh=0 rise=1 td=tih
let phase_low = (tql - til)*115e6*360
let phase_high = (tqh - tih)*115e6*360
echo "phase_low = $&phase_low"
echo "phase_high = $&phase_high"
"""
    text = spice.deck("irr: LO2 quadrature at two controls", setup, body, control)
    figures = spice.run(text, "quadrature", setup["folder"])
    return spice.require(figures, ["phase_low", "phase_high"], "quadrature")


def tone_run(setup, name, frequency, control_diff, first_if=False):
    """One 0.5 us receive-mode run with the hold set by .ic."""
    body = f"""
vdd vdd 0 {{vdd}}
iref vdd iref 10u
venrx enrx 0 {{vdd}}
voff off 0 0
xlo lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn lo_quad lo2_error_deg={LO2_ERROR_DEG}
xrf rfp rfn rf_pair amp={SOURCE_AMPLITUDE} fa={frequency} ta_on=0 ta_off=1
xdut {MACRO_PINS} ifp ifn iref enrx off off off off vdd 0 daeweavercal iq_gain_err={IQ_GAIN_ERROR}
xload ifp ifn if_load
.ic v(xdut.vcp)={{{CONTROL_CM_RATIO}*vdd + {control_diff / 2}}} v(xdut.vcn)={{{CONTROL_CM_RATIO}*vdd - {control_diff / 2}}}
"""
    first_if_nodes = "v(xdut.if1ip) v(xdut.if1in) v(xdut.if1qp) v(xdut.if1qn)" if first_if else ""
    control = f"""
save v(ifp) v(ifn) {first_if_nodes}
tran 10p 0.5u 0 25p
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
    control += """
echo "done = 1"
"""
    folder = setup["folder"] / name
    folder.mkdir(exist_ok=True)
    text = spice.deck(f"irr: {name} tone", setup, body, control)
    spice.require(spice.run(text, name, folder), ["done"], name)
    return folder


def fitted(path, frequency, basis):
    time, value = tonefit.read_wrdata(path)
    return tonefit.amplitude(time, value, frequency, basis, *FIT_WINDOW)


def main():
    try:
        setup = spice.corner()
        phase_low, phase_high = quadrature_run(setup)
        control_diff, slope = calibrated_control(-CONTROL_PROBE, phase_low, CONTROL_PROBE, phase_high)
        folder = tone_run(setup, "wanted", 900e6, control_diff, first_if=True)
        wanted = fitted(folder / "if.txt", 15e6, tonefit.WANTED_BASIS_HZ)
        path_i = fitted(folder / "first_if_i.txt", 100e6, FIRST_IF_BASIS_HZ)
        path_q = fitted(folder / "first_if_q.txt", 100e6, FIRST_IF_BASIS_HZ)
        folder = tone_run(setup, "image", 1100.2e6, control_diff)
        image = fitted(folder / "if.txt", 14.8e6, tonefit.IMAGE_BASIS_HZ)

        # Both plates at the control common mode. The wanted tone moves by well under
        # 0.1 dB over the control's reach, so the calibrated run's wanted tone serves.
        folder = tone_run(setup, "image_uncal", 1100.2e6, 0.0)
        image_uncal = fitted(folder / "if.txt", 14.8e6, tonefit.IMAGE_BASIS_HZ)
    except (spice.SimulationError, ControlError, tonefit.FitError) as error:
        print(f"irr: {error}", file=sys.stderr)
        return 1
    print(f"control_mv = {control_diff * 1e3:.2f}")
    print(f"slope_deg_per_v = {slope:.3f}")
    print(f"wanted_mv = {wanted * 1e3:.4f}")
    print(f"image_mv = {image * 1e3:.5f}")
    print(f"gain_db = {tonefit.rejection_db(wanted, SOURCE_AMPLITUDE):.3f}")
    print(f"irr_db = {tonefit.rejection_db(wanted, image):.3f}")
    print(f"image_uncal_mv = {image_uncal * 1e3:.5f}")
    print(f"irr_uncal_db = {tonefit.rejection_db(wanted, image_uncal):.3f}")
    print(f"first_if_i_mv = {path_i * 1e3:.4f}")
    print(f"first_if_q_mv = {path_q * 1e3:.4f}")
    print(f"gain_ratio = {path_i / path_q:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
