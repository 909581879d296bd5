import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
import threshold as bench  # noqa: E402
from threshold import (STEPS, bounds, comparator_decisions, input_wave, mismatch_header, next_level,  # noqa: E402
                       offset_sigma, ramp_threshold, search_thresholds, stage_deck, stage_decisions, threshold,
                       threshold_figures, MAX_RUNS, READ_DELAY, READ_TOLERANCE, RESOLUTION, STROBE_PERIOD, STROBE_START)


def search(true_threshold, ideal, limit=12, read=lambda level: level):
    points = []
    for _ in range(limit):
        level = next_level(points, ideal)
        if level is None:
            return points
        points.append((read(level), read(level) > true_threshold))
    raise AssertionError("the search did not end")


def width(points):
    low, high = bounds(points)
    return high - low


# SEARCH, KNOWN ANSWERS

@pytest.mark.parametrize("shift", [-0.0113, 0.0, 0.0037, 0.0131, -0.0089])
def test_search_inside_the_bracket(shift):
    ideal = 0.3125
    points = search(ideal + shift, ideal)
    assert threshold(points) == pytest.approx(ideal + shift, abs=1.001e-3)
    assert width(points) <= RESOLUTION + 1e-9
    assert len(points) == 4


@pytest.mark.parametrize("shift", [-0.0153, 0.0158])
def test_search_confirms_an_edge_of_the_bracket(shift):
    ideal = -0.0625
    points = search(ideal + shift, ideal)
    assert threshold(points) == pytest.approx(ideal + shift, abs=1.001e-3)
    assert len(points) == 5


@pytest.mark.parametrize("shift", [-0.040, -0.0165, 0.021, 0.075])
def test_search_beyond_the_bracket(shift):
    ideal = -0.1875
    points = search(ideal + shift, ideal)
    assert threshold(points) == pytest.approx(ideal + shift, abs=1.001e-3)
    assert width(points) <= RESOLUTION + 1e-9
    assert len(points) == 10


@pytest.mark.parametrize("shift", [-0.150, -0.085, 0.085, 0.150])
def test_search_gives_up_on_a_threshold_far_outside(shift):
    with pytest.raises(AssertionError):
        search(-0.1875 + shift, -0.1875, limit=MAX_RUNS)


def test_search_accepts_a_few_microvolts_at_the_pins():
    # the input current through the source resistance reads each level 6 uV high
    points = search(0.3095, 0.3125, read=lambda level: level + 6e-6)
    assert len(points) == 4
    assert threshold(points) == pytest.approx(0.3095, abs=1.01e-3)


def test_search_refines_when_the_pins_read_far_off():
    # every level reads 20 uV away from the threshold, so the fourth interval is too wide and a fifth is taken
    points = search(0.3095, 0.3125, read=lambda level: level + (20e-6 if level > 0.3095 else -20e-6))
    assert len(points) == 5
    assert width(points) <= RESOLUTION + READ_TOLERANCE


def test_inverted_comparator_is_not_monotonic():
    points = [(0.30, True), (0.32, False)]
    with pytest.raises(MeasureError):
        bounds(points)


def test_unbracketed_threshold_fails():
    with pytest.raises(MeasureError):
        threshold([(0.30, True), (0.31, True)])


# FIGURES

def test_figures_of_a_ladder_four_percent_low():
    vref = 0.5
    found = [0.96 * step * vref / 8 for step in STEPS]
    figures = threshold_figures(found, vref)
    assert figures["threshold_error_p5_mv"] == pytest.approx(-12.5)
    assert figures["threshold_error_m5_mv"] == pytest.approx(12.5)
    assert figures["threshold_error_p1_mv"] == pytest.approx(-2.5)
    assert figures["threshold_p3_mv"] == pytest.approx(180.0)
    assert figures["worst_threshold_error_mv"] == pytest.approx(12.5)


def test_figures_use_the_measured_reference():
    found = [step * 0.48 / 8 for step in STEPS]
    assert threshold_figures(found, 0.48)["worst_threshold_error_mv"] == pytest.approx(0, abs=1e-9)
    assert threshold_figures(found, 0.5)["worst_threshold_error_mv"] == pytest.approx(12.5)


@pytest.mark.parametrize("first, second", [(0.003, -0.005), (-0.005, 0.003)])
def test_worst_error_in_both_orders(first, second):
    found = [step * 0.5 / 8 for step in STEPS]
    found[1] += first
    found[4] += second
    figures = threshold_figures(found, 0.5)
    assert figures["worst_threshold_error_mv"] == pytest.approx(5.0)


def test_figures_refuse_garbled_input():
    found = [step * 0.5 / 8 for step in STEPS]
    with pytest.raises(MeasureError):
        threshold_figures(found[:5], 0.5)
    with pytest.raises(MeasureError):
        threshold_figures(found[:5] + [float("nan")], 0.5)
    with pytest.raises(MeasureError):
        threshold_figures(found, None)


# COMPARATOR DRAWS

def test_ramp_threshold_known_answer():
    levels = [0.300, 0.305, 0.310, 0.315]
    assert ramp_threshold(levels, [False, False, True, True])[0] == pytest.approx(0.3075)


@pytest.mark.parametrize("decisions", [[False] * 4, [True] * 4, [False, True, False, True]])
def test_ramp_without_one_clean_threshold_fails(decisions):
    with pytest.raises(MeasureError):
        ramp_threshold([0.300, 0.305, 0.310, 0.315], decisions)


def test_falling_ramp_fails():
    with pytest.raises(MeasureError):
        ramp_threshold([0.315, 0.310, 0.305, 0.300], [False, False, True, True])


def test_offset_sigma_known_answer():
    draws = [0.3125 + 0.007 * sign for sign in (1, -1) * 8]
    assert offset_sigma(draws) == pytest.approx(0.007 * (16 / 15) ** 0.5)
    with pytest.raises(MeasureError):
        offset_sigma(draws[:4])


def test_comparator_decisions_read_after_each_strobe():
    # q0 rises in the middle of strobe 2 (the second read level), q1 never; strobe 0 is not read
    time = [0.0, STROBE_START + 2 * STROBE_PERIOD, STROBE_START + 2 * STROBE_PERIOD + 1e-9, 1e-6]
    columns = {"time": time, "q0": [0.0, 0.0, 1.2, 1.2], "q1": [0.0] * 4}
    assert comparator_decisions(columns, 1.2, 2, 3) == [[False, True, True], [False, False, False]]


def test_mismatch_header():
    text = ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
    changed = mismatch_header(text)
    assert "cornerMOSlv.lib mos_ss_mismatch" in changed
    assert "cornerMOShv.lib mos_ss\n" in changed
    assert mismatch_header(changed) == changed
    with pytest.raises(MeasureError):
        mismatch_header(".lib /kit/cornerRES.lib res_typ\n")


# STAGE RUNS

def test_input_wave_sets_each_level_in_the_amplify_phase_before_it():
    points = input_wave([0.1, -0.2, 0.3])
    assert points[0] == (0.0, 0.1)
    assert points[1:3] == [(pytest.approx(85e-9), 0.1), (pytest.approx(86e-9), -0.2)]
    assert points[3:] == [(pytest.approx(185e-9), -0.2), (pytest.approx(186e-9), 0.3)]


def test_stage_deck_ends_just_after_the_last_read():
    deck = stage_deck("header.spice", "cells.spice", [0.1, -0.2, 0.3], "stage0.dat")
    stop = float(deck.split(".tran 1n ")[1].split("n")[0]) * 1e-9
    last_edge = 20e-9 + 50e-9 + 2 * 100e-9
    assert last_edge + READ_DELAY + 5e-9 < stop < last_edge + READ_DELAY + 20e-9


def fake_stage(monkeypatch, thresholds, lose_one=False):
    """Stands in for ngspice: each level is read exactly at the pins and every comparator decides ideally."""
    runs = []

    def deck(header, netlist, levels, data):
        runs.append(list(levels))
        return ""

    def decisions(columns, vdd, count):
        levels = runs[-1][1:] if lose_one else runs[-1]
        assert count == len(runs[-1])
        return [(level, 0.5, [level > value for value in thresholds]) for level in levels]

    monkeypatch.setattr(bench, "stage_deck", deck)
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: "")
    monkeypatch.setattr(bench, "read_wrdata", lambda path, names: {"time": [0.0, 1e-6]})
    monkeypatch.setattr(bench, "stage_decisions", decisions)
    return runs


def test_search_thresholds_in_four_runs(monkeypatch, tmp_path):
    truth = [step * 0.5 / 8 + shift for step, shift in zip(STEPS, (0.0031, 0.0022, 0.0007, -0.0007, -0.0022, -0.0036))]
    runs = fake_stage(monkeypatch, truth)
    points, ladder, conversions, simulated, count = search_thresholds(tmp_path, "header", "cells", 1.2)
    assert count == 4 and conversions == 24 and len(runs) == 4
    assert all(len(levels) == 6 for levels in runs)
    assert [threshold(item) for item in points] == pytest.approx(truth, abs=1.001e-3)
    assert simulated == pytest.approx(4e-6)


@pytest.mark.parametrize("outside", [0, 5])
def test_search_thresholds_outside_the_bracket(monkeypatch, tmp_path, outside):
    truth = [step * 0.5 / 8 for step in STEPS]
    truth[outside] += 0.030 if outside else -0.030
    runs = fake_stage(monkeypatch, truth)
    points, _, conversions, _, count = search_thresholds(tmp_path, "header", "cells", 1.2)
    assert count == 10
    assert [len(levels) for levels in runs] == [6] * 4 + [1] * 6
    assert threshold(points[outside]) == pytest.approx(truth[outside], abs=1.001e-3)


def test_search_thresholds_fails_on_a_lost_conversion(monkeypatch, tmp_path):
    fake_stage(monkeypatch, [step * 0.5 / 8 for step in STEPS], lose_one=True)
    with pytest.raises(MeasureError):
        search_thresholds(tmp_path, "header", "cells", 1.2)


# STAGE WAVEFORMS

def stage_columns(output_after_edge):
    # phi1e falls at 50 ns; the input is kicked at the edge; c4 settles 2 ns after it
    time = [0.0, 48e-9, 50e-9, 51e-9, 52e-9, 70e-9]
    columns = {
        "time": time,
        "phi1e": [1.2, 1.2, 0.6, 0.0, 0.0, 0.0],
        "ind": [0.0625, 0.0625, 0.0625, 0.0500, 0.0625, 0.0625],
        "ladd": [0.5] * 6,
    }
    for number in range(1, 7):
        columns[f"c{number}"] = [1.2 if number <= 3 else 0.0] * 6
    columns["c4"] = [0.0, 0.0, 0.0, 0.0, output_after_edge, output_after_edge]
    return columns


def test_stage_decisions_known_answer():
    (vin, vref, decisions), = stage_decisions(stage_columns(1.2), 1.2, 1)
    assert vin == pytest.approx(0.0625)
    assert vref == pytest.approx(0.5)
    assert decisions == [True, True, True, True, False, False]


def test_stage_decisions_refuse_a_mid_rail_output_and_a_missing_edge():
    with pytest.raises(MeasureError):
        stage_decisions(stage_columns(0.6), 1.2, 1)
    with pytest.raises(MeasureError):
        stage_decisions(stage_columns(1.2), 1.2, 2)
