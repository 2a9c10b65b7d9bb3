#!/usr/bin/env python3
"""Residual phase error of detmix after offset cancellation, one mismatch sample a run."""

import os
import random
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.offset import TONE_MV, parse_figures, ramp_rate, residual_degrees  # noqa: E402

F_LO = 14.8e6
PERIOD = 1.0 / F_LO

# AUXILIARY OUTPUT AT THE DETMIX LO PORT
# From benches/blocks/detmix_lodrive.sp: each side swings from about VDD-1.08 V to VDD-0.12 V
# with 14 ns 10-90 % edges and about 10 kohm of output impedance at every corner.
LO_HIGH_BELOW_VDD = 0.12
LO_LOW_BELOW_VDD = 1.08
EDGE = 17.5e-9
LO_ROUT = 10e3

# WAKE-UP TIMING
# BIAS from 1 ns, OC from 251 ns with S1-S2 opening at 813.5 ns, TRK from 876 ns
T_OC_END = 813.5e-9
T_TRACK = 876e-9

# The residual window opens 200 ns into TRK, once the charge shared between the output capacitors
# and the plates through the loop-pole resistors (about 35 ns) has settled.
T_RESIDUAL = 1076e-9


def lo_levels(vdd):
    return round(vdd - LO_HIGH_BELOW_VDD, 4), round(vdd - LO_LOW_BELOW_VDD, 4)


def deck_text(env, lo_delay):
    vdd = float(env["SIGNOFF_VDD"])
    lo_high, lo_low = lo_levels(vdd)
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
vlop lops 0 PULSE({lo_low} {lo_high} {lo_delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
vlon lons 0 PULSE({lo_high} {lo_low} {lo_delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rlop lops lop {LO_ROUT}
rlon lons lon {LO_ROUT}
clop lop 0 15f
clon lon 0 15f

* IF output at the ifmix load (900 ohm a side, VDD-0.45 V) with the next stage's 10 kohm and 2 pF,
* held at zero difference, then a small in-phase tone
btone tone 0 V = {TONE_MV * 1e-3}*sin(2*pi*{F_LO}*(time-{reference:.6e}))*u(time-{tone_on:.6e})
binp inps 0 V = {vdd - 0.45:.4f} + 0.5*v(tone)
binn inns 0 V = {vdd - 0.45:.4f} - 0.5*v(tone)
rinp inps inp 900
rinn inns inn 900
rload inp inn 10k
cloadp inp 0 2p
cloadn inn 0 2p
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
    # a nominal run has no seed, so its LO phase is drawn with seed 0
    seed_text = env.get("SIGNOFF_SEED", "")
    try:
        seed = int(seed_text) if seed_text else 0
    except ValueError:
        sys.exit(f"offset: the seed {seed_text!r} is not a whole number")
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
        values = parse_figures(log, ["vd_res_start", "vd_res_end", "vd_tone_start", "vd_tone_end"])
        window = 2 * PERIOD
        rate_residual = ramp_rate(values["vd_res_start"], values["vd_res_end"], window)
        rate_tone = ramp_rate(values["vd_tone_start"], values["vd_tone_end"], window)
        residual = residual_degrees(rate_residual, rate_tone)
    except ValueError as error:
        sys.exit(f"offset: {error}")

    # details go to stderr so the residual is the only figure
    lo_high, lo_low = lo_levels(float(env["SIGNOFF_VDD"]))
    print(f"LO {lo_low}-{lo_high} V through {LO_ROUT / 1e3:.0f} kohm, delay {lo_delay * 1e9:.3f} ns, "
          f"residual slope {rate_residual * 1e-3:.3f} mV/us, "
          f"tone slope {(rate_tone - rate_residual) / TONE_MV * 1e-3:.3f} mV/us per mV",
          file=sys.stderr)
    print(f"residual_deg = {residual:.5f}")


if __name__ == "__main__":
    main()
