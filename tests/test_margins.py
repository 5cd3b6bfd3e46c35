import os
import re

import pytest

from blocks import ifamp
from huitile import margins, pending, spice
from scripts import margins as script

SMALL = "tests/cases/margins_small.spice"
TT = ("tt", "tt", 27, 1.2)


def device(label="M3A", role="cascode", name="x0"):
    return margins.Device(name, role, label, "outm", "vdd", "xa")


def rows_of(*values):
    return [(value, "enabled", device(name=f"x{k}")) for k, value in enumerate(values)]


def drop(total):
    return {"feed": total / 2, "heads": total / 4, "drains": total / 4, "total": total}


def results(cascode=40.0, pair=50.0, tail=60.0, total=8.0, corner="ff_hot"):
    rows = [(cascode, "enabled", device()), (pair, "enabled", device("M1", "pair", "x1")),
            (tail, "disabled", device("MT", "tail", "x2"))]
    return {corner: (rows, {("enabled", "outp"): drop(total), ("enabled", "outm"): drop(1.0)})}


@pytest.mark.parametrize("terminals, kind", [
    (("tail__a_1t2", "IBIAS__label8xt2", "VSS__label0xt1"), ("tail", "MT")),
    (("VSS", "IBIAS", "tail"), ("tail", "MT")),
    (("xa__a_1t1", "INP__label1xt0", "tail__a_2t3"), ("pair", "M1")),
    (("tail", "INM", "xb"), ("pair", "M2")),
    (("OUTM__label5xt7", "VDD__label7xt47", "xa__a_1t8"), ("cascode", "M3A")),
    (("xb", "eno", "OUTP"), ("cascode", "M4B")),
    (("OUTP", "enbo__a_1t1", "xa"), ("cascode", "M5A")),
    (("xa", "VSS", "OUTP"), ("cascode", "M6A")),
    (("IBIAS", "IBIAS", "VSS"), None),
    (("VSS", "VSS", "tail"), None),
    (("xa", "VSS", "VSS"), None),
    (("eno", "xdrivers_eni", "VSS"), None),
    (("OUTP", "VDD", "OUTM"), None),
])
def test_classify(terminals, kind):
    assert margins.classify("x0", *terminals) == kind


def test_devices_of_the_small_netlist():
    found = margins.devices(SMALL)
    assert [(d.name, d.label) for d in found] == [
        ("x1", "MT"), ("x3", "M1"), ("x4", "M2"), ("x5", "M3A"), ("x6", "M4A"), ("x7", "M5A"), ("x8", "M6A"),
        ("x9", "M3B"), ("x10", "M4B"), ("x11", "M5B"), ("x12", "M6B")]
    assert [load[3] for load in margins.resistors(SMALL)] == ["outp", "outm"]


def test_counts_follow_the_sizes():
    sizes = ifamp.sizes()
    counts = margins.expected(sizes)
    found = [device(role=role, name=f"{role}{k}") for role, count in counts.items() for k in range(count)]
    margins.check_counts(found, sizes)
    with pytest.raises(ValueError, match="fingers found"):
        margins.check_counts(found[1:], sizes)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit ifamp"),
    (".subckt ifamp A B\nX0 OUTP VSS rppd\n.ends\n", "one to each expected"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        margins.devices(str(path))
        margins.resistors(str(path))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no extracted netlist"):
        margins.devices(str(tmp_path / "none.spice"))
    assert script.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "x.md")]) == 2
    assert not (tmp_path / "x.md").exists()


def test_a_garbled_or_missing_reading_fails():
    found = [device()]
    with pytest.raises(RuntimeError, match="not a number"):
        margins.parse("enabled x0 0.3 0.2 1e-4 1.0 abc\n", found)
    with pytest.raises(RuntimeError, match="disabled: no reading of x0"):
        margins.parse("enabled x0 0.3 0.2 1e-4 1.0 0.6\n", found)


def test_a_finger_that_should_conduct_and_does_not_fails():
    readings = {state: {"x0": (0.3, 0.2, 1e-12, 0.9, 0.6)} for state in margins.STATES}
    with pytest.raises(RuntimeError, match="M3A finger x0 carries"):
        margins.margins([device()], readings)


def test_an_off_cascode_is_not_judged():
    off = margins.Device("x0", "cascode", "M5A", "outp", "enbo", "xa")
    readings = {"enabled": {"x0": (0.3, 0.2, 1e-18, 0.9, 0.6)}, "disabled": {"x0": (0.3, 0.2, 1e-4, 0.9, 0.6)}}
    assert [(state, round(value, 3)) for value, state, _ in margins.margins([off], readings)] == [
        ("disabled", 100.0)]


@pytest.mark.parametrize("values", [(31.0, 12.0), (12.0, 31.0)])
def test_least_in_both_orders(values):
    assert margins.least(rows_of(*values))[0] == 12.0
    with pytest.raises(ValueError, match="no margin of pair"):
        margins.least(rows_of(*values), "pair")


def texts(found):
    return [text for _, text in found]


@pytest.mark.parametrize("kwargs, missed", [
    ({"cascode": 29.99}, ["M3A (x0) 30.0 mV enabled at ff_hot"]),
    ({"cascode": 30.0}, []),
    ({"pair": 29.9}, ["M1 (x1) 29.9 mV enabled at ff_hot"]),
    ({"tail": 29.9}, ["MT (x2) 29.9 mV disabled at ff_hot"]),
    ({"total": 10.01}, ["load path drop 10.0 mV at ff_hot"]),
    ({"total": 10.0}, []),
    ({"total": 10.01, "corner": "ss_hot"}, []),
])
def test_misses_just_past_each_limit(kwargs, missed):
    assert texts(script.misses(results(**kwargs))) == missed


@pytest.mark.parametrize("order", [("outp", "outm"), ("outm", "outp")])
def test_the_worse_side_sets_the_drop_in_both_orders(order):
    totals = dict(zip(order, (10.5, 2.0)))
    rows, _ = results()["ff_hot"]
    drops = {("enabled", output): drop(total) for output, total in totals.items()}
    assert texts(script.misses({"ff_hot": (rows, drops)})) == ["load path drop 10.5 mV at ff_hot"]


def test_margins_and_drops_against_a_second_run_and_a_hand_calculation(tmp_path):
    found = margins.devices(SMALL)
    rows, drops = margins.run(SMALL, found, margins.resistors(SMALL), TT, str(tmp_path / "run"))

    # the model's own vds and vdss of one cascode finger in a separate operating point
    with open("benches/current.sp") as handle:
        title, _, body = handle.read().partition("\n")
    deck = "\n".join([title, spice.header("tt", 27).rstrip(), f".include {os.path.abspath(SMALL)}",
                      body.split(".control")[0], ".control", "op",
                      "let a = @n.xdut.x5.nsg13_lv_nmos[vds] - @n.xdut.x5.nsg13_lv_nmos[vdss]",
                      'echo "m3a_mv = $&a"', "let i = @n.xdut.x5.nsg13_lv_nmos[ids] + "
                      "@n.xdut.x6.nsg13_lv_nmos[ids]", 'echo "side_a = $&i"', ".endc", ".end"])
    second = spice.run(deck + "\n", str(tmp_path / "second"), ["m3a_mv", "side_a"])
    m3a = next(value for value, state, d in rows if d.name == "x5" and state == "enabled")
    assert m3a == pytest.approx(second["m3a_mv"] * 1e3, abs=0.1)

    # the small netlist wires the load path of OUTM with 5, 3 and 2 ohm
    side = drops["enabled", "outm"]
    current = second["side_a"]
    assert side["feed"] == pytest.approx(5 * current * 1e3, rel=0.02)
    assert side["heads"] == pytest.approx(3 * current * 1e3, rel=0.02)
    assert side["drains"] == pytest.approx(2 * current * 1e3, rel=0.02)


def test_corners_come_from_the_limits_file(tmp_path):
    found = margins.corners("signoff/ifamp.limits.toml")
    assert ("ff_hot", "ff", 125, 1.2) in found and len(found) == 9
    path = tmp_path / "limits.toml"
    path.write_text("kind = [\n")
    with pytest.raises(ValueError, match="no corners to read"):
        margins.corners(str(path))


def test_every_run_is_single_threaded():
    text = margins.deck(SMALL, margins.devices(SMALL), margins.resistors(SMALL), "tt", 27)
    assert re.search(r"^set num_threads=1$", text, re.M)


CORNERS = [("tt", "tt", 27, 1.2), ("ff_hot", "ff", 125, 1.2)]


def test_a_listed_miss_is_known_and_a_listed_name_without_a_miss_fails():
    found = script.misses(results(cascode=25.0, total=18.0))
    assert [name for name, _ in found] == ["ff_hot", "load_path"]
    assert script.verdict(found, {"ff_hot", "load_path"}) == ([], [])
    assert script.verdict(found, {"ff_hot"}) == ([("load_path", "load path drop 18.0 mV at ff_hot")], [])
    assert script.verdict([], {"ff_hot"}) == ([], ["ff_hot"])


def test_crossing_names_are_left_to_the_crossing_grid(tmp_path):
    path = tmp_path / "pending"
    path.write_text("huitile:margins:ff_hot  M3A 24.6 mV\nhuitile:margins:load_path  19.1 mV\n"
                    "huitile:margins:ff_hot_1v08_wcs  pair -23 mV\nhuitile:crossing:ff_hot  not a name of ours\n")
    listed = script.own(pending.listed(str(path), pending.MARGINS), CORNERS)
    assert sorted(listed) == ["ff_hot", "load_path"]
    with pytest.raises(ValueError, match="huitile:margins:ff_cold is listed"):
        script.own({"ff_cold": "a corner that is not one"}, CORNERS)


@pytest.mark.parametrize("text, message", [
    ("huitile:margins:ff_hot  M3A 24.6 mV\nhuitile:margins:ff_hot_1v08_wcs  pair -23 mV\n", None),
    ("", "missed and not listed as huitile:margins:ff_hot"),
    ("huitile:margins:ff_hot  M3A\nhuitile:margins:load_path  19.1 mV\n",
     "huitile:margins:load_path is listed .* but nothing is missed"),
])
def test_the_script_judges_its_misses_against_the_list(tmp_path, monkeypatch, capsys, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    monkeypatch.setattr(script, "measure", lambda *args: {"ff_hot": results(cascode=25.0)["ff_hot"]})
    monkeypatch.setattr(script.margins, "corners", lambda limits: [("ff_hot", "ff", 125, 1.2)])
    monkeypatch.setattr(script, "revision", lambda: "a test")
    code = script.main(["--pending", str(path), "--out", str(tmp_path / "margins.md")])
    out, err = capsys.readouterr()
    assert code == (0 if message is None else 1)
    if message is None:
        assert "known miss, listed as huitile:margins:ff_hot" in out
    else:
        assert re.search(message, err)


@pytest.mark.parametrize("text, message", [
    (None, "no pending list"),
    ("huitile:margins:ff_hot M3A with one space\n", "pending:1: no key and reason"),
])
def test_a_missing_or_garbled_list_fails_before_any_run(tmp_path, monkeypatch, capsys, text, message):
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(script, "measure", lambda *args: pytest.fail("measured"))
    assert script.main(["--pending", str(path), "--out", str(tmp_path / "margins.md")]) == 2
    assert message in capsys.readouterr().err
