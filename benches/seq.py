#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Sources are taken from the folder the bench starts in, the project's root or a patched copy.
BENCHES = {
    "wake_seq_tb": {
        "sources": ["rtl/wake_seq.sv", "tb/wake_seq_model.sv", "tb/wake_seq_tb.sv"],
        "figure": "failures",
        "count": "checks",
    },
    "wake_seq_reset_tb": {
        "sources": ["rtl/wake_seq.sv", "tb/wake_seq_reset_tb.sv"],
        "figure": "unknown_outputs",
        "count": "samples",
    },
}
SHOWN_MESSAGES = 10


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The single non-negative integer printed as 'name = N'."""
    candidate = re.compile(rf"^\s*{re.escape(name)}\s*=")
    exact = re.compile(rf"^\s*{re.escape(name)} = (\d+)\s*$")
    lines = [line for line in text.splitlines() if candidate.match(line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines give {name}")
    match = exact.match(lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0].strip()!r}")
    return int(match.group(1))


def read_result(text, figure, count):
    """The bench's figure, and how many checks or samples it rests on, which must not be zero."""
    value = read_count(text, figure)
    total = read_count(text, count)
    if total == 0:
        raise BenchError(f"{count} = 0, so nothing was checked")
    if value > total:
        raise BenchError(f"{figure} = {value} exceeds {count} = {total}")
    return value, total


def run_bench(name, bench, root, folder):
    binary = folder / f"{name}.vvp"
    sources = [str(root / source) for source in bench["sources"]]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(binary), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name} with code {result.returncode}:\n"
                         f"{result.stdout[-2000:]}{result.stderr}")

    try:
        value, total = read_result(result.stdout, bench["figure"], bench["count"])
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None

    messages = [line for line in result.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in messages[:SHOWN_MESSAGES]:
        print(f"{name}: {line}", file=sys.stderr)
    if len(messages) > SHOWN_MESSAGES:
        print(f"{name}: {len(messages) - SHOWN_MESSAGES} more in {name}.log", file=sys.stderr)
    print(f"{name}: {total} {bench['count']}", file=sys.stderr)
    return value


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "seq")
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"seq: {tool} not found")

    figures = {}
    try:
        for name, bench in BENCHES.items():
            figures[bench["figure"]] = run_bench(name, bench, root, folder)
    except (BenchError, OSError) as error:
        sys.exit(f"seq: {error}")

    # FIGURES
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
