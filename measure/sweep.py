"""Copy the CSV block that a sweep deck echoes into its log, with the run's provenance."""

import csv
import sys


class SweepError(ValueError):
    pass


def table(log_text, header):
    """Rows that follow the header line, each with as many numbers as the header has names."""
    lines = log_text.splitlines()
    try:
        start = [line.strip() for line in lines].index(header)
    except ValueError:
        raise SweepError(f"no line '{header}' in the log") from None
    width = len(header.split(","))
    found = []
    for line in lines[start + 1:]:
        fields = line.strip().split(",")
        if len(fields) != width:
            continue
        try:
            found.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"unreadable row '{line.strip()}'") from None
    if not found:
        raise SweepError("the sweep printed no row")
    return found


def main(argv):
    if len(argv) != 5:
        print("usage: python -m measure.sweep LOG HEADER CORNER COMMAND", file=sys.stderr)
        return 2
    log, header, corner, command = argv[1:]
    try:
        with open(log) as handle:
            rows = table(handle.read(), header)
    except (OSError, SweepError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(["corner"] + header.split(",") + ["netlist", "command"])
    for row in rows:
        writer.writerow([corner] + [f"{value:.4g}" for value in row] + ["schematic", command])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
