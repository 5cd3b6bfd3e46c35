from huitile import primitives
from huitile.units import nmos

PAIR = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "VSS"}
MIRROR = {"DA": "DA", "DB": "DB", "S": "S", "B": "VSS"}
QUAD = {"DA": "DA", "DB": "DB", "DC": "DC", "DD": "DD",
        "GA": "GA", "GB": "GB", "GC": "GC", "GD": "GD", "S": "S", "B": "VSS"}

# the tail mirror's unit of the second cut, 2 fingers of 4 um at L 0.5 um,
# with its worst current a unit (2.31 mA over 24 units)
TAIL_UNIT = ("8u", "0.5u", 2)
TAIL_UNIT_UA = 96
PAIR_TAIL_UA = 400
QUAD_UA = 200


def pair(name, unit, pattern):
    return lambda: primitives.pair(name, nmos(*unit), pattern, PAIR, current_ua=PAIR_TAIL_UA)


def mirror(name, unit, pattern, unit_ua=TAIL_UNIT_UA, rows=1):
    return lambda: primitives.mirror(name, nmos(*unit), pattern, MIRROR, unit_ua=unit_ua, rows=rows)


def quad(name, unit, pattern):
    return lambda: primitives.quad(name, nmos(*unit), pattern, QUAD, current_ua=QUAD_UA)


POINTS = [
    pair("pair_abba_baab_f2", ("6u", "0.13u", 2), "ABBA/BAAB"),
    pair("pair_abab_f3", ("3u", "0.13u", 3), "ABAB"),
    pair("pair_ab_ba_f5", ("5u", "0.13u", 5), "AB/BA"),
    pair("pair_abba_baab_l05", ("6u", "0.5u", 2), "ABBA/BAAB"),
    mirror("mirror_1to1_ab", ("4u", "0.13u", 2), "AB"),
    mirror("mirror_1to2_bab", ("4u", "0.13u", 2), "BAB"),
    mirror("mirror_1to3_babb_f2", TAIL_UNIT, (1, 3)),
    mirror("mirror_1to3_babb_bbab_f2", ("4u", "0.13u", 2), "BABB/BBAB"),
    mirror("mirror_2to5_bbababb", ("4u", "0.13u", 2), "BBABABB"),
    mirror("mirror_1to4_bbabb_f3", ("3u", "0.13u", 3), "BBABB"),
    mirror("mirror_tail_1to24", TAIL_UNIT, (1, 24), rows=5),
    quad("quad_abcd_dcba_f2", ("4u", "0.13u", 2), "ABCD/DCBA"),
    quad("quad_abcddcba_f2", ("4u", "0.13u", 2), "ABCDDCBA"),
    quad("quad_abcd_dcba_f3", ("3u", "0.13u", 3), "ABCD/DCBA"),
]

CELLS = {make().name: make for make in POINTS}
