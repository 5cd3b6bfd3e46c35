import re

import pytest

from blocks import sweep
from huitile import netlister, primitives, routing
from huitile.tiler import tile
from huitile.units import nmos

NETS = {"DA": "DA", "DB": "DB", "S": "S", "B": "VSS"}
UNIT = nmos("4u", "0.13u", 2)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


@pytest.mark.parametrize("pattern, counts, words", [
    ("AAAA", None, "no unit of B"),
    ("BB/BB", None, "no unit of A"),
    ("ABC", None, "names C"),
    ("AbB", None, "'b' is not an upper-case letter"),
    ("", None, "empty pattern"),
    (None, (0, 3), "A 0 units"),
    (None, (1, 0), "B 0 units"),
    (None, (1, -2), "B -2 units"),
    (None, (1, 2, 3), "two whole numbers"),
    (None, (1, 2.0), "two whole numbers"),
    (None, (True, 2), "two whole numbers"),
    (None, None, "a pattern or unit counts"),
    ("BAB", (1, 3), "holds 1:2 units, not the 1:3 given"),
    ("BABB", (3, 1), "holds 1:3 units, not the 3:1 given"),
])
def test_refused_mirrors(pattern, counts, words):
    with pytest.raises(ValueError, match=words.replace("(", r"\(")):
        primitives.mirror("bad", UNIT, pattern, NETS, counts=counts)


@pytest.mark.parametrize("rows", [0, -1, True, 1.5, "2", None])
@pytest.mark.parametrize("pattern, counts", [(None, (1, 3)), ("BAB", None)])
def test_refused_rows(rows, pattern, counts):
    with pytest.raises(ValueError, match=rf"^bad: mirror rows .* got {re.escape(repr(rows))}$"):
        primitives.mirror("bad", UNIT, pattern, NETS, counts=counts, rows=rows)


def test_rows_just_inside_the_limit():
    assert primitives.mirror("m", UNIT, None, NETS, counts=(1, 3), rows=1).segments == ["BABB"]
    assert primitives.mirror("m", UNIT, None, NETS, counts=(2, 2), rows=2).segments[0].count("/") == 1


def test_ports_and_diode_in_the_netlist():
    array = primitives.mirror("m", UNIT, "BAB", NETS, unit_ua=50)
    assert array.ports == ["DA", "DB", "S", "VSS"]
    assert array.currents == {"S": 150, "DA": 50, "DB": 100}
    lines = devices(netlister.subckt(tile(array)))
    real = [fields for fields in lines if not fields[0].startswith("XMDUM")]
    assert [fields[1:5] for fields in real] == [["DB", "DA", "S", "VSS"], ["DA", "DA", "S", "VSS"],
                                                ["DB", "DA", "S", "VSS"]]


def test_counts_take_the_least_centroid_pattern():
    array = primitives.mirror("m", UNIT, (1, 3), NETS)
    assert array.segments == ["BABB"]
    assert array.notes == {"pattern": "BABB", "pattern_centroid_distance": pytest.approx(2 / 3)}
    assert primitives.mirror("m", UNIT, None, NETS, counts=(2, 5)).notes["pattern_centroid_distance"] == 0
    assert primitives.mirror("m", UNIT, "BABB", NETS, counts=(1, 3)).notes == {}


def test_tail_mirror_is_one_diode_in_the_centre_of_24():
    array = sweep.CELLS["mirror_tail_1to24"]()
    assert array.segments == ["BBBBB/BBBBB/BBABB/BBBBB/BBBBB"]
    assert array.notes["pattern_centroid_distance"] == 0
    unit = array.devices["A"].unit
    assert (unit.w_nm, unit.l_nm, unit.fingers) == (8000, 500, 2)
    plan = routing.route(tile(array))
    assert plan.report["pattern"] == array.segments[0]
    assert plan.report["centroid_distance_um"] < 0.2


def test_diode_gate_drawn_to_its_drain_track():
    # the gate straps of every A unit land on the DA track above the row, and the
    # DA trunk joins that track to the drain track below, inside the cell
    tiling = tile(primitives.mirror("m", UNIT, "BAB", NETS))
    router = routing._Router(tiling)
    router.run()
    diode = [p for p in tiling.units() if p.letter == "A"][0]
    gate_straps = [s for s in router.straps if s.kind == "gate" and s.net == "DA"]
    assert {s.x for s in gate_straps} >= {diode.column_x(1)}
    assert {(0, "top", "DA"), (0, "bottom", "DA")} <= set(router.track_box)
    trunk = [x for (net, _), x in router.trunk_x.items() if net == "DA"]
    assert trunk
    lo, hi = router.spans["DA"]
    assert lo <= router.track_box[0, "bottom", "DA"][1] and hi >= router.track_box[0, "top", "DA"][3]
