from dataclasses import dataclass, field

from huitile import layout, rings, routing, rules, tiler
from huitile.netlister import subckt

WIRE_WIDTH = 300
LAYER = {"vertical": "Metal4", "horizontal": "Metal5"}
VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
               ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
GUARD_CLEARANCE = 1000
GUARD_WIDTH = rules.RING_WIDTH
SPACE = {"Metal4": rules.METALN_SPACE.value, "Metal5": rules.METALN_SPACE.value}
WIDE_LINE = 390


@dataclass
class Place:
    """A cell placed in a block: its outline's lower left corner at (x, y) in nm.

    mirror flips the cell left to right inside the same outline. nets joins
    each port of the cell to a net of the block.
    """

    name: str
    cell: object
    x: int
    y: int
    nets: dict
    mirror: bool = False


@dataclass(frozen=True)
class Pin:
    """A wire end on a pin of a placed cell; side picks one of twin pins (left, right or axis)."""

    place: str
    port: str
    side: str = ""
    end: str = ""


@dataclass(frozen=True)
class Port:
    """A wire end that is a port of the block, labelled on the wire's metal."""

    net: str


@dataclass(frozen=True)
class Tap:
    """A wire end on the guard ring: the last run goes straight on to the ring's side (bottom, top, left, right)."""

    side: str


@dataclass
class Wire:
    """A net's wire through points in nm; vertical runs are Metal4, horizontal runs Metal5.

    The first and last point may be a Pin, a Port or a Tap, and a coordinate
    of any point may be a Pin, for that coordinate of the pin's centre. A Port
    or Tap end sits on its neighbour.
    """

    net: str
    points: list
    width: int = WIRE_WIDTH


@dataclass
class Block:
    """Cells placed as instances, the wires that join them and the block's ports."""

    name: str
    ports: list
    places: list
    wires: list = field(default_factory=list)
    guard_ring: bool = False
    bulk: str = "VSS"


def ports_of(cell):
    return list(cell.ports)


def check(block):
    """Refuses a block whose nets, ports or positions are wrong, naming the cell and the port."""
    seen = {}
    for place in block.places:
        if place.name in seen:
            raise ValueError(f"{block.name}: instance name {place.name} is used twice, by "
                             f"{seen[place.name].cell.name} and {place.cell.name}")
        seen[place.name] = place
    nets = set()
    for place in block.places:
        ports = ports_of(place.cell)
        for port in place.nets:
            if port not in ports:
                raise ValueError(f"{block.name}: {place.name} ({place.cell.name}) has no port {port}")
        for port in ports:
            if port not in place.nets:
                raise ValueError(f"{block.name}: port {port} of {place.name} ({place.cell.name}) "
                                 f"is on no net")
        for value, axis in ((place.x, "x"), (place.y, "y")):
            if not isinstance(value, int) or value % rules.GRID.value:
                raise ValueError(f"{block.name}: {place.name} ({place.cell.name}) at {axis} = {value} "
                                 f"nm is off the {rules.GRID.value} nm grid")
        nets |= set(place.nets.values())
    for port in block.ports:
        if port not in nets:
            raise ValueError(f"{block.name}: port {port} joins no cell")
    if block.bulk not in block.ports:
        raise ValueError(f"{block.name}: bulk net {block.bulk} is not a port")


def plan(cell):
    """The layout plan of an array or a block, in nm."""
    if isinstance(cell, Block):
        return _Builder(cell).run()
    return routing.route(tiler.tile(cell))


def netlist(cell):
    """The subcircuits of a cell and of every cell under it, each once, the cell last.

    The cell is planned first, so the netlister refuses every description that
    the layout builder refuses.
    """
    plan(cell)
    found = {}
    _subcircuits(cell, found)
    return "".join(found.values())


def _subcircuits(cell, found):
    if not isinstance(cell, Block):
        text = subckt(tiler.tile(cell))
        if found.get(cell.name, text) != text:
            raise ValueError(f"{cell.name}: two different cells are netlisted under this name")
        found[cell.name] = text
        return
    if cell.name in found:
        return
    check(cell)
    for place in cell.places:
        _subcircuits(place.cell, found)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for place in cell.places:
        nets = [place.nets[port] for port in ports_of(place.cell)]
        lines.append(f"X{place.name} {' '.join(nets)} {place.cell.name}")
    lines.append(f".ends {cell.name}")
    found[cell.name] = "\n".join(lines) + "\n"


def _drawn(child):
    """What a plan draws, to tell two cells of one name apart."""
    return (tuple(child.boxes), tuple(repr(item) for item in child.pcells), tuple(child.loops),
            tuple(child.labels), tuple((grandchild.name, mirror, dx, dy) for grandchild, mirror, dx, dy, _
                                       in child.children))


def outline(child):
    """The box of a plan: its outermost ring, or everything it draws."""
    boxes = [box[1:] for box in child.boxes]
    boxes += [loop[1] for loop in child.loops]
    boxes += [item["extent"] for item in child.pcells]
    boxes += [place_box for _, _, _, _, place_box in child.children]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def axis(child):
    """The x of a plan's axis of symmetry, from a net's twin pins left and right of it."""
    for pin in child.pins:
        if pin.side != "left":
            continue
        for other in child.pins:
            if other.net == pin.net and other.side == "right":
                return (pin.box[0] + other.box[2]) // 2
    raise ValueError(f"{child.name}: no net with pins on both sides marks an axis")


class _Builder:
    def __init__(self, block):
        check(block)
        self.block = block
        self.plan = layout.Plan(block.name)
        self.placed = {}
        self.children = {}
        self.child_pins = []
        self.reached = set()
        self.deferred = []

    def run(self):
        self.place_cells()
        self.check_names()
        self.check_overlaps()
        self.draw_wires()
        self.join_ends()
        outer = self.draw_guard_ring()
        self.check_complete()
        self.name_port_sides(outer)
        self.plan.report = self.report(outer)
        return self.plan

    def check_names(self):
        """Refuses two different cells under one name anywhere below the block."""
        seen = {}

        def walk(child, where):
            drawn = _drawn(child)
            if child.name == self.block.name:
                raise ValueError(f"{self.block.name}: {where} bears the name of the block")
            if child.name in seen and seen[child.name][0] != drawn:
                raise ValueError(f"{self.block.name}: {seen[child.name][1]} and {where} are two different "
                                 f"cells under the name {child.name}")
            seen.setdefault(child.name, (drawn, where))
            for grandchild, *_ in child.children:
                walk(grandchild, f"{grandchild.name} inside {where}")

        for place, _, _ in self.placed.values():
            walk(self.children[place.name], f"{place.name} ({place.cell.name})")

    def check_complete(self):
        """Refuses a block port that no Port labels, and a shared cell port that no wire reaches."""
        labelled = {label[1] for label in self.plan.labels}
        if self.block.guard_ring:
            labelled.add(self.block.bulk)
        for port in self.block.ports:
            if port not in labelled:
                raise ValueError(f"{self.block.name}: port {port} of the block is labelled by no wire that "
                                 f"ends on Port({port!r})")
        users = {}
        for place in self.block.places:
            for port, net in place.nets.items():
                users.setdefault(net, []).append((place, port))
        for net, ends in users.items():
            if len(ends) < 2 and net not in self.block.ports:
                continue
            for place, port in ends:
                if (place.name, port) not in self.reached:
                    raise ValueError(f"{self.block.name}: port {port} of {place.name} ({place.cell.name}) is on "
                                     f"{net}, but no wire ends on its pin")

    def place_cells(self):
        for place in self.block.places:
            try:
                child = plan(place.cell)
            except ValueError as error:
                raise ValueError(f"{self.block.name}: {place.name} ({place.cell.name}): {error}") from None
            x1, y1, x2, y2 = outline(child)
            if place.mirror:
                dx = place.x + x2
            else:
                dx = place.x - x1
            dy = place.y - y1
            box = (place.x, place.y, place.x + x2 - x1, place.y + y2 - y1)
            self.plan.children.append((child, place.mirror, dx, dy, box))
            self.children[place.name] = child
            self.plan.terminals += [terminal.placed(place.name, place.mirror, dx, dy)
                                    for terminal in child.terminals]
            pins = []
            for pin in child.pins:
                a, b, c, d = pin.box
                if place.mirror:
                    a, c = -c, -a
                    side = {"left": "right", "right": "left"}.get(pin.side, pin.side)
                else:
                    side = pin.side
                pins.append(layout.Pin(pin.net, pin.layer, (a + dx, b + dy, c + dx, d + dy), side, pin.end))
            self.placed[place.name] = (place, box, pins)
            self.child_pins += [(place.nets[pin.net], pin.layer, pin.box, place) for pin in pins]

    def check_overlaps(self):
        items = list(self.placed.values())
        for i, (first, a, _) in enumerate(items):
            for second, b, _ in items[i + 1:]:
                if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                    raise ValueError(f"{self.block.name}: {first.name} ({first.cell.name}) overlaps "
                                     f"{second.name} ({second.cell.name})")

    def pin(self, end, net):
        place, _, pins = self.placed.get(end.place, (None, None, None))
        if place is None:
            raise ValueError(f"{self.block.name}: a wire of {net} ends on {end.place}, which is not placed")
        if end.port not in ports_of(place.cell):
            raise ValueError(f"{self.block.name}: {place.name} ({place.cell.name}) has no port {end.port}")
        if place.nets[end.port] != net:
            raise ValueError(f"{self.block.name}: a wire of {net} ends on port {end.port} of {place.name} "
                             f"({place.cell.name}), which is on {place.nets[end.port]}")
        found = [pin for pin in pins if pin.net == end.port
                 and (not end.side or pin.side == end.side) and (not end.end or pin.end == end.end)]
        if not found:
            sides = sorted({f"{pin.side} {pin.end}".strip() for pin in pins if pin.net == end.port})
            raise ValueError(f"{self.block.name}: port {end.port} of {place.name} ({place.cell.name}) has no pin "
                             f"on side {end.side or 'any'} {end.end}".rstrip() + f", only on {', '.join(sides)}")
        if len(found) != 1:
            raise ValueError(f"{self.block.name}: port {end.port} of {place.name} ({place.cell.name}) has "
                             f"{len(found)} pins on side {end.side or 'any'}, one needed")
        return found[0]

    def resolve(self, wire):
        """Points of a wire in nm, with the pin, port or tap at each end.

        A coordinate of a point may be a Pin, which stands for that coordinate
        of the pin's centre.
        """
        def centre(end):
            box = self.pin(end, wire.net).box
            return rules.snap((box[0] + box[2]) / 2), rules.snap((box[1] + box[3]) / 2)

        points, ends = [], []
        for index, point in enumerate(wire.points):
            if isinstance(point, Pin):
                points.append(centre(point))
                ends.append((index, self.pin(point, wire.net)))
            elif isinstance(point, (Port, Tap)):
                if index not in (0, len(wire.points) - 1):
                    raise ValueError(f"{self.block.name}: a port or tap of {wire.net} inside its wire")
                points.append(None)
                ends.append((index, point))
            else:
                x, y = point
                points.append((centre(x)[0] if isinstance(x, Pin) else x,
                               centre(y)[1] if isinstance(y, Pin) else y))
        if points[0] is None:
            points[0] = points[1]
        if points[-1] is None:
            points[-1] = points[-2]
        for point in points:
            if any(not isinstance(value, int) or value % rules.GRID.value for value in point):
                raise ValueError(f"{self.block.name}: wire of {wire.net} has a point {point} off the "
                                 f"{rules.GRID.value} nm grid")
        return points, ends

    def draw_wires(self):
        self.wire_boxes = []
        self.taps = []
        self.joins = []
        for wire in self.block.wires:
            if wire.net not in {net for p in self.block.places for net in p.nets.values()}:
                raise ValueError(f"{self.block.name}: wire of {wire.net}, which joins no cell")
            if wire.width < WIRE_WIDTH:
                raise ValueError(f"{self.block.name}: wire of {wire.net} is {wire.width} nm wide, "
                                 f"under {WIRE_WIDTH} nm")
            if not isinstance(wire.width, int) or wire.width % (2 * rules.GRID.value):
                raise ValueError(f"{self.block.name}: wire of {wire.net} is {wire.width} nm wide, which puts "
                                 f"its edges off the {rules.GRID.value} nm grid (a multiple of "
                                 f"{2 * rules.GRID.value} nm is needed)")
            points, ends = self.resolve(wire)
            ports = dict(ends)
            for index in (0, len(points) - 1):
                if index not in ports:
                    self.joins.append((wire, points[index]))
            segments = []
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                if (x1, y1) == (x2, y2):
                    continue
                if x1 != x2 and y1 != y2:
                    raise ValueError(f"{self.block.name}: wire of {wire.net} runs askew from "
                                     f"({x1}, {y1}) to ({x2}, {y2})")
                direction = "vertical" if x1 == x2 else "horizontal"
                segments.append((direction, (x1, y1), (x2, y2)))
            if not segments and not any(isinstance(end, Tap) for end in ports.values()):
                raise ValueError(f"{self.block.name}: wire of {wire.net} has no length")
            half = wire.width // 2
            first_box = len(self.wire_boxes)
            for direction, (x1, y1), (x2, y2) in segments:
                box = (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
                self.add(wire.net, LAYER[direction], box)
            for (first, *_), (second, point, _) in zip(segments, segments[1:]):
                if first != second:
                    x, y = point
                    self.via(wire.net, "Metal4", "Metal5", (x - half, y - half, x + half, y + half))
            for index, end in ports.items():
                if not segments:
                    tap = next(end for end in ports.values() if isinstance(end, Tap))
                    direction = "horizontal" if tap.side in ("left", "right") else "vertical"
                else:
                    direction = segments[0][0] if index == 0 else segments[-1][0]
                layer = LAYER[direction]
                x, y = points[index]
                square = (x - half, y - half, x + half, y + half)
                if isinstance(end, layout.Pin):
                    self.reached.add((wire.points[index].place, wire.points[index].port))
                    if segments:
                        run = self.wire_boxes[first_box + (0 if index == 0 else len(segments) - 1)][2]
                        self.land(wire.net, end, layer, run)
                    else:
                        self.deferred.append((wire, end, layer))
                elif isinstance(end, Port):
                    if end.net != wire.net:
                        raise ValueError(f"{self.block.name}: port {end.net} on a wire of {wire.net}")
                    if end.net not in self.block.ports:
                        raise ValueError(f"{self.block.name}: {end.net} is no port of the block")
                    self.plan.box(f"{layer}.pin", *square)
                    self.plan.labels.append((f"{layer}.pin", end.net, x, y))
                    self.plan.pins.append(layout.Pin(end.net, layer, square, "", ""))
                else:
                    wanted = {"bottom": "vertical", "top": "vertical", "left": "horizontal",
                              "right": "horizontal"}.get(end.side)
                    if direction != wanted:
                        raise ValueError(f"{self.block.name}: a tap of {wire.net} toward the {end.side} "
                                         f"side must end a {wanted or 'straight'} run")
                    self.taps.append((wire, end, points[index], half))

    def join_ends(self):
        """A wire that ends on another wire of its net meets it there by a Via4 where their metals differ."""
        for wire, (x, y) in self.joins:
            own = [(layer, box) for net, layer, box in self.wire_boxes if net == wire.net
                   and box[0] <= x <= box[2] and box[1] <= y <= box[3]]
            if len(own) < 2:
                raise ValueError(f"{self.block.name}: wire of {wire.net} ends at ({x / 1000:g}, "
                                 f"{y / 1000:g}) um on nothing of its net")
            lower = [box for layer, box in own if layer == "Metal4"]
            upper = [box for layer, box in own if layer == "Metal5"]
            if lower and upper:
                # the cuts fill the crossing of the narrowest two
                a = min(lower, key=lambda box: min(box[2] - box[0], box[3] - box[1]))
                b = min(upper, key=lambda box: min(box[2] - box[0], box[3] - box[1]))
                crossing = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
                self.via(wire.net, "Metal4", "Metal5", crossing)

    def add(self, net, layer, box):
        x1, y1, x2, y2 = box
        others = [(other, other_layer, shape, f"{other} near ({(x1 + x2) / 2000:g}, {(y1 + y2) / 2000:g}) um")
                  for other, other_layer, shape in self.wire_boxes]
        others += [(other, other_layer, shape, f"the {other} pin of {place.name} ({place.cell.name})")
                   for other, other_layer, shape, place in self.child_pins]
        for other, other_layer, (a, b, c, d), what in others:
            if other == net or other_layer != layer:
                continue
            space = self.space(layer, box, (a, b, c, d))
            if x1 < c + space and a < x2 + space and y1 < d + space and b < y2 + space:
                raise ValueError(f"{self.block.name}: {layer} of {net} comes within {space} nm of {what}")
        self.wire_boxes.append((net, layer, box))
        self.plan.box(layer, *box)

    @staticmethod
    def space(layer, first, second):
        """Mn.b between two boxes, or the wide space beside a line over 0.39 um."""
        wide = max(min(box[2] - box[0], box[3] - box[1]) for box in (first, second)) > WIDE_LINE
        return rules.METAL_WIDE_SPACE.value if wide else SPACE[layer]

    def via(self, net, lower, upper, box, needed=1):
        """Cuts between two metals in a box, leaving out those that would crowd cuts already drawn.

        Two corners of one wire closer than its width share their cuts this way.
        """
        layer = VIA_BETWEEN[lower, upper]
        scratch = layout.Plan(self.plan.name)
        layout.via_array(scratch, layer, *box, needed)
        space = rules.VIA1_SPACE.value
        drawn = [b[1:] for b in self.plan.boxes if b[0] == layer]
        for _, x1, y1, x2, y2 in scratch.boxes:
            if all(x2 + space <= a or c + space <= x1 or y2 + space <= b or d + space <= y1
                   for a, b, c, d in drawn):
                self.plan.box(layer, x1, y1, x2, y2)
                drawn.append((x1, y1, x2, y2))

    def land(self, net, pin, layer, run):
        """Stacks vias from the pin's metal up to the wire's metal inside the pin box.

        The cuts into the wire's metal stay where the run of the wire covers the
        pin, because a pin wider than the wire would otherwise hold cuts that
        the wire's metal does not enclose.
        """
        x1, y1, x2, y2 = pin.box
        low, high = STACK.index(pin.layer), STACK.index(layer)
        for lower, upper in zip(STACK[low:high], STACK[low + 1:high + 1]):
            if upper == layer:
                box = (max(x1, run[0]), max(y1, run[1]), min(x2, run[2]), min(y2, run[3]))
                if box[2] <= box[0] or box[3] <= box[1]:
                    raise ValueError(f"{self.block.name}: a wire of {net} ends beside its pin {pin.net}")
                self.via(net, lower, upper, box)
            else:
                self.via(net, lower, upper, pin.box)
                self.plan.box(upper, x1, y1, x2, y2)

    def draw_guard_ring(self):
        if not self.block.guard_ring:
            if self.taps:
                raise ValueError(f"{self.block.name}: a wire taps a guard ring the block does not have")
            return outline(self.plan)
        x1, y1, x2, y2 = outline(self.plan)
        inner = (x1 - GUARD_CLEARANCE, y1 - GUARD_CLEARANCE, x2 + GUARD_CLEARANCE, y2 + GUARD_CLEARANCE)
        inner = tuple(rules.snap(value) for value in inner)
        outer = rings.draw(self.plan, rings.PTAP, self.block.bulk, inner, GUARD_WIDTH)
        # the metals between the ring and the tap are drawn long enough along
        # the ring for their least area
        reach = rules.ceil_grid(1e6 * rules.METALN_AREA.value / GUARD_WIDTH) // 2
        runs = {}
        for wire, tap, (x, y), half in self.taps:
            if tap.side in ("bottom", "top"):
                band = (inner[1] - GUARD_WIDTH, inner[1]) if tap.side == "bottom" else (inner[3], inner[3] + GUARD_WIDTH)
                box = (x - half, band[0], x + half, band[1])
                stack = (x - max(half, reach), band[0], x + max(half, reach), band[1])
                layer = "Metal4"
                run = (x - half, min(y, band[0]), x + half, max(y, band[1]))
            else:
                band = (inner[0] - GUARD_WIDTH, inner[0]) if tap.side == "left" else (inner[2], inner[2] + GUARD_WIDTH)
                box = (band[0], y - half, band[1], y + half)
                stack = (band[0], y - max(half, reach), band[1], y + max(half, reach))
                layer = "Metal5"
                run = (min(x, band[0]), y - half, max(x, band[1]), y + half)
            self.add(wire.net, layer, run)
            runs[id(wire)] = run
            for lower, upper in zip(STACK[:STACK.index(layer)], STACK[1:STACK.index(layer) + 1]):
                self.via(wire.net, lower, upper, box)
                if upper != layer:
                    self.plan.box(upper, *stack)
        for wire, end, layer in self.deferred:
            self.land(wire.net, end, layer, runs[id(wire)])
        return outer

    def name_port_sides(self, outer):
        axis = (outer[0] + outer[2]) / 2
        for index, pin in enumerate(self.plan.pins):
            centre = (pin.box[0] + pin.box[2]) / 2
            side = "axis" if abs(centre - axis) < 1 else ("left" if centre < axis else "right")
            self.plan.pins[index] = layout.Pin(pin.net, pin.layer, pin.box, side, pin.end)

    def report(self, outer):
        return {
            "cell": self.block.name,
            "width_um": (outer[2] - outer[0]) / 1000,
            "height_um": (outer[3] - outer[1]) / 1000,
            "area_um2": round((outer[2] - outer[0]) * (outer[3] - outer[1]) / 1e6, 3),
            "places": {place.name: {"cell": place.cell.name, "box_um": [v / 1000 for v in box],
                                    "mirror": place.mirror}
                       for place, box, _ in self.placed.values()},
            "pins_um": routing.pin_report(self.plan.pins),
            "terminals_nm": routing.terminal_report(self.plan.terminals),
        }
