#!/usr/bin/env python3
"""Residual phase error of detmix after offset cancellation, one mismatch sample a run."""

import os
import random
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.offset import (TONE_MV, hold_capacitance, integration_current,  # noqa: E402
                            parse_figures, residual_degrees)

F_LO = 14.8e6
PERIOD = 1.0 / F_LO
EDGE = 3e-9

# WAKE-UP TIMING
# BIAS from 1 ns, OC from 251 ns with S1-S2 opening at 563.5 ns, TRK from 626 ns
T_OC_END = 563.5e-9
T_TRACK = 626e-9
T_RESIDUAL = 660e-9


def deck_text(env, lo_delay):
    vdd = float(env["SIGNOFF_VDD"])
    reference = lo_delay + EDGE / 2
    residual_end = T_RESIDUAL + 2 * PERIOD
    # the tone starts on a zero crossing in phase with the auxiliary tone, one period before its window
    periods = int((residual_end - reference) / PERIOD) + 1
    tone_on = reference + periods * PERIOD
    tone_start = tone_on + PERIOD
    tone_end = tone_start + 2 * PERIOD
    stop = tone_end + 5e-9
    return f"""* offset: detmix residual after offset cancellation
.include {env["SIGNOFF_HEADER"]}
.include {env["SIGNOFF_NETLIST"]}

vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 PWL(0 0 1n 0 1.2n {vdd})
vrst rsth 0 PWL(0 0 1n 0 1.2n {vdd} 251n {vdd} 251.2n 0)
voc oc 0 PWL(0 0 251n 0 251.2n {vdd} {T_OC_END * 1e9:.4f}n {vdd} {T_OC_END * 1e9 + 0.2:.4f}n 0)
vtrk trk 0 PWL(0 0 {T_TRACK * 1e9:.4f}n 0 {T_TRACK * 1e9 + 0.2:.4f}n {vdd})

* auxiliary tone, its phase against the opening of S1-S2 drawn from the seed
vlop lops 0 PULSE(1.0 1.4 {lo_delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
vlon lons 0 PULSE(1.4 1.0 {lo_delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rlop lops lop 1k
rlon lons lon 1k
clop lop 0 50f
clon lon 0 50f

* input held at zero difference, then a small in-phase tone
btone tone 0 V = {TONE_MV * 1e-3}*sin(2*pi*{F_LO}*(time-{reference:.6e}))*u(time-{tone_on:.6e})
binp inps 0 V = 1.35 + 0.5*v(tone)
binn inns 0 V = 1.35 - 0.5*v(tone)
rinp inps inp 1k
rinn inns inn 1k
cvcp vcp 0 20f
cvcn vcn 0 20f

xdut inp inn lop lon vcp vcn ib en oc trk rsth vdd 0 detmix
.ic v(vcp)=0 v(vcn)=0

.control
set num_threads=1
option reltol=1e-5 method=gear
save v(vcp) v(vcn)
tran 0.2n {stop:.6e}
let vd = v(vcp) - v(vcn)
meas tran vd_res_start find vd at={T_RESIDUAL:.6e}
meas tran vd_res_end find vd at={residual_end:.6e}
meas tran vd_tone_start find vd at={tone_start:.6e}
meas tran vd_tone_end find vd at={tone_end:.6e}
echo "vd_res_start = $&vd_res_start"
echo "vd_res_end = $&vd_res_end"
echo "vd_tone_start = $&vd_tone_start"
echo "vd_tone_end = $&vd_tone_end"
.endc
.end
"""


def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if key not in env:
            sys.exit(f"offset: {key} is not set")
    seed = int(env.get("SIGNOFF_SEED", "0"))
    lo_delay = 1e-9 + random.Random(seed).uniform(0.0, PERIOD)

    run_dir = env["SIGNOFF_DIR"]
    deck = os.path.join(run_dir, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(env, lo_delay))
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, "offset.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        sys.exit(f"offset: ngspice failed with code {result.returncode}")

    try:
        with open(env["SIGNOFF_NETLIST"]) as handle:
            capacitance = hold_capacitance(handle.read())
        values = parse_figures(log, ["vd_res_start", "vd_res_end", "vd_tone_start", "vd_tone_end"])
        window = 2 * PERIOD
        current_residual = integration_current(capacitance, values["vd_res_start"],
                                               values["vd_res_end"], window)
        current_tone = integration_current(capacitance, values["vd_tone_start"],
                                           values["vd_tone_end"], window)
        residual = residual_degrees(current_residual, current_tone)
    except (OSError, ValueError) as error:
        sys.exit(f"offset: {error}")

    # details go to stderr so the residual is the only figure
    print(f"LO delay {lo_delay * 1e9:.3f} ns, CH {capacitance * 1e12:.4f} pF, "
          f"residual current {current_residual * 1e9:.3f} nA, "
          f"tone current {(current_tone - current_residual) / TONE_MV * 1e9:.3f} nA per mV",
          file=sys.stderr)
    print(f"residual_deg = {residual:.5f}")


if __name__ == "__main__":
    main()
