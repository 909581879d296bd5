#!/usr/bin/env python3
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARKER = re.compile(r"^@(\w+)@$")

# VIEWS
# What each bench simulates. Every stage bench has the array from its extraction, and signoff's values.csv
# calls the configuration's netlist the schematic, so the view is taken from the bench.
VIEWS = {
    "residue": "extraction", "threshold": "extraction", "wake": "extraction", "pdown": "extraction",
    "power": "extraction", "cosim": "extraction", "loop": "extraction", "parasitic": "extraction",
    "sampling": "extraction",
    "startup": "schematic", "noise": "schematic", "settle": "schematic", "clkgen": "schematic",
    "subadc": "schematic", "boot": "schematic",
    "spread": "model",
    "rtl": "controller", "flow": "controller",
}
VIEW_TITLES = {
    "extraction": "Whole stage with the array extracted",
    "schematic": "Blocks from their schematics",
    "model": "Model",
    "controller": "Controller",
}
MODEL_ROWS = {"model_agreement"}  # the model against the extracted stage
LAYOUT_FIGURES = {"area_um2", "width_um", "height_um"}  # CELL.NAME figures that signoff reads from a drawn cell
UNIT_NETLIST = "build/xschem/tutsa_unit.spice"


class DatasheetError(Exception):
    pass


# LIMITS

def read_rows(configurations):
    """Rows of the given configurations and the files that they include, in order, keyed by name."""
    rows = {}
    for path in configurations:
        try:
            config = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        parts = []
        if "include" in config:
            included = Path(config["include"])
            try:
                parts.append(tomllib.loads(included.read_text()))
            except (OSError, tomllib.TOMLDecodeError) as error:
                raise DatasheetError(f"cannot read {included}: {error}") from None
        parts.append(config)
        for part in parts:
            for spec in part.get("spec", []):
                if spec["name"] in rows:
                    raise DatasheetError(f"row {spec['name']} is given twice")
                rows[spec["name"]] = spec
    if not rows:
        raise DatasheetError("the configurations hold no rows")
    return rows


def view_of(spec):
    if spec["name"] in MODEL_ROWS:
        return "model"
    bench, _, name = spec["figure"].partition(".")
    if bench.startswith("tutsa_") and name in LAYOUT_FIGURES:
        return "extraction"
    if bench not in VIEWS:
        raise DatasheetError(f"row {spec['name']} reads bench {bench}, whose view is not known")
    return VIEWS[bench]


# VALUES

def read_values(paths):
    """Entries of signoff's values.csv files, as {row: [(where, value)]}. An empty value is a row not measured."""
    values = {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise DatasheetError(f"{path} has no row, where and value columns")
                for number, line in enumerate(reader, 2):
                    if not line["row"] or line["where"] is None:
                        raise DatasheetError(f"{path}:{number}: a line without a row or a place")
                    entries = values.setdefault(line["row"], [])
                    if line["value"] in ("", None):
                        continue
                    try:
                        value = float(line["value"])
                    except ValueError:
                        raise DatasheetError(f"{path}:{number}: value '{line['value']}' is not a number") from None
                    if not math.isfinite(value):
                        raise DatasheetError(f"{path}:{number}: value {line['value']}")
                    entries.append((line["where"], value))
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
    return values


def worst(spec, numbers):
    """The worst of the numbers against the row's limit: the largest under a max, the smallest under a min."""
    if not numbers:
        return None
    if "max" in spec and "min" not in spec:
        return max(numbers)
    if "min" in spec and "max" not in spec:
        return min(numbers)
    if "min" in spec:
        return max(numbers, key=lambda value: max(value - spec["max"], spec["min"] - value))
    return max(numbers)


def meets(spec, value):
    return ("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])


def corner_of(where):
    """The corner of a place such as 'tt temp=-40', 'tt sample 3' or 'tt, mean of 9 samples'."""
    return where.split()[0].rstrip(",") if where.split() else ""


def summary(spec, entries):
    """Corner columns, min, typ, max and the mark of one row. Samples count under their corner. Typ is tt at
    27 C, the median of tt's mismatch draws, or the worse of tt's two temperature ends where the row runs only
    there. A row judged on its mean shows the mean at each corner and as typ. A figure of the drawn layout (at
    'the bounding box of CELL') holds at every corner."""
    entries = [(place, value) for where, value in entries
               for place in (CORNERS if where.startswith("the bounding box of ") else [where])]
    by_corner = {corner: [value for where, value in entries if corner_of(where) == corner] for corner in CORNERS}
    unknown = [where for where, _ in entries if corner_of(where) not in CORNERS]
    if unknown:
        raise DatasheetError(f"row {spec['name']} has values at unknown places {unknown}")
    numbers = [value for _, value in entries]
    nominal = [value for where, value in entries if where == "tt"]
    drawn = [value for where, value in entries if where.startswith("tt sample")]
    if spec.get("statistic") == "mean":
        corners = {corner: sum(found) / len(found) if found else None for corner, found in by_corner.items()}
        typical = corners["tt"]
    else:
        corners = {corner: worst(spec, found) for corner, found in by_corner.items()}
        if len(nominal) == 1:
            typical = nominal[0]
        elif drawn:
            typical = median(drawn)
        else:
            typical = corners["tt"]
    if not numbers:
        mark = "not run"
    elif spec.get("stretch"):
        mark = "printed"
    elif spec.get("statistic") == "mean":
        mark = "pass" if meets(spec, sum(numbers) / len(numbers)) else "FAIL"
    else:
        mark = "pass" if all(meets(spec, value) for value in numbers) else "FAIL"
    return {
        "corners": corners,
        "min": min(numbers) if numbers else None,
        "typ": typical,
        "max": max(numbers) if numbers else None,
        "mark": mark,
        "count": len(numbers),
    }


# TABLES

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}"
    return f"{value:.3g}"


def limit_text(spec):
    if spec.get("stretch") and "max" not in spec and "min" not in spec:
        return "none"
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    text = " and ".join(parts)
    if spec.get("statistic") == "mean":
        text += f", mean of {spec.get('samples', '')}"
    return text


def results_table(rows, values, view):
    lines = ["| Row | Unit | Limit | tt | ss_cold | ff_hot | Min | Typ | Max | Mark |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        if view_of(spec) != view:
            continue
        found = summary(spec, values.get(name, []))
        corners = [number(found["corners"][corner]) for corner in CORNERS]
        lines.append(f"| {name} | {spec.get('unit', '')} | {limit_text(spec)} | {' | '.join(corners)} | "
                     f"{number(found['min'])} | {number(found['typ'])} | {number(found['max'])} | {found['mark']} |")
    if len(lines) == 2:
        raise DatasheetError(f"no row has the view {view}")
    return "\n".join(lines)


# BENCH FIGURES
# Figures that no row reads, taken from the logs of the sign-off run: command.log of a command bench, post.log
# and run.log of a deck.

def bench_figures(run, bench):
    """{place folder: {name: value}} of one bench's runs."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"the run has no {bench} bench ({folder})")
    found = {}
    for place in sorted(item for item in folder.iterdir() if item.is_dir()):
        figures = {}
        for log in ("command.log", "run.log", "post.log"):
            path = place / log
            if path.exists():
                for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text()):
                    figures[name] = float(value)
        found[place.name] = figures
    if not found:
        raise DatasheetError(f"the {bench} bench has no runs in {folder}")
    return found


def figure_at(found, place, name):
    if place not in found or name not in found[place]:
        raise DatasheetError(f"no {name} at {place}")
    return found[place][name]


def samples(found, name):
    values = [figures[name] for place, figures in sorted(found.items()) if "sample" in place and name in figures]
    if not values:
        raise DatasheetError(f"no sample printed {name}")
    return values


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


# DOCUMENT

def render(template, tables):
    lines = []
    used = set()
    for line in template.split("\n"):
        match = MARKER.match(line.strip())
        if match:
            if match[1] not in tables:
                raise DatasheetError(f"the template asks for @{match[1]}@, which is not made")
            lines.append(tables[match[1]])
            used.add(match[1])
        else:
            lines.append(line)
    missing = set(tables) - used
    if missing:
        raise DatasheetError(f"the template has no place for {', '.join(sorted(missing))}")
    return "\n".join(lines)


def power_table(stage_run):
    """Power by block from the blocks' own benches at tt and both temperature ends, and the whole stage at
    27 C from the power bench."""
    power = bench_figures(stage_run, "power")
    subadc = bench_figures(stage_run, "subadc")
    settle = bench_figures(stage_run, "settle")
    blocks = [
        ("Bias, OTA and CMFB", settle, "amplifier_power_mw", 1.0, "settle"),
        ("Comparators and decoder", subadc, "subadc_power_uw", 1e-3, "subadc"),
        ("Ladder", subadc, "ladder_power_uw", 1e-3, "subadc"),
        ("Clock generator, lumped loads", subadc, "clock_power_uw", 1e-3, "subadc"),
    ]
    lines = ["| Block | tt, -40 C (mW) | tt, 85 C (mW) | Bench |", "|---|---|---|---|"]
    for name, found, figure, scale, bench in blocks:
        cold = figure_at(found, "tt_temp_-40", figure) * scale
        hot = figure_at(found, "tt_temp_85", figure) * scale
        lines.append(f"| {name} | {cold:.3f} | {hot:.3f} | {bench} |")
    total = figure_at(power, "tt", "total_mw")
    lines.append(f"| Whole stage at 10 MS/s, every pin | {total:.3f} at 27 C | | power |")
    return "\n".join(lines)


def unit_cap_area(netlist):
    """Area in um2 of one unit's cap_cmim pair, from the unit's netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {netlist}: {error}") from None
    caps = re.findall(r"(?im)^x\S+ \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u m=1\s*$", text)
    if len(caps) != 2:
        raise DatasheetError(f"{netlist} holds {len(caps)} cap_cmim of one finger, not the unit's two")
    return sum(float(width) * float(length) for width, length in caps)


def read_area(array_run):
    try:
        report = json.loads((Path(array_run) / "report.json").read_text())
        return float(report["figures"]["tutsa_array.area_um2"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"no drawn area of tutsa_array in {array_run}: {error}") from None


# The INL of the spread bench removes no straight line, so its gain error is counted.
STEP_ERROR = "largest code-step error at 11 bits (INL with no line removed)"


def spread_table(stage_run):
    """Spread and INL before and after configuration over the draws of the spread bench, from the group sizes
    that the stage sees in normal mode (units and bus coupling), with the units alone beside them."""
    found = bench_figures(stage_run, "spread")
    names = ["reset_spread_pct", "configured_spread_pct", "ratio_pct", "within_40pct", "inl_before_lsb", "inl_lsb",
             "units_reset_spread_pct", "units_configured_spread_pct", "units_inl_before_lsb", "units_inl_lsb"]
    draws = {name: samples(found, name) for name in names}
    if len({len(values) for values in draws.values()}) != 1:
        raise DatasheetError("the spread draws did not all print every figure")
    count = len(draws["within_40pct"])
    lines = ["| Figure | Before | After | View |", "|---|---|---|---|",
             f"| worst group spread, median of {count} draws (% of a unit) | {median(draws['reset_spread_pct']):.3f} | "
             f"{median(draws['configured_spread_pct']):.3f} | model, units and bus coupling from the extracted array |",
             f"| configured over unconfigured spread, median | | {median(draws['ratio_pct']):.1f} % | model |",
             f"| draws within 40 % | | {sum(draws['within_40pct']):.0f} of {count} | model |",
             f"| {STEP_ERROR}, median (LSB) | {median(draws['inl_before_lsb']):.3f} | "
             f"{median(draws['inl_lsb']):.3f} | model |",
             f"| {STEP_ERROR}, worst (LSB) | {max(draws['inl_before_lsb']):.3f} | {max(draws['inl_lsb']):.3f} | "
             f"model |",
             f"| units alone: worst group spread, median (% of a unit) | "
             f"{median(draws['units_reset_spread_pct']):.3f} | {median(draws['units_configured_spread_pct']):.3f} | "
             f"model, for information |",
             f"| units alone: {STEP_ERROR}, median (LSB) | {median(draws['units_inl_before_lsb']):.3f} | "
             f"{median(draws['units_inl_lsb']):.3f} | model, for information |"]
    return "\n".join(lines)


# AREA
# The configured array against an unconfigured one of the same spread. Its capacitors scale with the square of
# the spread ratio, while its switches, address gating, buses and dummies stay as drawn. tutsa_boot is counted on the
# configured side, and the controller is given beside both.

def area_table(stage_run, array_run, unit_netlist, boot_area):
    if not (isinstance(boot_area, float | int) and math.isfinite(boot_area) and boot_area > 0):
        raise DatasheetError(f"tutsa_boot's area is not given as a positive number ({boot_area!r})")
    found = bench_figures(stage_run, "spread")
    reset, configured = samples(found, "reset_spread_pct"), samples(found, "configured_spread_pct")
    if len(reset) != len(configured) or median(configured) <= 0:
        raise DatasheetError("the spread draws give no configured spread to scale by")
    caps = 16 * unit_cap_area(unit_netlist)
    drawn = read_area(array_run)
    if not drawn > caps:
        raise DatasheetError(f"the drawn array ({drawn:,.0f} um2) is not larger than its capacitors ({caps:,.0f} um2)")
    scaled = caps * (median(reset) / median(configured)) ** 2
    rest = drawn - caps
    flow = bench_figures(stage_run, "flow")
    if len(flow) != 1:
        raise DatasheetError(f"the flow bench has {len(flow)} runs, not one")
    controller = figure_at(flow, next(iter(flow)), "area_um2")
    lines = ["| Part | Configured (um2) | Unconfigured, same spread (um2) | Basis |", "|---|---|---|---|",
             f"| unit capacitors | {caps:,.0f} | {scaled:,.0f} | configured: the sixteen drawn unit pairs; "
             f"unconfigured: estimate, scaled by the square of the median spread ratio |",
             f"| switches, address gating, buses, dummies and wiring | {rest:,.0f} | {rest:,.0f} | the drawn array less its "
             f"unit capacitors, in both |",
             f"| tutsa_boot, both sides | {boot_area:,.0f} | | given, an estimate until tutsa_boot is drawn |",
             f"| total | {drawn + boot_area:,.0f} | {scaled + rest:,.0f} | configured: drawn array and tutsa_boot; "
             f"unconfigured: estimate |",
             f"| tutsa_config, for reference | {controller:,.0f} | | flow cell area, on vddd, not in the total |"]
    return "\n".join(lines)


def sampling_table(stage_run):
    """The worst SFDR and SNDR of the sampling bench's runs, each with the run that gave it, and tt at 27 C."""
    found = bench_figures(stage_run, "sampling")
    lines = ["| Figure | Worst (dB) | Run | tt, 27 C (dB) | Runs |", "|---|---|---|---|---|"]
    for name, text in (("sfdr_db", "SFDR"), ("sndr_db", "SNDR of the transient"),
                       ("sndr_noise_db", "SNDR, kT/C included")):
        values = {place: figures[name] for place, figures in found.items() if name in figures}
        if len(values) != len(found):
            missing = sorted(set(found) - set(values))
            raise DatasheetError(f"the sampling runs {', '.join(missing)} printed no {name}")
        place = min(values, key=values.__getitem__)
        typical = f"{values['tt']:.1f}" if "tt" in values else ""
        lines.append(f"| {text} | {values[place]:.1f} | {place_text(place)} | {typical} | {len(values)} |")
    return "\n".join(lines)


def place_text(place):
    """A run folder such as 'ss_cold_temp_-40' as 'ss_cold, -40 C', and 'tt' as 'tt, 27 C'."""
    if place == "tt":
        return "tt, 27 C"
    corner, _, rest = place.partition("_temp_")
    if not rest:
        return place
    temperature, _, other = rest.partition("_")
    return f"{corner}, {temperature} C" + (f", {other.replace('_', ' ')}" if other else "")


def model_table(stage_run):
    """The model's parameters and its agreement, from each residue run at a corner and temperature."""
    found = bench_figures(stage_run, "residue")
    names = [("model_error_pct", "{:.4f}"), ("model_gain_db", "{:.1f}"), ("model_gain_swing_db", "{:.1f}"),
             ("model_fn_mhz", "{:.0f}"), ("model_damping", "{:.2f}"), ("model_slew_v_per_us", "{:.0f}"),
             ("model_parasitic_ff", "{:.1f}")]
    lines = ["| Run | Model error (% FS) | Gain (dB) | Gain at 0.5 V (dB) | fn (MHz) | Damping | Slew (V/us) | "
             "Parasitic (fF) |", "|---|---|---|---|---|---|---|---|"]
    for place, figures in found.items():
        if "sample" in place:
            continue
        cells = [form.format(figure_at(found, place, name)) for name, form in names]
        lines.append(f"| {place.replace('_temp_', ', ')} C | {' | '.join(cells)} |".replace("| tt C |", "| tt, 27 C |"))
    return "\n".join(lines)


def controller_table(stage_run):
    flow = bench_figures(stage_run, "flow")
    if len(flow) != 1:
        raise DatasheetError(f"the flow bench has {len(flow)} runs, not one")
    place = next(iter(flow))
    rows = [("half_cycle_slack_ns", "half-cycle slack, falling-edge sums to addr (ns)", "{:.2f}"),
            ("q_input_slack_ns", "slack of q against its falling-edge capture (ns)", "{:.2f}"),
            ("leakage_slow_uw", "retention leakage, slow corner (uW)", "{:.2f}"),
            ("leakage_fast_uw", "retention leakage, fast corner (uW)", "{:.2f}"),
            ("cells", "standard cells after the flow", "{:.0f}"),
            ("area_um2", "cell area (um2)", "{:,.0f}")]
    lines = ["| Figure | Value |", "|---|---|"]
    for name, text, form in rows:
        lines.append(f"| {text} | {form.format(figure_at(flow, place, name))} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 7:
        print("usage: datasheet.py TEMPLATE OUTPUT RUN_NAME STAGE_RUN ARRAY_RUN BOOT_AREA_UM2 CONFIGURATION...",
              file=sys.stderr)
        return 2
    template, output, run_name, stage_run, array_run, boot_area = arguments[:6]
    try:
        try:
            boot_area = float(boot_area)
        except ValueError:
            raise DatasheetError(f"tutsa_boot's area '{boot_area}' is not a number") from None
        rows = read_rows(arguments[6:])
        values = read_values([Path(stage_run) / "spec/values.csv", Path(array_run) / "spec/values.csv"])
        unknown = sorted(set(values) - set(rows))
        if unknown:
            raise DatasheetError(f"values.csv has rows that no configuration gives: {', '.join(unknown)}")
        tables = {f"RESULTS_{view.upper()}": results_table(rows, values, view) for view in VIEW_TITLES}
        tables["POWER"] = power_table(stage_run)
        tables["SPREAD"] = spread_table(stage_run)
        tables["AREA"] = area_table(stage_run, array_run, UNIT_NETLIST, boot_area)
        tables["SAMPLING"] = sampling_table(stage_run)
        tables["MODEL"] = model_table(stage_run)
        tables["FLOW"] = controller_table(stage_run)
        text = render(Path(template).read_text().replace("@RUN@", run_name), tables)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
