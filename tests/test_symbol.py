import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
SYMBOL = DESIGN / "brukaz.sym"
SPICE = DESIGN / "brukaz.spice"
CASES = ROOT / "tests" / "cases" / "symbol"
CELL = "brukaz"
TIMEOUT = 10  # s

DIRECTIONS = {"VDD": "inout", "VSS": "inout", "EN": "in", "TRIM5": "in", "TRIM4": "in",
              "TRIM3": "in", "TRIM2": "in", "TRIM1": "in", "TRIM0": "in", "VBG": "out",
              "IPTAT": "out"}
PINS = list(DIRECTIONS)


# CHECK

class PinOrderError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_pins(text, cell=CELL):
    found = [line.split() for line in logical_lines(text)
             if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if len(found) != 1:
        raise PinOrderError(f"{len(found)} .subckt {cell} lines, expected 1")

    pins = []
    for word in found[0][2:]:
        if "=" in word or word.lower() == "params:":
            break
        pins.append(word)
    if not pins:
        raise PinOrderError(f".subckt {cell} has no pins")
    return pins


def instance_pins(text, cell=CELL):
    found = [words for words in (line.split() for line in logical_lines(text))
             if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() == cell.lower()]
    if len(found) != 1:
        raise PinOrderError(f"{len(found)} instance lines of {cell}, expected 1")
    if len(found[0]) < 3:
        raise PinOrderError(f"instance {found[0][0]} of {cell} has no pins")
    return found[0][1:-1]


def compare(expected, found):
    if len(found) != len(expected):
        raise PinOrderError(f"{len(found)} pins, expected {len(expected)}: {' '.join(found)}")
    for position, (want, have) in enumerate(zip(expected, found), 1):
        if want != have:
            raise PinOrderError(f"pin {position} is {have}, expected {want}")


def netlist(schematic, folder):
    program = shutil.which("xschem")
    if program is None:
        raise PinOrderError("xschem not found on PATH")

    home = folder / "home"
    output = folder / "netlist"
    home.mkdir()
    output.mkdir()
    rcfile = folder / "xschemrc"
    rcfile.write_text(
        f'set XSCHEM_LIBRARY_PATH "{DESIGN}:{CASES}:$XSCHEM_SHAREDIR/xschem_library"\n')

    # xschem writes ~/.xschem on its first start, and CI runs with an empty HOME
    environment = dict(os.environ, HOME=str(home), TMPDIR=str(folder))
    environment.pop("DISPLAY", None)
    command = [program, "-q", "-x", "-r", "-n", "-s", "-o", str(output),
               "--rcfile", str(rcfile), str(schematic)]
    try:
        run = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PinOrderError(f"xschem took longer than {TIMEOUT} s on {schematic.name}")

    # xschem exits with 0 when a symbol is not found, so its messages are searched as well
    messages = run.stdout + run.stderr
    errors = re.findall(r"^\s*error.*|.*symbol not found.*", messages, re.IGNORECASE | re.MULTILINE)
    if run.returncode != 0 or errors:
        raise PinOrderError(f"xschem exit code {run.returncode} on {schematic.name}:\n{messages}")

    result = output / (schematic.stem + ".spice")
    if not result.is_file():
        raise PinOrderError(f"xschem wrote no {result.name}")
    text = result.read_text()
    if "IS MISSING" in text:
        raise PinOrderError(f"{result.name} has a missing instance")
    return text


def check(schematic, folder, cell=CELL):
    compare(subckt_pins(SPICE.read_text()), instance_pins(netlist(schematic, folder), cell))


def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            fields = dict(re.findall(r"(\w+)=(\S+?)(?=[\s}])", line))
            pins.append((int(fields["sim_pinnumber"]), fields["name"], fields["dir"]))
    return pins


# SYMBOL

def test_pin_order(tmp_path):
    text = netlist(CASES / "place.sch", tmp_path)
    assert f"** sym_path: {SYMBOL}" in text
    compare(subckt_pins(SPICE.read_text()), instance_pins(text))


def test_pin_numbers():
    pins = symbol_pins(SYMBOL)
    assert sorted(number for number, _, _ in pins) == list(range(1, len(pins) + 1))
    assert [name for _, name, _ in sorted(pins)] == subckt_pins(SPICE.read_text())
    assert {name: direction for _, name, direction in pins} == DIRECTIONS


def test_symbol_header():
    text = SYMBOL.read_text()
    assert text.startswith("v {xschem version=")
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text


# KNOWN BAD

def test_swapped(tmp_path):
    with pytest.raises(PinOrderError, match="pin 10 is IPTAT, expected VBG"):
        check(CASES / "swapped.sch", tmp_path, cell="swapped")


def test_swapped_is_a_copy():
    # only the pin numbers differ, so the swapped case also shows that xschem orders by them
    ours = SYMBOL.read_text().split("\nG {}\n", 1)[1].splitlines()
    theirs = (CASES / "swapped.sym").read_text().split("\nG {}\n", 1)[1].splitlines()
    assert len(ours) == len(theirs)
    changed = [(line, other) for line, other in zip(ours, theirs) if line != other]
    assert [line.rsplit("=", 1)[0] for line, _ in changed] == \
        [other.rsplit("=", 1)[0] for _, other in changed]
    assert len(changed) == 2
    assert sorted(symbol_pins(SYMBOL)) != sorted(symbol_pins(CASES / "swapped.sym"))


@pytest.mark.parametrize("found", [
    PINS[:-2] + ["IPTAT", "VBG"],
    ["VSS", "VDD"] + PINS[2:],
    PINS[:-1],
    PINS + ["VSS"],
])
def test_compare_both_ways(found):
    expected = subckt_pins(SPICE.read_text())
    with pytest.raises(PinOrderError):
        compare(expected, found)
    with pytest.raises(PinOrderError):
        compare(found, expected)
    compare(expected, list(expected))


def test_continuation_lines():
    text = (CASES / "split.spice").read_text()
    assert instance_pins(text) == subckt_pins(text) == subckt_pins(SPICE.read_text())


# BROKEN INPUT

def test_no_xschem(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinOrderError, match="xschem not found"):
        check(CASES / "place.sch", tmp_path)


def test_missing_schematic(tmp_path):
    with pytest.raises(PinOrderError, match="exit code"):
        check(tmp_path / "missing.sch", tmp_path)


def test_absent_symbol(tmp_path):
    with pytest.raises(PinOrderError, match="Symbol not found"):
        check(CASES / "absent.sch", tmp_path, cell="absent")


def test_no_instance():
    with pytest.raises(PinOrderError, match="0 instance lines"):
        instance_pins((CASES / "no_instance.spice").read_text())


def test_no_subckt():
    with pytest.raises(PinOrderError, match="0 .subckt brukaz lines"):
        subckt_pins((CASES / "no_subckt.spice").read_text())


def test_no_pins():
    with pytest.raises(PinOrderError, match="no pins"):
        subckt_pins((CASES / "no_pins.spice").read_text())
