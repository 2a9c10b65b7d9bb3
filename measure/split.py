"""Phase and gain parts of each mismatch seed's held residual, as CSV.

The wake-up gives the held control and rejection of a seed. The model's calibration runs at the
same seed give the residual's phase part t and gain part d as quadratics in the control, so at the
held control theta = 2 t / A and delta = 2 d / A for the wanted amplitude A.
"""

import csv
import math
import sys

from measure.mismatch import MismatchError, sample_figures, samples

WAKEUP = ("irr_db", "vc_held_mv", "wanted_mv")
MODEL = ("t_curve_mv_per_v2", "t_slope_mv_per_v", "t_zero_mv", "d_curve_mv_per_v2", "d_slope_mv_per_v",
         "d_zero_mv", "wanted_mv")


def split(wakeup, model):
    """theta and delta at the wake-up's held control, and the rejection they give."""
    control = wakeup["vc_held_mv"] * 1e-3
    t = (model["t_curve_mv_per_v2"] * control + model["t_slope_mv_per_v"]) * control + model["t_zero_mv"]
    d = (model["d_curve_mv_per_v2"] * control + model["d_slope_mv_per_v"]) * control + model["d_zero_mv"]
    if model["wanted_mv"] <= 0:
        raise MismatchError("the model's wanted tone must be positive")
    theta, delta = 2 * t / model["wanted_mv"], 2 * d / model["wanted_mv"]
    power = theta ** 2 + delta ** 2
    return {
        "theta_deg": math.degrees(theta),
        "delta_pct": delta * 100,
        "gain_share": delta ** 2 / power if power > 0 else float("nan"),
        "split_irr_db": 10 * math.log10(4 / power) if power > 0 else float("inf"),
    }


def rows(wakeup_folder, model_folder, corner):
    wakeups, models = dict(samples(wakeup_folder, corner)), dict(samples(model_folder, corner))
    table = []
    for seed in sorted(set(wakeups) | set(models)):
        if seed not in wakeups or seed not in models:
            table.append({"seed": seed, "status": "failed: one of the two runs is missing"})
            continue
        wakeup, model = sample_figures(wakeups[seed]), sample_figures(models[seed], "command.log")
        missing = [f"wake-up {name}" for name in WAKEUP if name not in wakeup]
        missing += [f"model {name}" for name in MODEL if name not in model]
        if missing:
            table.append({"seed": seed, "status": "failed: no " + ", ".join(missing)})
            continue
        table.append({"seed": seed, "irr_db": wakeup["irr_db"], "vc_held_mv": wakeup["vc_held_mv"],
                      **split(wakeup, model), "status": "ran"})
    return table


def main(argv):
    if len(argv) != 5:
        print("usage: python -m measure.split WAKEUP_FOLDER MODEL_FOLDER CORNER COMMAND", file=sys.stderr)
        return 2
    wakeup_folder, model_folder, corner, command = argv[1:]
    try:
        table = rows(wakeup_folder, model_folder, corner)
    except (OSError, MismatchError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    names = ["seed", "irr_db", "vc_held_mv", "theta_deg", "delta_pct", "gain_share", "split_irr_db", "status"]
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(names + ["command"])
    for row in table:
        writer.writerow([f"{row[name]:.4g}" if isinstance(row.get(name), float) else row.get(name, "")
                         for name in names] + [command])
    return 0 if all(row["status"] == "ran" for row in table) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
