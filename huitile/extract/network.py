import json
import math
import os
from dataclasses import dataclass, field

import klayout.db as db
import klayout.pex as pex
import numpy

from huitile.extract import geometry, schematic, tech
from huitile.extract.tech import CONDUCTORS, METALS, VIAS

# nodes joined by less than this are one node
MERGE_OHM = 0.01
# reach of the sidewall coupling between two nets on one layer, in um
SIDEWALL_REACH = 2.0
# a shape longer than this is cut into pieces, each with its capacitance at its own node, in um
PIECE = 5.0
SHAPE_TERMINALS = {"sg13_lv_nmos": ("d", "g", "s"), "sg13_lv_pmos": ("d", "g", "s"), "rppd": ("a", "b")}


@dataclass
class Extraction:
    cell: str
    ports: list
    devices: list
    pins: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    capacitors: dict = field(default_factory=dict)
    names: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)


def terminals(path, cell):
    """The terminal shapes of the build report: instance, terminal, layer, box in nm."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{cell}: no build report at {path}")
    try:
        with open(path) as handle:
            rows = json.load(handle)["terminals_nm"]
        return [(str(a), str(b), str(c), tuple(int(v) for v in d)) for a, b, c, d in rows]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{cell}: the build report {path} holds no readable terminals_nm ({error})") from None


class _Extractor:
    def __init__(self, cell, shapes, ports, devices, terminals_, coefficients):
        self.cell, self.geo, self.ports, self.devices = cell, shapes, ports, devices
        self.coefficients = coefficients
        self.dbu = shapes.dbu
        self.by_instance = {}
        self.terminal_node = {}
        for instance, terminal, layer, box in terminals_:
            self.by_instance.setdefault(instance, {}).setdefault(terminal, []).append((layer, box))

    def run(self):
        self.attach()
        self.name_nets()
        result = Extraction(self.cell, self.ports, self.devices, names=self.names)
        self.result = result
        for net in self.nets:
            self.resistance(net)
        self.capacitance()
        self.pin_devices()
        return result

    # devices onto the metal

    def attach(self):
        names = {device.name for device in self.devices}
        extra = sorted(set(self.by_instance) - names)
        if extra:
            raise ValueError(f"{self.cell}: the build report has terminal shapes of {', '.join(extra[:4])}, "
                             f"which the netlist does not hold")
        self.boxes = {}
        self.schematic_of = {}
        for device in self.devices:
            shapes = self.by_instance.get(device.name)
            if not shapes:
                raise ValueError(f"{self.cell}: device {device.name} ({device.model}) has no terminal shapes "
                                 f"in the build report")
            for terminal in SHAPE_TERMINALS[device.model]:
                if terminal not in shapes:
                    raise ValueError(f"{self.cell}: terminal {terminal} of {device.name} ({device.model}) has "
                                     f"no shape in the build report")
                found = set()
                for layer, box in shapes[terminal]:
                    net = self.net_at(device, terminal, layer, box)
                    found.add(net)
                    self.boxes.setdefault(net, {})[box] = layer
                if len(found) > 1:
                    raise ValueError(f"{self.cell}: terminal {terminal} of {device.name} lies on "
                                     f"{len(found)} pieces of metal that are not joined")
                net = found.pop()
                self.schematic_of.setdefault(net, {}).setdefault(device.nets[terminal], []).append(
                    f"{device.name}.{terminal}")

    def net_at(self, device, terminal, layer, box):
        if layer not in METALS:
            raise ValueError(f"{self.cell}: terminal {terminal} of {device.name} is on {layer}, not a metal")
        metal = self.geo.union[layer] & db.Region(db.Box(*box))
        if metal.is_empty():
            raise ValueError(f"{self.cell}: terminal {terminal} of {device.name} ({device.model}) at "
                             f"{[v / 1000 for v in box]} um touches no {layer}")
        polygon = max(metal.each(), key=lambda p: p.area())
        point = polygon.bbox().center()
        if not polygon.inside(point):
            point = next(polygon.each_point_hull())
        net = self.geo.probe(layer, point)
        if net is None or net not in self.geo.shapes:
            raise ValueError(f"{self.cell}: terminal {terminal} of {device.name} touches no net")
        return net

    def name_nets(self):
        labelled = {}
        for text, metal, point, net in self.geo.labels:
            labelled.setdefault(net, set()).add(text)
        self.names, self.nets = {}, []
        owner = {}
        for net in self.geo.shapes:
            texts = labelled.get(net, set())
            drawn = self.schematic_of.get(net, {})
            if len(texts) > 1:
                raise ValueError(f"{self.cell}: labels {' and '.join(sorted(texts))} lie on one piece of metal, "
                                 f"a short")
            if len(drawn) > 1:
                detail = "; ".join(f"{name} at {', '.join(ends[:2])}" for name, ends in sorted(drawn.items()))
                raise ValueError(f"{self.cell}: nets {' and '.join(sorted(drawn))} of the netlist meet on one "
                                 f"piece of metal, a short ({detail})")
            if texts and drawn and texts != set(drawn):
                raise ValueError(f"{self.cell}: label {min(texts)} lies on the metal of net "
                                 f"{next(iter(drawn))} of the netlist")
            if not texts and not drawn:
                continue
            name = min(texts or set(drawn))
            if name in owner:
                raise ValueError(f"{self.cell}: net {name} is in two pieces of metal that are not joined, "
                                 f"an open")
            owner[name] = net
            self.names[net] = name
            self.nets.append(net)
        for port in self.ports:
            if port not in owner or not labelled.get(owner[port]):
                raise ValueError(f"{self.cell}: port {port} has no label on the metal of the layout")
        self.net_of = owner
        for device in self.devices:
            bulk = device.nets["bulk"]
            if bulk not in owner:
                raise ValueError(f"{self.cell}: the bulk net {bulk} of {device.name} is on no metal")
        # the substrate is the bulk of the nmos and rppd devices, tied by the rings
        substrate = {device.nets["bulk"] for device in self.devices if device.model != "sg13_lv_pmos"}
        if len(substrate) > 1:
            raise ValueError(f"{self.cell}: the substrate is tied to {' and '.join(sorted(substrate))}")
        self.substrate = owner[substrate.pop()] if substrate else None

    # resistance

    def stack(self):
        ids = {name: index for index, name in enumerate((*METALS, *VIAS))}
        stack = pex.RExtractorTech()
        for metal in METALS:
            conductor = pex.RExtractorTechConductor()
            conductor.layer = ids[metal]
            conductor.resistance = self.coefficients.sheet[metal]
            stack.add_conductor(conductor)
        for via, (lower, upper) in VIAS.items():
            cuts = self.geo.union[via]
            area = (next(cuts.each()).area() * self.dbu ** 2) if not cuts.is_empty() else 1.0
            cut = pex.RExtractorTechVia()
            cut.cut_layer, cut.bottom_conductor, cut.top_conductor = ids[via], ids[lower], ids[upper]
            cut.resistance = self.coefficients.cut[via] * area
            cut.merge_distance = 0.0
            stack.add_via(cut)
        return stack, ids

    def resistance(self, net):
        if not hasattr(self, "_stack"):
            self._stack = self.stack()
        stack, ids = self._stack
        shapes = self.geo.shapes[net]
        geo = {ids[name]: shapes[name] for name in (*METALS, *VIAS) if not shapes[name].is_empty()}
        vertex, labels = {}, []
        for text, metal, point, owner in self.geo.labels:
            if owner == net:
                vertex.setdefault(ids[metal], []).append(point)
                labels.append((ids[metal], len(vertex[ids[metal]]) - 1))
        polygon, boxes = {}, []
        for box, layer in sorted(self.boxes.get(net, {}).items()):
            clipped = shapes[layer] & db.Region(db.Box(*box))
            port = max(clipped.each(), key=lambda p: p.area()).bbox()
            polygon.setdefault(ids[layer], []).append(db.Polygon(port))
            boxes.append((ids[layer], len(polygon[ids[layer]]) - 1, box))
        network = pex.RNetExtractor(self.dbu).extract(stack, geo, vertex, polygon)

        parent = {}

        def find(key):
            while parent.get(key, key) != key:
                key = parent[key]
            return key

        where, kinds = {}, {}
        for node in network.each_node():
            key = node.object_id()
            # node locations are given in um
            location = node.location().center()
            where[key] = (round(location.x / self.dbu), round(location.y / self.dbu))
            kinds[key] = (str(node.type()), node.layer(), node.port_index())
        elements = []
        for element in network.each_element():
            a, b, ohm = element.a().object_id(), element.b().object_id(), element.resistance()
            if ohm < MERGE_OHM:
                parent[find(a)] = find(b)
            else:
                elements.append((a, b, ohm))

        # merged nodes are numbered by their place, so that a run gives the same names
        name = self.names[net]
        groups = {}
        for key in where:
            groups.setdefault(find(key), []).append(key)
        order = {root: min((where[k], kinds[k]) for k in members) for root, members in groups.items()}
        node_name = {}
        for root, members in groups.items():
            if labels and any("Vertex" in kinds[k][0] and kinds[k][1:] == labels[0] for k in members):
                node_name[root] = name
        counter = 0
        for root in sorted(groups, key=order.get):
            if root not in node_name:
                counter += 1
                node_name[root] = f"{name}__{counter}"
        self.result.nodes[name] = {node_name[root]: order[root][0] for root in groups}

        joined = {}
        for a, b, ohm in elements:
            na, nb = node_name[find(a)], node_name[find(b)]
            if na == nb:
                continue
            pair = tuple(sorted((na, nb)))
            joined[pair] = 1 / (1 / joined[pair] + 1 / ohm) if pair in joined else ohm
        self.result.resistors += [(a, b, ohm) for (a, b), ohm in sorted(joined.items())]

        for key in where:
            kind, layer, index = kinds[key]
            if "Polygon" in kind:
                for port_layer, port_index, box in boxes:
                    if (port_layer, port_index) == (layer, index):
                        self.terminal_node[box] = node_name[find(key)]
        missing = [box for _, _, box in boxes if box not in self.terminal_node]
        if missing:
            raise ValueError(f"{self.cell}: the resistance network of {name} has no node at the terminal "
                             f"shape {[v / 1000 for v in missing[0]]} um")
        self.check_joined(name, joined)

    def check_joined(self, name, joined):
        nodes = set(self.result.nodes[name].keys())
        if len(nodes) < 2:
            return
        reach = {next(iter(nodes))}
        grown = True
        while grown:
            grown = False
            for a, b in joined:
                if (a in reach) != (b in reach):
                    reach |= {a, b}
                    grown = True
        if reach != nodes:
            apart = sorted(nodes - reach)
            raise ValueError(f"{self.cell}: the metal of {name} falls apart into pieces that only Cont, "
                             f"Activ or GatPoly join (nodes {', '.join(apart[:3])})")

    # capacitance

    def capacitance(self):
        coefficients, geo = self.coefficients, self.geo
        self.lookup = {}
        for net in self.nets:
            table = self.result.nodes[self.names[net]]
            names = list(table)
            self.lookup[net] = (names, numpy.array([table[n] for n in names], dtype=float))
        plates = {}
        for layer in CONDUCTORS:
            plates[layer] = {}
            for net in self.nets:
                region = geo.shapes[net][layer]
                if layer == "GatPoly":
                    region = region - geo.activ
                if not region.is_empty():
                    plates[layer][net] = region
        union = {layer: _merged(list(plates[layer].values())) for layer in CONDUCTORS}
        self.plates, self.union = plates, union
        self.tagged = {}
        for layer in CONDUCTORS:
            self.tagged[layer] = db.Region()
            for net, region in plates[layer].items():
                for polygon in region.each():
                    self.tagged[layer].insert(db.PolygonWithProperties(polygon, {1: net}))
        dbu2 = self.dbu ** 2
        for index, upper in enumerate(CONDUCTORS):
            if upper == "Diffusion":
                continue
            lowers = [lower for lower in reversed(CONDUCTORS[:index])
                      if (upper, lower) != ("GatPoly", "Diffusion")]
            shields = self.shields(upper)
            for net, region in plates[upper].items():
                remaining = region
                for lower in lowers:
                    if remaining.is_empty():
                        break
                    over = remaining & union[lower]
                    for other, plate in plates[lower].items():
                        if other != net:
                            for piece in _pieces(over & plate, self.dbu):
                                self.add(net, other, piece.area() * dbu2 * coefficients.overlap[upper, lower],
                                         piece.bbox().center())
                    remaining = remaining - union[lower]
                for piece in _pieces(remaining, self.dbu):
                    self.add(net, None, piece.area() * dbu2 * coefficients.area[upper], piece.bbox().center())
                for edges, reach in self.shielded(region.edges(), shields, upper):
                    self.fringe(net, upper, index, lowers, edges, reach)
            self.sidewall(upper)

    def shields(self, layer):
        """Parts of the edges of a layer that face another shape of it within the sidewall reach,
        by the distance to that shape."""
        reach = int(round(SIDEWALL_REACH / self.dbu))
        found = {}
        pairs = self.union[layer].space_check(reach, False, db.Metrics.Projection, 90)
        for pair in pairs.each():
            distance = pair.distance()
            for edge in (pair.first, pair.second):
                found.setdefault(distance, db.Edges()).insert(edge)
        return found

    def shielded(self, edges, shields, layer):
        """The edges cut by their shielding distance, each part with its distance in um.

        The fringe field of an edge spreads over the width beside it as
        2/pi atan(m x), m being 0.02 of the layer's area coefficient a um, and
        a shape of the same layer at distance d within the kit's halo cuts it
        off there. An edge with no shape within the halo keeps its whole
        fringe (distance None), as Magic gives it. Shapes beyond the sidewall
        reach are found by a band laid outward from each piece of the edge,
        because the space check over the whole halo takes tens of seconds.
        """
        rest = edges
        for distance in sorted(shields):
            part = rest & shields[distance]
            if not part.is_empty():
                yield part, distance * self.dbu
                rest = rest - part
        halo = int(round(self.coefficients.halo / self.dbu))
        beyond = {}
        for piece in _edge_pieces(rest, self.dbu):
            beyond.setdefault(self.nearest_shape(piece, layer, halo), db.Edges()).insert(piece)
        for distance, part in beyond.items():
            yield part, None if distance is None else distance * self.dbu

    def nearest_shape(self, edge, layer, halo):
        """Distance in dbu from an axis-parallel edge to the nearest shape of the layer outside it."""
        dx, dy = edge.dx(), edge.dy()
        if dx and dy:
            return None
        # the inside of a polygon lies to the right of its edges
        nx, ny = (-1 if dy > 0 else 1, 0) if dx == 0 else (0, 1 if dx > 0 else -1)
        a, b = edge.p1, edge.p2
        band = db.Box(min(a.x, b.x, a.x + nx * halo), min(a.y, b.y, a.y + ny * halo),
                      max(a.x, b.x, a.x + nx * halo), max(a.y, b.y, a.y + ny * halo))
        if nx:
            band = db.Box(band.left + (1 if nx > 0 else 0), band.bottom + 1, band.right - (1 if nx < 0 else 0),
                          band.top - 1)
        else:
            band = db.Box(band.left + 1, band.bottom + (1 if ny > 0 else 0), band.right - 1,
                          band.top - (1 if ny < 0 else 0))
        hits = self.union[layer] & db.Region(band)
        if hits.is_empty():
            return None
        boxes = [polygon.bbox() for polygon in hits.each()]
        if nx > 0:
            return min(box.left for box in boxes) - a.x
        if nx < 0:
            return a.x - max(box.right for box in boxes)
        if ny > 0:
            return min(box.bottom for box in boxes) - a.y
        return a.y - max(box.top for box in boxes)

    def fringe(self, net, upper, index, lowers, edges, reach):
        """The fringe of edges of one net whose nearest shape of the layer lies at reach um.

        The field beside an edge is laid out over a band as wide as that
        distance, or the kit's halo. A plate of another layer in the band at
        distances near to far from the edge takes 2/pi (atan(m far) - atan(m near))
        of the side overlap coefficient, m being 0.02 of the overlap
        coefficient of the two layers a um, and leaves the substrate the share
        it covers with m taken from the area coefficient. The nearer layer
        shields the farther one where both lie in the band. An edge with no
        shape within the halo keeps the whole perimeter coefficient to the
        substrate, and one with a shape at reach keeps 2/pi atan(m reach), as
        Magic gives them.
        """
        coefficients, dbu = self.coefficients, self.dbu
        width = int(round((coefficients.halo if reach is None else reach) / dbu))
        area = 0.02 * coefficients.area[upper]
        whole = 1.0 if reach is None else _share(area, 0.0, reach)
        for piece in _edge_pieces(edges, dbu):
            length = piece.length() * dbu
            if piece.dx() and piece.dy():
                self.add(net, None, whole * length * coefficients.perimeter[upper], _middle(piece))
                continue
            band, along = _band(piece, width)
            substrate = whole
            for levels, toward in ((lowers, "down"), (CONDUCTORS[index + 1:], "up")):
                covered = db.Region()
                for level in levels:
                    if level == "Diffusion" and (upper == "GatPoly" or toward == "up"):
                        continue
                    hits = self.tagged[level].and_(db.Region(band) - covered, db.Region.NoPropertyConstraint)
                    for polygon in hits.each():
                        other = polygon.properties()[1]
                        near, far, overlap = _reach(polygon.bbox(), piece, along, dbu)
                        if toward == "down":
                            substrate -= _share(area, near, far) * overlap / length
                        if other == net:
                            continue
                        pair = (upper, level) if toward == "down" else (level, upper)
                        slope = 0.02 * coefficients.overlap[pair]
                        self.add(net, other, coefficients.side_overlap[upper, level] * overlap
                                 * _share(slope, near, far), _middle(piece), polygon.bbox().center())
                    covered += self.union[level] & db.Region(band)
            if substrate > 0:
                self.add(net, None, substrate * length * coefficients.perimeter[upper], _middle(piece))

    def sidewall(self, layer):
        coefficient, offset = self.coefficients.sidewall[layer]
        tagged = db.Region()
        for net, region in self.plates[layer].items():
            for polygon in region.each():
                tagged.insert(db.PolygonWithProperties(polygon, {1: net}))
        reach = int(round(SIDEWALL_REACH / self.dbu))
        pairs = tagged.space_check(reach, False, db.Metrics.Projection, None, None, None, True,
                                   db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                   db.Region.DifferentPropertiesConstraint)
        seen = set()
        for pair in pairs.each():
            first, second = pair.first, pair.second
            key = tuple(sorted((str(first), str(second))))
            if key in seen:
                continue
            seen.add(key)
            if first.dx() * second.dy() != first.dy() * second.dx():
                continue
            # the check does not let a shape of the same net as one edge shield
            # the other, so a pair with any shape between its edges is dropped
            if (db.Region(pair.polygon(0)) & self.union[layer]).area() > 0:
                continue
            nets = [self.owner(layer, edge) for edge in (first, second)]
            if None in nets or nets[0] == nets[1]:
                continue
            length = (first.length() + second.length()) / 2 * self.dbu
            distance = pair.distance() * self.dbu
            value = coefficient * length / max(distance + offset, self.dbu)
            self.add(nets[0], nets[1], value, _middle(first), _middle(second))

    def owner(self, layer, edge):
        """The net of the polygon an edge bounds, from a point just inside it."""
        dx, dy = edge.dx(), edge.dy()
        length = math.hypot(dx, dy) or 1.0
        middle = _middle(edge)
        inside = db.Point(round(middle.x + 2 * dy / length), round(middle.y - 2 * dx / length))
        probe = db.Region(db.Box(inside.x - 1, inside.y - 1, inside.x + 1, inside.y + 1))
        for net, region in self.plates[layer].items():
            if not (region & probe).is_empty():
                return net
        return None

    def nearest(self, net, point):
        names, where = self.lookup[net]
        distance = (where[:, 0] - point.x) ** 2 + (where[:, 1] - point.y) ** 2
        return names[int(numpy.argmin(distance))]

    def add(self, net, other, attofarad, point, other_point=None):
        if attofarad <= 0:
            return
        if other is None:
            other = self.substrate
        if other == net:
            return
        a = self.nearest(net, point)
        b = "0" if other is None else self.nearest(other, other_point or point)
        if a == b:
            return
        key = tuple(sorted((a, b)))
        self.result.capacitors[key] = self.result.capacitors.get(key, 0.0) + attofarad

    # devices onto the nodes

    def pin_devices(self):
        """Each MOS terminal is a node of its own, joined to the Metal1 of each of its strips
        through the contacts under that strip; a resistor's heads are its nodes."""
        contacts = self.geo.union["Cont"]
        counter = {}
        for device in self.devices:
            shapes = self.by_instance[device.name]
            boxes = [box for terminal in SHAPE_TERMINALS[device.model] for _, box in shapes[terminal]]
            centre = db.Point(sum((b[0] + b[2]) // 2 for b in boxes) // len(boxes),
                              sum((b[1] + b[3]) // 2 for b in boxes) // len(boxes))
            nodes = {}
            for terminal in SHAPE_TERMINALS[device.model]:
                own = [box for _, box in shapes[terminal]]
                if device.model == "rppd":
                    nodes[terminal] = self.terminal_node[own[0]]
                    continue
                name = self.names[self.net_of[device.nets[terminal]]]
                counter[name] = counter.get(name, 0) + 1
                pin = f"{name}__t{counter[name]}"
                per_cut = self.coefficients.cut["GatCont" if terminal == "g" else "Cont"]
                for box in own:
                    cuts = (contacts & db.Region(db.Box(*box))).count()
                    if not cuts:
                        raise ValueError(f"{self.cell}: terminal {terminal} of {device.name} has no contact "
                                         f"under its Metal1 at {[v / 1000 for v in box]} um")
                    self.result.resistors.append((pin, self.terminal_node[box], per_cut / cuts))
                nodes[terminal] = pin
            nodes["bulk"] = self.nearest(self.net_of[device.nets["bulk"]], centre)
            self.result.pins[device.name] = nodes


def _share(slope, near, far):
    """Share of a fringe field between near and far um from its edge."""
    return 2 / math.pi * (math.atan(slope * far) - math.atan(slope * near))


def _band(edge, width):
    """The box beside an axis-parallel edge, on the outer side, and the axis along the edge (0 x, 1 y)."""
    a, b = edge.p1, edge.p2
    # the inside of a polygon lies to the right of its edges
    if a.x == b.x:
        side = -1 if b.y > a.y else 1
        return db.Box(a.x, min(a.y, b.y), a.x + side * width, max(a.y, b.y)), 1
    side = 1 if b.x > a.x else -1
    return db.Box(min(a.x, b.x), a.y, max(a.x, b.x), a.y + side * width), 0


def _reach(box, edge, along, dbu):
    """Near and far distance in um of a box in a band from its edge, and its length along the edge."""
    if along == 1:
        near, far = sorted((abs(box.left - edge.p1.x), abs(box.right - edge.p1.x)))
        overlap = min(box.top, max(edge.p1.y, edge.p2.y)) - max(box.bottom, min(edge.p1.y, edge.p2.y))
    else:
        near, far = sorted((abs(box.bottom - edge.p1.y), abs(box.top - edge.p1.y)))
        overlap = min(box.right, max(edge.p1.x, edge.p2.x)) - max(box.left, min(edge.p1.x, edge.p2.x))
    return near * dbu, far * dbu, max(overlap, 0) * dbu


def _merged(regions):
    total = db.Region()
    for region in regions:
        total += region
    return total.merged()


def _middle(edge):
    return db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)


def _pieces(region, dbu):
    """The polygons of a region, each cut into tiles no longer than PIECE."""
    size = int(round(PIECE / dbu))
    for polygon in region.each():
        box = polygon.bbox()
        columns, rows = -(-box.width() // size), -(-box.height() // size)
        if columns * rows <= 1:
            yield polygon
            continue
        whole = db.Region(polygon)
        for i in range(columns):
            for j in range(rows):
                tile = db.Box(box.left + i * size, box.bottom + j * size,
                              min(box.right, box.left + (i + 1) * size), min(box.top, box.bottom + (j + 1) * size))
                yield from (whole & db.Region(tile)).each()


def _edge_pieces(edges, dbu):
    size = PIECE / dbu
    for edge in edges.each():
        count = max(1, math.ceil(edge.length() / size))
        for k in range(count):
            a = db.Point(round(edge.p1.x + (edge.p2.x - edge.p1.x) * k / count),
                         round(edge.p1.y + (edge.p2.y - edge.p1.y) * k / count))
            b = db.Point(round(edge.p1.x + (edge.p2.x - edge.p1.x) * (k + 1) / count),
                         round(edge.p1.y + (edge.p2.y - edge.p1.y) * (k + 1) / count))
            yield db.Edge(a, b)


def extract(cell, gds, report, netlist, coefficients=None):
    """The RC network of a cell from its GDS, its build report and the netlister's subcircuit."""
    coefficients = coefficients or tech.read()
    ports, devices = schematic.read(netlist, cell)
    shapes = geometry.read(gds, cell)
    return _Extractor(cell, shapes, ports, devices, terminals(report, cell), coefficients).run()


def spice(result, note=""):
    lines = [f"* {result.cell}, extracted by huitile.extract{note}", f".subckt {result.cell} {' '.join(result.ports)}"]
    for device in result.devices:
        lines.append(device.line(result.pins[device.name]))
    for index, (a, b, ohm) in enumerate(result.resistors):
        lines.append(f"R{index} {a} {b} {ohm:.6g}")
    for index, ((a, b), attofarad) in enumerate(sorted(result.capacitors.items())):
        lines.append(f"C{index} {a} {b} {attofarad * 1e-18:.6g}")
    lines.append(f".ends {result.cell}")
    return "\n".join(lines) + "\n"
