#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import conversions, ideal_code, read_wrdata  # noqa: E402

JUDGE_DELAY = 45e-9
VREF = 0.5


def ideal_curve():
    points = []
    for step in range(-500, 501):
        vin = step / 1000
        points.append((vin, 4 * vin - (ideal_code(vin, VREF) - 3) * VREF))
    return points


def main(folder, output, vdd, label):
    columns = read_wrdata(Path(folder) / "residue.dat", ["outd", "ind", "refd", "ladd", "phi1e", "phi2", "c0", "c1", "c2"])
    found = conversions(columns, float(vdd), JUDGE_DELAY)
    figure, (wave, transfer) = plt.subplots(2, 1, figsize=(6.4, 6.0))

    # WAVEFORM
    time_us = [value * 1e6 for value in columns["time"]]
    wave.plot(time_us, columns["outd"], linewidth=0.8, label="voutp - voutn")
    wave.plot(time_us, columns["ind"], linewidth=0.8, label="vinp - vinn")
    wave.plot([item.at * 1e6 for item in found], [item.vout for item in found], "o", markersize=3, label="judged 45 ns into phi2")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("V")
    wave.legend(fontsize=7, loc="lower left")
    wave.grid(alpha=0.3)

    # TRANSFER
    curve = ideal_curve()
    transfer.plot([vin for vin, _ in curve], [vout for _, vout in curve], linewidth=0.8, label="ideal, thresholds at +-Vref/8, 3Vref/8, 5Vref/8")
    transfer.plot([item.vin for item in found], [item.vout for item in found], "o", markersize=4, label="stage")
    transfer.set_xlabel("vin (V differential)")
    transfer.set_ylabel("residue (V differential)")
    transfer.legend(fontsize=7, loc="lower right")
    transfer.grid(alpha=0.3)

    figure.suptitle(f"Residue, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:5])
