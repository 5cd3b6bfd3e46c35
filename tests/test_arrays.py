import pytest

from blocks import sweep
from huitile import netlister, primitives, rings, routing, rules
from huitile.tiler import Array, Device, Resistor, tile
from huitile.units import nmos, pmos, rppd

LOAD = {"A": ("C", "DA"), "B": ("C", "DB")}


def plan_of(name):
    return routing.route(tile(sweep.CELLS[name]()))


def instances(array):
    return [line.split() for line in netlister.subckt(tile(array)).splitlines() if line.startswith("X")]


def test_pmos_array_gets_an_nwell_ring_covered_by_nwell():
    plan = plan_of("pmos_pair_abba_baab_f2")
    assert not [loop for loop in plan.loops if loop[0] == "pSD"]
    outer = [o for layer, o, _ in plan.loops if layer == "Activ"][0]
    wells = [b[1:] for b in plan.boxes if b[0] == "NWell"]
    assert wells == [(outer[0] - 240, outer[1] - 240, outer[2] + 240, outer[3] + 240)]
    assert ("Metal1.pin", "VDD") == plan.labels[-1][:2] or \
        ("Metal1.pin", "VDD") in [label[:2] for label in plan.labels]


def test_nmos_array_keeps_its_ptap_ring():
    plan = plan_of("pair_abba_baab_f2")
    assert [loop for loop in plan.loops if loop[0] == "pSD"]
    assert not [b for b in plan.boxes if b[0] == "NWell"]


@pytest.mark.parametrize("cell", ["pmos_pair_abba_baab_f2", "pmos_quad_abcd_dcba_f2"])
def test_every_pmos_within_latchup_distance_of_its_ring(cell):
    plan = plan_of(cell)
    inner = [i for layer, _, i in plan.loops if layer == "Activ"][0]
    for item in plan.pcells:
        x1, y1, x2, y2 = item["extent"]
        for x in (x1, x2):
            for y in (y1, y2):
                assert min(x - inner[0], inner[2] - x, y - inner[1], inner[3] - y) \
                    <= rings.NWELL.latchup.value


def test_pmos_dummies_on_the_well_net():
    lines = instances(sweep.CELLS["pmos_pair_abab_f3"]())
    dummies = [fields for fields in lines if fields[0].startswith("XMDUM")]
    assert len(dummies) == 2
    for fields in dummies:
        assert fields[2] == fields[3] == fields[4] == "VDD" and fields[5] == "sg13_lv_pmos"


def test_one_ring_kind_for_an_array():
    devices = {"A": Device("A", nmos("2u", "0.13u", 2), "DA", "G", "S"),
               "B": Device("B", pmos("2u", "0.13u", 2), "DB", "G", "S")}
    with pytest.raises(ValueError, match="rings of two kinds"):
        routing.route(tile(Array("mixed", devices, ["AB"], "VSS", ["DA", "DB", "G", "S", "VSS"])))


def test_resistor_netlist_and_dummies():
    lines = instances(sweep.CELLS["rppd_pair_abba_w1"]())
    assert [fields[:4] for fields in lines] == [
        ["XRDUM_0_0", "VSS", "VSS", "VSS"], ["XRA_0_1", "C", "DA", "VSS"],
        ["XRB_0_2", "C", "DB", "VSS"], ["XRB_0_3", "C", "DB", "VSS"],
        ["XRA_0_4", "C", "DA", "VSS"], ["XRDUM_0_5", "VSS", "VSS", "VSS"]]
    assert all(fields[4:] == ["rppd", "w=1u", "l=1.8u", "b=0", "m=1"] for fields in lines)


def test_resistors_spaced_for_salblock_and_extblock():
    tiling = tile(sweep.CELLS["rppd_ab_ba"]())
    for row in tiling.rows:
        for left, right in zip(row, row[1:]):
            gap = right.x - (left.x + left.unit.width) - 2 * rules.RPPD_BLOCK_EXTENSION
            assert gap == max(rules.SALBLOCK_SPACE.value, rules.EXTBLOCK_SPACE.value)
    assert not any(any(joins) for joins in tiling.shared)


def test_resistor_heads_drop_to_the_channel_beyond_them():
    # a straight unit has a head at each end, a bent one both at the bottom
    router = routing._ResistorRouter(tile(sweep.CELLS["rppd_pair_abba_w1"]()))
    router.run()
    sides = {(s.net, s.side) for s in router.straps}
    assert sides == {("C", "bottom"), ("DA", "top"), ("DB", "top"), ("VSS", "top"), ("VSS", "bottom")}
    bent = routing._ResistorRouter(tile(sweep.CELLS["rppd_bent_b1"]()))
    bent.run()
    assert {s.side for s in bent.straps} == {"bottom"}
    unit = rppd("1u", "1.8u", 1)
    assert unit.width == 2180 and unit.height == 2800
    assert unit.heads() == [("a", 500, "bottom"), ("b", 1680, "bottom")]


def test_load_tracks_follow_the_current():
    plan = plan_of("rppd_pair_abba_w1")
    widths = plan.report["track_width_nm"]
    # 2310 uA of C at 1 mA/um of Metal3 at 125 degC
    assert widths["0:bottom:C"] == 2310
    assert widths["0:top:DA"] == widths["0:top:DB"] == 1155


@pytest.mark.parametrize("devices, words", [
    ({"A": Resistor("A", rppd("1u", "1.8u"), "P", "M"), "B": Device("B", nmos("2u", "0.13u", 2), "D", "G", "S")},
     "resistors and transistors in one array"),
    ({"A": Device("A", nmos("2u", "0.13u", 2), "D", "G", "S"), "B": Resistor("B", rppd("1u", "1.8u"), "P", "M")},
     "resistors and transistors in one array"),
    ({"A": Resistor("A", rppd("1u", "1.8u"), "P", "M"), "B": Resistor("B", rppd("1u", "2u"), "P", "N")},
     "share the length of their body"),
    ({"A": Resistor("A", rppd("1u", "1.8u", 2), "P", "M")}, "no bend or one bend"),
])
def test_refused_resistor_arrays(devices, words):
    nets = sorted({n for d in devices.values() for n in d.nets.values()} | {"VSS"})
    with pytest.raises(ValueError, match=words):
        routing.route(tile(Array("bad", devices, ["".join(devices)], "VSS", nets)))


def test_resistor_primitive_joins_units_of_a_device_in_parallel():
    array = primitives.resistors("r", rppd("1u", "1.8u"), "BAB", LOAD, "VSS", ["DA", "DB", "C", "VSS"],
                                 current_ua={"A": 100, "B": 200})
    assert array.currents == {"C": 300, "DA": 100, "DB": 200}
    lines = [fields for fields in instances(array) if not fields[0].startswith("XRDUM")]
    assert [fields[1:3] for fields in lines] == [["C", "DB"], ["C", "DA"], ["C", "DB"]]


def test_head_vias_carry_the_unit_current():
    # 1155 uA a device in two units is 578 uA a head, three Via1 at 200 uA each
    # at 125 degC; a 1 um head holds two across, so a second row is drawn
    router = routing._ResistorRouter(tile(sweep.CELLS["rppd_pair_abba_w1"]()))
    plan = router.run()
    via1 = [b[1:] for b in plan.boxes if b[0] == "Via1"]
    for strap in router.straps:
        if strap.net not in ("DA", "DB"):
            continue
        near = [v for v in via1 if abs((v[0] + v[2]) / 2 - strap.x) < 500
                and (v[1] > router.bases[0] + router.height) == (strap.side == "top")]
        assert len(near) == 4
    assert rules.via_count(1155 / 2) == 3
