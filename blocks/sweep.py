from huitile import primitives
from huitile.block import Block, Pin, Place, Port, Tap, Wire, axis, outline, plan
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


# the held-out nested block
NESTED_UNIT = ("2u", "0.13u", 2)
NESTED_UA = 100
NESTED_WIRE = 300
# the space between a pin and the port that a wire brings it out to
PORT_STEP = 600
NESTED_GAP = 2000


def centred(name, cell, y, nets):
    """A cell placed with its axis on x = 0, its outline's lower side at y."""
    child = plan(cell)
    return Place(name, cell, outline(child)[0] - axis(child), y, nets)


def guarded_pair():
    """The nmos pair under a guard ring of its own, every port brought out on Metal4."""
    array = primitives.pair("nested_nmos_pair", nmos(*NESTED_UNIT), "ABBA/BAAB", PAIR, current_ua=NESTED_UA)
    array.pin_ends = {"GA": "bottom", "GB": "bottom", "S": "bottom"}
    height = outline(plan(array))[3] - outline(plan(array))[1]
    place = Place("pair", array, 0, 0, {port: port for port in array.ports})
    wires = []
    for net, side in (("DA", "left"), ("DB", "right")):
        wires.append(Wire(net, [Pin("pair", net, side), (Pin("pair", net, side), height + PORT_STEP),
                                Port(net)], NESTED_WIRE))
    for net, side in (("GA", "left"), ("GB", "right"), ("S", "left"), ("S", "right")):
        wires.append(Wire(net, [Pin("pair", net, side), (Pin("pair", net, side), -PORT_STEP), Port(net)],
                          NESTED_WIRE))
    # the taps keep the default width, and the upper one runs on Metal5 from a wider pin
    tie = Pin("pair", "VSS", "axis", "bottom")
    wires += [Wire("VSS", [tie, Tap("bottom")]), Wire("VSS", [tie, (tie, -PORT_STEP), Port("VSS")]),
              Wire("VSS", [Pin("pair", "VSS", "axis", "top"), Tap("left")]),
              Wire("VSS", [Pin("pair", "VSS", "axis", "top"), Tap("right")])]
    return Block("nested_guarded_pair", array.ports, [place], wires, guard_ring=True)


def well_pair():
    """The pmos pair on VDD, its drains leaving by the bottom toward the nmos pair."""
    nets = {"DA": "DA", "DB": "DB", "GA": "GC", "GB": "GD", "S": "VDD", "B": "VDD"}
    array = primitives.pair("nested_pmos_pair", pmos(*NESTED_UNIT), "ABBA/BAAB", nets, current_ua=NESTED_UA)
    array.ports = ["DA", "DB", "GC", "GD", "VDD"]
    array.pin_ends = {"DA": "bottom", "DB": "bottom"}
    return array


def nested_pair_load():
    """The guarded nmos pair below the pmos pair in its nwell ring, both on one axis under a guard ring."""
    low, up = guarded_pair(), well_pair()
    low_box, up_box = outline(plan(low)), outline(plan(up))
    top = low_box[3] - low_box[1]
    places = [centred("n", low, 0, {port: port for port in low.ports}),
              centred("p", up, top + NESTED_GAP, {port: port for port in up.ports})]
    middle = top + NESTED_GAP // 2
    above = top + NESTED_GAP + up_box[3] - up_box[1] + PORT_STEP
    edge = max(low_box[2] - low_box[0], up_box[2] - up_box[0]) // 2

    wires = []
    for net, side, sign in (("DA", "left", -1), ("DB", "right", 1)):
        wires += [Wire(net, [Pin("n", net), (Pin("n", net), middle), (Pin("p", net), middle), Pin("p", net)],
                       NESTED_WIRE),
                  Wire(net, [(Pin("p", net), middle), (sign * edge, middle), Port(net)], NESTED_WIRE)]
    for net, side in (("GA", "left"), ("GB", "right"), ("S", "left"), ("S", "right")):
        wires.append(Wire(net, [Pin("n", net, side), (Pin("n", net, side), -PORT_STEP), Port(net)],
                          NESTED_WIRE))
    for net, side in (("GC", "left"), ("GD", "right")):
        wires.append(Wire(net, [Pin("p", net, side), (Pin("p", net, side), above), Port(net)], NESTED_WIRE))
    supply = Pin("p", "VDD", "axis", "top")
    wires += [Wire("VDD", [supply, (supply, above), Port("VDD")], NESTED_WIRE),
              Wire("VSS", [Pin("n", "VSS"), Tap("bottom")])]
    ports = ["DA", "DB", "GA", "GB", "GC", "GD", "S", "VDD", "VSS"]
    return Block("nested_pair_load", ports, places, wires, guard_ring=True)


CELLS["nested_pair_load"] = nested_pair_load
