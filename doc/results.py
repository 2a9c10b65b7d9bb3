"""Results table of the datasheet, one line per row and a column per corner, from signoff's values."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Rows whose figure the model computes from block runs at the corner
MODEL_BENCH = "model."
LOGIC_BENCHES = ("seq.", "flow.")


class ResultsError(RuntimeError):
    pass


def spec_rows(config):
    """(name, figure, bound text, unit) of every row of a configuration and the files it includes."""
    rows = []
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include")
    if included:
        rows += spec_rows(ROOT / included)
    for row in data.get("spec", []):
        bounds = []
        if "min" in row:
            bounds.append(f">= {row['min']:g}")
        if "max" in row:
            bounds.append(f"<= {row['max']:g}")
        if "min" in row and "max" in row and row["min"] == -row["max"]:
            bounds = [f"\\|x\\| <= {row['max']:g}"]
        label = " and ".join(bounds) + (" (stretch)" if row.get("stretch") else "")
        rows.append((row["name"], row["figure"], label, row.get("unit", "")))
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)
    except (OSError, KeyError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    if not values:
        raise ResultsError(f"{path} holds no value")
    return values


def source(figure, netlist):
    if figure.startswith(MODEL_BENCH):
        return "model"
    if figure.startswith(LOGIC_BENCHES):
        return "logic"
    return "extracted detmix" if "extract" in netlist or netlist == "" else "schematic"


def table(config, values_path, corners):
    values = read_values(values_path)
    lines = ["| row | figure | limit | unit | " + " | ".join(corners) + " | source |",
             "|---" * (len(corners) + 5) + "|"]
    for name, figure, limit, unit in spec_rows(config):
        records = values.get(name)
        if records is None:
            raise ResultsError(f"no value for row {name} in {values_path}")
        cells, sources = [], set()
        for corner in corners:
            found = [record for record in records if record["where"].split()[0] == corner]
            shown = []
            for record in found:
                where = record["where"].split(maxsplit=1)
                text = f"{float(record['value']):.4g}"
                shown.append(f"{text} ({where[1]})" if len(where) > 1 else text)
                sources.add(source(figure, record["netlist"]))
            cells.append(", ".join(shown))
        lines.append(f"| {name} | {figure} | {limit} | {unit} | " + " | ".join(cells) +
                     f" | {', '.join(sorted(sources))} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration, e.g. signoff/daeweavercal.toml")
    parser.add_argument("values", help="spec/values.csv of a signoff run of that configuration")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.config, arguments.values, arguments.corners))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
