import pytest

from blocks import ifamp
from huitile import coresim, wiring


def test_farads():
    assert wiring.farads("1.5f") == pytest.approx(1.5e-15)
    assert wiring.farads("2e-15") == pytest.approx(2e-15)
    assert wiring.farads("0.25fF") == pytest.approx(0.25e-15)
    assert wiring.farads("3p") == pytest.approx(3e-12)
    for text in ("abc", "1x", "f", "1.5ff f", ""):
        with pytest.raises(ValueError):
            wiring.farads(text)


def test_net_capacitance_counts_a_capacitor_at_both_nets():
    nets, between, total = wiring.net_capacitance("tests/cases/pex_small.spice")
    assert total == pytest.approx(3.75)
    assert nets["XA"] == pytest.approx(3.75)
    assert nets["OUTP"] == pytest.approx(2.0)
    assert nets["VSS"] == pytest.approx(1.5)
    assert between == {("OUTP", "XA"): pytest.approx(2.0), ("VSS", "XA"): pytest.approx(1.5)}


def test_net_capacitance_refuses_bad_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        wiring.net_capacitance(str(tmp_path / "missing.spice"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C0 A B 1.5q\n")
    with pytest.raises(ValueError, match="not a capacitance"):
        wiring.net_capacitance(str(garbled))
    short = tmp_path / "short.spice"
    short.write_text("C0 A 1.5f\n")
    with pytest.raises(ValueError, match="3 fields"):
        wiring.net_capacitance(str(short))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no capacitor"):
        wiring.net_capacitance(str(empty))


def test_loads_take_the_larger_side_in_both_orders():
    cascode = ({"XA": 1.0, "XB": 1.0, "OUTP": 5.0, "OUTM": 4.0}, {("OUTM", "OUTP"): 0.5})
    pair = ({"XA": 10.0, "XB": 9.0}, {("XA", "XB"): 2.0})
    assert wiring.loads(pair, cascode) == {"x_ground": 9.0, "x_couple": 2.0,
                                           "out_ground": 4.5, "out_couple": 0.5}
    cascode = ({"XA": 1.0, "XB": 1.0, "OUTP": 4.0, "OUTM": 5.0}, {("OUTM", "OUTP"): 0.5})
    pair = ({"XA": 9.0, "XB": 10.0}, {("XA", "XB"): 2.0})
    assert wiring.loads(pair, cascode) == {"x_ground": 9.0, "x_couple": 2.0,
                                           "out_ground": 4.5, "out_couple": 0.5}


def test_loads_refuse_a_cell_without_its_nets():
    cascode = ({"XA": 1.0, "XB": 1.0, "OUTP": 5.0}, {})
    pair = ({"XA": 10.0, "XB": 9.0}, {})
    with pytest.raises(ValueError, match="cascode cell has no wiring capacitance on OUTM"):
        wiring.loads(pair, cascode)
    with pytest.raises(ValueError, match="pair cell has no wiring capacitance on XB"):
        wiring.loads(({"XA": 10.0}, {}), ({"XA": 1.0, "XB": 1.0, "OUTP": 5.0, "OUTM": 4.0}, {}))


def _f3db(tmp_path, name, load):
    sizes = ifamp.sizes()
    return coresim.corner_figures(sizes, "tt", 27, str(tmp_path / name), wiring=load)["f3db_hz"]


def test_output_wiring_matches_a_larger_load_capacitor(tmp_path, monkeypatch):
    """Second simulation: 20 fF of wiring at each output is the 50 fF load raised to 70 fF."""
    bare = _f3db(tmp_path, "bare", None)
    loaded = _f3db(tmp_path, "loaded", {"out_ground": 20.0})
    # outputs in antiphase: 10 fF between them loads each as 20 fF to ground
    coupled = _f3db(tmp_path, "coupled", {"out_couple": 10.0})
    monkeypatch.setattr(coresim, "CLOAD", 70e-15)
    heavier = _f3db(tmp_path, "heavier", None)
    assert loaded == pytest.approx(heavier, rel=1e-3)
    assert coupled == pytest.approx(heavier, rel=1e-3)
    assert loaded < 0.95 * bare


def test_x_node_coupling_counts_twice(tmp_path):
    """Second simulation: 10 fF between the X nodes, which swing in antiphase, is 20 fF from each to ground."""
    bare = _f3db(tmp_path, "bare", None)
    grounded = _f3db(tmp_path, "grounded", {"x_ground": 20.0})
    coupled = _f3db(tmp_path, "coupled", {"x_couple": 10.0})
    assert coupled == pytest.approx(grounded, rel=1e-3)
    assert grounded < 0.99 * bare
