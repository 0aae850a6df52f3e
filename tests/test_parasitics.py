import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "layout" / "parasitics.py"
spec = importlib.util.spec_from_file_location("parasitics", TOOL)
parasitics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(parasitics)

NETLIST = """* test
.subckt cell A B VSS
X0 A B VSS rppd l=6.2u w=2u b=0
X1 A B VSS VSS npn13g2 nx=1
X2 A B VSS VSS npn13g2 nx=1 selft=1
Cw0 A B 3.4e-13
Cw1 A VSS 1.2e-18
Cw2 B VSS 0.9f
Cw3 A VSS 2f
.ends
"""


def test_drops_only_capacitors_under_the_floor():
    kept, total, dropped = parasitics.trim(NETLIST.splitlines(keepends=True), 1e-15)
    names = [line.split()[0] for line in kept if line.strip()]
    assert "Cw0" in names and "Cw3" in names
    assert "Cw1" not in names and "Cw2" not in names
    assert "X0" in names and ".ends" in names
    assert total == pytest.approx(340e-15 + 1.2e-18 + 0.9e-15 + 2e-15)
    assert dropped == pytest.approx(1.2e-18 + 0.9e-15)


def test_floor_is_not_a_factor_of_two_off():
    kept, _, _ = parasitics.trim(NETLIST.splitlines(keepends=True), 2.1e-15)
    names = [line.split()[0] for line in kept if line.strip()]
    assert "Cw3" not in names and "Cw0" in names


def test_npn_units_get_selft_off_unless_set():
    kept, _, _ = parasitics.trim(NETLIST.splitlines(keepends=True), 1e-15)
    lines = {line.split()[0]: line for line in kept if line.strip()}
    assert lines["X1"].split()[-1] == "selft=0" and lines["X1"].endswith("\n")
    assert lines["X2"].split()[-1] == "selft=1"
    assert "selft" not in lines["X0"]


@pytest.mark.parametrize("text", ["1f", "1e-15", "0.001p"])
def test_values_with_suffixes(text):
    assert parasitics.value(text) == pytest.approx(1e-15)


@pytest.mark.parametrize("netlist", [
    "Cw0 A B\n.subckt x\n",                      # capacitor without value
    ".subckt x A\nCw0 A B abc\n.ends\n",          # garbled value
    ".subckt x A\nX0 A B VSS rppd\n.ends\n",      # no capacitor at all
    "Cw0 A B 1f\n",                               # no subcircuit
    ".subckt x A\nCw0 A B -1f\n.ends\n",          # negative
])
def test_garbled_netlists_fail(netlist):
    with pytest.raises(parasitics.NetlistError):
        parasitics.trim(netlist.splitlines(keepends=True), 1e-15)


def test_missing_file_fails(tmp_path, capsys):
    assert parasitics.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_writes_the_trimmed_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(NETLIST)
    target = tmp_path / "out.spice"
    assert parasitics.main([str(source), str(target)]) == 0
    assert "Cw1" not in target.read_text() and "Cw0" in target.read_text()


SHORTED = """.subckt leaf C1 F X VSS
X1 C1 C1 C1 VSS npn13g2 nx=1 selft=0
X2 F F VSS VSS npn13g2 nx=1 selft=0
X3 C1 C1 C1 VSS npn13g2 nx=1 selft=0
X4 C1 C1 C1 VSS npn13g2 nx=1 selft=0
X5 X X X VSS npn13g2 nx=1 selft=0
X6 F F VSS VSS npn13g2 nx=1 selft=0
.ends
.subckt other C1 VSS
X1 C1 C1 C1 VSS npn13g2 nx=1 selft=0
X2 C1 C1 C1 VSS npn13g2 nx=1 selft=0
.ends
"""


def test_shorted_npn_units_merge_per_net_and_subcircuit():
    lines, removed = parasitics.merge_shorted_npn(SHORTED.splitlines(keepends=True))
    text = "".join(lines)
    assert removed == 3
    assert "X1 C1 C1 C1 VSS npn13g2 nx=1 selft=0 m=3\n" in text
    assert "X5 X X X VSS npn13g2 nx=1 selft=0\n" in text
    assert "X3 " not in text and "X4 " not in text
    assert text.count("X2 F F VSS VSS") == 1 and "X6 F F VSS VSS" in text
    assert text.split(".subckt other")[1].count("m=2") == 1


def test_shorted_npn_with_m_already_fails():
    netlist = ".subckt leaf C1 VSS\nX1 C1 C1 C1 VSS npn13g2 nx=1 m=2\n.ends\n"
    with pytest.raises(parasitics.NetlistError):
        parasitics.merge_shorted_npn(netlist.splitlines(keepends=True))
