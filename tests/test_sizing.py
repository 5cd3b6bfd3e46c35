import json
import math
import re
from concurrent.futures import ProcessPoolExecutor

import numpy as np
import pytest

from blocks import ifamp
from huitile import core, coresim, gmid, handcalc
from huitile.spice import CORNERS
from scripts import sizing

SIZES = ifamp.sizes()
WIRING = SIZES["wiring_fF"]


def _figures(args):
    process, temp, folder = args
    return (process, temp), coresim.corner_figures(SIZES, process, temp, folder, wiring=WIRING)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    base = tmp_path_factory.mktemp("corners")
    with ProcessPoolExecutor(3) as pool:
        return dict(pool.map(_figures, [(p, t, str(base / f"{p}{t}")) for p, t in CORNERS]))


def test_every_conducting_device_saturated_at_every_corner(figures):
    names = {name for row in figures.values() for name in row if name.startswith("margin_")}
    assert {"margin_enabled_mt", "margin_enabled_m1", "margin_enabled_m3a", "margin_disabled_m5a"} <= names
    for corner, row in figures.items():
        for name in names:
            assert row[name] * 1e3 >= 30, f"{name} at {corner}: {row[name] * 1e3:.1f} mV"


def test_core_meets_the_targets_with_the_wiring(figures):
    assert min(row["gain_db"] for row in figures.values()) >= 9
    assert min(row["f3db_hz"] for row in figures.values()) >= 2.5e9
    assert figures["ff", 125]["enabled_ma"] <= 2.4
    assert figures["ff", 125]["disabled_ma"] == pytest.approx(figures["ff", 125]["enabled_ma"], abs=1e-3)


@pytest.mark.parametrize("corner", ["tt", SIZES["worst_corner"]])
def test_hand_estimates_against_simulation(figures, tmp_path, corner):
    process, temp = gmid.CORNERS[corner]
    resistance = sizing.resistance(SIZES["load"], temp, str(tmp_path / "rppd"))
    estimate = handcalc.estimate(SIZES, gmid.load("nmos", corner), temp, resistance, WIRING)
    simulated = figures[process, temp]
    assert estimate["gain_db"] == pytest.approx(simulated["gain_db"], abs=1)
    assert estimate["f3db_hz"] == pytest.approx(simulated["f3db_hz"], rel=0.15)
    assert estimate["noise_nv"] == pytest.approx(simulated["noise_nv"], rel=0.2)
    assert estimate["enabled_ma"] == pytest.approx(simulated["enabled_ma"], rel=0.1)


def test_one_cold_corner_repeats_the_spread_report(tmp_path):
    with open("doc/ifamp_spread.md") as handle:
        rows = re.findall(r"^\| units \| sf_cold \|.*\| ([0-9.]+) \|$", handle.read(), re.M)
    assert len(rows) == 1
    residuals = coresim.spread(core.netlist(SIZES), SIZES["ibias_ua"], "sf", -40, range(1, 201),
                               str(tmp_path), jobs=4)
    assert coresim.summary(residuals)["worse"]["sigma35_db"] == pytest.approx(float(rows[0]), abs=1)


def test_spread_repeats_the_second_cut(tmp_path):
    # the plan's figures for the second cut at sf, -40 degC over seeds 1 to 400:
    # 29.1 dB at 3.5 standard deviations, a median of 42.4 dB and ten 40-seed
    # blocks whose worst runs range from 30.5 to 36.8 dB
    with open("tests/fixtures/feasibility/ifamp_core.cir") as handle:
        netlist = handle.read()
    # the second cut was run with its inputs at 0.75 V
    residuals = coresim.spread(netlist, 88, "sf", -40, range(1, 401), str(tmp_path), jobs=4, vicm=0.75)
    result = coresim.summary(residuals)["worse"]
    assert result["sigma35_db"] == pytest.approx(29.1, abs=0.05)
    assert result["median_db"] == pytest.approx(42.4, abs=0.1)
    blocks = [coresim.summary(residuals[k:k + 40])["worse"]["worst_db"] for k in range(0, 400, 40)]
    assert min(blocks) == pytest.approx(30.5, abs=0.05) and max(blocks) == pytest.approx(36.8, abs=0.05)


def test_isolation_summary_by_hand():
    # residuals of 0.01 and 0.02: rms 0.01581, 3.5 of it is 0.05534 or 25.14 dB
    residuals = np.array([[0.01, 0.02], [0.02, 0.01]])
    result = coresim.summary(residuals)
    assert result["outp"]["sigma35_db"] == pytest.approx(25.14, abs=0.01)
    assert result["outp"]["worst_db"] == pytest.approx(33.98, abs=0.01)
    assert result["worse"]["worst_db"] == pytest.approx(33.98, abs=0.01)
    assert result["worse"]["median_db"] == pytest.approx(33.98, abs=0.01)
    swapped = coresim.summary(residuals[:, ::-1])
    assert swapped["outm"] == result["outp"] and swapped["worse"] == result["worse"]


def test_spread_parser_refuses_missing_and_short_runs():
    good = "enabled 1 1 1 1 1 2 2 2 2\ndisabled 1 0.01 0.02 0.01 0.01 0.02 0.02 0.02 0.04\n"
    assert coresim.parse_spread(good, [1])[0].tolist() == pytest.approx([0.02, 0.02])
    with pytest.raises(RuntimeError, match="seed 2 gave no result"):
        coresim.parse_spread(good, [1, 2])
    with pytest.raises(RuntimeError, match="magnitudes"):
        coresim.parse_spread("enabled 1 1 1 1\n", [1])


def test_targets_from_the_limits(tmp_path):
    goal = sizing.targets("signoff/ifamp.limits.toml")
    assert goal["gain_db"] == 9 and goal["f3db_hz"] == 2.5e9 and goal["current_ma"] == pytest.approx(2.4)
    missing = tmp_path / "limits.toml"
    missing.write_text('[[spec]]\nname = "gain"\nmin = 8\n')
    with pytest.raises(ValueError, match="bandwidth"):
        sizing.targets(str(missing))


@pytest.mark.parametrize("change, words", [
    (lambda r: r.pop("cascode"), "cascode lacks"),
    (lambda r: r["pair"].pop("l"), "pair lacks"),
    (lambda r: r["tail"].update(units=0), "no positive whole number"),
    (lambda r: r.update(ibias_ua="88"), "ibias_ua is not a positive number"),
    (lambda r: r["pair"].update(units=2), "ABBA/BAAB"),
    (lambda r: r["cascode"].update(units=3), "no pattern"),
])
def test_sizes_refused(tmp_path, change, words):
    record = json.loads(open(ifamp.SIZES).read())
    change(record)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match=words):
        ifamp.sizes(str(path))


def test_garbled_or_missing_sizes_refused(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ pair")
    for path in (garbled, tmp_path / "missing.json"):
        with pytest.raises(ValueError, match="no sizes to read"):
            ifamp.sizes(str(path))


def test_cells_follow_the_sizes():
    pair = ifamp.pair()
    unit = pair.devices["A"].unit
    assert (unit.w_nm / 1000, unit.l_nm / 1000, unit.fingers) == (
        float(SIZES["pair"]["w"][:-1]), float(SIZES["pair"]["l"][:-1]), SIZES["pair"]["fingers"])
    assert pair.currents["TAIL"] == SIZES["tail_ua_ff_hot"]
    cascode = ifamp.cascode()
    letters = "".join(cascode.segments).replace("/", "")
    assert all(letters.count(letter) == SIZES["cascode"]["units"] for letter in "ABCDEFGH")


def test_crossing_at_ff_hot_against_hand_figure(figures, tmp_path):
    # at ff, 125 degC the cascode drains sit one load drop below VDD, so a
    # resistor corner moves their margin by the load current times the change
    # of the load, and the high corner must give the higher gain
    crossed = sizing.crossings(SIZES, str(tmp_path), WIRING, 2, [("ff", 125, "res_wcs"), ("ff", 125, "res_bcs")])
    typical = figures["ff", 125]
    load = {resistor: sizing.resistance(SIZES["load"], 125, str(tmp_path / resistor), resistor)
            for resistor in ("res_typ", "res_wcs", "res_bcs")}
    current = (typical["enabled_ma"] * 1e-3 - SIZES["ibias_ua"] * 1e-6) / 2
    for resistor in ("res_wcs", "res_bcs"):
        row = crossed[f"ff_hot {resistor}"]
        hand = -current * (load[resistor] - load["res_typ"])
        assert row["margin_enabled_m3a"] - typical["margin_enabled_m3a"] == pytest.approx(hand, rel=0.1)
        assert row["enabled_ma"] == pytest.approx(typical["enabled_ma"], rel=1e-3)
    high, low = crossed["ff_hot res_wcs"], crossed["ff_hot res_bcs"]
    assert sizing.row_margin(high)[0] < sizing.row_margin(low)[0]
    ratio_db = 20 * math.log10(load["res_wcs"] / load["res_bcs"])
    assert 0.5 * ratio_db < high["gain_db"] - low["gain_db"] < ratio_db
    assert high["f3db_hz"] < low["f3db_hz"]


def _row(gain=10.0, f3db=3e9, current=2.3, **margins):
    margins = margins or {"enabled_m3a": 0.05, "disabled_m1": 0.06}
    return dict({"gain_db": gain, "f3db_hz": f3db, "enabled_ma": current},
                **{f"margin_{name}": value for name, value in margins.items()})


def _crossings(**changes):
    rows = {sizing.point_name(point): _row() for point in sizing.CROSSINGS}
    rows.update(changes)
    return rows


@pytest.mark.parametrize("row, cell", [
    (_row(gain=8.99), "8.99 (missed)"), (_row(gain=9.0), "| 9.00 |"),
    (_row(f3db=2.499e9), "2.50 (missed)"), (_row(f3db=2.5e9), "| 2.50 |"),
    (_row(current=2.401), "2.401 (missed)"), (_row(current=2.4), "| 2.400 |"),
    (_row(enabled_m3a=0.0299), "29.9 (missed)"), (_row(enabled_m3a=0.03), "| 30.0 |"),
])
def test_crossing_table_marks_each_target_just_past_its_limit(row, cell):
    goal = sizing.targets("signoff/ifamp.limits.toml")
    lines, misses = sizing.crossing_table(_crossings(**{"ff_hot res_wcs": row}), goal)
    marked = [line for line in lines if "(missed)" in line]
    if "missed" in cell:
        assert len(marked) == 1 and cell in marked[0] and marked[0].startswith("| ff, 125 °C | high (res_wcs) |")
        assert len(misses) == 1 and misses[0].endswith("at ff, 125 °C with res_wcs")
    else:
        assert not marked and not misses and any(cell in line for line in lines)


def test_crossing_table_refuses_a_missing_crossing():
    goal = sizing.targets("signoff/ifamp.limits.toml")
    rows = _crossings()
    del rows["ss_hot res_bcs"]
    with pytest.raises(ValueError, match="no figures for the crossings ss_hot res_bcs"):
        sizing.crossing_table(rows, goal)
    with pytest.raises(ValueError, match="without saturation margins"):
        sizing.row_margin({"gain_db": 9.5})


def test_least_and_greatest_picked_in_both_orders():
    assert sizing.row_margin(_row(enabled_m3a=0.02, disabled_m1=0.04)) == (20.0, "enabled_m3a")
    assert sizing.row_margin(_row(enabled_m3a=0.04, disabled_m1=0.02)) == (20.0, "disabled_m1")
    first = {"a": _row(gain=9.5, f3db=2.6e9, current=2.1, enabled_m3a=0.02),
             "b": _row(gain=9.1, f3db=2.9e9, current=2.3, enabled_m3a=0.04)}
    second = {"a": first["b"], "b": first["a"]}
    assert sizing.extremes(first) == ("gain 9.10 dB (b), f3db 2.60 GHz (a), current 2.300 mA (b), "
                                      "margin 20.0 mV (enabled_m3a, a)")
    assert sizing.extremes(second) == ("gain 9.10 dB (a), f3db 2.60 GHz (b), current 2.300 mA (a), "
                                       "margin 20.0 mV (enabled_m3a, b)")
    found = [("x", "gain", 0.1), ("y", "gain", 0.2), ("y", "margin", 0.05)]
    assert sizing.describe(found) == "gain at y, margin at y"
    assert sizing.describe(found[::-1]) == "gain at y, margin at y"
    assert sizing.distance(found) == sizing.distance(found[::-1]) == 0.2
    assert sizing.distance([]) == 0


def test_corners_keep_the_margin_guard_and_crossings_the_target():
    goal = sizing.targets("signoff/ifamp.limits.toml")
    assert sizing.check({"ff_hot": _row(enabled_m3a=0.0349)}, {}, goal)[0][:2] == ("ff_hot", "margin")
    assert sizing.check({"ff_hot": _row(enabled_m3a=0.035)}, {}, goal) == []
    assert sizing.check({}, {"ff_hot res_wcs": _row(enabled_m3a=0.0301)}, goal) == []
    assert sizing.check({}, {"ff_hot res_wcs": _row(enabled_m3a=0.0299)}, goal)[0][:2] == ("ff_hot res_wcs", "margin")
    # the current is judged at ff, 125 degC among the corners, and at every crossing
    assert sizing.check({"ss_hot": _row(current=2.5)}, {}, goal) == []
    assert sizing.check({}, {"ss_hot res_bcs": _row(current=2.5)}, goal)[0][:2] == ("ss_hot res_bcs", "current")
    gain = sizing.check({"ss_hot": _row(gain=8.0)}, {}, goal)[0][2]
    assert gain == pytest.approx(1 - 10 ** (-1 / 20))
    assert sizing.meets({"ff_hot": _row(gain=8.0, enabled_m3a=0.01), "ss_hot": _row(f3db=2e9)}, goal) == [
        "gain", "bandwidth", "margin"]


def test_crossings_of_garbled_or_missing_input_fail(tmp_path):
    args = ["--signoff", str(tmp_path), "--work", str(tmp_path / "work"), "--crossings-of"]
    with pytest.raises(FileNotFoundError):
        sizing.main(args + [ifamp.SIZES])
    (tmp_path / "netlists").mkdir()
    pair, cascode = (tmp_path / "netlists" / f"{cell}.spice" for cell in ("ifamp_pair", "ifamp_cascode"))
    pair.write_text("C0 XA VSS 1f\nC1 XB__2 VSS 1f\n")
    cascode.write_text("C0 XA VSS 1f\nC1 XB VSS 1f\nC2 OUTP VSS 1f\n")
    with pytest.raises(ValueError, match="no wiring capacitance on OUTM"):
        sizing.main(args + [ifamp.SIZES])
    cascode.write_text("C0 XA VSS 1f\nC1 XB VSS 1f\nC2 OUTP VSS 1f\nC3 OUTM VSS 1e-15\n")
    garbled = tmp_path / "sizes.json"
    garbled.write_text("{ pair")
    for path in (garbled, tmp_path / "missing.json"):
        with pytest.raises(ValueError, match="no sizes to read"):
            sizing.main(args + [str(path)])
