import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import (Conversion, MeasureError, conversions, crossings, ideal_code, read_wrdata,  # noqa: E402
                     residue_figures, sample, simulate, wake_time)

LEVELS = [0.03, -0.03, 0.16, -0.16, 0.29, -0.29, 0.5, -0.5]


def stage(vin, gain=4.0, offset=0.0, vref=0.5, code=None):
    code = ideal_code(vin, vref) if code is None else code
    return Conversion(vin=vin, vout=gain * vin - (code - 3) * vref + offset, code=code, vref=vref, vref_ladder=vref)


def run(**options):
    return residue_figures(stage(0.0, **options), [stage(level, **options) for level in LEVELS],
                           stage(0.51, **options), stage(0.16, **options))


# KNOWN ANSWERS

def test_ideal_stage_has_no_error():
    figures = run()
    assert figures["residue_error_pct"] == pytest.approx(0, abs=1e-12)
    assert figures["function_errors"] == 0
    assert figures["vref_v"] == 0.5


def test_gain_error_at_full_scale():
    # 4.02 instead of 4 leaves 10 mV at 0.5 V, 1 % of full scale
    figures = run(gain=4.02)
    assert figures["residue_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["worst_error_mv"] == pytest.approx(10.0, rel=1e-6)


def test_offset_is_removed_and_printed():
    figures = run(offset=0.004)
    assert figures["residue_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(4.0)


def test_inverted_residue_is_caught():
    zero = stage(0.0)
    levels = [stage(level) for level in LEVELS]
    inverted = [Conversion(item.vin, -item.vout, item.code, item.vref, item.vref_ladder) for item in levels]
    figures = residue_figures(zero, inverted, stage(0.51), stage(0.16))
    assert figures["residue_error_pct"] > 30


def test_wrong_code_counts_as_function_error():
    levels = [stage(level) for level in LEVELS]
    levels[6] = stage(0.5, code=3)  # two steps low, residue 2 V
    assert residue_figures(stage(0.0), levels, stage(0.51), stage(0.16))["function_errors"] == 1


def test_one_step_code_error_is_allowed():
    levels = [stage(level) for level in LEVELS]
    levels[0] = stage(0.03, code=4)
    figures = residue_figures(stage(0.0), levels, stage(0.51), stage(0.16))
    assert figures["function_errors"] == 0
    assert figures["residue_error_pct"] == pytest.approx(0, abs=1e-9)


def test_unclean_conversion_after_over_range():
    after = stage(0.16, offset=0.01)
    assert residue_figures(stage(0.0), [stage(level) for level in LEVELS], stage(0.51), after)["function_errors"] == 1


def test_ideal_codes():
    assert [ideal_code(vin, 0.5) for vin in (-0.5, -0.29, -0.16, -0.03, 0.03, 0.16, 0.29, 0.5)] == [0, 1, 2, 3, 3, 4, 5, 6]


# WORST OF SEVERAL, BOTH ORDERS

@pytest.mark.parametrize("first, second", [(0.002, -0.003), (-0.003, 0.002)])
def test_worst_error_in_both_orders(first, second):
    levels = [stage(level) for level in LEVELS]
    levels[2] = stage(0.16, offset=first)
    levels[5] = stage(-0.29, offset=second)
    figures = residue_figures(stage(0.0), levels, stage(0.51), stage(0.16))
    assert figures["residue_error_pct"] == pytest.approx(0.3, rel=1e-6)
    assert figures["worst_error_mv"] == pytest.approx(-3.0, rel=1e-6)


# WAVEFORMS

def test_crossings_tell_edges_apart():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossings(time, values, 0.5, rising=True) == [0.5, 2.5]
    assert crossings(time, values, 0.5, rising=False) == [1.5, 3.5]


def test_sample_interpolates_and_refuses_outside():
    assert sample([0, 1, 2], [0, 10, 20], 1.25) == pytest.approx(12.5)
    with pytest.raises(MeasureError):
        sample([0, 1, 2], [0, 10, 20], 3)


# MISSING OR GARBLED INPUT

def test_missing_level_fails():
    with pytest.raises(MeasureError):
        residue_figures(stage(0.0), [stage(level) for level in LEVELS[:7]], stage(0.51), stage(0.16))


def test_missing_number_fails():
    levels = [stage(level) for level in LEVELS]
    levels[3] = Conversion(-0.16, float("nan"), 2, 0.5, 0.5)
    with pytest.raises(MeasureError):
        residue_figures(stage(0.0), levels, stage(0.51), stage(0.16))


def test_waveform_file_checks(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time a\n0 1\n1 2\n")
    assert read_wrdata(good, ["a"])["a"] == [1.0, 2.0]
    with pytest.raises(MeasureError):
        read_wrdata(good, ["b"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time a\n0 1\n1 x2\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "short.dat"
    short.write_text("time a\n0 1\n1\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ["a"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat", ["a"])


# CONVERSIONS FROM WAVEFORMS

def test_conversions_sample_at_the_right_edges():
    # times in units of 10 ns: phi1e falls at 1.05, phi2 rises at 1.15
    scale = 1e-8
    time = [value * scale for value in (0.0, 1.0, 1.1, 1.2, 1.3, 2.0)]
    columns = {
        "time": time,
        "phi1e": [1.0, 1.0, 0.0, 0.0, 0.0, 0.0],
        "phi2": [0.0, 0.0, 0.0, 1.0, 1.0, 1.0],
        "ind": [0.2, 0.2, 0.1, 0.1, 0.1, 0.1],  # 0.2 applied, kicked down at the edge
        "outd": [0.0, 0.0, 0.0, 0.0, 0.0, 1.75],  # 0.5 at 1.15 + 0.35 = 1.5
        "refd": [0.5] * 6, "ladd": [0.5] * 6,
        "c0": [0, 0, 0, 1, 1, 1], "c1": [0] * 6, "c2": [1] * 6,
    }
    found = conversions(columns, 1.0, 0.35 * scale)
    assert len(found) == 1
    assert found[0].vin == pytest.approx(0.2)
    assert found[0].vout == pytest.approx(0.5)
    assert found[0].code == 5
    assert found[0].at == pytest.approx(1.5 * scale)


# WAKE-UP

def settled(at, offset=0.0, vin=0.16):
    item = stage(vin, offset=offset)
    item.at = at
    return item


def test_wake_time_known_answer():
    found = [settled(0.5, 0.05), settled(1.5, 0.02), settled(2.5, 0.001), settled(3.5), settled(4.5, vin=0.0)]
    assert wake_time(found, release=1.0) == pytest.approx(1.5)


def test_wake_time_restarts_after_a_late_miss():
    found = [settled(1.5), settled(2.5, 0.01), settled(3.5), settled(4.5), settled(5.5, vin=0.0)]
    assert wake_time(found, release=1.0) == pytest.approx(2.5)


def test_wake_time_takes_the_offset_from_the_zero_level():
    # the stage offset is 1 mV; a level error of 2.5 mV is inside 3 mV of it, but 5 mV from a last
    # conversion that errs by -2.5 mV
    found = [settled(1.5, 0.001, vin=0.0), settled(2.5, 0.0035), settled(3.5, 0.001, vin=0.0), settled(4.5, -0.0015)]
    assert wake_time(found, release=1.0) == pytest.approx(0.5)


def test_wake_time_needs_a_settled_run():
    with pytest.raises(MeasureError):
        wake_time([settled(1.5), settled(2.5, 0.01), settled(3.5, 0.02, vin=0.0)], release=1.0)
    with pytest.raises(MeasureError):
        wake_time([settled(1.5)], release=1.0)


def test_wake_time_needs_a_zero_level():
    with pytest.raises(MeasureError):
        wake_time([settled(1.5), settled(2.5), settled(3.5)], release=1.0)


# RUNNING

def test_simulate_returns_the_log_of_a_good_deck(tmp_path):
    log = simulate(tmp_path, "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.end\n")
    assert (tmp_path / "divider.log").read_text() == log
    assert re.search(r"(?m)^\s*b\s+7\.50*e-01\s*$", log), log[-500:]


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(MeasureError):
        simulate(tmp_path, "broken", "broken\nv1 a 0 1\nxmissing a 0 nosuchcell\n.op\n.end\n")
