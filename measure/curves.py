import csv
import math
import sys
from pathlib import Path


class CurvesError(ValueError):
    pass


def table(log_text, header):
    """The rows right below the header line, up to the first line that is not a row."""
    lines = [line.strip() for line in log_text.splitlines()]
    try:
        start = lines.index(header)
    except ValueError:
        raise CurvesError(f"no line '{header}'") from None
    width = len(header.split(","))
    rows = []
    for line in lines[start + 1:]:
        if "," not in line:
            break
        fields = line.split(",")
        if len(fields) != width:
            raise CurvesError(f"row '{line}' has {len(fields)} fields, the header {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurvesError(f"unreadable row '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise CurvesError(f"row '{line}' holds a non-finite value")
        rows.append(values)
    if not rows:
        raise CurvesError("the sweep printed no row")
    return rows


def corner_rows(build, bench, corner, header):
    log = Path(build) / "spec" / bench / corner / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise CurvesError(f"cannot read {log}: {error.strerror}") from None
    try:
        return table(text, header)
    except CurvesError as error:
        raise CurvesError(f"{log}: {error}") from None


def records(build, bench, corners, header):
    """One (corner, rows, reason) for each corner in the order asked, with no rows where it failed."""
    found = []
    for corner in corners:
        try:
            found.append((corner, corner_rows(build, bench, corner, header), ""))
        except CurvesError as error:
            found.append((corner, [], str(error)))
    return found


def main(argv):
    if len(argv) != 7:
        print("usage: python -m measure.curves BUILD BENCH CORNERS HEADER NETLIST COMMAND",
              file=sys.stderr)
        return 2
    build, bench, corners, header, netlist, command = argv[1:]
    columns = header.split(",")

    # A corner that failed keeps a row of its own, so the record shows the miss.
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(["corner"] + columns + ["status", "netlist", "command"])
    failed = 0
    for corner, rows, reason in records(build, bench, corners.split(","), header):
        for row in rows:
            writer.writerow([corner] + [f"{value:.6g}" for value in row] + ["ran", netlist, command])
        if reason:
            writer.writerow([corner] + [""] * len(columns) + [f"failed: {reason}", netlist, command])
            print(f"curves: {reason}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
