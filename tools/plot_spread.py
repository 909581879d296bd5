#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from spread_summary import read_run  # noqa: E402


def samples(folder):
    runs = [read_run(run / "command.log") for run in sorted(Path(folder).glob("spec/spread/*sample_*"))]
    runs = [run for run in runs if run]
    if not runs:
        raise SystemExit(f"{folder} holds no spread run with figures")
    return runs


def main(folder, output, label):
    runs = samples(folder)
    figure, (spread, inl) = plt.subplots(1, 2, figsize=(8.0, 3.6))

    # SPREAD
    spread.plot([run["reset_spread_pct"] for run in runs], [run["configured_spread_pct"] for run in runs], "o",
                markersize=3)
    top = max(run["reset_spread_pct"] for run in runs) * 1.05
    spread.plot([0, top], [0, 0.4 * top], linewidth=0.8, color="grey", label="40 % of the reset spread")
    spread.set_xlabel("reset spread (% of a unit)")
    spread.set_ylabel("configured spread (% of a unit)")
    spread.legend(fontsize=7, loc="upper left")
    spread.grid(alpha=0.3)

    # INL
    before = sorted(run["inl_before_lsb"] for run in runs)
    after = sorted(run["inl_lsb"] for run in runs)
    share = [(index + 1) / len(runs) for index in range(len(runs))]
    inl.step(before, share, where="post", label="reset grouping")
    inl.step(after, share, where="post", label="configured")
    inl.axvline(0.5, color="grey", linewidth=0.6)
    inl.set_xlabel("INL at 11 bits (LSB)")
    inl.set_ylabel("share of draws at or below")
    inl.legend(fontsize=7, loc="lower right")
    inl.grid(alpha=0.3)

    figure.suptitle(f"Spread and INL over {len(runs)} draws, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
