"""Record the figures of one signoff sim run as CSV."""

import csv
import re
import sys


class RecordError(ValueError):
    pass


def figures(log_text, bench, corner):
    """Figures from the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", re.MULTILINE)
    match = pattern.search(log_text)
    if not match:
        raise RecordError(f"no figures for {bench} at {corner} in the log")
    values = {}
    for item in match.group(1).split(","):
        name, _, value = item.strip().partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise RecordError(f"unreadable figure '{item.strip()}'") from None
    return values


def main(argv):
    if len(argv) not in (5, 6):
        print("usage: python -m measure.record LOG BENCH CORNER COMMAND [NETLIST]", file=sys.stderr)
        return 2
    log, bench, corner, command = argv[1:5]
    netlist = argv[5] if len(argv) == 6 else "schematic"
    try:
        with open(log) as handle:
            values = figures(handle.read(), bench, corner)
    except (OSError, RecordError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(["bench", "corner", "figure", "value", "netlist", "command"])
    for name, value in values.items():
        writer.writerow([bench, corner, name, f"{value:.6g}", netlist, command])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
