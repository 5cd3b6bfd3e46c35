import os
from dataclasses import dataclass, field

import klayout.db as db

from huitile import layout
from huitile.extract.tech import METALS, VIAS

# a label names the net of the metal it sits on, from the pin or drawing datatype
LABEL_DATATYPES = (0, 2, 25)
CONTACT = "Cont"


@dataclass
class Geometry:
    """The nets of a flattened layout: each net's shapes by layer and the labels on it."""

    cell: str
    dbu: float
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    union: dict = field(default_factory=dict)
    activ: object = None
    probe: object = None
    source: object = None


def _region(layout_, top, name):
    gds = layout.LAYERS[name]
    index = layout_.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def read(gds, cell):
    """Reads and flattens the GDS, joins the kit's stack and finds the net of every shape.

    Source and drain islands are Activ less GatPoly, so a row of units that is
    one Activ polygon is no conductor from one device to the next. The body of
    an rppd (GatPoly under PolyRes) is left out, which keeps its two heads apart.
    """
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{cell}: no layout at {gds}")
    source = db.Layout()
    try:
        source.read(gds)
    except RuntimeError as error:
        raise ValueError(f"{cell}: {gds} cannot be read as GDS ({str(error).splitlines()[0]})") from None
    top = source.cell(cell)
    if top is None:
        raise ValueError(f"{cell}: {gds} holds no cell {cell}")

    labels = []
    for metal in METALS:
        number = layout.LAYERS[metal][0]
        for datatype in LABEL_DATATYPES:
            index = source.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.append((shape.text_string, metal, shape.text_pos))

    regions = {name: _region(source, top, name)
               for name in ("Activ", "GatPoly", "PolyRes", CONTACT, *METALS, *VIAS)}
    if all(regions[name].is_empty() for name in METALS):
        raise ValueError(f"{cell}: {gds} holds no metal in cell {cell}")
    conductors = {"Diffusion": regions["Activ"] - regions["GatPoly"],
                  "GatPoly": regions["GatPoly"] - regions["PolyRes"]}
    conductors.update({name: regions[name] for name in METALS})
    cuts = {name: regions[name] for name in VIAS}
    cuts[CONTACT] = regions[CONTACT]

    l2n = db.LayoutToNetlist(cell, source.dbu)
    registered, plain = {}, {}
    for name, region in {**conductors, **cuts}.items():
        plain[name] = region.dup()
        l2n.register(region, name)
        registered[name] = region
        l2n.connect(region)
    l2n.connect(cuts[CONTACT], conductors["Diffusion"])
    l2n.connect(cuts[CONTACT], conductors["GatPoly"])
    l2n.connect(cuts[CONTACT], conductors["Metal1"])
    for via, (lower, upper) in VIAS.items():
        l2n.connect(cuts[via], conductors[lower])
        l2n.connect(cuts[via], conductors[upper])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit())

    # regions read from a layout draw on it until they are used, so the layout is kept
    found = Geometry(cell, source.dbu, source=source)
    found.union = plain
    found.activ = regions["Activ"]
    for net in circuit.each_net():
        shapes = {name: l2n.shapes_of_net(net, registered[name], True) for name in registered}
        if any(not region.is_empty() for name, region in shapes.items() if name in METALS):
            found.shapes[net.cluster_id] = shapes

    def probe(layer, point):
        net = l2n.probe_net(registered[layer], point)
        return None if net is None else net.cluster_id

    found.probe = probe
    for text, metal, point in labels:
        net = probe(metal, point)
        if net is None or net not in found.shapes:
            raise ValueError(f"{cell}: label {text} at ({point.x * source.dbu:g}, {point.y * source.dbu:g}) um "
                             f"lies on no {metal}")
        found.labels.append((text, metal, point, net))
    return found
