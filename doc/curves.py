#!/usr/bin/env python3
"""Datasheet curves: the recorded sweep (make sweep) and the trim over corners and mismatch samples."""

import argparse
import csv
import json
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


def trim_figure(report_path, output, title):
    with open(report_path) as handle:
        report = json.load(handle)
    corners = []
    samples = []
    for check in report["checks"]:
        for item in check.get("items", []):
            name = item.get("name", "")
            if not name.startswith("iq_trimmed"):
                continue
            value = item.get("value")
            if value is None:
                continue
            if item.get("sample") is not None:
                samples.append(float(value))
            else:
                corners.append((item.get("corner", "?"), float(value)))
    if not corners:
        sys.exit(f"curves: no trimmed current in {report_path}")
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    axis.bar([name for name, _ in corners], [value for _, value in corners], color="tab:blue", label="corners")
    if samples:
        axis.plot(["tt"] * len(samples), samples, "k.", label="mismatch samples")
    axis.axhline(5, color="tab:red", linestyle=":")
    axis.axhline(-5, color="tab:red", linestyle=":")
    axis.set_ylabel("Core current after trim (%)")
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", help="sweep.csv written by make sweep")
    parser.add_argument("--report", help="report.json of a whole run")
    parser.add_argument("--title", default="")
    parser.add_argument("output")
    arguments = parser.parse_args()
    if bool(arguments.sweep) == bool(arguments.report):
        sys.exit("curves: give either --sweep or --report")
    if arguments.sweep:
        sweep_figure(read_sweep(arguments.sweep), arguments.output, arguments.title)
    else:
        trim_figure(arguments.report, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
