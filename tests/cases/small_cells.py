from huitile import primitives
from huitile.tiler import Array, Device
from huitile.units import nmos

PAIR_NETS = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "VSS"}


def finger_off_step():
    unit = nmos("0.59u", "0.13u", 2)
    return Array("finger_off_step", {"A": Device("M1", unit, "D", "G", "S")}, ["A"], "VSS",
                 ["D", "G", "S", "VSS"])


def finger_without_via():
    return primitives.pair("finger_without_via", nmos("0.6u", "0.13u", 2), "ABBA", PAIR_NETS)


def one_row():
    return primitives.pair("one_row", nmos("3u", "0.13u", 3), "ABAB", PAIR_NETS)


def rows_unequal():
    return primitives.pair("rows_unequal", nmos("1u", "0.13u", 2), "AB/ABA", PAIR_NETS)


def good_small():
    return primitives.pair("good_small", nmos("1u", "0.13u", 2), "AB/BA", PAIR_NETS)


def port_on_no_net():
    from huitile.block import Block, Place

    nets = {"DA": "DA", "DB": "DB", "GA": "G", "GB": "G", "VSS": "VSS"}
    return Block("port_on_no_net", ["DA", "DB", "G", "VSS"], [Place("x", good_small(), 0, 0, nets)])


CELLS = {"port_on_no_net": port_on_no_net, "finger_off_step": finger_off_step, "finger_without_via": finger_without_via,
         "one_row": one_row, "rows_unequal": rows_unequal, "good_small": good_small}
