import cmath
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model import detector, hold, loop, macro, spice

RTL = """
    localparam int BIAS_CYCLES = 8;
    localparam int OC_CYCLES   = 20;  // settling
    localparam int CAL_CYCLES  = 56;
    localparam int HOLD_CYCLES = 2;
    logic [1:0] en_sync;
"""


# REJECTION
def test_rejection_of_the_bench_errors():
    # 4 deg and 0.5 % give 29.1 dB
    assert loop.rejection_db(math.radians(4), 0.005) == pytest.approx(29.12, abs=0.01)


def test_errors_from_residual_parts():
    theta, delta = loop.errors_rad(t=0.01, d=0.002, wanted=0.2)
    assert theta == pytest.approx(0.1)
    assert delta == pytest.approx(0.02)
    with pytest.raises(loop.LoopError):
        loop.errors_rad(0.01, 0.0, 0.0)


def test_rejection_without_error_fails():
    with pytest.raises(loop.LoopError):
        loop.rejection_db(0.0, 0.0)


# DECOMPOSITION
def test_components_recover_phase_and_gain_parts():
    axis = cmath.exp(1j * 0.7)
    residual = axis * complex(3e-3, -1e-3)
    shifted = axis * complex(5e-3, -1e-3)
    found = loop.phase_axis(residual, shifted)
    assert abs(found - axis) < 1e-12
    t, d = loop.components(residual, found)
    assert t == pytest.approx(3e-3)
    assert d == pytest.approx(-1e-3)


def test_phase_axis_needs_a_step():
    with pytest.raises(loop.LoopError):
        loop.phase_axis(1e-3 + 0j, 1e-3 + 0j)


def test_null_with_gain_leak():
    # t(c) = 0.01 - 0.05 c, d = 0.002, phi = 20 deg: the loop settles where t = d tan(phi)
    phi = math.radians(20)
    points = [(0.0, 0.01, 0.002), (0.1, 0.005, 0.002), (0.2, 0.0, 0.002)]
    null, slope = loop.null_control(points, phi)
    expected_t = 0.002 * math.tan(phi)
    assert 0.01 - 0.05 * null == pytest.approx(expected_t)
    assert slope == pytest.approx(-0.05 * math.cos(phi))


def test_null_on_a_bent_phase_and_with_an_offset():
    # t(c) = 0.01 - 0.06 c + 0.05 c^2 has its zero at 0.1835 V, where its slope is -0.04165
    bent = [(c, 0.01 - 0.06 * c + 0.05 * c * c, 0.0) for c in (0.0, 0.1, 0.2)]
    null, slope = loop.null_control(bent, 0.0)
    assert null == pytest.approx((0.06 - math.sqrt(0.0036 - 0.002)) / 0.1)
    assert slope == pytest.approx(-0.06 + 0.1 * null)
    # a detector offset of -0.5 mV at its input moves the null to where t = 0.5 mV
    shifted, _ = loop.null_control(bent, 0.0, offset=-0.5e-3)
    assert 0.01 - 0.06 * shifted + 0.05 * shifted ** 2 == pytest.approx(0.5e-3)
    assert shifted < null


def test_null_needs_three_controls_and_a_crossing():
    with pytest.raises(loop.LoopError):
        loop.null_control([(0.0, 0.01, 0.0), (0.2, 0.0, 0.0)], 0.0)
    with pytest.raises(loop.LoopError):
        loop.null_control([(0.0, 0.01, 0.0), (0.1, 0.005, 0.0), (0.2, 0.01, 0.0)], 0.0)


def test_detector_angle_subtracts_reference_and_skew():
    axis = cmath.exp(1j * 1.0)
    reference = 2 * cmath.exp(1j * 0.25)
    assert loop.detector_angle(axis, reference, 0.5) == pytest.approx(0.25)


def test_integrator_sign():
    assert loop.integrator_frequency(1e7, -0.05) == pytest.approx(5e5)
    assert loop.integrator_frequency(1e7, 0.05) < 0


# LOOP GAIN
def single_pole_loop(w_int, pole, delay=0.0):
    frequency = np.logspace(2, 8, 1201)
    omega = 2 * math.pi * frequency
    track = 3.0 / (1j * omega * (1 + 1j * omega / pole))
    gain, _ = loop.loop_gain(frequency, track, w_int, delay)
    return frequency, gain


def crossing_of(w_int, pole, delay):
    # |L| = 1 at w sqrt(1 + (w/p)^2) = w_int
    low, high = 1.0, w_int
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle * math.sqrt(1 + (middle / pole) ** 2) < w_int:
            low = middle
        else:
            high = middle
    return low, 90 - math.degrees(math.atan(low / pole)) - math.degrees(low * delay)


@pytest.mark.parametrize("delay", [0.0, 20e-9])
def test_margin_of_integrator_with_pole_and_delay(delay):
    w_int, pole = 2 * math.pi * 1e6, 2 * math.pi * 3e6
    frequency, gain = single_pole_loop(w_int, pole, delay)
    ugf, margin = loop.crossing(frequency, gain)
    omega_u, expected = crossing_of(w_int, pole, delay)
    assert ugf == pytest.approx(omega_u / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.3)


def test_doubled_integrator_moves_the_margin():
    pole = 2 * math.pi * 3e6
    frequency, gain = single_pole_loop(2 * math.pi * 1e6, pole)
    _, margin = loop.crossing(frequency, gain)
    frequency, gain = single_pole_loop(2 * math.pi * 2e6, pole)
    _, doubled = loop.crossing(frequency, gain)
    assert margin - doubled > 10


def test_crossing_needs_gain():
    frequency = np.logspace(2, 8, 61)
    with pytest.raises(loop.LoopError):
        loop.crossing(frequency, 0.5 * np.ones_like(frequency, dtype=complex))
    with pytest.raises(loop.LoopError):
        loop.crossing(frequency, 2 * np.ones_like(frequency, dtype=complex))


def test_loop_gain_needs_an_integrator():
    frequency = np.logspace(2, 8, 61)
    with pytest.raises(loop.LoopError):
        loop.loop_gain(frequency, np.ones_like(frequency, dtype=complex), 1e6, 0.0)


def test_dc_gain_and_pole_below_the_sweep():
    frequency = np.logspace(2, 8, 601)
    omega = 2 * math.pi * frequency
    p0 = 2 * math.pi * 1e3
    track = 1 / (p0 + 1j * omega)
    w_int = 2 * math.pi * 1e6
    gain, _ = loop.loop_gain(frequency, track, w_int, 0.0)
    dc_gain, pole = loop.low_frequency(frequency, gain)
    assert dc_gain == pytest.approx(w_int / p0, rel=0.02)
    assert pole == pytest.approx(p0, rel=0.02)
    # the dominant pole's closed-loop time constant is 1 / w_int when A0 is large
    assert loop.time_constant(dc_gain, pole) == pytest.approx(1 / w_int, rel=0.02)
    gain, _ = loop.loop_gain(frequency, track, -w_int, 0.0)
    assert loop.low_frequency(frequency, gain)[0] < 0


def test_time_constant_of_a_weak_loop():
    assert loop.time_constant(1.0, 2 * math.pi * 1e3) == pytest.approx(1 / (4 * math.pi * 1e3))
    with pytest.raises(loop.LoopError):
        loop.time_constant(-2.0, 1e3)
    with pytest.raises(loop.LoopError):
        loop.time_constant(10.0, -1e3)


def test_group_delay_of_a_pole():
    frequency = np.logspace(6, 8, 401)
    pole = 2 * math.pi * 40e6
    response = 1 / (1 + 1j * 2 * math.pi * frequency / pole)
    at = 14.8e6
    expected = (1 / pole) / (1 + (2 * math.pi * at / pole) ** 2)
    assert loop.group_delay(frequency, response, at) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(loop.LoopError):
        loop.group_delay(frequency, response, 1e3)


def test_closed_loop_noise_of_a_flat_density():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 1e-6)
    assert loop.closed_loop_noise(frequency, density, np.zeros(1001)) == pytest.approx(1e-3)
    assert loop.closed_loop_noise(frequency, density, np.ones(1001)) == pytest.approx(0.5e-3)


# WAKE-UP
def test_sequence_read_from_rtl():
    phases = loop.sequence(RTL)
    assert phases == {"BIAS_CYCLES": 8, "OC_CYCLES": 20, "CAL_CYCLES": 56, "HOLD_CYCLES": 2,
                      "SYNC_STAGES": 2}
    with pytest.raises(loop.LoopError):
        loop.sequence(RTL.replace("OC_CYCLES", "OC_LENGTH"))
    with pytest.raises(loop.LoopError):
        loop.sequence(RTL.replace("en_sync", "sync"))


def test_sequence_times_at_32_mhz():
    close, open_, ready = loop.sequence_times(loop.sequence(RTL), 32e6)
    assert close == pytest.approx(31 / 32e6)
    assert open_ == pytest.approx(87 / 32e6)
    assert ready == pytest.approx(88 / 32e6)


EDGE_BENCH = """
`timescale 1ns/1ps
module edges;
    logic clk = 0, en = 0;
    logic enrx, encal, oc, trk, rsth, calreq, ready;
    wake_seq dut(.CLK(clk), .RSTN(1'b1), .EN(en), .ENRX(enrx), .ENCAL(encal), .OC(oc),
                 .TRK(trk), .RSTH(rsth), .CALREQ(calreq), .READY(ready));
    always #15.625 clk = ~clk;
    initial begin
        #5 en = 1;
        #4000 $finish;
    end
    always @(posedge rsth) $display("rsth_rise %0.3f", $realtime);
    always @(negedge rsth) $display("rsth_fall %0.3f", $realtime);
    always @(posedge oc) $display("oc_rise %0.3f", $realtime);
    always @(negedge oc) $display("oc_fall %0.3f", $realtime);
    always @(posedge trk) $display("trk_rise %0.3f", $realtime);
endmodule
"""


def test_block_phases_follow_the_sequencer_rtl(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    (tmp_path / "edges.sv").write_text(EDGE_BENCH)
    rtl = spice.ROOT / "rtl" / "wake_seq.sv"
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "edges.vvp"), str(rtl),
                    str(tmp_path / "edges.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "edges.vvp")], check=True,
                         capture_output=True, text=True)
    # an output leaving X at reset also reads as a falling edge, so a fall counts after its rise
    edges = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" ")
        signal, _, kind = name.partition("_")
        if kind == "fall" and f"{signal}_rise" not in edges:
            continue
        if kind in ("rise", "fall"):
            edges.setdefault(name, float(value) * 1e-9)
    assert set(edges) == {"rsth_rise", "rsth_fall", "oc_rise", "oc_fall", "trk_rise"}

    start = edges["rsth_rise"]
    reset_end, offset_end, track = loop.block_phases(loop.sequence(rtl.read_text()), loop.CLOCK_HZ, start)
    assert edges["rsth_fall"] == pytest.approx(reset_end, abs=1e-12)
    assert edges["oc_rise"] == pytest.approx(reset_end, abs=1e-12)
    assert edges["oc_fall"] == pytest.approx(offset_end, abs=1e-12)
    assert edges["trk_rise"] == pytest.approx(track, abs=1e-12)


def test_detector_block_run_takes_the_sequencer_timing():
    timing = detector.block_timing()
    assert timing["reset_end"] == pytest.approx(251e-9)
    assert timing["offset_end"] == pytest.approx(813.5e-9)
    assert timing["track"] == pytest.approx(876e-9)
    longer = dict(loop.sequence(RTL), OC_CYCLES=24)
    _, offset_end, track = loop.block_phases(longer, 32e6, 1e-9)
    assert offset_end == pytest.approx(813.5e-9 + 4 / 32e6)
    assert track == pytest.approx(876e-9 + 4 / 32e6)


def test_settling_and_wakeup():
    assert loop.settling(100e-9, 4.0, 0.0, 0.0) == pytest.approx(100e-9 * math.log(40))
    assert loop.settling(100e-9, -4.0, 0.0, 0.0) == pytest.approx(100e-9 * math.log(40))
    assert loop.settling(100e-9, 0.05, 0.0, 0.0) == 0.0
    # a static error of 0.05 deg leaves half the band
    assert loop.settling(100e-9, 4.05, 0.05, 0.0) == pytest.approx(100e-9 * math.log(80))
    # a loop without gain stays short of the calibrated control
    assert loop.settling(100e-9, 4.0, 3.9, 0.0) is None
    assert loop.wakeup(1e-6, 2.7e-6, 2.75e-6, 0.5e-6) == pytest.approx(2.75e-6)
    assert loop.wakeup(1e-6, 2.7e-6, 2.75e-6, 2.0e-6) == pytest.approx(3.05e-6)
    with pytest.raises(loop.LoopError):
        loop.settling(0.0, 1.0, 0.0, 0.0)


# DETECTOR
def test_conversion_recovers_gain_and_skew():
    gain, skew = 3e7, 0.3
    references = [cmath.rect(0.5, 1.1), cmath.rect(0.5, 1.1)]
    inputs = [cmath.rect(2e-3, 1.1 + 0.2), cmath.rect(1e-3, 1.1 + 1.9)]
    rates = [gain * abs(x) * math.cos(cmath.phase(x) - 1.1 - skew) for x in inputs]
    found_gain, found_skew = detector.conversion(rates, inputs, references)
    assert found_gain == pytest.approx(gain)
    assert found_skew == pytest.approx(skew)


def test_conversion_needs_two_phases():
    reference = [1 + 0j, 1 + 0j]
    with pytest.raises(detector.DetectorError):
        detector.conversion([1.0, 1.0], [1e-3 + 0j, 2e-3 + 0j], reference)
    with pytest.raises(detector.DetectorError):
        detector.conversion([1.0, 1.0], [0j, 1e-3j], reference)


def test_line_fit_beside_chopping():
    time = np.arange(0, 400e-9, 0.05e-9)
    value = 1e-3 + 2e4 * time + 3e-4 * np.cos(2 * math.pi * 29.6e6 * time + 0.4)
    slope, peak, _ = detector._line_fit(time, value, 50e-9, 320e-9, (29.6e6, 59.2e6))
    assert slope == pytest.approx(2e4, rel=1e-3)
    assert peak == pytest.approx(3e-4, rel=0.02)


NOISE_TOTAL = """
inoise_total = 1.0e-03
onoise_total = 2.0e-01
onoise_total_r.xdut.x5.x0.rbody = 1.0e-01
onoise_total_r.xdut.x5.x0.rbody_thermal = 1.0e-01
onoise_total_m.xdut.x7.msky130_fd_pr__nfet_01v8 = 1.7e-01
"""


def test_resistor_noise_share():
    assert detector.resistor_noise_share(NOISE_TOTAL) == pytest.approx(0.25)
    with pytest.raises(detector.DetectorError):
        detector.resistor_noise_share(NOISE_TOTAL.replace("rbody =", "rcontact ="))
    with pytest.raises(detector.DetectorError):
        detector.resistor_noise_share(NOISE_TOTAL.replace("onoise_total =", "onoise_sum ="))


# TONE PHASORS WITH THE RUN'S OWN SPURS
def test_phasor_of_the_residual_beside_the_sum_product(tmp_path):
    time = np.linspace(0, 0.4e-6, 40001)
    residual = cmath.rect(3e-3, 0.8)
    value = (residual * np.exp(1j * 2 * math.pi * 14.8e6 * time)).real
    value += 0.21 * np.cos(2 * math.pi * 215.2e6 * time + 1.0)  # sum product, wanted's size
    value += 0.028 * np.cos(2 * math.pi * 244.8e6 * time)       # 3 x 115 - 100.2 MHz
    value += 0.004 * np.cos(2 * math.pi * 129.8e6 * time)
    path = tmp_path / "if.txt"
    np.savetxt(path, np.column_stack([time, value]))
    found = macro.phasor(path, 14.8e6, macro.tonefit.IMAGE_BASIS_HZ, macro.CAL_WINDOW)
    assert abs(found - residual) < 0.01 * abs(residual)
    summed = macro.phasor(path, 215.2e6, macro.tonefit.IMAGE_BASIS_HZ, macro.CAL_WINDOW)
    assert abs(summed) == pytest.approx(0.21, rel=1e-3)


# HOLD
HEADER = """* run at tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 reltol=1e-3
.temp 105
"""


def test_mismatch_header():
    text = hold.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7 reltol=1e-3" in text
    with pytest.raises(hold.HoldError):
        hold.mismatch_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 7)
    with pytest.raises(hold.HoldError):
        hold.mismatch_header(HEADER.replace(".option seed=1", ".option"), 7)


def test_leakage_bounds():
    samples = [(3e-12, 1e-12), (5e-12, 1e-12), (1e-12, 1e-12), (-6e-12, -4e-12)]
    differences = [2e-12, 4e-12, 0.0, -2e-12]
    expected = abs(np.mean(differences)) + 3 * np.std(differences, ddof=1)
    assert hold.differential_bound(samples) == pytest.approx(expected)
    assert hold.side_bound(samples) == pytest.approx(-6e-12)
    assert hold.side_bound(list(reversed(samples))) == pytest.approx(-6e-12)
    with pytest.raises(hold.HoldError):
        hold.differential_bound(samples[:1])


def test_droop_and_allowed_leakage():
    differential, common = hold.droop(27e-12, 100e-12, 3.14e-12)
    assert differential == pytest.approx(8.6e-3, rel=1e-2)
    assert common == pytest.approx(31.8e-3, rel=1e-2)
    # 0.46 deg at 53 deg/V on 3.14 pF over 1 ms
    assert hold.allowed_leakage(53, 3.14e-12) == pytest.approx(27.25e-12, rel=1e-3)
    with pytest.raises(hold.HoldError):
        hold.droop(1e-12, 1e-12, 0.0)


def test_plate_capacitance():
    assert hold.plate_capacitance(10.0, 70.0) == pytest.approx(200e-12 / 60)
    with pytest.raises(hold.HoldError):
        hold.plate_capacitance(10.0, 5.0)


def test_hold_rejection_adds_every_term():
    # 1.11 deg and no gain error give 40.3 dB
    assert hold.hold_rejection(0.65, -0.46, 0.0, 0.0) == pytest.approx(40.27, abs=0.02)
    assert hold.hold_rejection(0.65, 0.46, 0.0, 0.0) == hold.hold_rejection(0.65, -0.46, 0.0, 0.0)
    lower = hold.hold_rejection(0.65, 0.46, 0.005, 0.001)
    assert lower < hold.hold_rejection(0.65, 0.46, 0.005, 0.0)


def test_gain_error_change():
    held = {"amplitude_i": 1.0, "amplitude_q": 1.0}
    drooped = {"amplitude_i": 1.002, "amplitude_q": 1.0}
    assert hold.gain_error_change(held, drooped) == pytest.approx(0.002)


# MISSING OR GARBLED BLOCK FIGURES
def test_missing_block_figure_fails():
    from model import spice
    with pytest.raises(spice.SimulationError):
        spice.require({"done": 1.0}, ["done", "slope_p"], "hold")


def test_garbled_complex_vector_fails(tmp_path):
    path = tmp_path / "track.txt"
    path.write_text("1e3 2.0\n2e3 1.0\n")
    with pytest.raises(detector.DetectorError):
        detector._complex_wrdata(path)
    path.write_text("1e3 2.0 nonsense\n2e3 1.0 0.5\n")
    with pytest.raises(detector.DetectorError):
        detector._complex_wrdata(path)
    with pytest.raises(detector.DetectorError):
        detector._complex_wrdata(tmp_path / "absent.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "if.txt"
    path.write_text("0 1e-3\n1e-9 nan\n")
    with pytest.raises(macro.tonefit.FitError):
        macro.phasor(path, 14.8e6, macro.tonefit.IMAGE_BASIS_HZ, macro.CAL_WINDOW)


def test_offset_bench_opens_with_the_sequencer():
    sys.path.insert(0, str(spice.ROOT / "benches"))
    import offset  # noqa: E402

    timing = detector.block_timing()
    assert offset.T_OC_END == pytest.approx(timing["offset_end"])
    assert offset.T_TRACK == pytest.approx(timing["track"])
