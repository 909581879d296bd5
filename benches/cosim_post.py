#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cosim_check import check, read_cycles  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

FIRST_EDGE = 20e-9
PERIOD = 100e-9
CYCLES = 22
WAKE_COUNT = 2  # the cosim wrapper's setting
DECISIONS = 3  # the reset grouping and two swap trials; one more is lost to power-down


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = ["cal", "pd", "done", "decision", "kept", "refresh", "code"] + [f"a{bit}" for bit in range(32)]
    try:
        columns = read_wrdata(folder / "cosim.dat", names)
        cycles = read_cycles(columns, FIRST_EDGE, PERIOD, CYCLES, float(os.environ["SIGNOFF_VDDD"]))
        figures = check(cycles, WAKE_COUNT, DECISIONS)
    except MeasureError as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    for index, item in enumerate(cycles):
        if item.cal:
            print(f"cycle {index}: addr {item.addr:08x} code {item.code}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
