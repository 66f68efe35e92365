#!/usr/bin/env python3
"""Datasheet curves: the recorded sweep (make sweep) and the trim over corners and mismatch samples."""

import argparse
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_sweep(path):
    rows = {"transistors": [], "model": []}
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["view"] not in rows:
            sys.exit(f"curves: unknown view {row['view']} in {path}")
        rows[row["view"]].append({key: float(value) for key, value in row.items() if key != "view"})
    if not rows["transistors"] or not rows["model"]:
        sys.exit(f"curves: {path} lacks the transistors or the model")
    return rows


def sweep_figure(sweep, output, title):
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 5.0), sharex=True)
    panels = [("pout_dbm", "Output power (dBm)"), ("gain_db", "Gain (dB)"),
              ("pae_pct", "PAE (%)"), ("idd_ma", "Supply current (mA)")]
    for axis, (key, label) in zip(axes.flat, panels):
        for view, style in (("transistors", "o-"), ("model", "s--")):
            points = sweep[view]
            axis.plot([row["pin_dbm"] for row in points], [row[key] for row in points], style,
                      markersize=4, label=view)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Available input power (dBm)")
    axes[0][0].legend(fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def trim_figure(spec_folder, output, title):
    """Trim code and core current after the search, per corner and mismatch sample, from a whole run."""
    currents = {}
    with open(f"{spec_folder}/values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ("iq_trimmed", "iq_trimmed_mismatch"):
                currents[row["where"]] = float(row["value"])
    if not currents:
        sys.exit(f"curves: no trimmed current in {spec_folder}/values.csv")
    codes = {}
    for where in currents:
        log = f"{spec_folder}/trim/{where.replace(' ', '_')}/run.log"
        try:
            with open(log) as handle:
                found = re.findall(r"^code = (\d+)\s*$", handle.read(), re.M)
        except OSError:
            sys.exit(f"curves: no trim log {log}")
        if len(found) != 1:
            sys.exit(f"curves: {log} does not give one code")
        codes[where] = int(found[0])
    corners = [where for where in currents if "sample" not in where]
    samples = [where for where in currents if "sample" in where]

    figure, (code_axis, current_axis) = plt.subplots(1, 2, figsize=(7.0, 3.0))
    code_axis.bar(corners, [codes[where] for where in corners], color="tab:blue")
    if samples:
        code_axis.plot(["tt"] * len(samples), [codes[where] for where in samples], "k.", label="mismatch samples")
        code_axis.legend(fontsize=8)
    code_axis.set_ylim(0, 255)
    code_axis.set_ylabel("Trim code")
    current_axis.bar(corners, [currents[where] for where in corners], color="tab:blue")
    if samples:
        current_axis.plot(["tt"] * len(samples), [currents[where] for where in samples], "k.")
    for limit in (-5, 5):
        current_axis.axhline(limit, color="tab:red", linestyle=":")
    current_axis.set_ylabel("Core current after trim (%)")
    for axis in (code_axis, current_axis):
        axis.grid(True, axis="y", alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", help="sweep.csv written by make sweep")
    parser.add_argument("--spec", help="build/signoff/pa/spec of a whole run")
    parser.add_argument("--title", default="")
    parser.add_argument("output")
    arguments = parser.parse_args()
    if bool(arguments.sweep) == bool(arguments.spec):
        sys.exit("curves: give either --sweep or --spec")
    if arguments.sweep:
        sweep_figure(read_sweep(arguments.sweep), arguments.output, arguments.title)
    else:
        trim_figure(arguments.spec, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
