#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import FULL_SCALE, MeasureError, simulate  # noqa: E402
from search import (SearchError, differential_sizes, measurement_noise_uv, noise_deck, read_units,  # noqa: E402
                    run_search, unit_paths, unit_size_commands)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from grouping import RESET_GROUPS, groups_of  # noqa: E402
from model_blocks import array_instance  # noqa: E402

LIMIT = 0.40  # configured over reset spread
VREF = 0.5  # V, differential
BITS = 11


class SpreadError(Exception):
    pass


# UNIT SIZES
# The extracted array alone, read after 2 ps from uic as in the residue bench, so no operating point is needed.

def array_deck(header, netlist):
    paths = unit_paths(Path(netlist).read_text(), "xarr")
    return f"""* unit sizes of the extracted array
.include "{header}"
.include "{netlist}"

{array_instance(RESET_GROUPS)}
{chr(10).join(f"rgb{bus}{side} gb{bus}{side} vcm 10" for bus in range(4) for side in "pn")}
rtopp topp vcm 10
rtopn topn vcm 10
vcm vcm 0 0.6

.control
tran 1p 2p uic
{unit_size_commands("units.txt", paths)}
.endc
.end
"""


# INL
# An ideal back-end behind the stage, which divides by the interstage gain C_T / C_0 of the configured groups.
# What is left is the error of each code's DAC step, Vref (D C_0 - sum d_k C_k) / C_T, constant over the code.

def bus_levels(code):
    """Levels of buses 1 to 3 for a sub-ADC code 0 to 6, as the decoder sets them."""
    if not 0 <= code <= 6:
        raise SpreadError(f"code {code} is outside 0 to 6")
    return [(code >= 3 + bus) - (code <= 3 - bus) for bus in (1, 2, 3)]


def group_sizes(sizes, groups):
    if len(sizes) != 16 or sorted(groups) != sorted(RESET_GROUPS):
        raise SpreadError("sixteen sizes and a grouping of four units a group are needed")
    return [sum(size for size, group in zip(sizes, groups) if group == bus) for bus in range(4)]


def step_errors(sizes, groups, vref=VREF):
    """Error of the reconstructed input for each code 0 to 6, in V."""
    groups_found = group_sizes(sizes, groups)
    total = sum(groups_found)
    errors = []
    for code in range(7):
        levels = bus_levels(code)
        dac = sum(level * size for level, size in zip(levels, groups_found[1:]))
        errors.append(vref * ((code - 3) * groups_found[0] - dac) / total)
    return errors


def inl_lsb(sizes, groups, vref=VREF):
    if any(not size > 0 for size in sizes):
        raise SpreadError("a unit size is not positive")
    return max(abs(error) for error in step_errors(sizes, groups, vref)) / (FULL_SCALE / 2 ** BITS)


# FIGURES

def spread_figures(search, sizes):
    reset, configured = search["reset_spread_pct"], search["configured_spread_pct"]
    if reset < 0 or configured < 0:
        raise SpreadError(f"negative spread: reset {reset}, configured {configured}")
    figures = {"within_40pct": int(configured <= LIMIT * reset)}
    if reset > 0:
        figures["ratio_pct"] = 100 * configured / reset
    elif configured > 0:
        raise SpreadError("the reset grouping has no spread but the configured one has")
    figures.update({
        "reset_spread_pct": reset, "configured_spread_pct": configured,
        "first_spread_codes": search["first_spread_codes"], "measured_spread_codes": search["measured_spread_codes"],
        "inl_before_lsb": inl_lsb(sizes, RESET_GROUPS), "inl_lsb": inl_lsb(sizes, groups_of(search["addr"])),
        "search_keeps": search["keeps"]})
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    for stale in ("units.txt", "sizes.txt", "search.txt"):
        (folder / stale).unlink(missing_ok=True)
    try:
        simulate(folder, "array", array_deck(header, netlist))
        sizes = differential_sizes(read_units(folder / "units.txt"))
        noise_uv = measurement_noise_uv(simulate(folder, "noise", noise_deck(header, netlist)))
        search = run_search(sizes, noise_uv, seed, folder)
        figures = spread_figures(search, sizes)
    except (MeasureError, SearchError, SpreadError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"measurement_noise_uv = {noise_uv:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
