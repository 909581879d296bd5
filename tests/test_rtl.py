import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from rtl import BenchError, parse_bench, parse_reset, run  # noqa: E402

BENCH_TEXT = """clip_discards = 4
power_wake_cycles = 32
search_configured_spread_pct = 0.0500
failures = 0
RTL TESTBENCH DONE
"""

FAILING_TEXT = """FAIL wake at 1650 ns: decision 1 (trial 1fb14ea4, spread 322 against 323, clipped 0) has kept = 0
FAIL wake at 2050 ns: addr 1bb14ee4 with cal low, the best is 1fb14ea4
failures = 2
RTL TESTBENCH DONE
"""

RESET_TEXT = """reset_checks = 3837
x_outputs = 0
RESET TEST DONE
"""


# TESTBENCH OUTPUT

def test_a_clean_run_gives_its_figures():
    figures = parse_bench(BENCH_TEXT)
    assert figures["failures"] == 0
    assert figures["power_wake_cycles"] == 32
    assert figures["search_configured_spread_pct"] == pytest.approx(0.05)


def test_printed_failures_are_counted():
    assert parse_bench(FAILING_TEXT)["failures"] == 2


def test_a_count_that_disagrees_with_the_printed_failures_fails():
    with pytest.raises(BenchError, match="printed"):
        parse_bench(FAILING_TEXT.replace("failures = 2", "failures = 0"))


def test_a_run_without_its_end_marker_fails():
    with pytest.raises(BenchError, match="did not reach"):
        parse_bench(BENCH_TEXT.replace("RTL TESTBENCH DONE\n", ""))


def test_a_missing_or_garbled_count_fails():
    with pytest.raises(BenchError, match="failures is missing"):
        parse_bench(BENCH_TEXT.replace("failures = 0\n", ""))
    with pytest.raises(BenchError, match="failures is missing"):
        parse_bench(BENCH_TEXT.replace("failures = 0", "failures = none"))
    with pytest.raises(BenchError, match="not a count"):
        parse_bench(BENCH_TEXT.replace("failures = 0", "failures = 0.5"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        parse_bench("failures = 0\n" + BENCH_TEXT)


# RESET TEST OUTPUT

def test_the_reset_test_gives_its_unknown_outputs():
    assert parse_reset(RESET_TEXT)["x_outputs"] == 0
    assert parse_reset(RESET_TEXT.replace("x_outputs = 0", "x_outputs = 3"))["x_outputs"] == 3


def test_a_reset_test_that_checked_nothing_or_did_not_end_fails():
    with pytest.raises(BenchError, match="checked nothing"):
        parse_reset(RESET_TEXT.replace("reset_checks = 3837", "reset_checks = 0"))
    with pytest.raises(BenchError, match="did not reach"):
        parse_reset(RESET_TEXT.replace("RESET TEST DONE", "RESET TEST"))
    with pytest.raises(BenchError, match="x_outputs is missing"):
        parse_reset(RESET_TEXT.replace("x_outputs = 0\n", ""))


# RUNS

def test_a_command_that_fails_stops_the_bench(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        run(["false"], tmp_path / "false.log", 10)


def test_a_failed_build_exits_non_zero(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    source = copy / "rtl/tutsa_config.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    done = subprocess.run([sys.executable, "benches/rtl.py"], cwd=copy, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}, timeout=300)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
