from huitile import primitives
from huitile.units import nmos, pmos, rppd

PAIR = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "VSS"}
MIRROR = {"DA": "DA", "DB": "DB", "S": "S", "B": "VSS"}
QUAD = {"DA": "DA", "DB": "DB", "DC": "DC", "DD": "DD",
        "GA": "GA", "GB": "GB", "GC": "GC", "GD": "GD", "S": "S", "B": "VSS"}
WELL = {"B": "VDD"}

# the tail mirror's unit of the second cut, 2 fingers of 4 um at L 0.5 um,
# with its worst current a unit (2.31 mA over 24 units)
TAIL_UNIT = ("8u", "0.5u", 2)
TAIL_UNIT_UA = 96
PAIR_TAIL_UA = 400
QUAD_UA = 200


def pair(name, unit, pattern, kind=nmos):
    nets = PAIR | WELL if kind is pmos else PAIR
    return lambda: primitives.pair(name, kind(*unit), pattern, nets, current_ua=PAIR_TAIL_UA)


def mirror(name, unit, pattern, unit_ua=TAIL_UNIT_UA, rows=1, kind=nmos):
    nets = MIRROR | WELL if kind is pmos else MIRROR
    return lambda: primitives.mirror(name, kind(*unit), pattern, nets, unit_ua=unit_ua, rows=rows)


def quad(name, unit, pattern, kind=nmos):
    nets = QUAD | WELL if kind is pmos else QUAD
    return lambda: primitives.quad(name, kind(*unit), pattern, nets, current_ua=QUAD_UA)


# the load current of the second cut (ff, 125 degC) in each device
LOAD_UA = 1155
LOAD = {"A": ("C", "DA"), "B": ("C", "DB")}
LOAD_PORTS = ["DA", "DB", "C", "VSS"]


def resistors(name, unit, pattern, terminals=LOAD, ports=LOAD_PORTS):
    currents = {letter: LOAD_UA for letter in terminals}
    matched = [("DA", "DB")] if terminals is LOAD else []
    return lambda: primitives.resistors(name, rppd(*unit), pattern, terminals, "VSS", ports,
                                        current_ua=currents, matched=matched)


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
    pair("pmos_pair_abba_baab_f2", ("6u", "0.13u", 2), "ABBA/BAAB", kind=pmos),
    pair("pmos_pair_abab_f3", ("3u", "0.13u", 3), "ABAB", kind=pmos),
    mirror("pmos_mirror_1to3_babb", ("4u", "0.13u", 2), (1, 3), unit_ua=50, kind=pmos),
    mirror("pmos_mirror_2to5_bbababb", ("4u", "0.13u", 2), "BBABABB", unit_ua=50, kind=pmos),
    quad("pmos_quad_abcd_dcba_f2", ("4u", "0.13u", 2), "ABCD/DCBA", kind=pmos),
    resistors("rppd_pair_abba_w1", ("1u", "1.8u"), "ABBA"),
    resistors("rppd_1to2_bab", ("1u", "1.8u"), "BAB"),
    resistors("rppd_ab_ba", ("1u", "1.8u"), "AB/BA"),
    resistors("rppd_bent_b1", ("1u", "1.8u", 1), "A", {"A": ("P", "M")}, ["P", "M", "VSS"]),
]

CELLS = {make().name: make for make in POINTS}
