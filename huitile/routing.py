from dataclasses import dataclass

from huitile import layout, rings, rules
from huitile import pattern as patterns
from huitile.units import Rppd

CHANNEL_GAP_TOP = rules.CHANNEL_GAP_TOP
CHANNEL_GAP_BOTTOM = rules.CHANNEL_GAP_BOTTOM
ROW_GAP = rules.ROW_GAP
TRUNK_MARGIN = rules.TRUNK_MARGIN
RING_CLEARANCE = rules.RING_CLEARANCE
WIDE_SPACE = rules.METAL_WIDE_SPACE.value
HALF_STRAP = rules.METAL2_WIDTH.value // 2
MIN_STRAP = rules.ceil_grid(1e6 * rules.METAL2_AREA.value / rules.METAL2_WIDTH.value)
MIN_TRUNK_AREA = round(1e6 * rules.METAL2_AREA.value)
PIN_LENGTH = 400
END_REACH = 1000
RING_LANDING = 800
STRAP_VIAS = 2
# rows of Via1 cuts on the head of a resistor on a widened net
HEAD_ROWS = 3
HALF_STRIP = (rules.VIA1_SIZE.value + 2 * rules.VIA1_METAL1_ENCLOSURE.value) // 2
HALF_VIA = rules.VIA1_SIZE.value // 2
ENDCAP = rules.VIA_METAL_ENDCAP.value

BAR_POLY = rules.BAR_POLY
BAR_CONT = rules.BAR_CONT
BAR_METAL = rules.BAR_METAL
BAR_VIA = rules.BAR_VIA
STRIP_VIA = rules.STRIP_VIA


@dataclass
class Strap:
    row: int
    x: int
    net: str
    side: str
    kind: str


def _column_nets(tiling, bulk):
    """Contact columns of each row as x: (net, owner), the owner a real unit or None."""
    rows = []
    for row in tiling.rows:
        columns = {}
        for placed in row:
            for column in range(placed.unit.fingers + 1):
                x = placed.column_x(column)
                net = placed.column_net(column)
                owner = None if placed.dummy else placed
                if x in columns and columns[x][0] != net:
                    raise ValueError(f"{tiling.array.name}: columns of {columns[x][0]} and {net} "
                                     f"meet at x = {x} nm")
                if x not in columns or owner is not None:
                    columns[x] = (net, owner)
        rows.append(columns)
    return rows


def _slots(spans, order, gap):
    """Packs (net, x1, x2) spans into slots; spans that do not overlap share one."""
    slots = []
    for net in order:
        x1, x2 = spans[net]
        for slot in slots:
            if all(x2 + gap <= a or b + gap <= x1 for _, a, b in slot):
                slot.append((net, x1, x2))
                break
        else:
            slots.append([(net, x1, x2)])
    return slots


def _space(array, first, second):
    """Space between two neighbouring tracks or trunks, wider between a matched pair."""
    for a, b in array.matched:
        if (a in first and b in second) or (b in first and a in second):
            return rules.MATCHED_SPACE
    return WIDE_SPACE


def _spread(order, array):
    """Moves the second net of a matched pair past a third net where one follows."""
    order = list(order)
    partners = {a: b for a, b in array.matched} | {b: a for a, b in array.matched}
    for index in range(len(order) - 2):
        if partners.get(order[index]) == order[index + 1] and \
                order[index + 2] != partners.get(order[index + 1]):
            order[index + 1], order[index + 2] = order[index + 2], order[index + 1]
    return order


def _mirrored(array, row):
    """Whether a row is drawn upside down: every odd row, or every even one with drains_up."""
    return (row + array.drains_up) % 2 == 1


def _ordered(nets, array, row):
    order = [net for net in array.ports if net in nets]
    order += sorted(net for net in nets if net not in order)
    if _mirrored(array, row):
        for a, b in array.matched:
            if a in order and b in order:
                i, j = order.index(a), order.index(b)
                order[i], order[j] = b, a
    return order


def route(tiling):
    """Straps, channels, trunks, tie ring and pins of a tiled array, as a Plan."""
    units = {type(p.unit) for p in tiling.units()}
    router = _ResistorRouter if Rppd in units else _Router
    return router(tiling).run()


class _Router:
    gap_top = CHANNEL_GAP_TOP
    gap_bottom = CHANNEL_GAP_BOTTOM

    def __init__(self, tiling):
        self.tiling = tiling
        self.array = array = tiling.array
        self.plan = layout.Plan(array.name)
        self.ring = rings.for_units(array.name, [p.unit for p in tiling.units()])
        self.row_left = min(p.x for p in tiling.units())
        self.row_right = max(p.x + p.unit.width for p in tiling.units())
        self.setup()

    def setup(self):
        array, tiling = self.array, self.tiling
        finger = {p.unit.finger_nm for p in tiling.units()}
        if len(finger) != 1:
            raise ValueError(f"{array.name}: units of one array must share a finger width")
        self.height = finger.pop()
        least = STRIP_VIA[0] + rules.VIA1_SIZE.value + STRIP_VIA[1]
        if self.height < least:
            raise ValueError(f"{array.name}: finger width {self.height} nm holds no Via1 in its "
                             f"Metal1 strip; a routed array needs {least} nm or more")

    def run(self):
        self.find_straps()
        self.size_nets()
        self.place_trunks()
        self.pack_channels()
        self.stack_rows()
        self.draw_tracks()
        self.draw_units()
        self.draw_straps()
        self.draw_trunks()
        self.track_pin_boxes = self.place_track_pins()
        outer = self.draw_ring()
        self.draw_pins()
        self.plan.terminals = self.terminals()
        self.plan.report = self.report(outer)
        self.plan.tracks = self.track_box
        self.plan.trunks = self.trunk_x
        return self.plan

    def find_straps(self):
        """Sources and gates go up, drains down, bulk columns at the row ends are tied by Metal1."""
        array, tiling = self.array, self.tiling
        devices = array.devices.values()
        sources = {d.source for d in devices}
        self.drain_nets = drain_nets = {d.drain for d in devices} - sources
        self.straps, self.bulk_columns = straps, bulk_columns = [], []
        for r, row in enumerate(_column_nets(tiling, array.bulk)):
            for x, (net, owner) in sorted(row.items()):
                if net == array.bulk and owner is None and (x <= self.row_left + END_REACH
                                                            or x >= self.row_right - END_REACH):
                    bulk_columns.append((r, x))
                elif net == array.bulk and owner is None:
                    # a dummy column inside the row reaches the ring through the bulk track
                    straps.append(Strap(r, x, net, "top", "dummy"))
                elif net in drain_nets:
                    straps.append(Strap(r, x, net, "bottom", "drain"))
                else:
                    straps.append(Strap(r, x, net, "top", "source"))
        for placed in tiling.units():
            if placed.dummy:
                continue
            slots = [placed.column_x(c) for c in range(1, placed.unit.fingers)
                     if placed.column_net(c) in drain_nets]
            if not slots:
                raise ValueError(f"{array.name}: unit {tiling.instance_name(placed)} has no drain "
                                 f"strap slot free for its gate")
            straps.extend(Strap(placed.row, x, placed.nets["g"], "top", "gate") for x in slots)

    def size_nets(self):
        """Sides, currents and track widths of every routed net."""
        axis = (self.row_left + self.row_right) / 2
        self.sides, self.share, self.counts = {}, {}, {}
        for strap in self.straps:
            self.sides.setdefault(strap.net, set()).add("left" if strap.x < axis else "right")
            self.share[strap.net] = self.share.get(strap.net, 0) + 1
            key = (strap.row, strap.side, strap.net)
            self.counts[key] = self.counts.get(key, 0) + 1
        self.current = {net: self.array.currents.get(net, 0) for net in self.sides}
        wanted = self.array.widths
        self.widths = {key: max(rules.track_width("Metal3", self.track_current(key)), wanted.get(key[2], 0))
                       for key in self.counts}

    def track_current(self, key):
        net = key[2]
        return self.current[net] * self.counts[key] / self.share[net]

    def place_trunks(self):
        """Trunks beside the rows, wide enough for their current and their cuts."""
        array, sides = self.array, self.sides
        trunk_width = {}
        for net in sides:
            width = max(rules.track_width("Metal2", self.current[net] / len(sides[net])),
                        array.widths.get(net, 0))
            for key in self.counts:
                if key[2] != net:
                    continue
                needed = rules.via_count(self.track_current(key) / len(sides[net]))
                rows_fit = layout.cuts_across(self.widths[key] - 2 * ENDCAP)
                cut_columns = -(-needed // rows_fit)
                width = max(width, layout.cut_span(cut_columns) + 2 * ENDCAP)
            trunk_width[net] = width
        self.trunk_x = {}
        edges = {"left": self.row_left - TRUNK_MARGIN, "right": self.row_right + TRUNK_MARGIN}
        for parity, side in enumerate(("left", "right")):
            previous = None
            nets = {n for n in sides if side in sides[n] and n not in array.track_pins}
            for net in _spread(_ordered(nets, array, parity), array):
                w = trunk_width[net]
                gap = _space(array, previous, [net]) if previous else 0
                if side == "left":
                    edges[side] -= gap
                    self.trunk_x[net, side] = (edges[side] - w, edges[side])
                    edges[side] -= w
                else:
                    edges[side] += gap
                    self.trunk_x[net, side] = (edges[side], edges[side] + w)
                    edges[side] += w
                previous = [net]

    def pack_channels(self):
        """Tracks of each row's two channels, in slots by their spans."""
        self.channels = []
        for r in range(len(self.tiling.rows)):
            row_channels = {}
            for side in ("top", "bottom"):
                spans = {}
                for s in self.straps:
                    if s.row == r and s.side == side:
                        a, b = spans.get(s.net, (s.x, s.x))
                        spans[s.net] = (min(a, s.x), max(b, s.x))
                for net, (a, b) in spans.items():
                    reach = max(self.strap_reach(s) for s in self.straps if s.row == r and s.side == side
                                and s.net == net)
                    a, b = a - reach, b + reach
                    for trunk_side in self.sides[net]:
                        if (net, trunk_side) in self.trunk_x:
                            t1, t2 = self.trunk_x[net, trunk_side]
                            a, b = min(a, t1 - ENDCAP), max(b, t2 + ENDCAP)
                    if net in self.array.track_pins:
                        x1, x2 = self.track_pin_x(net)
                        a, b = min(a, x1 - ENDCAP), max(b, x2 + ENDCAP)
                    spans[net] = (a, b)
                slots = _slots(spans, _ordered(set(spans), self.array, r), WIDE_SPACE)
                row_channels[side] = [(slot, {net: self.widths[r, side, net] for net, _, _ in slot})
                                      for slot in slots]
            self.channels.append(row_channels)

    def track_pin_x(self, net):
        """The left and right ends of the pin that a net has on its own track."""
        offset, width = self.array.track_pins[net]
        centre = (self.row_left + self.row_right) // 2 + offset
        return rules.snap(centre - width / 2), rules.snap(centre + width / 2)

    def strap_reach(self, strap):
        """How far the strap reaches either side of its x, which its track must cover."""
        return HALF_VIA + ENDCAP

    def channel_height(self, tracks):
        gaps = [_space(self.array, [n for n, _, _ in a], [n for n, _, _ in b])
                for (a, _), (b, _) in zip(tracks, tracks[1:])]
        return sum(max(w.values()) for _, w in tracks) + sum(gaps)

    def stack_rows(self):
        # Odd rows are mirrored about their own axis, so that the two rows of a
        # common-centroid pattern see the same surroundings turned by 180 degrees.
        height = self.height
        self.bases, y = [], 0
        for r, channels in enumerate(self.channels):
            low = -self.gap_bottom - self.channel_height(channels["bottom"])
            high = height + self.gap_top + self.channel_height(channels["top"])
            base = y - height + high if _mirrored(self.array, r) else y - low
            self.bases.append(base)
            y = base + height - low + ROW_GAP if _mirrored(self.array, r) else base + high + ROW_GAP

    def absolute(self, r, x1, y1, x2, y2):
        base = self.bases[r]
        if not _mirrored(self.array, r):
            return x1, base + y1, x2, base + y2
        return x1, base + self.height - y2, x2, base + self.height - y1

    def put(self, r, layer, x1, y1, x2, y2):
        self.plan.box(layer, *self.absolute(r, x1, y1, x2, y2))

    def draw_tracks(self):
        self.local_track, self.track_box = {}, {}
        for r, channels in enumerate(self.channels):
            for side in ("top", "bottom"):
                edge = self.height + self.gap_top if side == "top" else -self.gap_bottom
                previous = None
                for slot, slot_widths in channels[side]:
                    if previous is not None:
                        gap = _space(self.array, previous, [n for n, _, _ in slot])
                        edge = edge + gap if side == "top" else edge - gap
                    previous = [n for n, _, _ in slot]
                    thick = max(slot_widths.values())
                    for net, a, b in slot:
                        w = slot_widths[net]
                        if side == "top":
                            y1 = edge + (thick - w) // 2
                        else:
                            y1 = edge - thick + (thick - w) // 2
                        y1 = rules.snap(y1)
                        self.local_track[r, side, net] = (a, y1, b, y1 + w)
                        self.track_box[r, side, net] = self.absolute(r, a, y1, b, y1 + w)
                        self.put(r, "Metal3", a, y1, b, y1 + w)
                    edge = edge + thick if side == "top" else edge - thick

    def draw_units(self):
        for placed in self.tiling.units():
            base = self.bases[placed.row]
            self.plan.pcells.append({
                "pcell": placed.unit.pcell, "params": placed.unit.pcell_params(),
                "x": placed.x, "y": base, "width": placed.unit.width, "height": self.height,
                "flipped": placed.flipped, "mirrored": _mirrored(self.array, placed.row),
                "extent": self.extent(placed, base)})
            self.draw_head(placed)

    def extent(self, placed, base):
        reach = rules.GATE_ENDCAP.value
        return (placed.x, base - reach, placed.x + placed.unit.width, base + self.height + reach)

    def draw_head(self, placed):
        _gate_bar(lambda *box, r=placed.row: self.put(r, *box), placed, self.height)

    def terminals(self):
        """The Metal1 of each unit's terminals: a strip a contact column and the gate bar."""
        found = []
        for placed in self.tiling.units():
            name = self.instance(placed)
            for column in range(placed.unit.fingers + 1):
                x = placed.column_x(column)
                box = self.absolute(placed.row, x - HALF_STRIP, 0, x + HALF_STRIP, self.height)
                found.append(layout.Terminal(name, placed.unit.column_terminal(column), "Metal1", box))
            bar = []
            _gate_bar(lambda layer, *box: bar.append(box) if layer == "Metal1" else None,
                      placed, self.height)
            found.append(layout.Terminal(name, "g", "Metal1", self.absolute(placed.row, *bar[0])))
        return found

    def instance(self, placed):
        return placed.unit.prefix + self.tiling.instance_name(placed)

    def draw_straps(self):
        # A strap overlaps only the end of its Metal1 strip nearest its channel, so
        # drain and source straps never run side by side; the strip carries the
        # column current the rest of the way.
        height, put = self.height, self.put
        via_pitch = rules.VIA1_SIZE.value + rules.VIA1_SPACE.value
        low, high = STRIP_VIA[0], height - STRIP_VIA[1]
        fit = (high - low - rules.VIA1_SIZE.value) // via_pitch + 1
        column_current = {net: self.current[net] / self.share[net] for net in self.share}
        for net, amps in column_current.items():
            if amps > rules.METAL_NARROW_MAX_UA["Metal1"] * rules.DERATE_125C:
                raise ValueError(f"{self.array.name}: {amps:.0f} uA in one contact column of {net} "
                                 f"is more than its Metal1 strip carries at 125 degC")
        for strap in self.straps:
            r, x = strap.row, strap.x
            tx1, ty1, tx2, ty2 = self.local_track[r, strap.side, strap.net]

            # as many Via2 cuts along the strap as the track holds
            cuts = max(1, (ty2 - ty1 - 2 * ENDCAP + rules.VIA1_SPACE.value) // via_pitch)
            low_via = rules.snap((ty1 + ty2) / 2 - layout.cut_span(cuts) / 2)
            for k in range(cuts):
                put(r, "Via2", x - HALF_VIA, low_via + k * via_pitch, x + HALF_VIA,
                    low_via + k * via_pitch + 2 * HALF_VIA)
            via_y = low_via + (cuts - 1) * via_pitch
            if strap.kind == "gate":
                bottom = height + BAR_VIA[0]
                put(r, "Via1", x - HALF_VIA, bottom, x + HALF_VIA, bottom + 2 * HALF_VIA)
                top = max(via_y + 2 * HALF_VIA + ENDCAP, bottom - ENDCAP + MIN_STRAP)
                put(r, "Metal2", x - HALF_STRAP, bottom - ENDCAP, x + HALF_STRAP, top)
                continue
            if strap.kind == "dummy":
                # the column and the gate bar of the dummy meet on Metal1
                put(r, "Metal1", x - HALF_STRIP, 0, x + HALF_STRIP, height + BAR_METAL[1])
            count = min(fit, max(STRAP_VIAS, rules.via_count(column_current[strap.net])))
            if strap.side == "top":
                vias = [high - rules.VIA1_SIZE.value - k * via_pitch for k in range(count)][::-1]
            else:
                vias = [low + k * via_pitch for k in range(count)]
            for v in vias:
                put(r, "Via1", x - HALF_VIA, v, x + HALF_VIA, v + 2 * HALF_VIA)
            put(r, "Metal1", x - HALF_STRIP, max(0, vias[0] - rules.VIA1_METAL1_ENDCAP.value),
                x + HALF_STRIP, min(height, vias[-1] + 2 * HALF_VIA + rules.VIA1_METAL1_ENDCAP.value))
            if strap.side == "top":
                put(r, "Metal2", x - HALF_STRAP, vias[0] - ENDCAP, x + HALF_STRAP,
                    via_y + 2 * HALF_VIA + ENDCAP)
            else:
                put(r, "Metal2", x - HALF_STRAP, low_via - ENDCAP, x + HALF_STRAP,
                    vias[-1] + 2 * HALF_VIA + ENDCAP)

    def draw_trunks(self):
        """Trunks over the span of their tracks, with the cuts of each crossing."""
        spans = {}
        for (r, side, net), (a, y1, b, y2) in self.track_box.items():
            lo, hi = spans.get(net, (y1 - ENDCAP, y2 + ENDCAP))
            spans[net] = (min(lo, y1 - ENDCAP), max(hi, y2 + ENDCAP))
        for net, (lo, hi) in spans.items():
            if net in self.array.track_pins:
                continue
            # a trunk that meets one narrow track is lengthened for M2.d
            narrowest = min(b - a for (n, _), (a, b) in self.trunk_x.items() if n == net)
            shortest = max(PIN_LENGTH, MIN_TRUNK_AREA // narrowest + 1)
            if hi - lo < shortest:
                spans[net] = (hi - rules.ceil_grid(shortest), hi)
        for a, b in self.array.matched:
            if a in spans and b in spans:
                spans[a] = spans[b] = (min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1]))
        self.pin_boxes = self.place_pins(spans)
        for (net, side), (x1, x2) in self.trunk_x.items():
            y1, y2 = spans[net]
            self.plan.box("Metal2", x1, y1, x2, y2)
            for key, (a, ty1, b, ty2) in self.track_box.items():
                if key[2] == net:
                    needed = rules.via_count(self.track_current(key) / len(self.sides[net]))
                    layout.via_array(self.plan, "Via2", x1, ty1, x2, ty2, needed)
        self.spans = spans

    def draw_ring(self):
        """Tie ring round everything, with bulk columns and bulk trunks tied to it."""
        plan, bulk = self.plan, self.array.bulk
        x1, y1, x2, y2 = plan.extent()
        inner = (x1 - RING_CLEARANCE, y1 - RING_CLEARANCE, x2 + RING_CLEARANCE, y2 + RING_CLEARANCE)
        outer = rings.draw(plan, self.ring, bulk, inner)
        ring_width = inner[0] - outer[0]
        for r, x in self.bulk_columns:
            top = self.height + BAR_METAL[1]
            if x <= self.row_left + END_REACH:
                self.put(r, "Metal1", inner[0] - ring_width // 2, 0, x + HALF_STRIP, top)
            else:
                self.put(r, "Metal1", x - HALF_STRIP, 0, inner[2] + ring_width // 2, top)
        for (net, side), (tx1, tx2) in self.trunk_x.items():
            if net == bulk:
                plan.box("Metal2", tx1, self.spans[net][1], tx2, inner[3] + ring_width)
                layout.via_array(plan, "Via1", tx1, inner[3], tx2, inner[3] + ring_width, 1)

        # a block ties the ring by metal at the middle of its lower and upper sides
        middle = rules.snap((inner[0] + inner[2]) / 2)
        for end, y in (("bottom", inner[1] - ring_width), ("top", inner[3])):
            box = (middle - RING_LANDING // 2, y, middle + RING_LANDING // 2, y + ring_width)
            for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
                layout.via_array(plan, via, *box, 2)
                plan.box(metal, *box)
            plan.pins.append(layout.Pin(bulk, "Metal4", box, "axis", end))
        return outer

    def pin_sides(self, net):
        """Trunk sides that carry a pin: mirror twins for a matched pair, every side otherwise."""
        sides = sorted(side for n, side in self.trunk_x if n == net)
        for a, b in self.array.matched:
            if net == a and "left" in sides:
                return ["left"]
            if net == b and "right" in sides:
                return ["right"]
        return sides

    def place_pins(self, spans):
        """Pin boxes on the trunks, lengthened to a band of the rows that no Metal3 crosses.

        The pins leaving by the top sit in the highest band that holds the longest
        of them, those leaving by the bottom in the lowest; with none, beyond
        every track.
        """
        occupied = []
        for _, y1, _, y2 in sorted(self.track_box.values(), key=lambda box: box[1]):
            if occupied and y1 <= occupied[-1][1] + WIDE_SPACE:
                occupied[-1][1] = max(occupied[-1][1], y2)
            else:
                occupied.append([y1, y2])
        bands = [(a[1] + WIDE_SPACE, b[0] - WIDE_SPACE) for a, b in zip(occupied, occupied[1:])]

        wanted = []
        for net in self.array.ports:
            if net in self.array.track_pins:
                continue
            sides = self.pin_sides(net)
            if not sides:
                if net == self.array.bulk:
                    continue
                raise ValueError(f"{self.array.name}: port {net} has no wire")
            end = self.array.pin_ends.get(net, "top")
            if end not in ("top", "bottom"):
                raise ValueError(f"{self.array.name}: pin end {end!r} of {net} is neither top nor bottom")
            needed = rules.via_count(self.current.get(net, 0) / len(sides))
            for side in sides:
                x1, x2 = self.trunk_x[net, side]
                columns = layout.cuts_across(x2 - x1 - 2 * ENDCAP)
                rows = -(-needed // columns)
                # a widened signal net gets a pad twice as long as wide, for the cuts it holds
                length = rules.ceil_grid(max(PIN_LENGTH, layout.cut_span(rows) + 2 * ENDCAP,
                                             MIN_TRUNK_AREA / (x2 - x1), 2 * self.array.widths.get(net, 0)))
                wanted.append((net, side, end, x1, x2, length, needed))

        pins = {}
        for end in ("top", "bottom"):
            mine = [item for item in wanted if item[2] == end]
            if not mine:
                continue
            longest = max(item[5] for item in mine)
            # a drains_up array has its drain channel on top, so its top pins sit above every track
            fits = [] if end == "top" and self.array.drains_up else \
                [band for band in bands if band[1] - band[0] >= longest]
            for net, side, _, x1, x2, length, needed in mine:
                if end == "top":
                    y2 = max(band[1] for band in fits) if fits else occupied[-1][1] + WIDE_SPACE + length
                    y1 = y2 - length
                else:
                    y1 = min(band[0] for band in fits) if fits else occupied[0][0] - WIDE_SPACE - length
                    y2 = y1 + length
                pins[net, side] = (x1, y1, x2, y2), needed
                lo, hi = spans[net]
                spans[net] = (min(lo, y1), max(hi, y2))
        return pins

    def place_track_pins(self):
        """Pins on the tracks of the nets that have no trunk, all across the tracks of those nets.

        The pins of a matched pair thus span the same rows of tracks, and each
        takes its cuts on its own track alone.
        """
        boxes = {}
        for net in self.array.track_pins:
            tracks = [key for key in self.track_box if key[2] == net]
            if len(tracks) != 1:
                raise ValueError(f"{self.array.name}: {net} has {len(tracks)} tracks; a pin on its "
                                 f"track needs one")
            (row, side, _), = tracks
            group = [box for (r, s, n), box in self.track_box.items()
                     if (r, s) == (row, side) and n in self.array.track_pins]
            x1, x2 = self.track_pin_x(net)
            offset = self.array.track_pins[net][0]
            boxes[net] = ("left" if offset < 0 else "right" if offset > 0 else "axis",
                          (x1, min(box[1] for box in group), x2, max(box[3] for box in group)),
                          self.track_box[tracks[0]])
        return boxes

    def draw_pins(self):
        """Each pin stacks up from its trunk to a Metal4 pad, labelled with its port."""
        plan = self.plan
        for (net, side), (box, needed) in self.pin_boxes.items():
            for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4")):
                layout.via_array(plan, via, *box, needed)
                plan.box(metal, *box)
            plan.box("Metal4.pin", *box)
            plan.labels.append(("Metal4.pin", net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
            plan.pins.append(layout.Pin(net, "Metal4", box, side))
        for net, (side, box, track) in self.track_pin_boxes.items():
            needed = rules.via_count(self.current.get(net, 0))
            layout.via_array(plan, "Via3", box[0], track[1], box[2], track[3], needed)
            plan.box("Metal4", *box)
            plan.box("Metal4.pin", *box)
            plan.labels.append(("Metal4.pin", net, (box[0] + box[2]) // 2, (track[1] + track[3]) // 2))
            plan.pins.append(layout.Pin(net, "Metal4", box, side))

    def report(self, outer):
        positions = [[((p.x + p.unit.width / 2) / 1000, (self.bases[p.row] + self.height / 2) / 1000)
                      for p in row if not p.dummy] for row in self.tiling.rows]
        return {
            **self.array.notes,
            "cell": self.array.name,
            "centroid_distance_um": round(_centroid(self.tiling, positions), 4),
            "width_um": (outer[2] - outer[0]) / 1000,
            "height_um": (outer[3] - outer[1]) / 1000,
            "area_um2": round((outer[2] - outer[0]) * (outer[3] - outer[1]) / 1e6, 3),
            "trunk_width_nm": {f"{n}:{s}": b - a for (n, s), (a, b) in sorted(self.trunk_x.items())},
            "track_width_nm": {f"{r}:{s}:{n}": b[3] - b[1]
                               for (r, s, n), b in sorted(self.track_box.items())},
            "tracks_nm": {f"{r}:{s}:{n}": list(b) for (r, s, n), b in sorted(self.track_box.items())},
            "trunks_nm": {f"{n}:{s}": [a, self.spans[n][0], b, self.spans[n][1]]
                          for (n, s), (a, b) in sorted(self.trunk_x.items()) if n in self.spans},
            "pins_um": pin_report(self.plan.pins),
            "terminals_nm": terminal_report(self.plan.terminals),
        }


class _ResistorRouter(_Router):
    """Each head of a resistor drops by a Metal2 strap to the channel beyond its end of the body.

    Dummy resistors have both heads on the bulk net, which reaches the ring by its trunk.
    """

    gap_top = rules.RESISTOR_CHANNEL_GAP
    gap_bottom = rules.RESISTOR_CHANNEL_GAP

    def setup(self):
        heights = {p.unit.height for p in self.tiling.units()}
        if len(heights) != 1:
            raise ValueError(f"{self.array.name}: resistors of one array must share the length "
                             f"of their body")
        self.height = heights.pop()
        self.bulk_columns = []

    def find_straps(self):
        self.straps = []
        for placed in self.tiling.units():
            for terminal, x, end in placed.unit.heads():
                self.straps.append(Strap(placed.row, placed.x + x, placed.nets[terminal], end, "head"))

    def extent(self, placed, base):
        end, side = rules.RPPD_END_EXTENSION, rules.RPPD_BLOCK_EXTENSION
        return (placed.x - side, base - end, placed.x + placed.unit.width + side,
                base + self.height + end)

    def draw_head(self, placed):
        pass

    def terminals(self):
        """The Metal1 of each resistor's contact heads, as the PCell draws it."""
        low, high = rules.RPPD_HEAD_METAL
        found = []
        for placed in self.tiling.units():
            metal = placed.unit.w_nm - 2 * rules.RPPD_HEAD_METAL_INSET
            for terminal, x, side in placed.unit.heads():
                centre = placed.x + x
                box = self.beyond(side, (centre - metal // 2, low, centre + metal // 2, high))
                found.append(layout.Terminal(self.instance(placed), terminal, "Metal1",
                                             self.absolute(placed.row, *box)))
        return found

    def head_cuts(self, strap):
        """Columns and rows of Via1 cuts on a head, the cuts its current needs, and its Metal1 width."""
        pitch = rules.VIA1_SIZE.value + rules.VIA1_SPACE.value
        width = next(p.unit.w_nm for p in self.tiling.rows[strap.row] if p.x <= strap.x < p.x + p.unit.width)
        metal = width - 2 * rules.RPPD_HEAD_METAL_INSET
        fit = (metal - 2 * rules.VIA1_METAL1_ENDCAP.value + rules.VIA1_SPACE.value) // pitch
        carried = rules.via_count(self.current[strap.net] / self.share[strap.net])
        needed = max(carried, HEAD_ROWS * fit) if strap.net in self.array.widths else carried
        columns = min(needed, fit)
        return columns, -(-needed // columns), carried, metal

    def strap_reach(self, strap):
        return layout.cut_span(self.head_cuts(strap)[0]) // 2 + 2 * ENDCAP

    def size_nets(self):
        """Track widths that also hold the Via2 cuts of every strap's current across its width."""
        super().size_nets()
        for strap in self.straps:
            columns, _, carried, _ = self.head_cuts(strap)
            rows = -(-carried // columns)
            key = strap.row, strap.side, strap.net
            self.widths[key] = max(self.widths[key], rules.ceil_grid(layout.cut_span(rows) + 2 * ENDCAP))

    def draw_straps(self):
        # A head that needs more Via1 cuts than one row across it holds gets
        # rows added beyond it, on Metal1 drawn out from the PCell's head.
        put, size = self.put, rules.VIA1_SIZE.value
        pitch = size + rules.VIA1_SPACE.value
        low, high = rules.RPPD_HEAD_METAL
        endcap = rules.VIA1_METAL1_ENDCAP.value
        first = (low + high - size) // 2
        for strap in self.straps:
            r, x, side = strap.row, strap.x, strap.side
            columns, rows, carried, metal = self.head_cuts(strap)
            span = layout.cut_span(columns)
            left = rules.snap(x - span / 2)
            last = first + layout.cut_span(rows)
            for j in range(rows):
                for k in range(columns):
                    box = (left + k * pitch, first + j * pitch, left + k * pitch + size, first + j * pitch + size)
                    put(r, "Via1", *self.beyond(side, box))
            if last + endcap > high:
                put(r, "Metal1", *self.beyond(side, (x - metal // 2, low, x + metal // 2, last + endcap)))
            put(r, "Metal2", *self.beyond(side, (left - ENDCAP, first - ENDCAP, left + span + ENDCAP,
                                                 last + ENDCAP)))

            # strap from the head to its track, as wide as the pad on the head, with
            # its crossing filled by Via2 cuts, because it carries the load current
            tx1, ty1, tx2, ty2 = self.local_track[r, side, strap.net]
            x1, x2 = left - ENDCAP, left + span + ENDCAP
            layout.via_array(self.plan, "Via2", *self.absolute(r, max(x1, tx1), ty1, min(x2, tx2), ty2), carried)
            if side == "top":
                put(r, "Metal2", x1, self.height + first - ENDCAP, x2, ty2)
            else:
                put(r, "Metal2", x1, ty1, x2, ENDCAP - first)

    def beyond(self, side, box):
        """A box given in distances beyond the end of the body, in row coordinates."""
        x1, d1, x2, d2 = box
        if side == "top":
            return x1, self.height + d1, x2, self.height + d2
        return x1, -d2, x2, -d1


def pin_report(pins):
    """Centre of every pin in um, by net and side."""
    return {f"{pin.net}:{pin.side}" + (f":{pin.end}" if pin.side == "axis" else ""):
            [(pin.box[0] + pin.box[2]) / 2000, (pin.box[1] + pin.box[3]) / 2000] for pin in pins}


def terminal_report(terminals):
    """Instance, terminal, layer and box in nm of every device terminal, as the extractor reads them."""
    return [[t.instance, t.terminal, t.layer, list(t.box)] for t in terminals]


def _centroid(tiling, positions):
    worst = 0.0
    for segment in range(len(tiling.array.segments)):
        grid, points = [], []
        for r, row in enumerate(tiling.rows):
            units = [p for p in row if not p.dummy]
            grid.append([p.letter for p in units if p.segment == segment])
            points.append([pos for p, pos in zip(units, positions[r]) if p.segment == segment])
        worst = max(worst, patterns.centroid_distance(grid, points))
    return worst


def _gate_bar(put, placed, height):
    """Joins the gate fingers of a unit by a poly bar with contacts and Metal1."""
    unit = placed.unit
    lefts = placed.gate_lefts()
    length = unit.l_nm
    enclosure = rules.CONT_GATE_ENCLOSURE.value
    half = rules.CONT_SIZE.value // 2
    x1 = lefts[0] + length // 2 - half - enclosure
    x2 = lefts[-1] + length // 2 + half + enclosure
    put("GatPoly", x1, height + BAR_POLY[0], x2, height + BAR_POLY[1])
    for left in lefts:
        centre = left + length // 2
        put("Cont", centre - half, height + BAR_CONT[0], centre + half, height + BAR_CONT[1])
    m1 = rules.METAL1_ENDCAP.value
    m1_left = lefts[0] + length // 2 - half - m1
    m1_right = lefts[-1] + length // 2 + half + m1
    if placed.dummy:
        outer = placed.column_x(0)
        m1_left = min(m1_left, outer - HALF_STRIP)
        m1_right = max(m1_right, outer + HALF_STRIP)
    put("Metal1", m1_left, height + BAR_METAL[0], m1_right, height + BAR_METAL[1])
