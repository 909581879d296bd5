import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/conversion/tutsa_model_tb"
SEARCH = ROOT / "build/model/search/tutsa_search_tb"
RESET_GROUPING = "1bb14ee4"  # with g = 0, unit 0 is on bus 0 and unit 1 on bus 1


def write_sizes(folder, sizes, name="sizes.txt"):
    path = folder / name
    path.write_text("".join(f"{size}\n" for size in sizes))
    return path


def run(binary, *plusargs):
    assert binary.exists(), "run make first"
    done = subprocess.run([str(binary), *plusargs], capture_output=True, text=True, timeout=60)
    figures = {name: value for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def convert(folder, sizes, *plusargs, addr=RESET_GROUPING):
    done, figures = run(MODEL, f"+sizes={write_sizes(folder, sizes)}", f"+addr={addr}", *plusargs)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures


def planted(changes):
    sizes = [100.0] * 16
    for unit, change in changes.items():
        sizes[unit] += change
    return sizes


# MODEL: KNOWN ANSWERS

def test_larger_feedback_group_reads_above_mid_code(tmp_path):
    # 0.5 V * 2 / 402 = 2.4876 mV, floor((0.5 + 0.0024876) * 4096) = 2058
    figures = convert(tmp_path, planted({0: 2.0}))
    assert float(figures["residue_mv"]) == pytest.approx(2.48756, abs=1e-4)
    assert int(figures["code"]) == 2058


def test_larger_compared_group_reads_below_mid_code(tmp_path):
    # 0.5 V * -2 / 400 = -2.5 mV, code 2037
    figures = convert(tmp_path, planted({1: 2.0}))
    assert float(figures["residue_mv"]) == pytest.approx(-2.5, abs=1e-4)
    assert int(figures["code"]) == 2037


def test_twice_the_error_gives_twice_the_residue(tmp_path):
    # 0.5 V * 4 / 404 = 4.9505 mV, code 2068
    figures = convert(tmp_path, planted({0: 4.0}))
    assert float(figures["residue_mv"]) == pytest.approx(4.95050, abs=1e-4)
    assert int(figures["code"]) == 2068


def test_equal_groups_give_the_mid_code(tmp_path):
    figures = convert(tmp_path, planted({2: 5.0, 3: -5.0}))
    assert int(figures["code"]) == 2048


def test_other_addr_moves_the_unit_off_the_feedback_bus(tmp_path):
    # remapped for g = 1: unit 1 (group 1) is now on bus 0 and unit 0 (group 0) on bus 3
    figures = convert(tmp_path, planted({0: 2.0}), addr="c66c3993")
    assert int(figures["code"]) == 2048


def test_finite_gain_shares_the_charge_with_every_unit_and_the_parasitic(tmp_path):
    # bus 0 holds 4 x 110 fF, the total is 1640 + 150 fF: 0.5 * 40 / (440 + 1790 / 100) = 43.678 mV
    sizes = planted({0: 10.0, 6: 10.0, 9: 10.0, 15: 10.0})
    figures = convert(tmp_path, sizes, "+gain_db=40", "+parasitic_ff=150")
    assert float(figures["residue_mv"]) == pytest.approx(43.6777, abs=1e-3)
    assert int(figures["code"]) == 2226
    ideal = convert(tmp_path, sizes, "+gain_db=200")
    assert float(ideal["residue_mv"]) == pytest.approx(45.4545, abs=1e-3)


def test_offset_adds_at_the_output(tmp_path):
    figures = convert(tmp_path, planted({}), "+offset_mv=10")
    assert int(figures["code"]) == 2088
    figures = convert(tmp_path, planted({}), "+offset_mv=-10")
    assert int(figures["code"]) == 2007


def test_codes_clip_at_the_rails(tmp_path):
    assert int(convert(tmp_path, planted({}), "+offset_mv=600")["code"]) == 4095
    assert int(convert(tmp_path, planted({}), "+offset_mv=-600")["code"]) == 0


def test_noise_rms_and_seed(tmp_path):
    # 1 mV rms is 4.096 codes
    figures = convert(tmp_path, planted({}), "+noise_uv=1000", "+count=20000", "+seed=7")
    assert float(figures["code_rms"]) == pytest.approx(4.096, rel=0.05)
    assert float(figures["code_mean"]) == pytest.approx(2047.5, abs=0.15)
    again = convert(tmp_path, planted({}), "+noise_uv=1000", "+count=20000", "+seed=7")
    other = convert(tmp_path, planted({}), "+noise_uv=1000", "+count=20000", "+seed=8")
    assert again == figures
    assert other["code_mean"] != figures["code_mean"]


# SIZES FILE

@pytest.mark.parametrize("text", ["", "100\n" * 15, "100\n" * 17, "100\n" * 15 + "one hundred\n",
                                  "100\n" * 15 + "-100\n", "100\n" * 15 + "nan\n"])
def test_bad_sizes_file_fails(tmp_path, text):
    path = tmp_path / "sizes.txt"
    path.write_text(text)
    for binary, extra in ((MODEL, "+addr=" + RESET_GROUPING), (SEARCH, "+noise_uv=300")):
        done, figures = run(binary, f"+sizes={path}", extra, "+seed=1")
        assert done.returncode != 0
        assert "code" not in figures and "addr" not in figures


def test_missing_sizes_file_fails(tmp_path):
    for binary, extra in ((MODEL, "+addr=" + RESET_GROUPING), (SEARCH, "+noise_uv=300")):
        done, _ = run(binary, f"+sizes={tmp_path / 'none.txt'}", extra, "+seed=1")
        assert done.returncode != 0


def test_search_needs_noise_and_seed(tmp_path):
    path = write_sizes(tmp_path, planted({}))
    assert run(SEARCH, f"+sizes={path}", "+seed=1")[0].returncode != 0
    assert run(SEARCH, f"+sizes={path}", "+noise_uv=300")[0].returncode != 0


# SEARCH

def search(folder, sizes, seed=1, noise_uv=350):
    done, figures = run(SEARCH, f"+sizes={write_sizes(folder, sizes)}", f"+noise_uv={noise_uv}", f"+seed={seed}")
    assert done.returncode == 0 and "SEARCH DONE" in done.stdout, done.stdout + done.stderr
    return figures


def groups_of(addr):
    word = int(addr, 16)
    return [(word >> (2 * unit)) & 3 for unit in range(16)]


@pytest.mark.parametrize("seed", [1, 2])
def test_search_pairs_the_large_units_with_the_small_ones(tmp_path, seed):
    # Reset groups 0 and 1 each hold two units 4 fF off, so the reset spread is 16 fF. Every group that holds
    # one large and one small unit, or neither, makes it 0.
    figures = search(tmp_path, planted({0: 4.0, 6: 4.0, 1: -4.0, 7: -4.0}), seed)
    assert float(figures["reset_spread_pct"]) == pytest.approx(16.0, abs=1e-3)
    assert float(figures["configured_spread_pct"]) < 0.01
    groups = groups_of(figures["addr"])
    assert sorted(groups) == sorted([0, 1, 2, 3] * 4)
    for group in range(4):
        members = [unit for unit in range(16) if groups[unit] == group]
        assert sum(unit in (0, 6) for unit in members) == sum(unit in (1, 7) for unit in members)
    assert float(figures["first_spread_codes"]) == pytest.approx(81.9, rel=0.02)
    assert float(figures["measured_spread_codes"]) < 1.0
    assert int(figures["decisions"]) == 500


def test_search_gains_nothing_on_one_large_unit(tmp_path):
    # a single unit 2 fF large leaves every grouping at 2 fF, 10.2 codes
    figures = search(tmp_path, planted({5: 2.0}))
    assert float(figures["reset_spread_pct"]) == pytest.approx(200 / 100.125, abs=1e-3)
    assert float(figures["configured_spread_pct"]) == pytest.approx(200 / 100.125, abs=1e-3)
    assert float(figures["measured_spread_codes"]) == pytest.approx(10.24, abs=1.0)


def test_search_on_identical_units_runs_on_noise(tmp_path):
    figures = search(tmp_path, planted({}))
    assert float(figures["reset_spread_pct"]) == 0
    assert float(figures["configured_spread_pct"]) == 0
    assert 0 < float(figures["measured_spread_codes"]) < 1.0
