import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
from grouping import RESET_GROUPS  # noqa: E402
from spread import SpreadError, array_deck, bus_levels, inl_lsb, spread_figures, step_errors  # noqa: E402

LSB = 1.0 / 2048
SEARCH = {"addr": 0x1bb14ee4, "reset_spread_pct": 0.5, "configured_spread_pct": 0.1, "first_spread_codes": 2.4,
          "measured_spread_codes": 0.3, "keeps": 40.0}


def sizes_with(changes):
    sizes = [100.0] * 16
    for unit, change in changes.items():
        sizes[unit] += change
    return sizes


# DECODER

def test_bus_levels_add_up_to_the_code():
    assert bus_levels(3) == [0, 0, 0]
    assert bus_levels(4) == [1, 0, 0] and bus_levels(2) == [-1, 0, 0]
    assert bus_levels(6) == [1, 1, 1] and bus_levels(0) == [-1, -1, -1]
    for code in range(7):
        assert sum(bus_levels(code)) == code - 3


@pytest.mark.parametrize("code", [-1, 7])
def test_code_outside_the_range_fails(code):
    with pytest.raises(SpreadError):
        bus_levels(code)


# INL

def test_equal_units_have_no_inl():
    assert inl_lsb([100.0] * 16, RESET_GROUPS) == 0.0


def test_large_dac_unit_gives_a_step_error_at_every_code_but_the_middle():
    # unit 1 is on bus 1: 0.5 V x 1 fF / 1601 fF is 0.6396 LSB at every code but 3
    errors = step_errors(sizes_with({1: 1.0}), RESET_GROUPS)
    assert errors[3] == 0.0
    assert errors[4] == pytest.approx(-0.5 / 1601) and errors[2] == pytest.approx(0.5 / 1601)
    assert inl_lsb(sizes_with({1: 1.0}), RESET_GROUPS) == pytest.approx(0.5 / 1601 / LSB)


def test_large_feedback_unit_grows_with_the_code():
    # unit 0 is on bus 0: 3 x 0.5 V x 1 fF / 1601 fF at codes 0 and 6
    errors = step_errors(sizes_with({0: 1.0}), RESET_GROUPS)
    assert errors[6] == pytest.approx(1.5 / 1601) and errors[0] == pytest.approx(-1.5 / 1601)
    assert inl_lsb(sizes_with({0: 1.0}), RESET_GROUPS) == pytest.approx(1.5 / 1601 / LSB)


def test_inl_follows_the_grouping():
    # unit 3 is on bus 3, which moves at codes 0 and 6 only; moved to bus 0 it moves the gain instead
    errors = step_errors(sizes_with({3: 1.0}), RESET_GROUPS)
    assert errors[5] == 0.0 and errors[6] == pytest.approx(-0.5 / 1601)
    swapped = list(RESET_GROUPS)
    swapped[0], swapped[3] = swapped[3], swapped[0]
    assert step_errors(sizes_with({3: 1.0}), swapped)[6] == pytest.approx(1.5 / 1601)


@pytest.mark.parametrize("sizes, groups", [([100.0] * 15, RESET_GROUPS), ([100.0] * 16, [0] * 16),
                                           (sizes_with({4: -100.0}), RESET_GROUPS)])
def test_bad_sizes_or_grouping_fail(sizes, groups):
    with pytest.raises(SpreadError):
        inl_lsb(sizes, groups)


# FIGURES

def test_within_and_ratio():
    figures = spread_figures(SEARCH, sizes_with({1: 1.0}))
    assert figures["within_40pct"] == 1 and figures["ratio_pct"] == pytest.approx(20.0)
    assert figures["inl_before_lsb"] == pytest.approx(0.5 / 1601 / LSB)


def test_ratio_above_the_limit_is_not_within():
    figures = spread_figures(dict(SEARCH, configured_spread_pct=0.3), [100.0] * 16)
    assert figures["within_40pct"] == 0 and figures["ratio_pct"] == pytest.approx(60.0)
    figures = spread_figures(dict(SEARCH, configured_spread_pct=0.5, reset_spread_pct=0.1), [100.0] * 16)
    assert figures["within_40pct"] == 0 and figures["ratio_pct"] == pytest.approx(500.0)


def test_ratio_at_the_limit_is_within():
    assert spread_figures(dict(SEARCH, configured_spread_pct=0.2), [100.0] * 16)["within_40pct"] == 1


def test_no_mismatch_prints_no_ratio():
    figures = spread_figures(dict(SEARCH, configured_spread_pct=0.0, reset_spread_pct=0.0), [100.0] * 16)
    assert "ratio_pct" not in figures and figures["within_40pct"] == 1


@pytest.mark.parametrize("change", [{"configured_spread_pct": -0.1}, {"reset_spread_pct": 0.0},
                                    {"addr": 0}])
def test_bad_search_figures_fail(change):
    with pytest.raises((SpreadError, ValueError)):
        spread_figures(dict(SEARCH, **change), [100.0] * 16)


# DECK

def test_array_deck_reads_every_unit_of_the_extracted_array(tmp_path):
    cards = []
    for unit in range(16):
        cards.append(f"XC{2 * unit} topn xu{unit}_botn cap_cmim w=8.1e-06 l=8.1e-06")
        cards.append(f"XC{2 * unit + 1} topp xu{unit}_botp cap_cmim w=8.1e-06 l=8.1e-06")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tutsa_array a topp topn\n" + "\n".join(cards) + "\n.ends\n")
    text = array_deck("header.spice", str(netlist))
    assert text.count("[capacitance]") == 32
    assert "@c.xarr.xc31.c1[capacitance]" in text and "xstage" not in text
