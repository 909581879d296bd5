import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from flow import FlowError, figures, route_violations, sections_of, slack_of  # noqa: E402


def path(slack, group="clk", kind="max", corner="slow"):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: addr[28]$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: addr[28] (output port clocked by clk)
Path Group: {group}
Path Type: {kind}
Corner: {corner}

   Delay     Time   Description
-----------------------------------------------------------
 100.000  100.000   clock clk (rise edge)
            9.500   data required time
-----------------------------------------------------------
            9.500   data required time
           -1.427   data arrival time
-----------------------------------------------------------
{slack:16.3f}   slack ({verdict})

"""


def power(leakage):
    return f"""Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.121409e-04 2.472975e-06 5.715181e-07 1.151854e-04   8.0%
Combinational        4.568409e-04 7.550500e-04 2.039588e-06 1.213931e-03  84.4%
------------------------------------------------------------------------
Total                6.435270e-04 7.916472e-04 {leakage:.6e} 1.438251e-03 100.0%
                            44.7%        55.0%         0.2%
"""


AREA = "Design area 50067 um^2 47% utilization.\n"
CELLS = """Cell type report:                       Count       Area
  Fill cell                             16214   56462.31
  Sequential cell                         253   12394.17
  Total                                  20489  106528.86
"""
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 212.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def checks(**changes):
    sections = {
        "setup_slow": path(8.073) + path(37.18, group="asynchronous"),
        "setup_fast": path(8.834),
        "hold_slow": path(0.35, kind="min"),
        "hold_fast": path(0.12, kind="min", corner="fast"),
        "half_cycle": path(23.641),
        "q_input": path(46.22),
        "q_input_hold": path(46.803, kind="min", corner="fast"),
        "power_slow": power(3.076498e-06),
        "power_fast": power(1.758652e-06),
        "area": AREA,
        "cells": CELLS,
    }
    sections.update(changes)
    return "".join(f"## {name}\n{text}\n" for name, text in sections.items() if text is not None)


# KNOWN ANSWERS

def test_a_routed_design_gives_its_figures():
    found = figures(checks(), ROUTE_LOG)
    assert found["setup_slack_ns"] == pytest.approx(8.073)
    assert found["hold_slack_ns"] == pytest.approx(0.12)
    assert found["half_cycle_slack_ns"] == pytest.approx(23.641)
    assert found["q_input_slack_ns"] == pytest.approx(46.22)
    assert found["route_violations"] == 0
    assert found["leakage_uw"] == pytest.approx(3.0765, abs=1e-4)
    assert found["leakage_fast_uw"] == pytest.approx(1.7587, abs=1e-4)
    assert found["area_um2"] == 50067
    assert found["cells"] == 4275


def test_a_negative_slack_is_read_with_its_sign():
    assert slack_of(path(-0.25), "setup") == pytest.approx(-0.25)
    assert figures(checks(half_cycle=path(-1.5)), ROUTE_LOG)["half_cycle_slack_ns"] == pytest.approx(-1.5)


def test_the_last_violation_count_is_taken():
    assert route_violations(ROUTE_LOG) == 0
    assert route_violations(ROUTE_LOG.replace("violations = 0.", "violations = 7.")) == 7


# WORST OF TWO CORNERS, IN BOTH ORDERS

@pytest.mark.parametrize("slow, fast", [(5.0, 2.0), (2.0, 5.0)])
def test_setup_takes_the_worse_corner(slow, fast):
    found = figures(checks(setup_slow=path(slow), setup_fast=path(fast)), ROUTE_LOG)
    assert found["setup_slack_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("slow, fast", [(0.4, -0.1), (-0.1, 0.4)])
def test_hold_takes_the_worse_corner(slow, fast):
    found = figures(checks(hold_slow=path(slow, kind="min"), hold_fast=path(fast, kind="min")), ROUTE_LOG)
    assert found["hold_slack_ns"] == pytest.approx(-0.1)


@pytest.mark.parametrize("slow, fast", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_leakage_takes_the_larger_corner(slow, fast):
    found = figures(checks(power_slow=power(slow), power_fast=power(fast)), ROUTE_LOG)
    assert found["leakage_uw"] == pytest.approx(3.0)


def test_the_worse_path_group_in_one_report_is_taken():
    assert slack_of(path(37.18, group="asynchronous") + path(8.073), "setup") == pytest.approx(8.073)
    assert slack_of(path(8.073) + path(37.18, group="asynchronous"), "setup") == pytest.approx(8.073)


# MISSING OR GARBLED REPORTS

def test_a_missing_section_fails():
    with pytest.raises(FlowError, match="hold_fast"):
        figures(checks(hold_fast=None), ROUTE_LOG)
    with pytest.raises(FlowError, match="power_slow"):
        figures(checks(power_slow=None), ROUTE_LOG)


def test_a_report_without_paths_fails():
    with pytest.raises(FlowError, match="no path"):
        figures(checks(half_cycle="No paths found.\n"), ROUTE_LOG)


def test_a_garbled_slack_or_power_fails():
    with pytest.raises(FlowError, match="marked"):
        slack_of(path(1.0).replace("MET", "VIOLATED"), "setup")
    with pytest.raises(FlowError, match="Total"):
        figures(checks(power_fast=power(1e-6).replace("Total  ", "Sum    ")), ROUTE_LOG)
    with pytest.raises(FlowError, match="plausible"):
        figures(checks(power_fast=power(0.0)), ROUTE_LOG)
    with pytest.raises(FlowError, match="design area"):
        figures(checks(area="Design area unknown\n"), ROUTE_LOG)


def test_an_unfinished_or_silent_router_fails():
    with pytest.raises(FlowError, match="did not complete"):
        route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_a_section_written_twice_fails():
    with pytest.raises(FlowError, match="twice"):
        sections_of("## area\n" + AREA + "## area\n" + AREA)
