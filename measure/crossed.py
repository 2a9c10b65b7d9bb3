"""Record every figure of a crossed-corner signoff sim run as CSV."""

import csv
import re
import sys
import tomllib

FIELDS = ["bench", "corner", "figure", "value", "netlist", "row", "verdict", "row_worst", "command"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^{NUMBER}(?:\.\.{NUMBER})?$")


class CrossedError(ValueError):
    pass


def configuration(path):
    """Benches, corners and the row that judges each figure, from the crossed configuration."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    benches = [bench["name"] for bench in config.get("bench", [])]
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = {spec["figure"]: spec["name"] for spec in config.get("spec", [])}
    if not benches or not corners:
        raise CrossedError(f"{path} names no bench or no corner")
    return benches, corners, rows


def run_line(log_text, bench, corner):
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", re.MULTILINE)
    matches = pattern.findall(log_text)
    if not matches:
        raise CrossedError(f"no line for {bench} at {corner} in the log")
    if len(matches) > 1:
        raise CrossedError(f"{bench} at {corner} appears {len(matches)} times in the log")
    return matches[0].strip()


def figures(line, bench, corner):
    """Figures of one run, or None when ngspice failed. A range 'a..b' is a name printed twice."""
    if line.startswith("ngspice:"):
        return None
    values = {}
    for item in line.split(", "):
        name, equals, value = item.strip().partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_][\w.]*", name) or not VALUE.match(value):
            raise CrossedError(f"unreadable figure '{item.strip()}' for {bench} at {corner}")
        values[name] = value
    return values


def verdicts(log_text):
    """Each row's verdict and worst case as signoff words them. The verdict covers every corner."""
    found = {}
    for name, verdict, worst in re.findall(r"^row (\S+), ([^:]+): (.*)$", log_text, re.MULTILINE):
        found[name] = (verdict.strip(), worst.strip())
    return found


def netlist(log_text):
    """What signoff simulated, as it says so: 'schematic of rfmix, auxmix' leaves the other cells drawn."""
    match = re.search(r"^Not a sign-off\. ([^;]+);", log_text, re.MULTILINE)
    if match is None:
        return "unknown"
    text = match.group(1).strip()
    return text[0].lower() + text[1:]


def records(log_text, benches, corners, rows, command):
    judged = verdicts(log_text)
    kind = netlist(log_text)
    table = []
    failed = []
    for bench in benches:
        for corner in corners:
            line = run_line(log_text, bench, corner)
            values = figures(line, bench, corner)
            if values is None:
                failed.append(f"{bench} at {corner}")
                table.append([bench, corner, "", "", kind, "", "run failed", line, command])
                continue
            for name, value in values.items():
                row = rows.get(f"{bench}.{name}", "")
                verdict, worst = judged.get(row, ("row not printed", "")) if row else ("", "")
                table.append([bench, corner, name, value, kind, row, verdict, worst, command])
    for figure, row in rows.items():
        bench, _, name = figure.partition(".")
        for corner in corners:
            printed = any(r[0] == bench and r[1] == corner and r[2] == name for r in table)
            if not printed:
                verdict, worst = judged.get(row, ("no figure", ""))
                table.append([bench, corner, name, "", kind, row, verdict, worst, command])
    return table, failed


def main(argv):
    if len(argv) != 5:
        print("usage: python -m measure.crossed CONFIG LOG OUT COMMAND", file=sys.stderr)
        return 2
    config, log, out, command = argv[1:]
    try:
        benches, corners, rows = configuration(config)
        with open(log) as handle:
            table, failed = records(handle.read(), benches, corners, rows, command)
    except (OSError, CrossedError, tomllib.TOMLDecodeError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        writer.writerows(table)
    if failed:
        print("crossed: runs failed: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
