import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from spread_summary import read_run, summary  # noqa: E402


def write_run(folder, name, ratio, within, inl=0.1):
    run = folder / "spec/spread" / name
    run.mkdir(parents=True)
    text = (f"within_40pct = {within}\nratio_pct = {ratio}\nreset_spread_pct = 0.5\nconfigured_spread_pct = "
            f"{ratio / 200}\ninl_before_lsb = 0.4\ninl_lsb = {inl}\n")
    (run / "command.log").write_text(text)
    return run


def test_median_and_share_over_the_samples(tmp_path):
    for index, (ratio, within) in enumerate([(20, 1), (60, 0), (30, 1), (45, 0), (10, 1)], 1):
        write_run(tmp_path, f"tt_sample_{index}", ratio, within, inl=0.05 * index)
    found = dict(line.split(" = ") for line in summary(tmp_path).strip().split("\n"))
    assert found["samples"] == "5" and found["failed_runs"] == "0"
    assert float(found["median_ratio_pct"]) == pytest.approx(30)
    assert float(found["within_40pct_share"]) == pytest.approx(0.6)
    assert float(found["worst_inl_lsb"]) == pytest.approx(0.25)


def test_a_run_without_figures_is_counted_as_failed(tmp_path):
    write_run(tmp_path, "tt_sample_1", 20, 1)
    broken = write_run(tmp_path, "tt_sample_2", 30, 1)
    (broken / "command.log").write_text("spread: ngspice failed\n")
    text = summary(tmp_path)
    assert "failed_runs = 1" in text and "failed = tt_sample_2" in text
    assert "median_ratio_pct = 20" in text
    assert read_run(tmp_path / "none.log") is None


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(SystemExit):
        summary(tmp_path)
