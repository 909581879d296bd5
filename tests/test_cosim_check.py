import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from cosim_check import Cycle, check, clipped, group_sizes, read_cycles, spread  # noqa: E402
from measure import MeasureError  # noqa: E402

WAKE = 3


def idle(addr, pd=False, done=False):
    return Cycle(cal=False, pd=pd, pd_at_edge=pd, done=done, decision=False, kept=False, refresh=False, addr=addr, code=2048)


def trial(grouping, codes):
    return [Cycle(True, False, False, False, False, False, False, grouping ^ step, code) for step, code in enumerate(codes)]


def build(trials, wake=WAKE, pd_before_last=True):
    """Cycles of a run: each trial is four measurements and an idle cycle, and its decision shows in the
    cycle after, which is the next trial's first. Power-down comes before the last trial."""
    cycles = [idle(0), idle(0)]
    pending = None
    best = 0
    for number, (grouping, codes, kept, refresh) in enumerate(trials):
        if number == len(trials) - 1 and pd_before_last:
            first_down = len(cycles)
            cycles += [idle(best, pd=True) for _ in range(3)] + [idle(best) for _ in range(wake)]
            cycles[first_down].decision, cycles[first_down].kept, cycles[first_down].refresh = pending
            pending = None
        measured = trial(grouping, codes)
        if pending:
            measured[0].decision, measured[0].kept, measured[0].refresh = pending
        cycles += measured + [idle(best)]
        if kept:
            best = grouping
        pending = (True, kept, refresh)
    last = idle(best, done=True)
    last.decision, last.kept, last.refresh = pending
    return cycles + [last, idle(best, done=True)]


REFERENCE = (2058, 2038, 2048, 2048)  # spread 40
BETTER = (2052, 2044, 2048, 2048)  # spread 16
WORSE = (2068, 2028, 2048, 2048)  # spread 80


def schedule(second_kept=False, wake=WAKE):
    return build([(100, REFERENCE, True, True), (200, BETTER, True, False), (300, WORSE, second_kept, False),
                  (400, WORSE, False, False)], wake=wake)


# KNOWN ANSWERS

def test_group_sizes_by_hand():
    # group 0 reads 10 codes above the mean, group 1 10 below: sizes in quarter codes
    assert group_sizes([2058, 2038, 2048, 2048]) == [0, -40, 0, 0]
    assert spread([2058, 2038, 2048, 2048]) == 40
    assert spread([2068, 2028, 2048, 2048]) == 80


def test_offset_does_not_move_the_spread():
    assert spread([2158, 2138, 2148, 2148]) == spread([2058, 2038, 2048, 2048])


def test_clipped_codes():
    assert clipped([0, 2048, 2048, 2048])
    assert clipped([2048, 4095, 2048, 2048])
    assert not clipped([1, 2048, 4094, 2048])


def test_correct_schedule_has_no_error():
    figures = check(schedule(), WAKE, decisions_expected=4)
    assert figures["errors"] == 0
    assert (figures["keeps"], figures["drops"], figures["refreshes"]) == (1, 2, 1)
    assert figures["wake_cycles"] == WAKE


def test_inverted_decision_is_caught():
    figures = check(schedule(second_kept=True), WAKE, decisions_expected=4)
    assert figures["decision_errors"] >= 1
    assert figures["errors"] >= 1


def test_wrong_wake_count_is_caught():
    assert check(schedule(wake=WAKE + 1), WAKE, decisions_expected=4)["errors"] >= 1


# BOTH ORDERS OF A WORSE AND A BETTER TRIAL

@pytest.mark.parametrize("first, second", [(WORSE, BETTER), (BETTER, WORSE)])
def test_keep_follows_the_smaller_spread_in_both_orders(first, second):
    first_kept = spread(first) <= spread(REFERENCE)
    second_kept = spread(second) <= (spread(first) if first_kept else spread(REFERENCE))
    cycles = build([(100, REFERENCE, True, True), (200, first, first_kept, False), (300, second, second_kept, False)],
                   pd_before_last=False)
    figures = check(cycles, wake_count=None, decisions_expected=3)
    assert figures["decision_errors"] == 0
    assert (figures["keeps"], figures["drops"]) == (1, 1)
    swapped = build([(100, REFERENCE, True, True), (200, first, not first_kept, False), (300, second, second_kept, False)],
                    pd_before_last=False)
    assert check(swapped, wake_count=None, decisions_expected=3)["decision_errors"] >= 1


# MISSING OR GARBLED INPUT

def test_too_few_cycles_fail():
    with pytest.raises(MeasureError):
        check([idle(0)] * 3, WAKE, decisions_expected=3)


def test_trial_needs_four_codes():
    with pytest.raises(MeasureError):
        group_sizes([2048, 2048, 2048])


def test_missing_decisions_count_as_errors():
    cycles = schedule()
    for item in cycles:
        item.decision = False
    assert check(cycles, WAKE, decisions_expected=4)["errors"] >= 1


def test_equal_codes_everywhere_count_as_errors():
    flat = (2050, 2050, 2050, 2050)
    figures = check(build([(100, flat, True, True), (200, flat, True, False), (300, flat, True, False),
                           (400, flat, True, False)]), WAKE, decisions_expected=4)
    assert figures["decision_errors"] == 0
    assert (figures["keeps"], figures["drops"]) == (3, 0)
    assert figures["errors"] == 1


def test_a_run_without_a_keep_counts_as_an_error():
    figures = check(build([(100, REFERENCE, True, True), (200, WORSE, False, False), (300, WORSE, False, False),
                           (400, WORSE, False, False)]), WAKE, decisions_expected=4)
    assert figures["decision_errors"] == 0
    assert (figures["keeps"], figures["drops"]) == (0, 3)
    assert figures["errors"] == 1


def waveforms(end, cal_cycles, code=1234):
    """Columns of a two-point-a-cycle run: cal high in the listed cycles, a constant code, every other pin low."""
    time, columns = [], {name: [] for name in ["cal", "pd", "done", "decision", "kept", "refresh", "code"]
                                                 + [f"a{bit}" for bit in range(32)]}
    step = 0.0
    while step <= end + 1e-15:
        cycle = int((step - 20e-9) // 100e-9)
        time.append(step)
        for name in columns:
            columns[name].append(1.2 if name == "cal" and cycle in cal_cycles else 0.0)
        columns["code"][-1] = code
        step += 10e-9
    columns["time"] = time
    return columns


def test_code_read_only_in_measurement_cycles():
    cycles = read_cycles(waveforms(2200e-9, {16, 17}), 20e-9, 100e-9, 22, 1.2)
    assert [item.code for item in cycles[15:19]] == [-1, 1234, 1234, -1]
    assert cycles[16].cal and not cycles[21].cal


def test_code_after_the_run_fails():
    with pytest.raises(MeasureError):
        read_cycles(waveforms(2200e-9, {21}), 20e-9, 100e-9, 22, 1.2)
