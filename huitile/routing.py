from dataclasses import dataclass

from huitile import layout, rules
from huitile import pattern as patterns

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
STRAP_VIAS = 2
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


def _ordered(nets, array, row):
    order = [net for net in array.ports if net in nets]
    order += sorted(net for net in nets if net not in order)
    if row % 2:
        for a, b in array.matched:
            if a in order and b in order:
                i, j = order.index(a), order.index(b)
                order[i], order[j] = b, a
    return order


def route(tiling):
    array = tiling.array
    plan = layout.Plan(array.name)
    bulk = array.bulk
    devices = array.devices.values()
    source_nets = {d.source for d in devices}
    drain_nets = {d.drain for d in devices} - source_nets
    finger = {p.unit.finger_nm for p in tiling.units()}
    if len(finger) != 1:
        raise ValueError(f"{array.name}: units of one array must share a finger width")
    height = finger.pop()
    least = STRIP_VIA[0] + rules.VIA1_SIZE.value + STRIP_VIA[1]
    if height < least:
        raise ValueError(f"{array.name}: finger width {height} nm holds no Via1 in its Metal1 "
                         f"strip; a routed array needs {least} nm or more")
    columns = _column_nets(tiling, bulk)

    # straps: sources and gates up, drains down, bulk columns by Metal1
    straps, bulk_columns = [], []
    for r, row in enumerate(columns):
        for x, (net, owner) in sorted(row.items()):
            if net == bulk and owner is None:
                bulk_columns.append((r, x))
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

    # trunks beside the rows, on the side or sides where the net's units lie
    row_left = min(p.x for p in tiling.units())
    row_right = max(p.x + p.unit.width for p in tiling.units())
    axis = (row_left + row_right) / 2
    sides = {}
    for strap in straps:
        sides.setdefault(strap.net, set()).add("left" if strap.x < axis else "right")
    share = {}
    for strap in straps:
        share[strap.net] = share.get(strap.net, 0) + 1
    current = {net: array.currents.get(net, 0) for net in sides}
    counts = {}
    for strap in straps:
        key = (strap.row, strap.side, strap.net)
        counts[key] = counts.get(key, 0) + 1
    widths = {key: rules.track_width("Metal3", current[key[2]] * n / share[key[2]])
              for key, n in counts.items()}

    # a trunk is wide enough for its current and for the cuts of each crossing
    trunk_width = {}
    for net in sides:
        width = rules.track_width("Metal2", current[net] / len(sides[net]))
        for (r, side, track_net), n in counts.items():
            if track_net != net:
                continue
            needed = rules.via_count(current[net] * n / share[net] / len(sides[net]))
            rows_fit = layout.cuts_across(widths[r, side, net] - 2 * ENDCAP)
            cut_columns = -(-needed // rows_fit)
            width = max(width, layout.cut_span(cut_columns) + 2 * ENDCAP)
        trunk_width[net] = width
    trunk_x = {}
    edges = {"left": row_left - TRUNK_MARGIN, "right": row_right + TRUNK_MARGIN}
    for parity, side in enumerate(("left", "right")):
        previous = None
        for net in _spread(_ordered({n for n in sides if side in sides[n]}, array, parity), array):
            w = trunk_width[net]
            gap = _space(array, previous, [net]) if previous else 0
            if side == "left":
                edges[side] -= gap
                trunk_x[net, side] = (edges[side] - w, edges[side])
                edges[side] -= w
            else:
                edges[side] += gap
                trunk_x[net, side] = (edges[side], edges[side] + w)
                edges[side] += w
            previous = [net]

    # tracks of each row's two channels
    channels = []
    for r in range(len(tiling.rows)):
        row_channels = {}
        for side in ("top", "bottom"):
            mine = [s for s in straps if s.row == r and s.side == side]
            spans = {}
            for s in mine:
                a, b = spans.get(s.net, (s.x, s.x))
                spans[s.net] = (min(a, s.x), max(b, s.x))
            for net, (a, b) in spans.items():
                a, b = a - HALF_VIA - ENDCAP, b + HALF_VIA + ENDCAP
                for trunk_side in sides[net]:
                    t1, t2 = trunk_x[net, trunk_side]
                    a, b = min(a, t1 - ENDCAP), max(b, t2 + ENDCAP)
                spans[net] = (a, b)
            order = _ordered(set(spans), array, r)
            slots = _slots(spans, order, WIDE_SPACE)
            tracks = [(slot, {net: widths[r, side, net] for net, _, _ in slot}) for slot in slots]
            row_channels[side] = tracks
        channels.append(row_channels)

    def channel_height(tracks):
        gaps = [_space(array, [n for n, _, _ in a], [n for n, _, _ in b])
                for (a, _), (b, _) in zip(tracks, tracks[1:])]
        return sum(max(w.values()) for _, w in tracks) + sum(gaps)

    # Odd rows are mirrored about their own axis, so that the two rows of a
    # common-centroid pattern see the same surroundings turned by 180 degrees.
    bases, y = [], 0
    for r in range(len(tiling.rows)):
        low = -CHANNEL_GAP_BOTTOM - channel_height(channels[r]["bottom"])
        high = height + CHANNEL_GAP_TOP + channel_height(channels[r]["top"])
        base = y - low if r % 2 == 0 else y - height + high
        bases.append(base)
        y = base + high + ROW_GAP if r % 2 == 0 else base + height - low + ROW_GAP

    def absolute(r, x1, y1, x2, y2):
        if r % 2 == 0:
            return x1, bases[r] + y1, x2, bases[r] + y2
        return x1, bases[r] + height - y2, x2, bases[r] + height - y1

    def put(r, layer, x1, y1, x2, y2):
        plan.box(layer, *absolute(r, x1, y1, x2, y2))

    # track boxes, in row coordinates and drawn
    local_track, track_box = {}, {}
    for r in range(len(tiling.rows)):
        for side in ("top", "bottom"):
            edge = height + CHANNEL_GAP_TOP if side == "top" else -CHANNEL_GAP_BOTTOM
            previous = None
            for slot, slot_widths in channels[r][side]:
                if previous is not None:
                    gap = _space(array, previous, [n for n, _, _ in slot])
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
                    local_track[r, side, net] = (a, y1, b, y1 + w)
                    track_box[r, side, net] = absolute(r, a, y1, b, y1 + w)
                    put(r, "Metal3", a, y1, b, y1 + w)
                edge = edge + thick if side == "top" else edge - thick

    # units
    for placed in tiling.units():
        base = bases[placed.row]
        unit = placed.unit
        plan.pcells.append({"pcell": unit.pcell, "params": unit.pcell_params(),
                            "x": placed.x, "y": base, "height": height, "flipped": placed.flipped,
                            "mirrored": placed.row % 2 == 1,
                            "extent": (placed.x, base - rules.GATE_ENDCAP.value,
                                       placed.x + unit.width, base + height + rules.GATE_ENDCAP.value)})
        _gate_bar(lambda *box, r=placed.row: put(r, *box), placed, height)

    # Via1 columns on Metal1 pads and Metal2 straps
    # A strap overlaps only the end of its Metal1 strip nearest its channel, so
    # drain and source straps never run side by side; the strip carries the
    # column current the rest of the way.
    via_pitch = rules.VIA1_SIZE.value + rules.VIA1_SPACE.value
    low, high = STRIP_VIA[0], height - STRIP_VIA[1]
    fit = (high - low - rules.VIA1_SIZE.value) // via_pitch + 1
    column_current = {net: current[net] / share[net] for net in share}
    for net, amps in column_current.items():
        if amps > rules.METAL_NARROW_MAX_UA["Metal1"] * rules.DERATE_125C:
            raise ValueError(f"{array.name}: {amps:.0f} uA in one contact column of {net} "
                             f"is more than its Metal1 strip carries at 125 degC")
    for strap in straps:
        r, x = strap.row, strap.x
        tx1, ty1, tx2, ty2 = local_track[r, strap.side, strap.net]
        via_y = rules.snap((ty1 + ty2) / 2 - HALF_VIA)
        put(r, "Via2", x - HALF_VIA, via_y, x + HALF_VIA, via_y + 2 * HALF_VIA)
        if strap.kind == "gate":
            bottom = height + BAR_VIA[0]
            put(r, "Via1", x - HALF_VIA, bottom, x + HALF_VIA, bottom + 2 * HALF_VIA)
            top = max(via_y + 2 * HALF_VIA + ENDCAP, bottom - ENDCAP + MIN_STRAP)
            put(r, "Metal2", x - HALF_STRAP, bottom - ENDCAP, x + HALF_STRAP, top)
            continue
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
            put(r, "Metal2", x - HALF_STRAP, via_y - ENDCAP, x + HALF_STRAP,
                vias[-1] + 2 * HALF_VIA + ENDCAP)

    # trunks and their crossings with the tracks
    spans = {}
    for (r, side, net), (a, y1, b, y2) in track_box.items():
        lo, hi = spans.get(net, (y1 - ENDCAP, y2 + ENDCAP))
        spans[net] = (min(lo, y1 - ENDCAP), max(hi, y2 + ENDCAP))
    for net, (lo, hi) in spans.items():
        # a trunk that meets one narrow track is lengthened for M2.d and its pin box
        shortest = max(PIN_LENGTH, MIN_TRUNK_AREA // min(b - a for (n, _), (a, b) in trunk_x.items()
                                                         if n == net) + 1)
        if hi - lo < shortest:
            spans[net] = (hi - rules.ceil_grid(shortest), hi)
    for (net, side), (x1, x2) in trunk_x.items():
        y1, y2 = spans[net]
        plan.box("Metal2", x1, y1, x2, y2)
        for (r, channel, track_net), (a, ty1, b, ty2) in track_box.items():
            if track_net == net:
                needed = rules.via_count(current[net] * counts[r, channel, net] / share[net]
                                         / len(sides[net]))
                layout.via_array(plan, "Via2", x1, ty1, x2, ty2, needed)

    # tie ring round everything, with bulk columns and bulk trunks tied to it
    x1, y1, x2, y2 = plan.extent()
    inner = (x1 - RING_CLEARANCE, y1 - RING_CLEARANCE, x2 + RING_CLEARANCE, y2 + RING_CLEARANCE)
    outer = layout.ptap_ring(plan, bulk, inner)
    ring_width = inner[0] - outer[0]
    for r, x in bulk_columns:
        top = height + BAR_METAL[1]
        if x == min(c for rr, c in bulk_columns if rr == r) and x <= row_left + 1000:
            put(r, "Metal1", inner[0] - ring_width // 2, 0, x + HALF_STRIP, top)
        elif x == max(c for rr, c in bulk_columns if rr == r) and x >= row_right - 1000:
            put(r, "Metal1", x - HALF_STRIP, 0, inner[2] + ring_width // 2, top)
        else:
            plan.box("Metal1", x - HALF_STRIP, inner[1] - ring_width // 2,
                     x + HALF_STRIP, inner[3] + ring_width // 2)
    for (net, side), (tx1, tx2) in trunk_x.items():
        if net == bulk:
            lo, hi = spans[net]
            plan.box("Metal2", tx1, hi, tx2, inner[3] + ring_width)
            layout.via_array(plan, "Via1", tx1, inner[3], tx2, inner[3] + ring_width, 1)

    # port labels on the outer end of a trunk
    for net in array.ports:
        if net == bulk:
            continue
        side = "left" if (net, "left") in trunk_x else "right"
        if (net, side) not in trunk_x:
            raise ValueError(f"{array.name}: port {net} has no wire")
        tx1, tx2 = trunk_x[net, side]
        lo, hi = spans[net]
        plan.box("Metal2.pin", tx1, hi - PIN_LENGTH, tx2, hi)
        plan.labels.append(("Metal2.pin", net, (tx1 + tx2) // 2, hi - PIN_LENGTH // 2))

    positions = [[((p.x + p.unit.width / 2) / 1000, (bases[p.row] + height / 2) / 1000)
                  for p in row if not p.dummy] for row in tiling.rows]
    plan.report = {
        "cell": array.name,
        "centroid_distance_um": round(_centroid(tiling, positions), 4),
        "width_um": (outer[2] - outer[0]) / 1000,
        "height_um": (outer[3] - outer[1]) / 1000,
        "area_um2": round((outer[2] - outer[0]) * (outer[3] - outer[1]) / 1e6, 3),
        "trunk_width_nm": {f"{n}:{s}": b - a for (n, s), (a, b) in sorted(trunk_x.items())},
        "track_width_nm": {f"{r}:{s}:{n}": b[3] - b[1] for (r, s, n), b in sorted(track_box.items())},
    }
    plan.tracks = track_box
    plan.trunks = trunk_x
    return plan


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
