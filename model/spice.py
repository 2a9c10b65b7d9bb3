"""Deck assembly and ngspice runs for the model's block runs."""

import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# SHARED BLOCK RUNS
# irr and the model make the same calibration runs at a corner, and the hold's ss_hot corner is
# ss_hot again, so a deck whose text and included files match a run already made in this build
# is taken from that run. Comments stay out of the key because signoff names the corner in one.
RUNS = ROOT / "build" / "runs"
DONE = "done.marker"
OUTPUT = "ngspice.out"
ERRORS = "ngspice.err"
DECK = "deck.sp"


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
        ".control",
        "set num_threads=1",
        control.strip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _included(text, seen):
    """Deck lines without comments, with every include outside the kit written out in place."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = re.match(r"(?i)^\.include\s+(\S+)$", stripped)
        if match and not match.group(1).startswith(kit):
            path = Path(match.group(1).strip("'\""))
            if path in seen:
                raise SimulationError(f"{path} includes itself")
            lines.append(_included(path.read_text(), seen | {path}))
        else:
            lines.append(stripped)
    return "\n".join(lines)


@functools.cache
def _simulator():
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    return version + (init.read_text() if init.is_file() else "")


def run_key(text):
    """Key of a run: the deck as ngspice reads it, and the simulator."""
    return hashlib.sha256((_simulator() + _included(text, frozenset())).encode()).hexdigest()[:24]


def _simulate(text, name, store, timeout):
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)
    deck_path = store / DECK
    deck_path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=store, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    (store / OUTPUT).write_text(result.stdout)
    (store / ERRORS).write_text(result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {store / ERRORS}")
    (store / DONE).write_text(name + "\n")


def run(text, name, folder, timeout=1800):
    """Run one deck in batch mode and return the figures it echoes as 'name = value'.

    Whatever the run writes is copied into the folder beside its deck and log.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    key = run_key(text)
    store = RUNS / key
    RUNS.mkdir(parents=True, exist_ok=True)
    with open(RUNS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        shared = (store / DONE).is_file()
        try:
            if not shared:
                _simulate(text, name, store, timeout)
        finally:
            stdout = (store / OUTPUT).read_text() if (store / OUTPUT).is_file() else ""
            stderr = (store / ERRORS).read_text() if (store / ERRORS).is_file() else ""
            note = f"* shared with an earlier run of the same deck, build/runs/{key}\n" if shared else ""
            (folder / f"{name}.log").write_text(note + stdout + stderr)
        for path in store.iterdir():
            if path.is_file() and path.name not in (DONE, OUTPUT, ERRORS, DECK):
                shutil.copyfile(path, folder / path.name)
    figures = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, run_name):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{run_name}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]
