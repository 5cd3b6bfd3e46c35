import pytest

from blocks import ifamp
from huitile import rules
from huitile.tiler import Array, Device, tile
from huitile.units import nmos


def array(devices, pattern, ports=None):
    nets = sorted({n for d in devices.values() for n in (d.drain, d.gate, d.source)} | {"VSS"})
    return Array("test", devices, [pattern] if isinstance(pattern, str) else pattern, "VSS",
                 ports or nets)


def test_end_dummies_on_bulk_in_every_row():
    tiling = tile(ifamp.pair())
    for row in tiling.rows:
        assert row[0].dummy and row[-1].dummy
        assert not any(p.dummy for p in row[1:-1])
        for dummy in (row[0], row[-1]):
            assert dummy.nets["g"] == "VSS" and dummy.nets["s"] == "VSS"
            assert dummy.nets["d"] == "TAIL"
            assert dummy.unit.l_nm == tiling.array.devices["A"].unit.l_nm
            assert dummy.unit.finger_nm == tiling.array.devices["A"].unit.finger_nm


def test_shared_contacts_land_on_each_other():
    tiling = tile(ifamp.pair())
    row = tiling.rows[0]
    assert all(tiling.shared[0])
    for left, right in zip(row, row[1:]):
        assert left.column_x(left.unit.fingers if not left.flipped else 0) == \
            right.column_x(0 if not right.flipped else right.unit.fingers)


def test_unequal_finger_widths_are_never_merged():
    wide, narrow = nmos("12u", "0.13u", 2), nmos("8u", "0.13u", 2)
    tiling = tile(array({"A": Device("M1", wide, "DA", "GA", "S"),
                         "B": Device("M2", narrow, "DB", "GB", "S")}, "AB"))
    a, b = tiling.rows[0][1], tiling.rows[0][2]
    assert tiling.shared[0][1] is False
    assert b.x - (a.x + a.unit.width) == rules.ACTIV_SPACE.value


def test_unequal_lengths_are_never_merged():
    short, long_ = nmos("12u", "0.13u", 2), nmos("12u", "0.2u", 2)
    tiling = tile(array({"A": Device("M1", short, "DA", "GA", "S"),
                         "B": Device("M2", long_, "DB", "GB", "S")}, "AB"))
    assert tiling.shared[0][1] is False


def test_different_nets_break_the_diffusion():
    unit = nmos("3u", "0.13u", 3)
    tiling = tile(array({"A": Device("M1", unit, "X", "GA", "SA"),
                         "B": Device("M2", unit, "Y", "GB", "SB")}, "AB"))
    assert tiling.shared[0][1] is False


def test_odd_fingers_are_flipped_to_share():
    unit = nmos("3u", "0.13u", 3)
    tiling = tile(array({"A": Device("M1", unit, "X", "GA", "T"),
                         "B": Device("M2", unit, "Y", "GB", "T")}, "ABAB"))
    row = tiling.rows[0]
    assert [p.flipped for p in row[1:-1]] == [True, False, True, False]
    assert tiling.shared[0] == [True, True, False, True, True]
    assert row[1].end_net("right") == row[2].end_net("left") == "T"


def test_cascode_quads_are_mirror_images():
    tiling = tile(ifamp.cascode())
    row = tiling.rows[0]
    letters = [p.letter or "-" for p in row]
    side = len(row) // 2 - 2
    assert "".join(letters) == "-" + "ABCDDCBADCBAABCD"[:side] + "--" + "HGFEEFGHEFGHHGFE"[:side] + "-"
    axis = (row[0].x + row[-1].x + row[-1].unit.width) / 2
    for left, right in zip(row, reversed(row)):
        assert left.x + right.x + right.unit.width == pytest.approx(2 * axis)
    assert tiling.shared[0][side + 1] is True


@pytest.mark.parametrize("pattern, words", [("", "empty"), ("AB/A", "differ"), ("AX", "X is not defined")])
def test_refused_arrays(pattern, words):
    unit = nmos("2u", "0.13u", 2)
    with pytest.raises(ValueError, match=words):
        tile(array({"A": Device("M1", unit, "D", "G", "S"), "B": Device("M2", unit, "D", "G", "S")},
                   pattern))


def test_segments_must_have_equal_rows():
    unit = nmos("2u", "0.13u", 2)
    with pytest.raises(ValueError, match="segments differ"):
        tile(array({"A": Device("M1", unit, "D", "G", "S")}, ["A/A", "A"]))


def test_single_finger_units_have_no_gate_slot():
    unit = nmos("2u", "0.13u", 1)
    with pytest.raises(ValueError, match="two fingers or more"):
        tile(array({"A": Device("M1", unit, "D", "G", "S")}, "A"))
