#!/usr/bin/env python3
"""stab_det on whichever detmix netlist signoff supplies, schematic or extracted."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stab_det.sp"

# Loop-breaking resistors of the schematic and the nets at their ends, which stay labelled
BREAKS = {
    "xrocp": ("c1p", "c1pg"),
    "xrocn": ("c1n", "c1ng"),
    "xrcmb": ("vnl", "vnlg"),
    "xrrst": ("vcmb", "vcmf"),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


def subcircuit(netlist, name="detmix"):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in netlist.splitlines():
        line = raw.strip()
        if re.match(rf"\.subckt\s+{name}\b", line, re.IGNORECASE):
            inside, found = True, True
            continue
        if inside and re.match(r"\.ends\b", line, re.IGNORECASE):
            break
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not found:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return lines


def resistor_paths(netlist):
    """Alter path of the kit resistor between each pair of loop-breaking nets."""
    paths = {}
    for line in subcircuit(netlist):
        fields = line.split()
        if len(fields) < 5 or not fields[0].lower().startswith("x"):
            continue
        model = next((field.lower() for field in fields[4:] if "res_high_po" in field.lower()), None)
        if model is None or "=" in model:
            continue
        ends = {fields[1].lower(), fields[2].lower()}
        for name, pair in BREAKS.items():
            if ends == set(pair):
                if name in paths:
                    raise BenchError(f"two resistors between {pair[0]} and {pair[1]}")
                instance = fields[0].lower()
                # the kit's fixed-width resistors wrap the generic one as x0
                inner = "" if model == "sky130_fd_pr__res_high_po" else ".x0"
                paths[name] = f"r.xdut.{instance}{inner}.rbody"
    missing = [name for name in BREAKS if name not in paths]
    if missing:
        raise BenchError("no resistor between " + ", ".join(
            f"{BREAKS[name][0]} and {BREAKS[name][1]}" for name in missing))
    return paths


def deck_text(template, paths, header, netlist):
    """The deck with its alter lines aimed at the netlist's own resistors."""
    text = template
    for name, path in paths.items():
        schematic_path = f"r.xdut.{name}.rbody"
        if schematic_path not in text:
            raise BenchError(f"the deck never alters {schematic_path}")
        text = text.replace(schematic_path, path)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"stab_det: {missing} is not set")
    try:
        paths = resistor_paths(Path(netlist).read_text())
        deck = folder / "stab_det.sp"
        deck.write_text(deck_text(DECK.read_text(), paths, header, netlist))
    except (OSError, BenchError) as error:
        sys.exit(f"stab_det: {error}")

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    (folder / "stab_det.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"stab_det: ngspice failed with code {result.returncode}")
    figures = [line.strip() for line in result.stdout.splitlines() if FIGURE.match(line)]
    if not figures:
        sys.exit("stab_det: ngspice printed no figure")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
