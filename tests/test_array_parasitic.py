import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "array_parasitic.sp"
PORTS = " ".join(f"addr{bit}" for bit in range(32)) + " topp topn gb0p gb0n gb1p gb1n gb2p gb2n gb3p gb3n vdda vssa"


def stand_in(to_ground_p, to_ground_n, between):
    """An array of plain capacitors: sixteen 100 fF units a side on gb0, and known parasitics."""
    cards = [f".subckt tutsa_array {PORTS}"]
    for side in "pn":
        cards += [f"cu{side}{unit} top{side} gb0{side} 100f" for unit in range(16)]
    cards += [f"cgp topp vssa {to_ground_p}f", f"cgn topn vssa {to_ground_n}f", f"cpn topp topn {between}f", ".ends"]
    return "\n".join(cards)


def run(tmp_path, text):
    assert shutil.which("ngspice"), "ngspice is needed"
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(top_parasitic\w*|unit_ff) = ([-+.\deE]+)", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in figures.items()}


def deck(array):
    # The kit's unit capacitor is replaced by a plain 100 fF one, so the answer is known exactly.
    text = DECK.read_text().replace("{vdd}", "1.2")
    text = text.replace("xunit unit 0 cap_cmim w=8.1u l=8.1u", "cunit unit 0 100f")
    return text.replace(".end\n", array + "\n.end\n") if array else text


@pytest.mark.parametrize("ground_p, ground_n, worst", [(10, 20, 30), (20, 10, 30)])
def test_known_parasitic_in_both_orders(tmp_path, ground_p, ground_n, worst):
    code, figures = run(tmp_path, deck(stand_in(ground_p, ground_n, 5)))
    assert code == 0
    # Driven in antiphase, the 5 fF between the plates counts twice on each side.
    assert figures["top_parasitic_p_ff"] == pytest.approx(ground_p + 10, abs=0.01)
    assert figures["top_parasitic_n_ff"] == pytest.approx(ground_n + 10, abs=0.01)
    assert figures["top_parasitic_ff"] == pytest.approx(worst, abs=0.01)
    assert figures["unit_ff"] == pytest.approx(100, abs=0.01)


def test_missing_array_fails(tmp_path):
    code, figures = run(tmp_path, deck(""))
    assert code != 0 or "top_parasitic_ff" not in figures
