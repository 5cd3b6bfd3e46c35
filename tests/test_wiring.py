import os
import shutil

import pytest

from scripts import wiring_study as study


def test_farads():
    assert study.farads("1.5f") == pytest.approx(1.5e-15)
    assert study.farads("2e-15") == pytest.approx(2e-15)
    assert study.farads("0.25fF") == pytest.approx(0.25e-15)
    assert study.farads("3p") == pytest.approx(3e-12)
    for text in ("abc", "1x", "f", "1.5ff f", ""):
        with pytest.raises(ValueError):
            study.farads(text)


def test_net_capacitance_counts_a_capacitor_at_both_nets():
    nets, between, total = study.net_capacitance("tests/cases/pex_small.spice")
    assert total == pytest.approx(3.75)
    assert nets["XA"] == pytest.approx(3.75)
    assert nets["OUTP"] == pytest.approx(2.0)
    assert nets["VSS"] == pytest.approx(1.5)
    assert between == {("OUTP", "XA"): pytest.approx(2.0), ("VSS", "XA"): pytest.approx(1.5)}


def test_net_capacitance_refuses_bad_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.net_capacitance(str(tmp_path / "missing.spice"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C0 A B 1.5q\n")
    with pytest.raises(ValueError, match="not a capacitance"):
        study.net_capacitance(str(garbled))
    short = tmp_path / "short.spice"
    short.write_text("C0 A 1.5f\n")
    with pytest.raises(ValueError, match="3 fields"):
        study.net_capacitance(str(short))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no capacitor"):
        study.net_capacitance(str(empty))


def test_loads_take_the_larger_side_in_both_orders():
    cascode = ({"XA": 1.0, "XB": 1.0, "OUTP": 5.0, "OUTM": 4.0}, {("OUTM", "OUTP"): 0.5})
    pair = ({"XA": 10.0, "XB": 9.0}, {("XA", "XB"): 2.0})
    assert study.loads(pair, cascode) == {"x_ground": 9.0, "x_couple": 2.0,
                                          "out_ground": 4.5, "out_couple": 0.5}
    cascode = ({"XA": 1.0, "XB": 1.0, "OUTP": 4.0, "OUTM": 5.0}, {("OUTM", "OUTP"): 0.5})
    pair = ({"XA": 9.0, "XB": 10.0}, {("XA", "XB"): 2.0})
    assert study.loads(pair, cascode) == {"x_ground": 9.0, "x_couple": 2.0,
                                          "out_ground": 4.5, "out_couple": 0.5}


def test_feasibility_results(tmp_path):
    results = study.feasibility("tests/fixtures/feasibility/results.txt")
    assert results["ss", 125] == (pytest.approx(10.86473), pytest.approx(3.680864e9))
    assert len(results) == 9
    cut = tmp_path / "results.txt"
    cut.write_text("\n".join(open("tests/fixtures/feasibility/results.txt").read().splitlines()[:8]))
    with pytest.raises(ValueError, match="no result"):
        study.feasibility(str(cut))


def test_least_bandwidth_is_read_from_the_limits(tmp_path):
    assert study.least_bandwidth("signoff/ifamp.limits.toml") == 2.0
    with pytest.raises(FileNotFoundError):
        study.least_bandwidth(str(tmp_path / "missing.toml"))
    wrong_unit = tmp_path / "wrong_unit.toml"
    wrong_unit.write_text('[[spec]]\nname = "bandwidth"\nmin = 2000\nunit = "MHz"\n')
    with pytest.raises(ValueError, match="no single bandwidth row"):
        study.least_bandwidth(str(wrong_unit))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[spec]\nname = "bandwidth"\n')
    with pytest.raises(ValueError):
        study.least_bandwidth(str(garbled))


def _run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy("tests/fixtures/feasibility/ifamp_core.cir", folder)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                folder)
    return folder


def test_deck_without_its_load_line_is_refused(tmp_path):
    fixtures = tmp_path / "fixtures"
    fixtures.mkdir()
    deck = open("tests/fixtures/feasibility/corners.sp").read()
    (fixtures / "corners.sp").write_text(deck.replace(study.LOAD_MARKER, "c2 outm 0 50f\n"))
    with pytest.raises(ValueError, match="c2 outm 0"):
        study.simulate(str(fixtures), str(_run_folder(tmp_path)), "tt", 27, {"out_ground": 20.0})


def test_output_wiring_matches_a_larger_load_capacitor(tmp_path):
    """Second simulation: 20 fF of wiring at each output is the deck's 50 fF load raised to 70 fF."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = _run_folder(tmp_path)
    loaded = study.simulate("tests/fixtures/feasibility", str(folder), "tt", 27, {"out_ground": 20.0})
    fixtures = tmp_path / "fixtures"
    fixtures.mkdir()
    deck = open("tests/fixtures/feasibility/corners.sp").read()
    (fixtures / "corners.sp").write_text(deck.replace("cl=50f", "cl=70f"))
    heavier = study.simulate(str(fixtures), str(folder), "tt", 27)
    bare = study.simulate("tests/fixtures/feasibility", str(folder), "tt", 27)
    assert loaded[1] == pytest.approx(heavier[1], rel=1e-3)
    # outputs in antiphase: 10 fF between them loads each as 20 fF to ground
    coupled = study.simulate("tests/fixtures/feasibility", str(folder), "tt", 27, {"out_couple": 10.0})
    assert coupled[1] == pytest.approx(heavier[1], rel=1e-3)
    assert loaded[1] < 0.9 * bare[1]
