import pytest

from blocks import ifamp
from huitile import coresim, isolation, spice
from scripts import crossings, drivers

BOUNDS = {"gain_db": (8, None), "f3db_ghz": (2, None), "enabled_ma": (None, 2.5), "disabled_ma": (None, 2.5)}


def row(gain=9.0, f3db=2.2, enabled=2.3, disabled=2.3):
    return {"gain_db": gain, "f3db_ghz": f3db, "enabled_ma": enabled, "disabled_ma": disabled}


def test_bounds_come_from_the_limits_file():
    assert crossings.limits("signoff/ifamp.limits.toml") == BOUNDS


def test_a_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 8\n')
    with pytest.raises(ValueError, match="no row bandwidth"):
        crossings.limits(str(path))


@pytest.mark.parametrize("figures, missed", [
    (row(gain=7.999), [("a", "gain_db")]), (row(gain=8.0), []),
    (row(f3db=1.999), [("a", "f3db_ghz")]), (row(enabled=2.501), [("a", "enabled_ma")]),
    (row(enabled=2.5, disabled=2.5001), [("a", "disabled_ma")]),
])
def test_misses_just_past_each_bound(figures, missed):
    assert [(name, figure) for name, figure, _, _ in crossings.misses({"a": figures}, BOUNDS)] == missed


def test_a_crossing_without_a_figure_fails():
    figures = row()
    del figures["f3db_ghz"]
    with pytest.raises(ValueError, match="no figure f3db_ghz"):
        crossings.misses({"a": figures}, BOUNDS)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    values = {"a": row(gain=8.5, enabled=2.1), "b": row(gain=9.5, enabled=2.4)}
    figures = {name: values[name] for name in order}
    assert crossings.worst(figures, "gain_db") == ("a", 8.5)
    assert crossings.worst(figures, "enabled_ma", least=False) == ("b", 2.4)


def test_missing_netlist_fails(tmp_path):
    assert crossings.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "x.md")]) == 2
    assert not (tmp_path / "x.md").exists()


def test_one_crossing_against_the_core_simulation(tmp_path):
    # ff at 125 degC with res_wcs, through the ac bench on the core with its drivers, against coresim
    sizes = ifamp.sizes()
    netlist = tmp_path / "core.spice"
    netlist.write_text(isolation.block(sizes, drivers.subcircuit(drivers.load())))
    crossing = next(c for c in crossings.CROSSINGS if c[0] == "ff_hot_wcs")
    name, bench = crossings._one((crossing, "ac", str(netlist), str(tmp_path)))
    alone = coresim.corner_figures(sizes, "ff", 125, tmp_path / "alone", wiring=sizes["wiring_fF"],
                                   resistor="res_wcs")
    typical = coresim.corner_figures(sizes, "ff", 125, tmp_path / "typical", wiring=sizes["wiring_fF"])
    assert bench["gain_db"] == pytest.approx(alone["gain_db"], abs=0.1)
    assert bench["f3db_ghz"] == pytest.approx(alone["f3db_hz"] / 1e9, rel=0.02)
    # the high rppd corner raises the gain and lowers the bandwidth
    assert alone["gain_db"] > typical["gain_db"] and alone["f3db_hz"] < typical["f3db_hz"]
