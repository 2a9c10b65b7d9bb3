"""Deck assembly and ngspice runs for the model's block runs."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff asks for, from its environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"signoff environment lacks {missing}") from None


def deck(title, setup, body, control):
    """A deck on the corner's models and the signed-off cells, plus the top cell."""
    lines = [
        f"* {title}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {ROOT / 'cells' / 'daeweavercal.spice'}",
        f".include {ROOT / 'benches' / 'common' / 'stimulus.spice'}",
        body.strip(),
        ".options klu",
        ".control",
        "set num_threads=1",
        control.strip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(text, name, folder, timeout=1800):
    """Run one deck in batch mode in the folder and return the figures it echoes as 'name = value'.

    Every call simulates its own deck: no run is taken from another bench, corner or sample.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {folder / (name + '.log')}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, run_name):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{run_name}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]
