#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, conversions, read_wrdata, wake_time  # noqa: E402

RELEASE = 100.2e-9
JUDGE_DELAY = 45e-9
VECTORS = ["outd", "ind", "refd", "ladd", "phi1e", "phi2", "c0", "c1", "c2"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        columns = read_wrdata(folder / "wake.dat", VECTORS)
        found = conversions(columns, float(os.environ["SIGNOFF_VDD"]), JUDGE_DELAY)
        time = wake_time(found, RELEASE)
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"conversions = {len([item for item in found if item.at > RELEASE])}")
    print(f"time_us = {time * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
