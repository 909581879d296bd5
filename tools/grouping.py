#!/usr/bin/env python3
import sys
from pathlib import Path

# Units sit in a 4 x 4 grid per side, unit u at row u // 4 and column u % 4.
# Each row and column holds every group once and every group's centroid is the grid's centre.
RESET_GROUPS = [0, 1, 2, 3,
                2, 3, 0, 1,
                1, 0, 3, 2,
                3, 2, 1, 0]


def address_bits(groups):
    bits = []
    for group in groups:
        bits += [group & 1, group >> 1]
    return bits


def ties(groups):
    lines = ["* Written by tools/grouping.py: address ties of the reset grouping"]
    for index, bit in enumerate(address_bits(groups)):
        lines.append(f"raddr{index} addr{index} {'logic_high' if bit else 'logic_low'} 100")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(sys.argv[1]).write_text(ties(RESET_GROUPS))
