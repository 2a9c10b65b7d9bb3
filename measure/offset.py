"""Residual phase error of the detection mixer after offset cancellation."""

import re

K_IF_MV_PER_DEG = 2.0  # image residual at the IF per degree of I/Q phase error, typical
TONE_MV = 1.0  # in-phase test tone, differential amplitude

# cap_mim_m3_1 at the typical corner
MIM_AREA_F_PER_UM2 = 2.00e-15
MIM_PERIMETER_F_PER_UM = 0.19e-15


def mim_capacitance(width_um, length_um):
    """Capacitance of one cap_mim_m3_1 instance in farads."""
    if width_um <= 0 or length_um <= 0:
        raise ValueError(f"capacitor size must be positive, got w={width_um} l={length_um}")
    return (MIM_AREA_F_PER_UM2 * width_um * length_um
            + MIM_PERIMETER_F_PER_UM * 2.0 * (width_um + length_um))


def hold_capacitance(netlist):
    """Capacitance of the hold capacitor on VCP, read from the detmix subcircuit."""
    body = re.search(r"^\s*\.subckt\s+detmix\b(.*?)^\s*\.ends", netlist,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError("no detmix subcircuit in the netlist")
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("X"):
            continue
        if "cap_mim_m3_1" not in line or fields[1].upper() != "VCP":
            continue
        size = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE))
        size = {key.lower(): value for key, value in size.items()}
        if "w" not in size or "l" not in size:
            raise ValueError(f"hold capacitor without w and l: {line.strip()}")
        return mim_capacitance(float(size["w"]), float(size["l"]))
    raise ValueError("no cap_mim_m3_1 on VCP in detmix")


def integration_current(capacitance, v_start, v_end, duration):
    """Current that moves the differential control VCP-VCN from v_start to v_end."""
    if capacitance <= 0 or duration <= 0:
        raise ValueError("capacitance and duration must be positive")
    return capacitance * (v_end - v_start) / duration


def residual_degrees(current_residual, current_with_tone, tone_mv=TONE_MV,
                     k_if=K_IF_MV_PER_DEG):
    """Residual offset current referred to the input and then to I/Q phase.

    current_with_tone is measured with the in-phase tone applied on top of the
    residual, so the tone's own current is the difference of the two.
    """
    per_mv = (current_with_tone - current_residual) / tone_mv
    if per_mv <= 0:
        raise ValueError(f"in-phase tone gave no positive current change ({per_mv:.3e} A/mV)")
    return current_residual / per_mv / k_if


def parse_figures(text, names):
    """Values printed as 'name = number' by ngspice, for each of the given names."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if match is None:
            raise ValueError(f"missing value: {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise ValueError(f"garbled value for {name}: {match.group(1)}") from error
    return values
