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



TWIN_NETS = {"DA": "DA", "DB": "DB", "GA": "G", "GB": "G", "S": "S", "VSS": "VSS"}
# the pins that each net of the twin joins along the block, and the height of its Metal5 run
TWIN_RUNS = {"DA": ([("left", "DA", "left", ""), ("right", "DA", "left", "")], 13000),
             "DB": ([("left", "DB", "right", ""), ("right", "DB", "right", "")], 14500),
             "G": ([("left", "GA", "left", ""), ("left", "GB", "right", ""), ("right", "GA", "left", ""),
                    ("right", "GB", "right", "")], 16000),
             "S": ([("left", "S", "left", ""), ("left", "S", "right", ""), ("right", "S", "left", ""),
                    ("right", "S", "right", "")], 17500),
             "VSS": ([("left", "VSS", "axis", "top"), ("right", "VSS", "axis", "top")], 19000)}
TWIN_SECOND = 20000


def twin(name="twin", nets=None, runs=None, second=TWIN_SECOND):
    """Two good_small cells side by side, every pin reached and every port labelled, one Metal5 run a net."""
    from huitile.block import Block, Pin, Place, Port, Wire, outline, plan

    cell = good_small()
    child = plan(cell)
    left_edge = outline(child)[0]
    centre = {(pin.net, pin.side, pin.end): (pin.box[0] + pin.box[2]) // 2 - left_edge for pin in child.pins}
    shift = {"left": 0, "right": second}
    wires = []
    for net, (ends, height) in (runs or TWIN_RUNS).items():
        xs = [centre[port, side, end] + shift[place] for place, port, side, end in ends]
        pins = [Pin(*end) for end in ends]
        for start, stop, xa, xb in zip(pins, pins[1:], xs, xs[1:]):
            wires.append(Wire(net, [start, (xa, height), (xb, height), stop]))
        wires.append(Wire(net, [Port(net), (xs[0] - 1000, height), (xs[0], height)]))
    places = [Place("left", cell, 0, 0, dict(nets or TWIN_NETS)),
              Place("right", cell, second, 0, dict(nets or TWIN_NETS))]
    return Block(name, list(TWIN_RUNS), places, wires)
