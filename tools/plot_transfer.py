#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def stage_points(folder):
    """Input, residue and model output of each judged level, from the run's model file and its log."""
    rows = [line.split() for line in (folder / "model.txt").read_text().split("\n") if line.strip()]
    outputs = dict(re.findall(rf"(?m)^vout_(\d+) = ({NUMBER})$", (folder / "model.log").read_text()))
    log = (folder / "command.log").read_text()
    measured = [float(value) for value in re.findall(rf"(?m)^residue_[pm]\d+_v = ({NUMBER})$", log)]
    if len(rows) != 9 or len(outputs) != 9 or len(measured) < 9:
        raise SystemExit(f"{folder}: the run holds no complete model comparison")
    return [(float(row[0]), measured[index], float(outputs[str(index)])) for index, row in enumerate(rows)]


def main(folder, output, label):
    folder = Path(folder)
    curve = [[float(word) for word in line.split()] for line in (folder / "model_curve.txt").read_text().split("\n")
             if line.strip()]
    points = stage_points(folder)
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)

    # TRANSFER
    transfer.plot([row[0] for row in curve], [row[2] for row in curve], linewidth=0.8, label="model")
    transfer.plot([vin for vin, _, _ in points], [vout for _, vout, _ in points], "o", markersize=4,
                  label="transistors, array extracted")
    transfer.set_ylabel("residue (V differential)")
    transfer.legend(fontsize=7, loc="lower right")
    transfer.grid(alpha=0.3)

    # DIFFERENCE
    offset = points[0][2] - points[0][1]
    error.plot([vin for vin, _, _ in points[1:]], [1e3 * (model - vout - offset) for _, vout, model in points[1:]],
               "o", markersize=4)
    error.axhline(1.0, color="grey", linewidth=0.6)
    error.axhline(-1.0, color="grey", linewidth=0.6)
    error.set_xlabel("vin (V differential)")
    error.set_ylabel("model less transistors (mV)")
    error.grid(alpha=0.3)

    figure.suptitle(f"Residue transfer, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
