from huitile import primitives
from huitile.block import Block, Pin, Place, Port, Tap, Wire
from huitile.units import nmos
from tests.cases.small_cells import PAIR_NETS, TWIN_NETS, TWIN_RUNS, TWIN_SECOND, good_small, twin


def with_wires(block, *wires):
    block.wires += list(wires)
    return block


def overlapping():
    block = twin("overlapping")
    block.places[1].x = 5000
    return block


def onto_another_net():
    return with_wires(twin("onto_another_net"), Wire("DA", [Pin("left", "DB", "right"), (5000, 21000), Port("DA")]))


def too_close():
    # a DA run 100 nm above the Metal5 run of DB
    return with_wires(twin("too_close"), Wire("DA", [(2000, 14900), (9000, 14900), (9000, 13000)]))


def zero_length():
    return with_wires(twin("zero_length"), Wire("DA", [(3000, 13000), (3000, 13000)]))


def diagonal():
    return with_wires(twin("diagonal"), Wire("DA", [(3000, 13000), (4000, 21000), Port("DA")]))


def nested_port_unlabelled():
    inner = twin("inner_unlabelled")
    inner.wires = [wire for wire in inner.wires if not (wire.net == "S" and isinstance(wire.points[0], Port))]
    nets = {port: port for port in inner.ports}
    return Block("nested_port_unlabelled", list(inner.ports), [Place("core", inner, 0, 0, nets)],
                 [Wire("DA", [Pin("core", "DA"), (Pin("core", "DA"), 30000), Port("DA")])])


def mirrored_side():
    block = twin("mirrored_side")
    block.places[0].mirror = True
    return block


def port_not_of_the_block():
    block = twin("port_not_of_the_block")
    block.ports = [port for port in block.ports if port != "S"]
    return block


def unplaced_instance():
    return with_wires(twin("unplaced_instance"), Wire("DA", [Pin("ghost", "DA"), (3000, 21000), Port("DA")]))


def one_name_two_cells():
    block = twin("one_name_two_cells")
    wider = primitives.pair("good_small", nmos("2u", "0.13u", 2), "AB/BA", PAIR_NETS)
    block.places[1] = Place("right", wider, TWIN_SECOND + 5000, 0, dict(TWIN_NETS))
    return block


def block_port_unlabelled():
    block = twin("block_port_unlabelled")
    block.wires = [wire for wire in block.wires if not (wire.net == "DB" and isinstance(wire.points[0], Port))]
    return block


def cell_port_unwired():
    # right GB stays on G, but the run that reaches its pin is left out
    block = twin("cell_port_unwired")
    block.wires = [wire for wire in block.wires if not (wire.net == "G" and wire.points[-1] == Pin("right", "GB",
                                                                                                 "right", ""))]
    return block


def width_off_the_grid():
    block = twin("width_off_the_grid")
    block.wires[0].width = 301
    return block


def width_odd_step():
    block = twin("width_odd_step")
    block.wires[0].width = 305
    return block


def instance_twice():
    block = twin("instance_twice")
    block.places[1].name = "left"
    return block


def tapped():
    """The twin under a guard ring, its VSS run tapped to the ring's lower side at the default width."""
    runs = {net: run for net, run in TWIN_RUNS.items() if net != "VSS"}
    block = twin("tapped", runs=runs)
    block.guard_ring = True
    block.wires += [Wire("VSS", [Pin(place, "VSS", "axis", "bottom"), Tap("bottom")]) for place in ("left", "right")]
    return block


def tapped_sideways():
    """A one-point tap from a pin toward the left side of the ring, on Metal5 across a wider Metal4 pin."""
    block = tapped()
    block.name = "tapped_sideways"
    block.wires += [Wire("VSS", [Pin("left", "VSS", "axis", "top"), Tap("left")])]
    return block


CELLS = {make.__name__: make for make in (
    overlapping, onto_another_net, too_close, zero_length, diagonal, nested_port_unlabelled, mirrored_side,
    port_not_of_the_block, unplaced_instance, one_name_two_cells, block_port_unlabelled, cell_port_unwired,
    width_off_the_grid, width_odd_step, instance_twice, tapped, tapped_sideways)}
