import pytest

from blocks import ifamp
from huitile import coresim, isolation, spice
from scripts import crossings, drivers

BOUNDS = {"gain_db": (8, None), "f3db_ghz": (2, None), "enabled_ma": (None, 2.5), "disabled_ma": (None, 2.5),
          "outp_db": (40, None), "outm_db": (40, None), "margin_tail_mv": (30.0, None),
          "margin_pair_mv": (30.0, None), "margin_cascode_mv": (30.0, None)}


def row(gain=9.0, f3db=2.2, enabled=2.3, disabled=2.3, tail=60.0, pair=50.0, cascode=40.0):
    return {"gain_db": gain, "f3db_ghz": f3db, "enabled_ma": enabled, "disabled_ma": disabled,
            "margin_tail_mv": tail, "margin_pair_mv": pair, "margin_cascode_mv": cascode}


def core_netlist(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(isolation.block(ifamp.sizes(), drivers.subcircuit(drivers.load())))
    return netlist


def test_the_grid_holds_every_crossing_once():
    assert len(crossings.CROSSINGS) == 72 == len({c[0] for c in crossings.CROSSINGS})
    assert ("ff_hot_1v08_bcs", "ff", 125, 1.08, "res_bcs") in crossings.CROSSINGS
    assert {c[3] for c in crossings.CROSSINGS} == {1.08, 1.2, 1.32}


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
    (row(cascode=29.99), [("a", "margin_cascode_mv")]), (row(tail=30.0), []),
    (dict(row(), outp_db=39.99, outm_db=41.0), [("a", "outp_db")]),
])
def test_misses_just_past_each_bound(figures, missed):
    assert [(name, figure) for name, figure, _, _ in crossings.misses({"a": figures}, BOUNDS)] == missed


@pytest.mark.parametrize("figures, near", [
    (row(gain=8.29), ["gain_db"]), (row(gain=8.31), []),
    (row(f3db=2.059), ["f3db_ghz"]), (row(f3db=2.061), []),
    (row(enabled=2.426), ["enabled_ma"]), (row(enabled=2.424), []),
    (row(pair=30.89), ["margin_pair_mv"]), (row(pair=30.91), []),
])
def test_binding_within_a_third_of_a_db_or_three_percent(figures, near):
    assert crossings.binding(figures, BOUNDS) == near


def test_a_crossing_without_a_figure_fails():
    figures = row()
    del figures["f3db_ghz"]
    with pytest.raises(ValueError, match="no figure f3db_ghz"):
        crossings.misses({"a": figures}, BOUNDS)
    with pytest.raises(ValueError, match="no crossing has a figure outp_db"):
        crossings.worst({"a": row()}, "outp_db")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    values = {"a": row(gain=8.5, enabled=2.1, cascode=20.0), "b": row(gain=9.5, enabled=2.4, cascode=50.0)}
    figures = {name: values[name] for name in order}
    assert crossings.worst(figures, "gain_db") == ("a", 8.5)
    assert crossings.worst(figures, "enabled_ma", least=False) == ("b", 2.4)
    assert crossings.worst(figures, "margin_cascode_mv") == ("a", 20.0)


def test_missing_netlist_fails(tmp_path):
    assert crossings.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "x.md")]) == 2
    assert not (tmp_path / "x.md").exists()


def test_a_garbled_run_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS\nX0 a b\n.ends\n")
    crossing = crossings.CROSSINGS[0]
    with pytest.raises(RuntimeError):
        crossings._one((crossing, "ac", str(garbled), str(tmp_path), crossings.VICM))


def test_one_crossing_against_the_core_simulation(tmp_path):
    # ff at 125 degC with res_wcs, through the ac bench on the core with its drivers, against coresim
    sizes = ifamp.sizes()
    netlist = core_netlist(tmp_path)
    crossing = next(c for c in crossings.CROSSINGS if c[0] == "ff_hot_1v2_wcs")
    name, bench = crossings._one((crossing, "ac", str(netlist), str(tmp_path), crossings.VICM))
    alone = coresim.corner_figures(sizes, "ff", 125, tmp_path / "alone", wiring=sizes["wiring_fF"],
                                   resistor="res_wcs")
    typical = coresim.corner_figures(sizes, "ff", 125, tmp_path / "typical", wiring=sizes["wiring_fF"])
    assert bench["gain_db"] == pytest.approx(alone["gain_db"], abs=0.1)
    assert bench["f3db_ghz"] == pytest.approx(alone["f3db_hz"] / 1e9, rel=0.02)
    # the high rppd corner raises the gain and lowers the bandwidth
    assert alone["gain_db"] > typical["gain_db"] and alone["f3db_hz"] < typical["f3db_hz"]


def test_a_lower_input_common_mode_restores_the_gain_at_low_supply(tmp_path):
    # at 1.08 V and 125 degC the X nodes follow VCAS down and the pair leaves saturation at 0.75 V
    netlist = core_netlist(tmp_path)
    gains = {vicm: spice.bench("benches/ac.sp", [netlist], "ff", 125, tmp_path / f"cm{vicm}", ["gain_db"],
                               vdd=1.08, params={"vicm": vicm})["gain_db"] for vicm in (0.75, 0.65)}
    assert gains[0.65] > gains[0.75] + 0.3


def test_parameters_need_a_place_in_the_deck(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("a deck with no end\nr1 a 0 1k\n")
    with pytest.raises(ValueError, match="no .control or .end"):
        spice.bench(str(deck), [], "tt", 27, tmp_path / "run", [], params={"vicm": 0.7})


def test_the_input_common_mode_is_one_design_value():
    import glob
    import re

    from huitile import coresim, handcalc

    assert coresim.VICM == isolation.VICM == ifamp.VICM == crossings.VICM == handcalc.VCM
    decks = [path for path in glob.glob("benches/*.sp") if "ifamp" in open(path).read()]
    assert len(decks) >= 7
    for path in decks:
        found = re.findall(r"^\.param .*\bvicm=([\d.]+)", open(path).read(), re.M)
        assert [float(value) for value in found] == [ifamp.VICM], path


def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def test_row_misses_go_under_crossing_and_margin_misses_under_margins():
    found = crossings.misses({"ff_hot_1v08_bcs": row(gain=6.8, pair=-44.0), "ss_cold_1v2_typ": row()}, BOUNDS)
    assert sorted(crossings.judge(found, set())[1]) == ["huitile:crossing:ff_hot_1v08_bcs",
                                                        "huitile:margins:ff_hot_1v08_bcs"]
    assert crossings.pending_key("fs_hot_1v32_wcs", "f3db_ghz") == "huitile:crossing:fs_hot_1v32_wcs"
    assert crossings.pending_key("fs_hot_1v32_wcs", "margin_tail_mv") == "huitile:margins:fs_hot_1v32_wcs"


def test_known_unlisted_and_stale_keys(tmp_path):
    path = pending_file(tmp_path, "huitile:crossing:ff_hot_1v08_bcs  gain 6.8 dB\n"
                                  "huitile:crossing:ss_cold_1v2_typ  met now\n")
    found = crossings.misses({"ff_hot_1v08_bcs": row(gain=6.8, pair=-44.0), "ss_cold_1v2_typ": row()}, BOUNDS)
    known, unlisted, stale = crossings.judge(found, crossings.listed_keys(path))
    assert list(known) == ["huitile:crossing:ff_hot_1v08_bcs"]
    assert unlisted == {"huitile:margins:ff_hot_1v08_bcs": ["margin_pair_mv -44.000 at ff_hot_1v08_bcs (at least 30)"]}
    assert stale == ["huitile:crossing:ss_cold_1v2_typ"]


def test_corner_names_are_left_to_the_margins(tmp_path):
    path = pending_file(tmp_path, "huitile:margins:ff_hot  M3A 24.6 mV\nhuitile:margins:load_path  19.1 mV\n"
                                  "huitile:margins:ff_hot_1v2_wcs  cascode 2.5 mV\nhuitile:view:lef  not written\n")
    assert crossings.listed_keys(path) == {"huitile:margins:ff_hot_1v2_wcs"}
    with pytest.raises(ValueError, match="huitile:crossing:ff_hot is listed, but ff_hot is no crossing"):
        crossings.listed_keys(pending_file(tmp_path, "huitile:crossing:ff_hot  a corner\n"))


@pytest.mark.parametrize("text, code, message", [
    ("huitile:crossing:ff_hot_1v08_bcs  gain 6.8 dB\n", 0, "known miss, listed as huitile:crossing:ff_hot_1v08_bcs"),
    ("huitile:margins:ff_hot_1v08_bcs  gain 6.8 dB\n", 1,
     "missed and not listed as huitile:crossing:ff_hot_1v08_bcs"),
    ("huitile:crossing:ff_hot_1v08_bcs  gain 6.8 dB\nhuitile:crossing:ss_cold_1v2_typ  met now\n", 1,
     "huitile:crossing:ss_cold_1v2_typ is listed"),
    ("huitile:crossing:ff_hot_1v08_bcs gain 6.8 dB\n", 2, "pending:1: no key and reason"),
    (None, 2, "no pending list"),
])
def test_the_script_judges_the_grid_against_the_list(tmp_path, monkeypatch, capsys, text, code, message):
    path = str(tmp_path / "pending") if text is None else pending_file(tmp_path, text)
    figures = {"ff_hot_1v08_bcs": row(gain=6.8), "ss_cold_1v2_typ": row()}
    monkeypatch.setattr(crossings, "run", lambda *args: figures)
    monkeypatch.setattr(crossings, "add_isolation", lambda *args: [])
    monkeypatch.setattr(crossings, "report", lambda figures, bounds, *args: ("", crossings.misses(figures, bounds)))
    assert crossings.main(["--pending", path, "--out", str(tmp_path / "x.md")]) == code
    assert message in "".join(capsys.readouterr())


def test_supply_crossings_that_bind_and_pass_are_named():
    points = [("ss_hot_1v08_typ", "ss", 125, 1.08, "res_typ"), ("ss_hot_1v08_bcs", "ss", 125, 1.08, "res_bcs"),
              ("ff_hot_1v32_typ", "ff", 125, 1.32, "res_typ"), ("ss_hot_1v2_typ", "ss", 125, 1.2, "res_typ"),
              ("fs_hot_1v08_typ", "fs", 125, 1.08, "res_typ"), ("sf_hot_1v08_typ", "sf", 125, 1.08, "res_typ")]
    figures = {"ss_hot_1v08_typ": row(gain=8.2), "ss_hot_1v08_bcs": row(gain=8.2),
               "ff_hot_1v32_typ": row(enabled=2.45), "ss_hot_1v2_typ": row(gain=8.2),
               "fs_hot_1v08_typ": row(gain=7.9), "sf_hot_1v08_typ": row(pair=31.0)}
    for values in figures.values():
        values.update({f"margin_{role}_of": "M1 enabled" for role in ("tail", "pair", "cascode")},
                      outp_db=50.0, outm_db=50.0)
    text, found = crossings.report(figures, BOUNDS, "ifamp.spice", 0.67, points)
    assert [miss[0] for miss in found] == ["fs_hot_1v08_typ"]
    line = next(line for line in text.splitlines() if line.startswith("Supply crossings"))
    assert line == "Supply crossings with typical rppd that bind and pass: ss_hot_1v08_typ, ff_hot_1v32_typ."
    assert "## Misses and attempts" in text and text.count("\n1. ") == 1
