#!/usr/bin/env python3
import math
import os
import re
import statistics
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import INPUT_LEAD, MeasureError, crossings, ideal_code, read_wrdata, sample, simulate  # noqa: E402

ROOT = Path.cwd()

# STAGE SEARCH
PERIOD = 100e-9
FIRST_EDGE = 20e-9  # first rising clk edge of stage_bench.inc
READ_DELAY = 10e-9  # comparator outputs are read this long after the sampling edge
STEPS = (-5, -3, -1, 1, 3, 5)  # thresholds in units of Vref/8, comparators c1 to c6
NOMINAL_VREF = 0.5
BRACKET = 0.016  # first search interval, either side of the ideal threshold
RESOLUTION = 0.002  # width of the final interval
WIDEN = 0.064  # a threshold found outside the bracket is searched this far beyond it
MAX_RUNS = 12
TAIL = 10e-9  # the run ends this long after the last comparator read

# A level read at the pins sits a few uV off the level applied, so an interval of exactly RESOLUTION reads a
# little wider. The search accepts that much more instead of spending a run on it.
READ_TOLERANCE = 10e-6

STAGE_VECTORS = ["ind", "ladd", "phi1e"] + [f"c{number}" for number in range(1, 7)]

# COMPARATOR DRAWS
DRAWS = 16
OFFSET_STEP = 5  # the outer comparator, refp and refn on the ideal taps 13 and 3
STROBE_PERIOD = 20e-9
STROBE_HIGH = 8e-9
STROBE_START = 10e-9
COARSE = [0.010 * index for index in range(-6, 5)]  # V from the ideal threshold
FINE_STEP = 0.00125
FINE_MARGIN = 2  # fine steps beyond each edge of the coarse bin
INPUT_CM = 0.6


# SEARCH

def bounds(points):
    """Highest input that left the comparator low and lowest that set it high, from (vin, high) pairs."""
    lows = [vin for vin, high in points if not high]
    highs = [vin for vin, high in points if high]
    low = max(lows) if lows else None
    high = min(highs) if highs else None
    if low is not None and high is not None and low >= high:
        raise MeasureError(f"the comparator is not monotonic: low at {low * 1e3:.2f} mV, high at {high * 1e3:.2f} mV")
    return low, high


def next_level(points, ideal):
    """Input to convert next for one threshold, or None when it is known to RESOLUTION."""
    low, high = bounds(points)
    lower, upper = low, high
    if low is None:
        lower = ideal - BRACKET
        while high is not None and lower >= high - 1e-9:
            lower -= WIDEN
    if high is None:
        upper = ideal + BRACKET
        while low is not None and upper <= low + 1e-9:
            upper += WIDEN
    if upper - lower <= RESOLUTION + READ_TOLERANCE:
        if low is None:
            return lower
        if high is None:
            return upper
        return None
    return (lower + upper) / 2


def threshold(points):
    low, high = bounds(points)
    if low is None or high is None:
        raise MeasureError("the threshold was not bracketed")
    return (low + high) / 2


def threshold_figures(found, vref):
    """Figures from the six thresholds (V, in the order of STEPS) against the ladder reference."""
    if len(found) != len(STEPS) or vref is None or not 0.3 < vref < 0.7:
        raise MeasureError(f"need six thresholds and a ladder reference, got {len(found)} and {vref}")
    if any(not math.isfinite(value) for value in found):
        raise MeasureError("a threshold holds no number")
    figures = {}
    errors = []
    for step, value in zip(STEPS, found):
        name = f"{'m' if step < 0 else 'p'}{abs(step)}"
        error = value - step * vref / 8
        errors.append(error)
        figures[f"threshold_{name}_mv"] = 1e3 * value
        figures[f"threshold_error_{name}_mv"] = 1e3 * error
    figures["worst_threshold_error_mv"] = 1e3 * max(abs(error) for error in errors)
    return figures


# STAGE RUNS

def input_wave(levels):
    """Differential input, each level set 15 ns into the amplify phase before its conversion."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        change = FIRST_EDGE + (index - 1) * PERIOD + 65e-9
        points += [(change, points[-1][1]), (change + 1e-9, level)]
    return points


def pwl(points, scale, offset):
    return " ".join(f"{time * 1e9:.3f}n {offset + scale * level:.7f}" for time, level in points)


def next_stage_drive(levels, vref=NOMINAL_VREF):
    """Level of the next stage's capacitors in the phi1 before each conversion, the full-scale residue of the
    opposite sign, as in the residue bench. A stage bench without next-stage switches leaves these sources open."""
    return [-vref if 4 * level - (ideal_code(level, vref) - 3) * vref >= 0 else vref for level in levels]


def stage_deck(header, netlist, levels, data):
    points = input_wave(levels)
    drive = input_wave(next_stage_drive(levels))
    stop = FIRST_EDGE + PERIOD / 2 + (len(levels) - 1) * PERIOD + READ_DELAY + TAIL
    outputs = " ".join(f"v(xstage.xadc.c{number})" for number in range(1, 7))
    lets = "\n".join(f"let c{number} = v(xstage.xadc.c{number})" for number in range(1, 7))
    return f"""* threshold bench, stage run
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/tutsa_subadc.spice"
.include "{ROOT}/spice/tutsa_mdac.spice"
.include "{ROOT}/spice/tutsa_stage.spice"
.include "{ROOT}/benches/stage_bench.inc"
.include "{ROOT}/benches/reset_grouping.inc"

* INPUT AND NEXT STAGE
vinp_source vinp_drive 0 pwl({pwl(points, 0.5, INPUT_CM)})
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 pwl({pwl(points, -0.5, INPUT_CM)})
rinn vinn_drive vinn 50
vnextp_source next_drive_p_source 0 pwl({pwl(drive, 0.5, INPUT_CM)})
rnextp next_drive_p_source next_drive_p 50
vnextn_source next_drive_n_source 0 pwl({pwl(drive, -0.5, INPUT_CM)})
rnextn next_drive_n_source next_drive_n 50
vpd pd_drive 0 0
rpd pd_drive pd 100
vcal cal_drive 0 0
rcal cal_drive cal 100

.tran 1n {stop * 1e9:.1f}n uic
.save v(vinp) v(vinn) v(vrefp_lad) v(vrefn_lad) v(xstage.phi1e) {outputs}
.control
set wr_singlescale
set wr_vecnames
run
let ind = v(vinp) - v(vinn)
let ladd = v(vrefp_lad) - v(vrefn_lad)
let phi1e = v(xstage.phi1e)
{lets}
wrdata {data} {' '.join(STAGE_VECTORS)}
.endc
.end
"""


def logic(value, vdd, what):
    if 0.2 * vdd < value < 0.8 * vdd:
        raise MeasureError(f"{what} is at {value:.3f} V, not a logic level")
    return value > vdd / 2


def stage_decisions(columns, vdd, count):
    """For each conversion: the input read before its sampling edge, the ladder reference at the edge
    and the six comparator decisions READ_DELAY later."""
    time = columns["time"]
    instants = crossings(time, columns["phi1e"], vdd / 2, rising=False)
    if len(instants) != count:
        raise MeasureError(f"found {len(instants)} sampling edges, expected {count}")
    found = []
    for instant in instants:
        decisions = [logic(sample(time, columns[f"c{number}"], instant + READ_DELAY), vdd, f"c{number}")
                     for number in range(1, 7)]
        found.append((sample(time, columns["ind"], instant - INPUT_LEAD), sample(time, columns["ladd"], instant),
                      decisions))
    return found


# COMPARATOR DRAWS

def mismatch_header(text):
    """The corner's header with the kit's mismatch section of the low-voltage MOS models."""
    pattern = re.compile(r"(cornerMOSlv\.lib\s+mos_(?:tt|ss|ff|sf|fs))(_mismatch)?\b")
    if not pattern.search(text):
        raise MeasureError("the header loads no low-voltage MOS corner")
    return pattern.sub(lambda match: match.group(1) + "_mismatch", text)


def comparator_deck(header, netlist, vdd, levels, data):
    """DRAWS comparators, each with its own input sources; levels[i] is the list for comparator i."""
    reference = OFFSET_STEP * NOMINAL_VREF / 8
    count = len(levels[0]) + 1
    stop = STROBE_START + count * STROBE_PERIOD
    lines = [
        "* threshold bench, comparator draws",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* SUPPLY, REFERENCES AND STROBE",
        f"vdda vdda 0 pwl(0 0 5n {vdd})",
        f"vrefp_source refp_drive 0 {INPUT_CM + reference / 2:.6f}",
        f"vrefn_source refn_drive 0 {INPUT_CM - reference / 2:.6f}",
        f"vstrobe_source strobe_drive 0 pulse(0 {vdd} {STROBE_START * 1e9}n 100p 100p {STROBE_HIGH * 1e9}n {STROBE_PERIOD * 1e9}n)",
        "rstrobe strobe_drive strobe 50",
        f"vstrobeb_source strobeb_drive 0 pulse({vdd} 0 {STROBE_START * 1e9}n 100p 100p {STROBE_HIGH * 1e9}n {STROBE_PERIOD * 1e9}n)",
        "rstrobeb strobeb_drive strobeb 50",
        "",
        "* COMPARATORS",
        "* Each input and reference sees a source impedance and decoupling like its share in tutsa_subadc.",
    ]
    for index, series in enumerate(levels):
        # The first strobe repeats the first level and is not read.
        series = [series[0]] + list(series)
        points = [(0.0, series[0])]
        for step, level in enumerate(series[1:], 1):
            change = STROBE_START + (step - 1) * STROBE_PERIOD + STROBE_HIGH + 4e-9
            points += [(change, points[-1][1]), (change + 0.2e-9, level)]
        lines += [
            f"vinp{index} inp_drive{index} 0 pwl({pwl(points, 0.5, INPUT_CM)})",
            f"vinn{index} inn_drive{index} 0 pwl({pwl(points, -0.5, INPUT_CM)})",
            f"rinp{index} inp_drive{index} inp{index} 50",
            f"rinn{index} inn_drive{index} inn{index} 50",
            f"rrefp{index} refp_drive refp{index} 500",
            f"rrefn{index} refn_drive refn{index} 500",
            f"xcinp{index} inp{index} 0 cap_cmim w=13u l=13u",
            f"xcinn{index} inn{index} 0 cap_cmim w=13u l=13u",
            f"xcrefp{index} refp{index} 0 cap_cmim w=13u l=13u",
            f"xcrefn{index} refn{index} 0 cap_cmim w=13u l=13u",
            f"xcomp{index} inp{index} inn{index} refp{index} refn{index} strobe strobeb q{index} qb{index} vdda 0 tutsa_comp",
            f"xlq{index} q{index} 0 cparasitic C=4f",
            f"xlqb{index} qb{index} 0 cparasitic C=4f",
        ]
    names = " ".join(f"q{index}" for index in range(len(levels)))
    lines += [
        "",
        f".tran 100p {stop * 1e9:.1f}n uic",
        ".save " + " ".join(f"v(q{index})" for index in range(len(levels))),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *[f"let q{index} = v(q{index})" for index in range(len(levels))],
        f"wrdata {data} {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_decisions(columns, vdd, draws, count):
    """Decision of each comparator at each level, read 5 ns after its strobe rises; strobe 0 is not read."""
    time = columns["time"]
    return [[logic(sample(time, columns[f"q{index}"], STROBE_START + step * STROBE_PERIOD + 5e-9), vdd, f"q{index}")
             for step in range(1, count + 1)] for index in range(draws)]


def ramp_threshold(levels, decisions):
    """Threshold of one comparator from a rising ramp: midway between the last low and the first high."""
    if len(levels) != len(decisions) or any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError("the ramp must rise and carry one decision a level")
    first = decisions.index(True) if True in decisions else None
    if first is None or first == 0 or not all(decisions[first:]):
        raise MeasureError(f"the ramp does not bracket one clean threshold: {decisions}")
    return (levels[first - 1] + levels[first]) / 2, (levels[first - 1], levels[first])


def offset_sigma(thresholds):
    if len(thresholds) < 8:
        raise MeasureError(f"only {len(thresholds)} draws")
    return statistics.stdev(thresholds)


# RUNNING

def search_thresholds(folder, header, netlist, vdd):
    points = [[] for _ in STEPS]
    ladder = []
    conversions = 0
    simulated = 0.0
    for run in range(MAX_RUNS):
        plan = [(index, next_level(points[index], step * NOMINAL_VREF / 8)) for index, step in enumerate(STEPS)]
        plan = [(index, level) for index, level in plan if level is not None]
        if not plan:
            return points, ladder, conversions, simulated, run
        # Every conversion is tested, the first 50 ns after the clock starts, because it gave the outer
        # threshold within 0.25 mV of a conversion two periods later.
        levels = [level for _, level in plan]
        name = f"stage{run}"
        simulate(folder, name, stage_deck(header, netlist, levels, f"{name}.dat"))
        columns = read_wrdata(folder / f"{name}.dat", STAGE_VECTORS)
        found = stage_decisions(columns, vdd, len(levels))
        for (index, level), (vin, vref, decisions) in zip(plan, found):
            if abs(vin - level) > 0.2e-3:
                raise MeasureError(f"applied {level * 1e3:.2f} mV but read {vin * 1e3:.2f} mV at the pins")
            points[index].append((vin, decisions[index]))
            ladder.append(vref)
        conversions += len(levels)
        simulated += columns["time"][-1]
    raise MeasureError(f"the thresholds were not found within {MAX_RUNS} stage runs")


def measure_offset(folder, header, netlist, vdd):
    coarse = [OFFSET_STEP * NOMINAL_VREF / 8 + level for level in COARSE]
    simulate(folder, "draws_coarse", comparator_deck(header, netlist, vdd, [coarse] * DRAWS, "draws_coarse.dat"))
    columns = read_wrdata(folder / "draws_coarse.dat", [f"q{index}" for index in range(DRAWS)])
    rough = [ramp_threshold(coarse, decisions)[1]
             for decisions in comparator_decisions(columns, vdd, DRAWS, len(coarse))]

    # The fine ramps reach two steps beyond the coarse bin, so a draw that moved between the runs fails, while
    # a threshold within a step of a bin edge, where the decision is marginal, is still bracketed.
    count = round((COARSE[1] - COARSE[0]) / FINE_STEP) + 2 * FINE_MARGIN + 1
    fine = [[low + (step - FINE_MARGIN) * FINE_STEP for step in range(count)] for low, _ in rough]
    simulate(folder, "draws_fine", comparator_deck(header, netlist, vdd, fine, "draws_fine.dat"))
    columns = read_wrdata(folder / "draws_fine.dat", [f"q{index}" for index in range(DRAWS)])
    thresholds = [ramp_threshold(levels, decisions)[0]
                  for levels, decisions in zip(fine, comparator_decisions(columns, vdd, DRAWS, count))]
    return thresholds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    start = clock.monotonic()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        (folder / "mismatch_header.spice").write_text(mismatch_header(header))
        draws = measure_offset(folder, folder / "mismatch_header.spice", netlist, vdd)
        sigma = offset_sigma(draws)

        points, ladder, conversions, simulated, runs = search_thresholds(folder, os.environ["SIGNOFF_HEADER"],
                                                                         netlist, vdd)
        vref = statistics.mean(ladder)
        if max(ladder) - min(ladder) > 1e-3:
            raise MeasureError(f"the ladder reference moved by {(max(ladder) - min(ladder)) * 1e3:.2f} mV")
        figures = threshold_figures([threshold(item) for item in points], vref)
    except (MeasureError, OSError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"comparator_sigma_mv = {sigma * 1e3:.4g}")
    print(f"comparator_mean_error_mv = {(statistics.mean(draws) - OFFSET_STEP * NOMINAL_VREF / 8) * 1e3:.4g}")
    print(f"comparator_draws = {len(draws)}")
    print(f"threshold_budget_mv = {figures['worst_threshold_error_mv'] + 3e3 * sigma:.4g}")
    print(f"ladder_vref_v = {vref:.5f}")
    print(f"stage_runs = {runs}")
    print(f"conversions = {conversions}")
    print(f"simulated_us = {simulated * 1e6:.3g}")
    print(f"run_minutes = {(clock.monotonic() - start) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
