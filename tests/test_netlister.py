import re
import subprocess
import sys

import pytest
from spicelib import SpiceEditor

from blocks import ifamp
from huitile import netlister
from huitile.tiler import Array, Device, tile
from huitile.units import nmos


def test_subckt_header_and_instance_names():
    text = netlister.subckt(tile(ifamp.pair()))
    lines = text.splitlines()
    assert lines[0] == ".subckt ifamp_pair XA XB INP INM TAIL VSS"
    assert lines[-1] == ".ends ifamp_pair"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names[:6] == ["XMDUM_0_0", "XMA_0_1", "XMB_0_2", "XMB_0_3", "XMA_0_4", "XMDUM_0_5"]
    assert len(names) == len(set(names)) == 12


def test_no_multiplier_but_one():
    for make in (ifamp.pair, ifamp.cascode):
        text = netlister.subckt(tile(make()))
        assert re.findall(r"\bm=(\S+)", text) == ["1"] * (len(text.splitlines()) - 2)


def test_read_back_by_spicelib(tmp_path):
    size = ifamp.sizes()["pair"]
    deck = tmp_path / "pair.net"
    deck.write_text("* read back\n" + netlister.subckt(tile(ifamp.pair())) + ".end\n")
    circuit = SpiceEditor(str(deck)).get_subcircuit_named("ifamp_pair")
    totals = {}
    for name in circuit.get_components():
        nodes = circuit.get_component_nodes(name)
        params = circuit.get_component_parameters(name)
        width = float(str(params["w"]).rstrip("u"))
        totals[tuple(nodes)] = totals.get(tuple(nodes), 0) + width
        assert str(params["l"]) == size["l"]
    device = float(size["w"][:-1]) * size["units"]
    assert totals[("XA", "INP", "TAIL", "VSS")] == pytest.approx(device)
    assert totals[("XB", "INM", "TAIL", "VSS")] == pytest.approx(device)
    finger = float(size["w"][:-1]) / size["fingers"]
    assert totals[("TAIL", "VSS", "VSS", "VSS")] == pytest.approx(4 * finger)


def test_cascode_devices_as_in_the_schematic():
    size = ifamp.sizes()["cascode"]
    unit, device = float(size["w"][:-1]), float(size["w"][:-1]) * size["units"]
    text = netlister.subckt(tile(ifamp.cascode()))
    widths = {}
    for line in text.splitlines()[1:-1]:
        name, drain, gate, source = line.split()[:4]
        if "DUM" not in name:
            widths[drain, gate, source] = widths.get((drain, gate, source), 0) + unit
    assert widths == {("OUTM", "VCAS", "XA"): device, ("OUTM", "EN", "XA"): device,
                      ("OUTP", "ENB", "XA"): device, ("OUTP", "VSS", "XA"): device,
                      ("OUTP", "VCAS", "XB"): device, ("OUTP", "EN", "XB"): device,
                      ("OUTM", "ENB", "XB"): device, ("OUTM", "VSS", "XB"): device}


def test_net_missing_from_ports_is_refused():
    unit = nmos("2u", "0.13u", 2)
    tiling = tile(Array("bad", {"A": Device("M1", unit, "D", "G", "S")}, ["A"], "VSS", ["D", "G", "VSS"]))
    with pytest.raises(ValueError, match="nets S are not ports"):
        netlister.subckt(tiling)


@pytest.mark.parametrize("cell, words", [("finger_off_step", "no multiple of 10 nm"),
                                         ("rows_unequal", "rows differ in length")])
def test_refused_description_writes_nothing(tmp_path, cell, words):
    out = tmp_path / "bad.spice"
    run = subprocess.run([sys.executable, "scripts/build_netlist.py", cell,
                          "--module", "tests.cases.small_cells", "--out", str(out)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert words in run.stderr
    assert not out.exists()
