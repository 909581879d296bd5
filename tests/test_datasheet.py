import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from datasheet import (DatasheetError, area_table, bench_figures, main, place_text, read_rows, read_values,  # noqa: E402
                       render, results_table, sampling_table, spread_table, summary, view_of, worst)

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


def test_a_layout_figure_holds_at_every_corner():
    row = {"name": "array_area", "figure": "tutsa_array.area_um2", "max": 12000}
    found = summary(row, [("the bounding box of tutsa_array", 13561.0)])
    assert found["corners"] == {"tt": 13561.0, "ss_cold": 13561.0, "ff_hot": 13561.0}
    assert (found["min"], found["typ"], found["max"], found["mark"]) == (13561.0, 13561.0, 13561.0, "FAIL")
    assert summary(row, [("the bounding box of tutsa_array", 11000.0)])["mark"] == "pass"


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


def spread_run(folder, draws, units=None):
    """Draws of (reset, configured, inl before, inl after) with buses, and the same of the units alone."""
    for number, (reset, configured, inl_before, inl_after) in enumerate(draws, 1):
        unit_reset, unit_configured, unit_before, unit_after = (units or draws)[number - 1]
        place = Path(folder) / f"spec/spread/tt_sample_{number}"
        place.mkdir(parents=True)
        (place / "command.log").write_text(
            f"within_40pct = {int(configured <= 0.4 * reset)}\nratio_pct = {100 * configured / reset}\n"
            f"reset_spread_pct = {reset}\nconfigured_spread_pct = {configured}\n"
            f"inl_before_lsb = {inl_before}\ninl_lsb = {inl_after}\n"
            f"units_reset_spread_pct = {unit_reset}\nunits_configured_spread_pct = {unit_configured}\n"
            f"units_inl_before_lsb = {unit_before}\nunits_inl_lsb = {unit_after}\n")


def flow_run(folder, area=50573.0):
    place = Path(folder) / "spec/flow/tt"
    place.mkdir(parents=True)
    (place / "command.log").write_text(f"area_um2 = {area}\nhalf_cycle_slack_ns = 1.2\nq_input_slack_ns = 3.1\n"
                                       "leakage_slow_uw = 0.4\nleakage_fast_uw = 2.2\ncells = 1800\n")


def array_run(folder, area):
    Path(folder).mkdir()
    (Path(folder) / "report.json").write_text(f'{{"figures": {{"tutsa_array.area_um2": {area}}}}}')


def unit_netlist(folder, lines="XCP topp botp cap_cmim w=8u l=8u m=1\nXCN topn botn cap_cmim w=8u l=8u m=1\n"):
    path = Path(folder) / "unit.spice"
    path.write_text(lines)
    return path


DRAWS = [(0.4, 0.1, 0.5, 0.05), (0.2, 0.1, 0.3, 0.09), (0.6, 0.1, 0.2, 0.02)]
UNITS = [(0.38, 0.06, 0.45, 0.04), (0.19, 0.07, 0.28, 0.08), (0.55, 0.08, 0.21, 0.03)]


def test_spread_table_takes_the_sizes_with_buses_and_gives_the_units_beside(tmp_path):
    spread_run(tmp_path / "stage", DRAWS, UNITS)
    table = spread_table(tmp_path / "stage")
    assert "| 0.400 | 0.100 | model, units and bus coupling" in table
    assert "| 2 of 3 |" in table
    assert "| 0.300 | 0.050 |" in table and "| 0.500 | 0.090 |" in table
    assert "units alone: worst group spread, median (% of a unit) | 0.380 | 0.070 |" in table
    assert "units alone: largest code-step error at 11 bits (INL with no line removed), median (LSB) | 0.280 | 0.040 |" in table


def test_spread_table_needs_every_figure(tmp_path):
    spread_run(tmp_path / "stage", DRAWS[:2])
    log = tmp_path / "stage/spec/spread/tt_sample_2/command.log"
    log.write_text(log.read_text().replace("units_inl_lsb = 0.09\n", ""))
    with pytest.raises(DatasheetError):
        spread_table(tmp_path / "stage")


def test_area_compares_like_with_like(tmp_path):
    # 16 pairs of 128 um2 are 2,048 um2 of capacitors; scaled by (0.4 / 0.1) squared they are 32,768 um2, and
    # both columns keep the drawn array's other 9,952 um2
    spread_run(tmp_path / "stage", DRAWS)
    flow_run(tmp_path / "stage")
    array_run(tmp_path / "array", 12000.0)
    table = area_table(tmp_path / "stage", tmp_path / "array", unit_netlist(tmp_path), 2600.0)
    assert "| unit capacitors | 2,048 | 32,768 |" in table
    assert "| 9,952 | 9,952 |" in table
    assert "| tutsa_boot, both sides | 2,600 |" in table
    assert "| total | 14,600 | 42,720 |" in table
    assert "| tutsa_config, for reference | 50,573 | |" in table


@pytest.mark.parametrize("boot_area", [None, 0.0, -5.0, float("nan"), "2600"])
def test_area_needs_the_boot_area(tmp_path, boot_area):
    spread_run(tmp_path / "stage", DRAWS)
    flow_run(tmp_path / "stage")
    array_run(tmp_path / "array", 12000.0)
    with pytest.raises(DatasheetError):
        area_table(tmp_path / "stage", tmp_path / "array", unit_netlist(tmp_path), boot_area)


def test_area_fails_on_a_garbled_unit_or_array(tmp_path):
    spread_run(tmp_path / "stage", DRAWS)
    flow_run(tmp_path / "stage")
    array_run(tmp_path / "array", 1000.0)
    with pytest.raises(DatasheetError):
        area_table(tmp_path / "stage", tmp_path / "array", unit_netlist(tmp_path), 2600.0)
    (tmp_path / "array/report.json").write_text('{"figures": {"tutsa_array.area_um2": 12000}}')
    with pytest.raises(DatasheetError):
        area_table(tmp_path / "stage", tmp_path / "array",
                   unit_netlist(tmp_path, "XCP topp botp cap_cmim w=8u l=8u m=2\n"), 2600.0)


def sampling_run(folder, places):
    for place, figures in places.items():
        path = Path(folder) / "spec/sampling" / place
        path.mkdir(parents=True)
        (path / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_sampling_gives_the_worst_run_in_both_orders(tmp_path):
    sampling_run(tmp_path / "one", {"tt": {"sfdr_db": 80.0, "sndr_db": 70.5, "sndr_noise_db": 69.5},
                                    "ss_cold_temp_-40": {"sfdr_db": 73.2, "sndr_db": 69.1, "sndr_noise_db": 68.1},
                                    "ff_hot_temp_85": {"sfdr_db": 78.0, "sndr_db": 68.4, "sndr_noise_db": 67.4}})
    table = sampling_table(tmp_path / "one")
    assert "| SFDR | 73.2 | ss_cold, -40 C | 80.0 | 3 |" in table
    assert "| SNDR of the transient | 68.4 | ff_hot, 85 C | 70.5 | 3 |" in table
    assert "| SNDR, kT/C included | 67.4 | ff_hot, 85 C | 69.5 | 3 |" in table
    sampling_run(tmp_path / "two", {"tt": {"sfdr_db": 72.5, "sndr_db": 70.5, "sndr_noise_db": 69.5},
                                    "ss_cold_temp_-40": {"sfdr_db": 73.2, "sndr_db": 71.0, "sndr_noise_db": 70.0}})
    assert "| SFDR | 72.5 | tt, 27 C | 72.5 | 2 |" in sampling_table(tmp_path / "two")


def test_sampling_fails_without_its_figures(tmp_path):
    with pytest.raises(DatasheetError):
        sampling_table(tmp_path)
    sampling_run(tmp_path, {"tt": {"sfdr_db": 80.0, "sndr_db": 70.5, "sndr_noise_db": 69.5}, "ss_cold_temp_-40": {"sfdr_db": 73.2}})
    with pytest.raises(DatasheetError):
        sampling_table(tmp_path)


def test_place_names():
    assert place_text("tt") == "tt, 27 C"
    assert place_text("ss_cold_temp_-40") == "ss_cold, -40 C"
    assert place_text("ff_hot") == "ff_hot"


def test_sampling_and_boot_rows_have_a_view():
    assert view_of({"name": "sampling_sfdr", "figure": "sampling.sfdr_db"}) == "extraction"
    assert view_of({"name": "boot_vgs", "figure": "boot.vgs_min_v"}) == "schematic"
    assert view_of({"name": "array_area", "figure": "tutsa_array.area_um2"}) == "extraction"
    with pytest.raises(DatasheetError):
        view_of({"name": "other", "figure": "nobench.value"})
    with pytest.raises(DatasheetError):
        view_of({"name": "other", "figure": "tutsa_array.gain_db"})


def test_main_refuses_a_boot_area_that_is_not_a_number(tmp_path, capsys):
    assert main(["template.md", str(tmp_path / "out.md"), "run", "stage", "array", "later", "tutsa.toml"]) == 1
    assert "not a number" in capsys.readouterr().err
    assert main(["template.md", str(tmp_path / "out.md"), "run", "stage", "array", "tutsa.toml"]) == 2
    assert not (tmp_path / "out.md").exists()


def test_mean_row_as_signoff_writes_it():
    row = {"name": "spread_ratio_median", "figure": "spread.within_40pct", "min": 0.5, "statistic": "mean"}
    found = summary(row, [("tt, mean of 9 samples", 0.667)])
    assert found["corners"]["tt"] == 0.667 and found["mark"] == "pass"
    assert summary(row, [("tt, mean of 9 samples", 0.333)])["mark"] == "FAIL"


def test_datasheet_is_written_from_a_whole_run(tmp_path, monkeypatch):
    import datasheet
    root = Path(__file__).resolve().parent.parent
    stage, array = tmp_path / "tutsa", tmp_path / "tutsa_array"
    spread_run(stage, DRAWS, UNITS)
    flow_run(stage)
    sampling_run(stage, {"tt": {"sfdr_db": 80.0, "sndr_db": 70.5, "sndr_noise_db": 69.5}})
    for bench, names in (("settle", ["amplifier_power_mw"]),
                         ("subadc", ["subadc_power_uw", "ladder_power_uw", "clock_power_uw"])):
        for place, figures in {place: {name: 1.0 for name in names} for place in ("tt_temp_-40", "tt_temp_85")}.items():
            (stage / "spec" / bench / place).mkdir(parents=True)
            (stage / "spec" / bench / place / "run.log").write_text("".join(f"{n} = {v}\n" for n, v in figures.items()))
    (stage / "spec/power/tt").mkdir(parents=True)
    (stage / "spec/power/tt/run.log").write_text("total_mw = 1.9\n")
    (stage / "spec/residue/tt").mkdir(parents=True)
    (stage / "spec/residue/tt/command.log").write_text(
        "".join(f"model_{name} = 1.0\n" for name in ("error_pct", "gain_db", "gain_swing_db", "fn_mhz", "damping",
                                                    "slew_v_per_us", "parasitic_ff")))
    write_values(stage / "spec", ["residue_error,tt,0.07,% FS,extraction"])
    array_run(array, 12000.0)
    (array / "spec").mkdir()
    write_values(array / "spec", [])
    monkeypatch.setattr(datasheet, "UNIT_NETLIST", unit_netlist(tmp_path))
    monkeypatch.chdir(root)
    output = tmp_path / "datasheet.md"
    assert main(["tools/datasheet_template.md", str(output), "run 7", str(stage), str(array), "2600",
                 "signoff/tutsa.toml", "signoff/tutsa_array.toml"]) == 0
    text = output.read_text()
    assert "@" not in text.replace("](", "") and "run 7" in text
    assert "| total | 14,600 | 42,720 |" in text and "| SFDR | 80.0 | tt, 27 C |" in text
