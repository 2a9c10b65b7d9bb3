"""Record each mismatch sample of one signoff sim run as CSV, failed samples too."""

import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MismatchError(ValueError):
    pass


def log_figures(log):
    """Every 'name = number' line of one log."""
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.match(match.group(2)):
            values[match.group(1)] = float(match.group(2))
    return values


def sample_figures(folder, first="run.log"):
    """Figures that the deck or command and its post script printed in one sample's folder."""
    logs = [folder / first, folder / "post.log"]
    if not logs[0].is_file():
        raise MismatchError(f"{folder} has no {first}")
    values = {}
    for log in logs:
        if log.is_file():
            values |= log_figures(log)
    return values


def samples(bench_folder, corner):
    """Sample folders of one corner, in seed order."""
    found = []
    for folder in Path(bench_folder).glob(f"{corner}_sample_*"):
        suffix = folder.name.rsplit("_", 1)[1]
        if suffix.isdigit():
            found.append((int(suffix), folder))
    if not found:
        raise MismatchError(f"no {corner} samples in {bench_folder}")
    return sorted(found)


def rows(bench_folder, corner, wanted):
    """One row a sample: its seed, each wanted figure (blank where it is missing), its status."""
    table = []
    for seed, folder in samples(bench_folder, corner):
        values = sample_figures(folder)
        missing = [name for name in wanted if name not in values]
        status = "failed: no " + " ".join(missing) if missing else "ran"
        table.append([seed] + [values.get(name, "") for name in wanted] + [status])
    return table


def main(argv):
    if len(argv) < 6:
        print("usage: python -m measure.mismatch BENCH_FOLDER CORNER NETLIST COMMAND FIGURE...",
              file=sys.stderr)
        return 2
    bench_folder, corner, netlist, command, *wanted = argv[1:]
    try:
        table = rows(bench_folder, corner, wanted)
    except (OSError, MismatchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(["seed", "corner"] + wanted + ["status", "netlist", "command"])
    for row in table:
        values = [f"{value:.6g}" if isinstance(value, float) else value for value in row[1:-1]]
        writer.writerow([row[0], corner] + values + [row[-1], netlist, command])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
