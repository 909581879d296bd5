import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from datasheet import (DatasheetError, bench_figures, read_rows, read_values, render, results_table, spread_table,  # noqa: E402
                       summary, worst)

UNDER_MAX = {"name": "residue_error", "figure": "residue.residue_error_pct", "max": 0.3}
OVER_MIN = {"name": "loop_pm", "figure": "loop.pm_deg", "min": 55}


def write_values(folder, lines):
    path = Path(folder) / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_worst_follows_the_limit_in_both_orders():
    assert worst(UNDER_MAX, [0.1, 0.25]) == 0.25
    assert worst(UNDER_MAX, [0.25, 0.1]) == 0.25
    assert worst(OVER_MIN, [72.0, 60.0]) == 60.0
    assert worst(OVER_MIN, [60.0, 72.0]) == 60.0


def test_summary_of_corners_and_typical():
    entries = [("tt", 0.08), ("tt temp=-40", 0.07), ("ss_cold temp=85", 0.29), ("ss_cold temp=-40", 0.09),
               ("ff_hot temp=85", 0.12), ("tt sample 1", 0.05)]
    found = summary(UNDER_MAX, entries)
    assert found["corners"] == {"tt": 0.08, "ss_cold": 0.29, "ff_hot": 0.12}
    assert (found["min"], found["typ"], found["max"]) == (0.05, 0.08, 0.29)
    assert found["mark"] == "pass"
    assert summary(UNDER_MAX, entries + [("ff_hot temp=-40", 0.31)])["mark"] == "FAIL"
    assert summary(OVER_MIN, [("tt temp=-40", 54.9), ("tt temp=85", 70.0)])["typ"] == 54.9


def test_mean_statistic_marks_the_mean():
    row = {"name": "spread_ratio_median", "figure": "spread.within_40pct", "min": 0.5, "statistic": "mean"}
    entries = [("tt sample 1", 1.0), ("tt sample 2", 0.0), ("tt sample 3", 1.0)]
    assert summary(row, entries)["mark"] == "pass"
    assert summary(row, entries + [("tt sample 4", 0.0), ("tt sample 5", 0.0)])["mark"] == "FAIL"


def test_unknown_place_fails():
    with pytest.raises(DatasheetError):
        summary(UNDER_MAX, [("nokit_corner", 0.1)])


def test_values_read_and_garbled(tmp_path):
    path = write_values(tmp_path, ["residue_error,tt,0.0739,% FS,schematic", "loop_pm,tt temp=85,72.1,deg,schematic",
                                   "rtl_bench,,,,"])
    values = read_values([path])
    assert values["residue_error"] == [("tt", 0.0739)]
    assert values["rtl_bench"] == []
    write_values(tmp_path, ["residue_error,tt,zero,% FS,schematic"])
    with pytest.raises(DatasheetError):
        read_values([path])
    path.write_text("name,value\nresidue_error,0.1\n")
    with pytest.raises(DatasheetError):
        read_values([path])
    with pytest.raises(DatasheetError):
        read_values([tmp_path / "missing.csv"])


def test_rows_and_table(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "residue_error"\nfigure = "residue.residue_error_pct"\nmax = 0.3\n'
                      'unit = "% FS"\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "subadc_codes"\nfigure = "subadc.code_errors"\n'
                      'max = 0\n')
    rows = read_rows([config])
    assert list(rows) == ["residue_error", "subadc_codes"]
    table = results_table(rows, {"residue_error": [("tt", 0.0739), ("ss_cold temp=85", 0.0902)]}, "extraction")
    assert "| residue_error | % FS | <= 0.3 | 0.0739 | 0.0902 |  | 0.0739 | 0.0739 | 0.0902 | pass |" in table
    assert "subadc_codes" not in table
    with pytest.raises(DatasheetError):
        results_table(rows, {}, "controller")


def test_bench_figures(tmp_path):
    place = tmp_path / "spec/power/tt"
    place.mkdir(parents=True)
    (place / "run.log").write_text("analog_mw = 1.1\nnoise text\ntotal_mw = 1.44\n")
    assert bench_figures(tmp_path, "power") == {"tt": {"analog_mw": 1.1, "total_mw": 1.44}}
    with pytest.raises(DatasheetError):
        bench_figures(tmp_path, "flow")


def test_render_needs_every_table():
    assert render("a\n@ONE@\nb", {"ONE": "table"}) == "a\ntable\nb"
    with pytest.raises(DatasheetError):
        render("a\n@TWO@", {"ONE": "table"})
    with pytest.raises(DatasheetError):
        render("a", {"ONE": "table"})


def test_typical_of_draws_is_their_median():
    entries = [("tt sample 1", 0.08), ("tt sample 2", 0.06), ("tt sample 3", 0.07)]
    assert summary(UNDER_MAX, entries)["typ"] == 0.07
    row = {"name": "spread_ratio_median", "figure": "spread.within_40pct", "min": 0.5, "statistic": "mean"}
    found = summary(row, [("tt sample 1", 1.0), ("tt sample 2", 0.0), ("tt sample 3", 1.0), ("tt sample 4", 1.0)])
    assert found["corners"]["tt"] == 0.75 and found["typ"] == 0.75


def spread_run(folder, draws):
    for number, (reset, configured, inl_before, inl_after) in enumerate(draws, 1):
        place = Path(folder) / f"spec/spread/tt_sample_{number}"
        place.mkdir(parents=True)
        (place / "command.log").write_text(
            f"within_40pct = {int(configured <= 0.4 * reset)}\nratio_pct = {100 * configured / reset}\n"
            f"reset_spread_pct = {reset}\nconfigured_spread_pct = {configured}\n"
            f"inl_before_lsb = {inl_before}\ninl_lsb = {inl_after}\n")


def test_spread_table(tmp_path):
    spread_run(tmp_path / "stage", [(0.4, 0.1, 0.5, 0.05), (0.2, 0.1, 0.3, 0.09), (0.6, 0.1, 0.2, 0.02)])
    (tmp_path / "array").mkdir()
    (tmp_path / "array/report.json").write_text('{"figures": {"tutsa_array.area_um2": 42527.1}}')
    unit = tmp_path / "unit.spice"
    unit.write_text("XCP topp botp cap_cmim w=8u l=8u m=1\nXCN topn botn cap_cmim w=8u l=8u m=1\n")
    table = spread_table(tmp_path / "stage", tmp_path / "array", unit)
    assert "| 0.400 | 0.100 |" in table
    assert "| 2 of 3 |" in table
    assert "| 0.300 | 0.050 |" in table and "| 0.500 | 0.090 |" in table
    # 16 pairs of 128 um2 scaled by (0.4 / 0.1) squared
    assert "| 32,768 | 42,527 |" in table and "| 32,768 | 2,048 |" in table
    unit.write_text("XCP topp botp cap_cmim w=8u l=8u m=2\n")
    with pytest.raises(DatasheetError):
        spread_table(tmp_path / "stage", tmp_path / "array", unit)


def test_spread_table_needs_every_figure(tmp_path):
    spread_run(tmp_path / "stage", [(0.4, 0.1, 0.5, 0.05), (0.2, 0.1, 0.3, 0.09)])
    log = tmp_path / "stage/spec/spread/tt_sample_2/command.log"
    log.write_text(log.read_text().replace("inl_lsb = 0.09\n", ""))
    (tmp_path / "array").mkdir()
    (tmp_path / "array/report.json").write_text('{"figures": {"tutsa_array.area_um2": 1.0}}')
    unit = tmp_path / "unit.spice"
    unit.write_text("XCP topp botp cap_cmim w=8u l=8u m=1\nXCN topn botn cap_cmim w=8u l=8u m=1\n")
    with pytest.raises(DatasheetError):
        spread_table(tmp_path / "stage", tmp_path / "array", unit)


def test_mean_row_as_signoff_writes_it():
    row = {"name": "spread_ratio_median", "figure": "spread.within_40pct", "min": 0.5, "statistic": "mean"}
    found = summary(row, [("tt, mean of 9 samples", 0.667)])
    assert found["corners"]["tt"] == 0.667 and found["mark"] == "pass"
    assert summary(row, [("tt, mean of 9 samples", 0.333)])["mark"] == "FAIL"
