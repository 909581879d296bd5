import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from loop_post import code_figures, loaded_gain, margin, read_ac, tian, unity_gain_frequency, worst  # noqa: E402
from measure import MeasureError  # noqa: E402


def sweep(points_per_decade=40, start=10.0, stop=10e9):
    count = round(points_per_decade * math.log10(stop / start))
    return [start * 10 ** (index / points_per_decade) for index in range(count + 1)]


def integrator_with_pole(frequency, unity_hz, pole_hz, dc_gain=1e5):
    # unity_hz / (j f) with a DC limit, times a second pole
    return [dc_gain / (1 + 1j * f * dc_gain / unity_hz) / (1 + 1j * f / pole_hz) for f in frequency]


def break_runs(driver_gain, driver_impedance, load_impedance):
    # A driver -mu * v(load) behind Za feeds the load Zb through the break; its return ratio is mu Zb / (Za + Zb).
    # The values below solve that network with 1 V in series and with 1 A into the load node.
    current_run, voltage_run = ([], []), ([], [])
    for mu, za, zb in zip(driver_gain, driver_impedance, load_impedance):
        total = za + zb * (1 + mu)
        current_run[0].append(za * zb / total)
        current_run[1].append(-zb * (1 + mu) / total)
        voltage_run[0].append(zb / total)
        voltage_run[1].append(1 / total)
    return current_run, voltage_run


def amplifier_runs(gain, output_impedance, load, feedback):
    # An OTA (gain G behind Zo) drives a load Zl, and its input is -beta times the load node, as in the MDAC.
    # Returns (ota_in, ota_out, loop_v, loop_i) of the voltage run and of the current run.
    voltage_run, current_run = ([], [], [], []), ([], [], [], [])
    for g, zo, zl, beta in zip(gain, output_impedance, load, feedback):
        denominator = 1 + g * beta + zo / zl
        out = (-g * beta - zo / zl) / denominator
        for column, value in zip(voltage_run, (-beta * (out + 1), out, out + 1, (out + 1) / zl)):
            column.append(value)
        out = zo / denominator
        for column, value in zip(current_run, (-beta * out, out, out, out / zl - 1)):
            column.append(value)
    return voltage_run, current_run


def write_ac(path, frequency, columns):
    names = " ".join(f"{name} {name}" for name in columns)
    lines = [f" frequency {names}"]
    for index, f in enumerate(frequency):
        values = " ".join(f"{value[index].real:.12e} {value[index].imag:.12e}" for value in columns.values())
        lines.append(f" {f:.12e} {values}")
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS

def test_tian_gives_the_return_ratio_of_a_loaded_break():
    frequency = [1e3, 1e6, 1e8]
    mu = [100, 80 - 20j, -3 + 5j]
    za = [5e3, 2e3 - 1e3j, 50 - 300j]
    zb = [20e3, 1e4 - 8e3j, 10 - 900j]
    gains = tian(*break_runs(mu, za, zb))
    for gain, m, a, b in zip(gains, mu, za, zb):
        assert gain == pytest.approx(m * b / (a + b), rel=1e-9)
    assert len(gains) == len(frequency)


def test_tian_is_not_the_voltage_ratio_alone():
    # A low-impedance driver into a light load is where the plain voltage ratio is close; a heavy load is not.
    current_run, voltage_run = break_runs([100], [5e3], [1e3])
    assert tian(current_run, voltage_run)[0] == pytest.approx(100 / 6, rel=1e-9)
    assert abs(voltage_run[0][0] / (voltage_run[0][0] - 1)) < 1


def test_loaded_gain_of_an_amplifier_in_its_loop():
    gain = [6000, 300 - 900j, -2 - 5j]
    output_impedance = [2e5, 3e3 - 4e3j, 80 - 20j]
    load = [-1e9j, 500 - 2e4j, 3 - 200j]
    feedback = [0.22, 0.22, 0.2 - 0.01j]
    voltage_run, current_run = amplifier_runs(gain, output_impedance, load, feedback)
    for result, g, zo, zl in zip(loaded_gain(voltage_run, current_run), gain, output_impedance, load):
        assert result == pytest.approx(g * zl / (zl + zo), rel=1e-9)
    # The ratio of the voltage run alone is not the loaded gain where Zo matters.
    ratio = voltage_run[1][1] / voltage_run[0][1]
    assert abs(ratio - gain[1] * load[1] / (load[1] + output_impedance[1])) > 0.1 * abs(ratio)


def test_tian_of_an_amplifier_in_its_loop():
    voltage_run, current_run = amplifier_runs([6000, 300 - 900j], [2e5, 3e3 - 4e3j], [-1e9j, 500 - 2e4j],
                                              [0.22, 0.22])
    gains = tian((current_run[2], current_run[3]), (voltage_run[2], voltage_run[3]))
    assert gains[0] == pytest.approx(6000 * 0.22 * -1e9j / (-1e9j + 2e5), rel=1e-9)
    assert gains[1] == pytest.approx((300 - 900j) * 0.22 * (500 - 2e4j) / (500 - 2e4j + 3e3 - 4e3j), rel=1e-9)


def test_margin_of_a_two_pole_loop():
    # With the second pole at the unity frequency, |T| = 1 at x^2 = (sqrt(5) - 1) / 2 of it, so the margin
    # is 90 - atan(0.786) = 51.83 degrees at 0.786 times the unity frequency.
    frequency = sweep()
    pm, crossover = margin(frequency, integrator_with_pole(frequency, 30e6, 30e6))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert pm == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.1)
    assert crossover == pytest.approx(x * 30e6, rel=0.005)


def test_margin_of_a_single_pole_loop_is_90():
    frequency = sweep()
    pm, crossover = margin(frequency, integrator_with_pole(frequency, 30e6, 1e15))
    assert pm == pytest.approx(90, abs=0.05)
    assert crossover == pytest.approx(30e6, rel=0.005)


def test_positive_feedback_has_no_margin():
    frequency = sweep()
    pm, _ = margin(frequency, [-gain for gain in integrator_with_pole(frequency, 30e6, 1e15)])
    assert pm == pytest.approx(-90, abs=0.05)


def test_margin_takes_the_worst_crossing():
    # A resonance above the main crossover lifts |T| over 1 again at a poorer phase.
    frequency = sweep()
    base = integrator_with_pole(frequency, 10e6, 100e6)
    peak = [1 + 8 / (1 - (f / 300e6) ** 2 + 1j * f / 300e6 / 20) for f in frequency]
    pm, crossover = margin(frequency, [a * b for a, b in zip(base, peak)])
    assert crossover > 150e6
    assert pm < margin(frequency, base)[0] - 30


def test_unity_gain_frequency():
    frequency = sweep()
    assert unity_gain_frequency(frequency, integrator_with_pole(frequency, 150e6, 1e15)) == pytest.approx(
        150e6, rel=0.005)


# WORST OF THE CODES

def figures(pm, cm_pm, gain=76.0, ugf=150.0):
    return {"pm_deg": pm, "crossover_mhz": pm / 2, "cm_pm_deg": cm_pm, "cm_crossover_mhz": cm_pm / 3,
            "gain_db": gain, "loop_gain_db": gain - 13, "ugf_mhz": ugf}


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_worst_code_in_both_orders(order):
    by_code = {0: figures(60.0, 72.0, gain=75.0, ugf=160.0), 3: figures(58.0, 74.0, gain=76.0, ugf=150.0)}
    result = worst({code: by_code[code] for code in order})
    assert result["pm_deg"] == 58.0
    assert result["crossover_mhz"] == 29.0
    assert result["cm_pm_deg"] == 72.0
    assert result["cm_crossover_mhz"] == 24.0
    assert result["gain_db"] == 75.0
    assert result["ugf_mhz"] == 150.0


# FILES

def test_code_figures_from_files(tmp_path):
    # The OTA has 6000 and 150 MHz into a 1 pF load with 2 kohm of output impedance, and 0.22 feedback, so
    # the differential loop crosses near 33 MHz. The common-mode loop is a two-pole loop of its own.
    frequency = sweep(points_per_decade=20)
    gain = integrator_with_pole(frequency, 150e6, 1e15, dc_gain=6000)
    output_impedance = [2e3 + 0j] * len(frequency)
    load = [1 / (2j * math.pi * f * 1e-12) for f in frequency]
    voltage_run, current_run = amplifier_runs(gain, output_impedance, load, [0.22] * len(frequency))
    mu = [2 * g for g in integrator_with_pole(frequency, 30e6, 40e6)]
    cm_current, cm_voltage = break_runs(mu, [50.0 + 0j] * len(frequency), [50.0 + 0j] * len(frequency))
    names = ("ota_in", "ota_out", "loop_v", "loop_i")
    for code in (0, 3):
        write_ac(tmp_path / f"loop_d{code}.diff_voltage.dat", frequency, dict(zip(names, voltage_run)))
        write_ac(tmp_path / f"loop_d{code}.diff_current.dat", frequency, dict(zip(names, current_run)))
        write_ac(tmp_path / f"loop_d{code}.cm_voltage.dat", frequency,
                 {"loop_v": cm_voltage[0], "loop_i": cm_voltage[1]})
        write_ac(tmp_path / f"loop_d{code}.cm_current.dat", frequency,
                 {"loop_v": cm_current[0], "loop_i": cm_current[1]})
    result = code_figures(tmp_path, 0)

    loaded = [g * zl / (zl + zo) for g, zo, zl in zip(gain, output_impedance, load)]
    expected_pm, expected_crossover = margin(frequency, [0.22 * value for value in loaded])
    assert 60 < expected_pm < 85
    assert result["pm_deg"] == pytest.approx(expected_pm, abs=0.05)
    assert result["crossover_mhz"] == pytest.approx(expected_crossover / 1e6, rel=0.005)
    expected_cm_pm, expected_cm_crossover = margin(frequency, integrator_with_pole(frequency, 30e6, 40e6))
    assert result["cm_pm_deg"] == pytest.approx(expected_cm_pm, abs=0.05)
    assert result["cm_crossover_mhz"] == pytest.approx(expected_cm_crossover / 1e6, rel=0.005)
    assert result["gain_db"] == pytest.approx(20 * math.log10(6000), abs=0.01)
    assert result["loop_gain_db"] == pytest.approx(20 * math.log10(6000 * 0.22), abs=0.01)
    assert result["ugf_mhz"] == pytest.approx(unity_gain_frequency(frequency, loaded) / 1e6, rel=1e-9)
    assert 80 < result["ugf_mhz"] < 140


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no AC file"):
        code_figures(tmp_path, 0)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency loop_v loop_v\n 1.0e1 1.0 0.0\n 1.0e2 1.0 nan-ish\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_ac(path, ["loop_v"])


def test_short_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency loop_v loop_v\n 1.0e1 1.0 0.0\n 1.0e2 1.0\n")
    with pytest.raises(MeasureError, match="2 values for 3 columns"):
        read_ac(path, ["loop_v"])


def test_unpaired_columns_fail(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency loop_v loop_i\n 1.0e1 1.0 0.0\n 1.0e2 1.0 0.0\n")
    with pytest.raises(MeasureError, match="pairs"):
        read_ac(path, ["loop_v"])


def test_not_finite_value_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency loop_v loop_v\n 1.0e1 1.0 0.0\n 1.0e2 nan 0.0\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_ac(path, ["loop_v"])


def test_loop_that_never_crosses_fails():
    frequency = sweep()
    with pytest.raises(MeasureError, match="never passes 0 dB"):
        margin(frequency, [0.5 + 0j] * len(frequency))
