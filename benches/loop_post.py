#!/usr/bin/env python3
import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, numeric_rows  # noqa: E402

CODES = [0, 3]
GAIN_AT = 100.0


def read_ac(path, names):
    """Complex columns of an ngspice wrdata file of an AC run, written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"no AC file {path}: {error}") from None
    header = lines[0].split()
    if not header or header[0] != "frequency":
        raise MeasureError(f"{path}: the first line names no frequency column")
    pairs = header[1:]
    if len(pairs) % 2 or any(pairs[index] != pairs[index + 1] for index in range(0, len(pairs), 2)):
        raise MeasureError(f"{path}: the columns are not real and imaginary pairs")
    found = pairs[::2]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    frequency = []
    columns = {name: [] for name in found}
    for number, values in numeric_rows(path, lines, len(header)):
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        frequency.append(values[0])
        for index, name in enumerate(found):
            columns[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(frequency) < 2:
        raise MeasureError(f"{path}: fewer than two frequency points")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: the frequencies do not rise")
    return frequency, columns


def tian(current_run, voltage_run):
    """Loop gain from Tian's two injections, each a (voltage, current) pair measured at the break.

    The current run injects 1 A into the downstream node, the voltage run 1 V in series in the
    direction of the loop; current is read from upstream to downstream.
    """
    gains = []
    for (c, a), (d, b) in zip(zip(*current_run), zip(*voltage_run)):
        denominator = 2 * (b * c - a * d) + a - d + 1
        if denominator == 0:
            raise MeasureError("Tian's denominator is zero")
        gains.append((a * d - b * c - a) / denominator)
    return gains


def loaded_gain(voltage_run, current_run):
    """OTA gain into the network, from (ota_in, ota_out, loop_v, loop_i) of each differential run.

    Each run gives ota_out = G ota_in - Zo loop_i, which fixes the OTA's own gain G and output impedance Zo.
    The voltage run drives the network with loop_i alone, so loop_v / loop_i there is the load Zl.
    """
    gains = []
    for (in1, out1, v1, i1), (in2, out2, _, i2) in zip(zip(*voltage_run), zip(*current_run)):
        determinant = in1 * i2 - in2 * i1
        if determinant == 0 or i1 == 0:
            raise MeasureError("the two runs do not fix the OTA's gain and output impedance")
        gain = (out1 * i2 - out2 * i1) / determinant
        output_impedance = (gain * in1 - out1) / i1
        load = v1 / i1
        gains.append(gain * load / (load + output_impedance))
    return gains


def unwrapped_phase(values):
    """Continuous phase in degrees, starting between -270 and +90, so that a loop gain that is negative at
    low frequency starts near -180 and leaves no margin."""
    first = math.degrees(cmath.phase(values[0]))
    phases = [first - 360 if first >= 90 else first]
    for value in values[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    return phases


def unity_crossings(frequency, gains):
    """Frequency, unwrapped phase and whether |gain| falls, wherever |gain| passes 1, interpolated in log frequency."""
    magnitude = [20 * math.log10(abs(gain)) if gain != 0 else -math.inf for gain in gains]
    phase = unwrapped_phase(gains)
    found = []
    for index in range(len(frequency) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low > 0) == (high > 0) or not math.isfinite(low) or not math.isfinite(high):
            continue
        share = low / (low - high)
        log_frequency = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) -
                                                                  math.log10(frequency[index]))
        found.append((10 ** log_frequency, phase[index] + share * (phase[index + 1] - phase[index]), high < low))
    return found


def margin(frequency, gains):
    """Worst phase margin over every unity crossing of a negative-feedback loop gain, and its frequency."""
    crossings = unity_crossings(frequency, gains)
    if not crossings:
        raise MeasureError("the loop gain never passes 0 dB")
    return min(((180 + phase, at) for at, phase, _ in crossings))


def value_at(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz is outside the sweep")
    for index in range(len(frequency) - 1):
        if frequency[index] <= at <= frequency[index + 1]:
            share = math.log10(at / frequency[index]) / math.log10(frequency[index + 1] / frequency[index])
            return values[index] + share * (values[index + 1] - values[index])


def unity_gain_frequency(frequency, gains):
    """First frequency where |gain| falls through 1."""
    for at, _, falling in unity_crossings(frequency, gains):
        if falling:
            return at
    raise MeasureError("the gain never falls through 0 dB")


def code_figures(folder, code):
    def run(kind, names=("loop_v", "loop_i")):
        return read_ac(folder / f"loop_d{code}.{kind}.dat", names)

    ota_names = ("ota_in", "ota_out", "loop_v", "loop_i")
    frequency, diff_voltage = run("diff_voltage", ota_names)
    diff_current = run("diff_current", ota_names)[1]
    cm_voltage = run("cm_voltage")[1]
    cm_current = run("cm_current")[1]

    diff = tian((diff_current["loop_v"], diff_current["loop_i"]), (diff_voltage["loop_v"], diff_voltage["loop_i"]))
    cm = tian((cm_current["loop_v"], cm_current["loop_i"]), (cm_voltage["loop_v"], cm_voltage["loop_i"]))
    ota = loaded_gain([diff_voltage[name] for name in ota_names], [diff_current[name] for name in ota_names])

    pm, crossover = margin(frequency, diff)
    cm_pm, cm_crossover = margin(frequency, cm)
    return {
        "pm_deg": pm,
        "crossover_mhz": crossover / 1e6,
        "cm_pm_deg": cm_pm,
        "cm_crossover_mhz": cm_crossover / 1e6,
        "loop_gain_db": 20 * math.log10(abs(value_at(frequency, diff, GAIN_AT))),
        "gain_db": 20 * math.log10(abs(value_at(frequency, ota, GAIN_AT))),
        "ugf_mhz": unity_gain_frequency(frequency, ota) / 1e6,
    }


def worst(by_code):
    """The lower margin of each loop with its crossover, and the lower gain and unity-gain frequency."""
    figures = {}
    for key, crossover in (("pm_deg", "crossover_mhz"), ("cm_pm_deg", "cm_crossover_mhz")):
        code = min(by_code, key=lambda item: by_code[item][key])
        figures[key] = by_code[code][key]
        figures[crossover] = by_code[code][crossover]
    for key in ("gain_db", "loop_gain_db", "ugf_mhz"):
        figures[key] = min(item[key] for item in by_code.values())
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        by_code = {code: code_figures(folder, code) for code in CODES}
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for code, figures in by_code.items():
        for key in ("pm_deg", "crossover_mhz", "cm_pm_deg", "cm_crossover_mhz"):
            name = key.replace("_deg", f"_d{code}_deg").replace("_mhz", f"_d{code}_mhz")
            print(f"{name} = {figures[key]:.3f}")
    for key, value in worst(by_code).items():
        print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
