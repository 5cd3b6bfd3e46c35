import json
import math
import re

import numpy as np
import pytest

from blocks import ifamp
from scripts import drivers

SIZES = ifamp.sizes()
PROCESS, TEMP = drivers.ISOLATION_CORNER
VDD = drivers.VDD


def step_response(tau, rising, drift_mv=0.0, start=1e-9, stop=12e-9, step=1e-12):
    """An input step at start and an RC response of the gate from the input's half-supply crossing."""
    time = np.arange(0, stop + step / 2, step)
    ramp = np.clip((time - start) / 2e-12, 0, 1)
    source = VDD * (ramp if rising else 1 - ramp)
    t_in = start + 1e-12
    moved = np.where(time > t_in, 1 - np.exp(-(time - t_in) / tau), 0)
    gate = VDD * (moved if rising else 1 - moved)
    gate = gate + drift_mv * 1e-3 * np.clip((time - (stop - 2e-9)) / 2e-9, 0, 1)
    return time, source, gate


@pytest.mark.parametrize("rising", [True, False])
def test_edge_and_switching_time_of_an_rc_step(rising):
    # an RC step: 10 to 90 % in tau ln 9, within 4 mV of 1.2 V after tau ln 300
    tau = 0.5e-9
    time, source, gate = step_response(tau, rising)
    result = drivers.edge(time, source, gate, 0.5e-9, time[-1])
    assert result["rising"] is rising
    assert result["edge_ns"] == pytest.approx(tau * math.log(9) * 1e9, rel=2e-3)
    assert result["switch_ns"] == pytest.approx(tau * math.log(VDD / 4e-3) * 1e9, rel=2e-3)


def test_a_gate_still_moving_before_the_next_edge_fails():
    tau = 0.5e-9
    time, source, gate = step_response(tau, True, drift_mv=0.4)
    drivers.edge(time, source, gate, 0.5e-9, time[-1])
    time, source, gate = step_response(tau, True, drift_mv=0.6)
    with pytest.raises(RuntimeError, match="not settled"):
        drivers.edge(time, source, gate, 0.5e-9, time[-1])


def test_an_edge_that_never_crosses_fails():
    time = np.linspace(0, 10e-9, 1001)
    flat = np.full_like(time, VDD)
    with pytest.raises(RuntimeError, match="no falling crossing"):
        drivers.crossing(time, flat, VDD / 2, 0, rising=False)


def test_worst_edge_in_both_orders():
    slow = {"edge_ns": 0.3, "switch_ns": 0.5}
    fast = {"edge_ns": 0.1, "switch_ns": 0.9}
    assert drivers.worst({"a": slow, "b": fast}) == (0.3, 0.9)
    assert drivers.worst({"a": fast, "b": slow}) == (0.3, 0.9)


def test_isolation_of_each_output_in_both_orders():
    assert drivers.decibels([0.01, 0.001]) == pytest.approx({"outp": 40, "outm": 60})
    assert drivers.decibels([0.001, 0.01]) == pytest.approx({"outp": 60, "outm": 40})


def _row(units, planted_db, switch_ns=0.3):
    return {"units": units, "planted_db": planted_db, "switch_ns": switch_ns}


def test_choice_at_the_knee_in_any_order():
    rows = [_row(1, 50), _row(2, 53), _row(4, 55), _row(8, 55.9), _row(16, 56.3)]
    chosen, gains = drivers.choose(rows)
    assert chosen["units"] == 4 and gains[4] == pytest.approx(0.9)
    assert drivers.choose(rows[::-1])[0]["units"] == 4


def test_choice_just_past_the_knee_and_the_switching_limit():
    assert drivers.choose([_row(1, 50), _row(2, 51.01), _row(4, 52)], knee_db=1)[0]["units"] == 2
    with pytest.raises(RuntimeError, match="no size"):
        drivers.choose([_row(1, 50), _row(2, 51), _row(4, 52)], knee_db=1)
    limit = drivers.SWITCHING_LIMIT_NS
    rows = [_row(1, 50, limit + 0.01), _row(2, 50.5), _row(4, 50.8)]
    assert drivers.choose(rows)[0]["units"] == 2
    rows[0]["switch_ns"] = limit
    assert drivers.choose(rows)[0]["units"] == 1


def _record(**change):
    record = drivers.record_of(1, 8)
    for key, value in change.items():
        kind, field = key.split("__")
        record[kind][field] = value
    return record


def test_unit_limits():
    drivers.check(_record(nmos__w="0.64u"))
    with pytest.raises(ValueError, match="under the least 0.32u"):
        drivers.check(_record(nmos__w="0.63u"))
    with pytest.raises(ValueError, match="1 finger"):
        drivers.check(_record(pmos__w="2u", pmos__fingers=1))
    with pytest.raises(ValueError, match="grid"):
        drivers.check(_record(pmos__w="2.002u"))


@pytest.mark.parametrize("change, words", [
    (lambda r: r.pop("pmos"), "pmos lacks"),
    (lambda r: r["nmos"].pop("l"), "nmos lacks"),
    (lambda r: r.pop("last"), "last lacks"),
    (lambda r: r["first"].update(pmos_units=0), "no positive whole number"),
    (lambda r: r["last"].update(nmos_units="8"), "no positive whole number"),
    (lambda r: r["last"].update(nmos_units=True), "no positive whole number"),
])
def test_drivers_file_refused(tmp_path, change, words):
    record = json.loads(open(drivers.DRIVERS).read())
    change(record)
    path = tmp_path / "drivers.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match=words):
        drivers.load(str(path))


def test_garbled_or_missing_drivers_file_refused(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"nmos": {"w": "2u"')
    for path in (garbled, tmp_path / "missing.json"):
        with pytest.raises(ValueError, match="no drivers to read"):
            drivers.load(str(path))


def test_drivers_file_says_it_is_generated():
    with open(drivers.DRIVERS) as handle:
        assert "scripts/drivers.py" in handle.read(200)
    record = drivers.load()
    units = drivers.check(record)
    assert units["nmos"].fingers >= 2 and units["nmos"].finger_nm >= 320
    assert units["pmos"].fingers >= 2 and units["pmos"].finger_nm >= 320


def test_netlist_ports_in_any_order(tmp_path):
    text = drivers.subcircuit(drivers.load())
    shuffled = tmp_path / "shuffled.spice"
    shuffled.write_text(text.replace("EN ENB ENO ENBO VCAS VSS", "VSS vcas ENBO ENO ENB EN", 1))
    assert drivers.ports_of(str(shuffled)) == ["VSS", "VCAS", "ENBO", "ENO", "ENB", "EN"]
    short = tmp_path / "short.spice"
    short.write_text(text.replace("EN ENB ENO ENBO VCAS VSS", "EN ENB ENO ENBO VSS", 1))
    with pytest.raises(ValueError, match="ports EN ENB ENO ENBO VSS"):
        drivers.ports_of(str(short))
    other = tmp_path / "other.spice"
    other.write_text(text.replace("ifamp_drivers", "drivers"))
    with pytest.raises(ValueError, match="0 subcircuits"):
        drivers.ports_of(str(other))
    with pytest.raises(ValueError, match="no drivers netlist"):
        drivers.ports_of(str(tmp_path / "missing.spice"))


def test_netlist_in_place_of_the_schematic_inverters(tmp_path):
    text = drivers.subcircuit(drivers.load())
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(text.replace("EN ENB ENO ENBO VCAS VSS", "VSS VCAS ENBO ENO ENB EN", 1))
    couplings = drivers.CASES["planted"]
    own = drivers.isolation(SIZES, PROCESS, TEMP, couplings, str(tmp_path / "own"), record=drivers.load())
    given = drivers.isolation(SIZES, PROCESS, TEMP, couplings, str(tmp_path / "given"), netlist=str(netlist))
    assert given == pytest.approx(own, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="known miss: the plan's 45.8 dB was read on the second-cut core; the core "
                   "sized at 0.68 V reads 46.5 dB at each output with the 0.5 um driver")
def test_planted_case_and_its_twin_with_the_plans_driver(tmp_path):
    # finding 17: 2 fF from XA to ENB leaves under 46 dB at each output with a
    # 0.5 um driver pmos, and the mirror twin over 100 dB
    planted = drivers.isolation(SIZES, PROCESS, TEMP, drivers.CASES["planted"], str(tmp_path / "planted"),
                                record=drivers.WEAK, ignore_layout=True)
    twin = drivers.isolation(SIZES, PROCESS, TEMP, drivers.CASES["twin"], str(tmp_path / "twin"),
                             record=drivers.WEAK, ignore_layout=True)
    assert max(planted.values()) < 46 and min(planted.values()) > 45
    assert min(twin.values()) > 100


def test_planted_case_and_its_twin_with_the_chosen_drivers(tmp_path):
    planted = drivers.isolation(SIZES, PROCESS, TEMP, drivers.CASES["planted"], str(tmp_path / "planted"),
                                record=drivers.load())
    twin = drivers.isolation(SIZES, PROCESS, TEMP, drivers.CASES["twin"], str(tmp_path / "twin"),
                             record=drivers.load())
    assert min(planted.values()) > 46 and min(twin.values()) > 100
    with open("doc/ifamp_drivers.md") as handle:
        text = handle.read()
    last = drivers.load()["last"]["pmos_units"]
    rows = re.findall(rf"^\| {last} \| [^|]+\| [^|]+\| ([0-9.]+) / ([0-9.]+) \|", text, re.M)
    assert len(rows) == 1
    assert planted["outp"] == pytest.approx(float(rows[0][0]), abs=0.02)
    assert planted["outm"] == pytest.approx(float(rows[0][1]), abs=0.02)


def test_edge_times_against_the_hand_calculation(tmp_path):
    # 2.2 R C with R from a DC sweep of the driver output and C from the gate
    # load at the operating point; the 0.5 um driver's pmos is half as strong
    # as its nmos, so a swapped edge misses by about 2
    estimate = drivers.hand(SIZES, PROCESS, TEMP, str(tmp_path / "hand"), record=drivers.WEAK,
                            ignore_layout=True)
    simulated = drivers.toggle(SIZES, PROCESS, TEMP, str(tmp_path / "toggle"), record=drivers.WEAK,
                               ignore_layout=True)
    assert simulated["enable", "en"]["rising"] and not simulated["disable", "en"]["rising"]
    assert 60e-15 < estimate["rise"]["c_mean"] < 90e-15
    for direction, label in (("rise", "enable"), ("fall", "disable")):
        for figure in ("edge_ns", "switch_ns"):
            ratio = simulated[label, "en"][figure] / estimate[direction][figure]
            assert 0.7 < ratio < 1 / 0.7, f"{direction} {figure}: {ratio:.2f}"
    assert simulated["enable", "en"]["edge_ns"] > 1.6 * simulated["disable", "en"]["edge_ns"]
