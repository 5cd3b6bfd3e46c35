import cmath
import math
import os
import subprocess

import klayout.db as db
import pytest

from blocks import ifamp
from huitile.views import lef, symbol
from scripts import symbol_check

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")


@pytest.mark.parametrize("cell", ifamp.VIEWS)
def test_committed_symbol_is_the_generated_one(cell):
    with open(f"symbols/{cell}.sym") as handle:
        assert handle.read() == symbol.text(cell, ifamp.port_kinds(cell))


def test_pins_in_the_subcircuit_order():
    text = symbol.text("ifamp", ifamp.port_kinds("ifamp"))
    names = [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5")]
    assert names == ["INP", "INM", "OUTP", "OUTM", "EN", "ENB", "IBIAS", "VDD", "VSS"]
    assert 'format="@name @pinlist @symname"' in text and "type=subcircuit" in text


@pytest.mark.parametrize("ports, message", [
    ([], "needs ports"),
    ([("A", "input", "signal", "left"), ("A", "output", "signal", "right")], "named twice"),
    ([("A", "sideways", "signal", "left")], "direction"),
    ([("A", "input", "signal", "middle")], "side"),
])
def test_a_bad_port_list_is_refused_and_writes_nothing(tmp_path, ports, message):
    path = tmp_path / "x.sym"
    path.write_text("an earlier symbol")
    with pytest.raises(ValueError, match=message):
        symbol.write("x", ports, str(path))
    assert not path.exists()


def swapped(tmp_path, cell, first, second):
    """A copy of the committed symbol with the places of two pins exchanged."""
    with open(f"symbols/{cell}.sym") as handle:
        lines = handle.read().splitlines()
    places = {}
    for index, line in enumerate(lines):
        if line.startswith("B 5") and any(f"name={name} " in line for name in (first, second)):
            places[index] = line.split("{")[0]
    (a, place_a), (b, place_b) = places.items()
    lines[a] = place_b + "{" + lines[a].split("{", 1)[1]
    lines[b] = place_a + "{" + lines[b].split("{", 1)[1]
    root = tmp_path / "copy"
    (root / "symbols").mkdir(parents=True)
    (root / "symbols" / f"{cell}.sym").write_text("\n".join(lines) + "\n")
    return str(root)


@pytest.mark.parametrize("cell", ifamp.VIEWS)
def test_symbol_repeats_the_ac_bench(tmp_path, cell):
    rows, misses = symbol_check.check(cell, f"build/netlist/{cell}.spice", ".", str(tmp_path))
    assert misses == []
    assert set(rows) == {"differential", "inp_alone"}


@pytest.mark.parametrize("first, second", [("INP", "INM"), ("OUTP", "OUTM")])
def test_a_swapped_symbol_fails(tmp_path, first, second):
    root = swapped(tmp_path, "ifamp", first, second)
    _, misses = symbol_check.check("ifamp", "build/netlist/ifamp.spice", root, str(tmp_path / "run"))
    assert any("deg" in line for line in misses)
    assert any("subcircuit's order" in line for line in misses)


def test_missing_xschem_or_a_garbled_symbol_fails(tmp_path, monkeypatch):
    root = tmp_path / "garbled"
    (root / "symbols").mkdir(parents=True)
    (root / "symbols" / "ifamp.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\nnot a symbol\n")
    try:
        _, misses = symbol_check.check("ifamp", "build/netlist/ifamp.spice", str(root), str(tmp_path / "run"))
    except (RuntimeError, ValueError):
        misses = ["refused"]
    assert misses
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not installed"):
        symbol_check.check("ifamp", "build/netlist/ifamp.spice", ".", str(tmp_path / "run"))


@pytest.mark.parametrize("found, misses", [
    (1.0, 0), (10 ** (0.0099 / 20), 0), (10 ** (0.0101 / 20), 1), (10 ** (-0.0101 / 20), 1),
    (cmath.rect(1, math.radians(0.099)), 0), (cmath.rect(1, math.radians(0.101)), 1),
    (cmath.rect(1, math.radians(-0.101)), 1), (-1.0, 1)])
def test_tolerance_of_the_complex_gain(found, misses):
    expected = {"diff": complex(2.0, -1.0), "outp": 1.0, "outm": -1.0}
    scaled = {key: value * found if key == "diff" else value for key, value in expected.items()}
    assert len(symbol_check.differences(scaled, expected)[1]) == misses
    assert len(symbol_check.differences(expected, scaled)[1]) == misses


def test_committed_lef_names_every_port():
    assert lef.check("lef/ifamp.lef", "ifamp", ifamp.port_kinds("ifamp")) == []
    pins = lef.read("lef/ifamp.lef")["ifamp"]["pins"]
    assert {name: (pin["direction"], pin["use"]) for name, pin in pins.items()} == {
        "INP": ("INPUT", "SIGNAL"), "INM": ("INPUT", "SIGNAL"), "OUTP": ("OUTPUT", "SIGNAL"),
        "OUTM": ("OUTPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL"), "ENB": ("INPUT", "SIGNAL"),
        "IBIAS": ("INPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


def magic_lef(tmp_path, gds, ports):
    out = tmp_path / "ifamp.lef"
    env = dict(os.environ, LEF_CELL="ifamp", LEF_GDS=str(gds), LEF_OUT=str(out), LEF_PORTS=ports)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "scripts/lef.tcl"],
                            capture_output=True, text=True, env=env, timeout=300)
    return result, out


def test_a_lef_without_a_label_fails(tmp_path):
    layout = db.Layout()
    layout.read("build/gds/ifamp.gds")
    top = layout.cell("ifamp")
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == "OUTM":
                top.shapes(index).erase(shape)
    gds = tmp_path / "ifamp.gds"
    layout.write(str(gds))
    result, out = magic_lef(tmp_path, gds, ifamp.lef_ports("ifamp"))
    assert result.returncode != 0 and "port OUTM of ifamp has no label" in result.stdout + result.stderr
    assert not out.exists()

    table = ifamp.lef_ports("ifamp").replace("OUTM output signal", "").strip()
    result, out = magic_lef(tmp_path, gds, table)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lef.check(str(out), "ifamp", ifamp.port_kinds("ifamp")) == ["port OUTM of ifamp is no PIN of the LEF"]


@pytest.mark.parametrize("old, new, message", [
    ("DIRECTION OUTPUT", "DIRECTION INPUT", "pin OUTP of ifamp is INPUT SIGNAL"),
    ("USE GROUND", "USE SIGNAL", "pin VSS of ifamp is INOUT SIGNAL"),
    ("CLASS BLOCK", "CLASS CORE", "class CORE"),
    ("PIN VDD", "PIN VCC", "port VDD of ifamp is no PIN"),
])
def test_a_changed_lef_fails(tmp_path, old, new, message):
    with open("lef/ifamp.lef") as handle:
        text = handle.read()
    changed = tmp_path / "ifamp.lef"
    changed.write_text(text.replace(old, new, 1).replace("END VDD", "END VCC") if "VCC" in new
                       else text.replace(old, new, 1))
    assert any(message in line for line in lef.check(str(changed), "ifamp", ifamp.port_kinds("ifamp")))


def test_a_garbled_lef_fails(tmp_path):
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO ifamp\n  PIN INP\n    WIBBLE 3 ;\n")
    with pytest.raises(ValueError, match="cannot be read"):
        lef.read(str(garbled))
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.7 ;\n")
    with pytest.raises(ValueError, match="no MACRO"):
        lef.read(str(empty))
    with pytest.raises(OSError):
        lef.read(str(tmp_path / "none.lef"))
