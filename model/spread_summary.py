#!/usr/bin/env python3
import re
import statistics
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ["within_40pct", "ratio_pct", "reset_spread_pct", "configured_spread_pct", "inl_before_lsb", "inl_lsb"]


def read_run(path):
    """Figures of one spread run from its command.log, or None when the run printed none of them."""
    try:
        text = Path(path).read_text()
    except OSError:
        return None
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}
    if any(name not in found for name in FIGURES):
        return None
    return found


def summary(folder):
    runs = sorted(Path(folder).glob("spec/spread/*sample_*"))
    if not runs:
        raise SystemExit(f"{folder} holds no spread samples")
    good, failed = [], []
    for run in runs:
        figures = read_run(run / "command.log")
        (good if figures else failed).append((run.name, figures))
    lines = [f"samples = {len(runs)}", f"failed_runs = {len(failed)}"]
    if good:
        values = {name: [figures[name] for _, figures in good] for name in FIGURES}
        lines += [f"median_ratio_pct = {statistics.median(values['ratio_pct']):.4g}",
                  f"within_40pct_share = {statistics.mean(values['within_40pct']):.4g}",
                  f"median_reset_spread_pct = {statistics.median(values['reset_spread_pct']):.4g}",
                  f"median_configured_spread_pct = {statistics.median(values['configured_spread_pct']):.4g}",
                  f"median_inl_before_lsb = {statistics.median(values['inl_before_lsb']):.4g}",
                  f"median_inl_lsb = {statistics.median(values['inl_lsb']):.4g}",
                  f"worst_inl_lsb = {max(values['inl_lsb']):.4g}"]
    lines += [f"failed = {name}" for name, _ in failed]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: spread_summary.py RUN_FOLDER")
    sys.stdout.write(summary(sys.argv[1]))
