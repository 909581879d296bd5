#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import CLEAN_ERROR, ZERO_INPUT, conversions, read_wrdata, residue_error  # noqa: E402

RELEASE = 100.2e-9
JUDGE_DELAY = 45e-9
VECTORS = ["outd", "ind", "refd", "ladd", "phi1e", "phi2", "c0", "c1", "c2"]


def main(folder, output, vdd, label):
    columns = read_wrdata(Path(folder) / "wake.dat", VECTORS)
    found = [item for item in conversions(columns, float(vdd), JUDGE_DELAY) if item.at > RELEASE]
    zeros = [item for item in found if abs(item.vin) < ZERO_INPUT]
    offset = residue_error(zeros[-1])
    figure, (wave, error) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)

    # WAVEFORM
    time_us = [(value - RELEASE) * 1e6 for value in columns["time"]]
    wave.plot(time_us, columns["outd"], linewidth=0.8, label="voutp - voutn")
    wave.plot(time_us, columns["ind"], linewidth=0.8, label="vinp - vinn")
    wave.axvline(0, color="gray", linewidth=0.8)
    wave.set_ylabel("V")
    wave.legend(fontsize=7, loc="lower right")
    wave.grid(alpha=0.3)

    # RESIDUE ERROR
    error.plot([(item.at - RELEASE) * 1e6 for item in found],
               [(residue_error(item) - offset) * 1e3 for item in found], "o-", markersize=4, linewidth=0.8,
               label="residue error, offset removed")
    for bound in (CLEAN_ERROR, -CLEAN_ERROR):
        error.axhline(bound * 1e3, color="red", linewidth=0.8, linestyle="--")
    error.set_xlabel("time after pd release (us)")
    error.set_ylabel("mV")
    error.legend(fontsize=7, loc="upper right")
    error.grid(alpha=0.3)

    figure.suptitle(f"Wake-up, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: plot_wake.py RUN_FOLDER OUTPUT.png VDD LABEL", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
