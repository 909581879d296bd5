from dataclasses import dataclass

from measure import MeasureError, sample

CODES = 4096
TRIAL_CYCLES = 5  # four conversions and one idle cycle, N = 1


@dataclass
class Cycle:
    cal: bool
    pd: bool  # in the middle of the cycle
    pd_at_edge: bool  # just before the rising clk edge that starts the cycle
    done: bool
    decision: bool
    kept: bool
    refresh: bool
    addr: int
    code: int  # the quantizer's code of this cycle's conversion, -1 outside measurement


def read_cycles(columns, first_edge, period, count, vddd):
    """Samples the controller's pins and the quantizer's code once a cycle. Flags are read in the middle
    of the cycle and pd also just before its edge. The code of a measurement cycle's conversion is read 30 %
    into the next cycle, after the quantizer sampled it and before it samples again. Other cycles get -1, so
    the run may end within the last cycle."""
    half = vddd / 2
    time = columns["time"]
    found = []
    for index in range(count):
        edge = first_edge + index * period

        def level(name, at):
            return sample(time, columns[name], at) > half

        middle = edge + period / 2
        late = edge + period * 1.3
        address = sum(level(f"a{bit}", middle) << bit for bit in range(32))
        cal = level("cal", middle)
        code = round(sample(time, columns["code"], late)) if cal else -1
        found.append(Cycle(cal, level("pd", middle), level("pd", edge - period * 0.01),
                           level("done", middle), level("decision", middle), level("kept", middle),
                           level("refresh", middle), address, code))
    return found


def group_sizes(codes):
    """Sizes of the four groups, times four, from the codes of the four measurements of one trial.
    The mean code is the offset; group g+1 is group g less its measured difference."""
    if len(codes) != 4:
        raise MeasureError(f"a trial has four codes, not {len(codes)}")
    total = sum(codes)
    sizes = [0]
    for code in codes[:3]:
        sizes.append(sizes[-1] + total - 4 * code)
    return sizes


def spread(codes):
    sizes = group_sizes(codes)
    return max(sizes) - min(sizes)


def clipped(codes):
    return any(code in (0, CODES - 1) for code in codes)


def check(cycles, wake_count, decisions_expected):
    """Counts every decision, power-down hold and wake count that disagrees with the codes received."""
    if len(cycles) < TRIAL_CYCLES + 2:
        raise MeasureError(f"only {len(cycles)} cycles")
    figures = {"decisions": 0, "keeps": 0, "drops": 0, "refreshes": 0, "discarded": 0,
               "decision_errors": 0, "pd_errors": 0}
    best = None
    best_grouping = None
    for index in range(TRIAL_CYCLES, len(cycles)):
        if not cycles[index].decision:
            continue
        figures["decisions"] += 1
        first = index - TRIAL_CYCLES
        trial = cycles[first:first + 4]
        if not all(item.cal for item in trial) or cycles[index - 1].cal:
            figures["decision_errors"] += 1
        codes = [item.code for item in trial]
        if clipped(codes):
            figures["discarded"] += 1
            expected = False
        elif cycles[index].refresh or best is None:
            figures["refreshes"] += 1
            expected = True
            best = spread(codes)
        else:
            expected = spread(codes) <= best
            figures["keeps" if expected else "drops"] += 1
            if expected:
                best = spread(codes)
        if expected:
            best_grouping = trial[0].addr  # measuring group 0 sends the grouping itself
        figures["decision_errors"] += cycles[index].kept != expected

    holding, held, released, wake = False, 0, None, None
    for index in range(2, len(cycles)):
        item = cycles[index]
        if holding and item.cal:
            holding = False
            wake = index - released if released is not None else None
        if not holding and cycles[index - 1].pd and cycles[index - 2].pd:
            holding, held = True, item.addr
        if holding and (item.cal or item.addr != held):
            figures["pd_errors"] += 1
        if not item.pd_at_edge and cycles[index - 1].pd_at_edge:
            released = index

    last = cycles[-1]
    figures["wake_cycles"] = -1 if wake is None else wake
    figures["grouping_errors"] = int(best_grouping is None or last.addr != best_grouping)
    figures["done"] = int(last.done)
    # The known capacitances make one swap keep and one drop. Without both, the spread never moved, and
    # the decisions above agree with the codes whatever the comparison does.
    figures["errors"] = (figures["decision_errors"] + figures["pd_errors"] + figures["grouping_errors"]
                         + (figures["decisions"] != decisions_expected) + (wake != wake_count) + (not last.done)
                         + (figures["keeps"] == 0) + (figures["drops"] == 0))
    figures["trials"] = figures["decisions"]
    return figures
