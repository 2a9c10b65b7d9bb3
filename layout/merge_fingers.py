"""Simulation netlist of a drawn cell from Magic's flat extraction, with parallel fingers merged.

Magic writes every finger of a multi-finger transistor as its own device, which more than doubles
the transistors that a bench evaluates. Fingers that share all four nets, model, length and finger
width become one finger with the multiplier m, so ngspice evaluates it once, and each keeps the
finger's width, because the kit's threshold shift follows the width of one instance. mult takes the
same count, which the kit's mismatch model divides by. Junction areas are the fingers' mean. Magic
puts a net's whole diffusion on one finger and zero on the others, and the model clips each
instance's perimeter beyond the gate edge at zero, so the merged perimeter is the finger width plus
the mean of what the fingers carried beyond it. Every wiring capacitance of the extraction is kept.

python3 layout/merge_fingers.py build/layout/extract/detmix_flat.spice build/layout/detmix.spice detmix
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SIZE = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def node(name):
    """Magic's names for unlabelled nets hold characters that ngspice reads badly."""
    return re.sub(r"[^\w\[\]]", "_", name).strip("_") or name


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse(text):
    lines, ports, devices, capacitors = [], None, [], []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetlistError("more than one subcircuit in a flat extraction")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_")), None)
            if model is None:
                raise NetlistError(f"no kit model in {line!r}")
            index = words.index(model)
            values = dict(word.split("=", 1) for word in words[index + 1:])
            devices.append((words[0], [node(net) for net in words[1:index]], model, values))
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line {line!r}")
            capacitors.append((node(words[1]), node(words[2]), number(words[3])))
        else:
            raise NetlistError(f"unexpected line {line!r}")
    if ports is None:
        raise NetlistError("no subcircuit in the extraction")
    return name, ports, devices, capacitors


def merged(devices):
    """Parallel fingers as one device each, and transistors with every terminal on one net left out."""
    groups, others = defaultdict(list), []
    for name, nets, model, values in devices:
        if not MOS.fullmatch(model):
            if len(set(nets)) > 1 or len(nets) < 2:
                others.append((name, nets, model, values))
            continue
        if len(nets) != 4:
            raise NetlistError(f"{name} has {len(nets)} terminals")
        drain, gate, source, bulk = nets
        if len({drain, gate, source, bulk}) == 1:
            continue
        fingers = int(float(values.get("nf", "1")))
        key = (model, values["l"], float(values["w"]) / fingers, gate, bulk, frozenset((drain, source)))
        groups[key].append((name, nets, values, fingers))
    result = []
    for (model, length, width, gate, bulk, _), members in groups.items():
        _, (drain, _, source, _), _, _ = members[0]
        total = dict.fromkeys(SIZE, 0.0)
        excess = {"pd": 0.0, "ps": 0.0}
        fingers = 0
        for _, nets, values, count in members:
            swapped = nets[0] != drain
            for key in SIZE:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
                total[key] += float(values.get(other, "0"))
                if key in excess:
                    excess[key] += max(float(values.get(other, "0")) - width * count, 0.0)
            fingers += count
        values = {"w": f"{width:.6g}", "l": length, "m": str(fingers), "mult": str(fingers)}
        values |= {key: f"{total[key] / fingers:.6g}" for key in ("ad", "as")}
        values |= {key: f"{width + excess[key] / fingers:.6g}" for key in ("pd", "ps")}
        result.append((members[0][0], [drain, gate, source, bulk], model, values))
    return result + others


def write(name, ports, devices, capacitors):
    lines = [f"* {name}, extracted by Magic (capacitance only), parallel fingers merged by layout/merge_fingers.py",
             f".subckt {name} {' '.join(ports)}"]
    for index, (_, nets, model, values) in enumerate(devices):
        lines.append(f"X{index} {' '.join(nets)} {model} " + " ".join(f"{key}={value}" for key, value in values.items()))
    wired = {net for _, nets, _, _ in devices for net in nets} | set(ports)
    kept = [(a, b, farads) for a, b, farads in capacitors if a != b and farads > 0]
    lines += [f"C{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(kept)]
    floating = sorted({net for a, b, _ in kept for net in (a, b)} - wired)
    # Floating metal gets a DC path, or ngspice finds no operating point.
    lines += [f"Rfloat{index} {net} VSS 1e15" for index, net in enumerate(floating)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", sum(farads for *_, farads in kept)


def main(source, target, name=None):
    extracted, ports, devices, capacitors = parse(Path(source).read_text())
    name = name or extracted
    if not devices:
        raise NetlistError(f"{source} holds no device")
    simulated = merged(devices)
    text, farads = write(name, ports, simulated, capacitors)
    Path(target).write_text(text)
    print(f"{name}: {len(devices)} extracted devices as {len(simulated)}, {farads * 1e15:.0f} fF of wiring")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST OUTPUT [CELL]")
    try:
        main(*sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
