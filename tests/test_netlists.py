import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from search import subcircuit_lines  # noqa: E402

CELLS = sorted(path.stem for path in (ROOT / "xschem").glob("tutsa_*.sch"))
PIN = re.compile(r"^B 5 .*\{(.*)\}\s*$")


def symbol_pins(symbol):
    pins = []
    for line in symbol.read_text().splitlines():
        match = PIN.match(line)
        if not match:
            continue
        fields = dict(item.split("=", 1) for item in match.group(1).split() if "=" in item)
        pins.append((int(fields["sim_pinnumber"]), fields["name"]))
    assert pins, f"{symbol.name} has no pins"
    return [name for _, name in sorted(pins)]


def subckt_ports(netlist, cell):
    text = netlist.read_text()
    cards = [line for line in text.splitlines() if line.split()[:2] == [".subckt", cell]]
    assert len(cards) == 1, f"{netlist.name} has {len(cards)} .subckt cards for {cell}"
    return subcircuit_lines(text, cell)[0].split()[2:]


# NETLISTS FROM A FRESH HOME
# The netlist rule runs in a copy, from a bare environment with an empty HOME and PWD set, once without PDK
# and once with PDK naming a kit that is not installed.

@pytest.fixture(scope="module", params=[None, "nokit"], ids=["no PDK", "PDK=nokit"])
def netlists(request, tmp_path_factory):
    work = tmp_path_factory.mktemp("netlists")
    shutil.copy(ROOT / "Makefile", work)
    shutil.copytree(ROOT / "xschem", work / "xschem")
    home = tmp_path_factory.mktemp("home")
    environment = {"PATH": os.environ["PATH"], "HOME": str(home), "PWD": str(work),
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    if request.param:
        environment["PDK"] = request.param
    result = subprocess.run(["make", "netlists"], cwd=work, env=environment, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return work / "build" / "xschem"


@pytest.mark.parametrize("cell", CELLS)
def test_card_ports_are_the_symbol_pins(netlists, cell):
    assert subckt_ports(netlists / f"{cell}.spice", cell) == symbol_pins(ROOT / "xschem" / f"{cell}.sym")


# PARSERS
# ngspice drops comment lines before it joins continuations, so a + line after a comment still adds ports.

def test_ports_end_at_the_first_device(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\n+ c d\n*.PININFO a:I b:I c:O d:O\n*+ e:O\nx1 a b sub\n+ g\n.ends\n")
    assert subckt_ports(netlist, "cell") == ["a", "b", "c", "d"]


def test_ports_run_on_past_a_comment(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\n*.PININFO a:I b:I\n\n+ e:O f:O\nx1 a b sub\n.ends\n")
    assert subckt_ports(netlist, "cell") == ["a", "b", "e:o", "f:o"]


def test_pins_follow_their_numbers_not_their_places(tmp_path):
    symbol = tmp_path / "cell.sym"
    symbol.write_text("B 5 0 0 1 1 {name=b dir=out sim_pinnumber=2}\nB 5 0 0 1 1 {name=a dir=in sim_pinnumber=1}\n"
                      "B 4 0 0 1 1 {}\n")
    assert symbol_pins(symbol) == ["a", "b"]


def test_missing_card_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("**.subckt cell a b\n.ends\n")
    with pytest.raises(AssertionError):
        subckt_ports(netlist, "cell")


def test_symbol_without_pins_fails(tmp_path):
    symbol = tmp_path / "cell.sym"
    symbol.write_text("v {xschem version=3.4.5}\nB 4 0 0 1 1 {}\n")
    with pytest.raises(AssertionError):
        symbol_pins(symbol)
