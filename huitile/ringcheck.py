import gzip
import math
import os

import klayout.db as db

from huitile import layout, rings

# layers the tiler and the block builder never draw
OTHER_LAYERS = {
    "Metal1.text": (8, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
LABELS = ("Metal1.pin", "Metal1.text")
PSD = rings.PTAP.implant
NWELL = rings.NWELL.well
DISC_POINTS = 256
GDS_HEADER = b"\x00\x06\x00\x02"


def layer_of(name):
    return layout.LAYERS.get(name) or OTHER_LAYERS[name]


def to_dbu(nm, dbu):
    return round(nm / 1000 / dbu)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(box, dbu):
    return f"({um(box.center().x, dbu)}, {um(box.center().y, dbu)}) um"


def first(region):
    return next(iter(region.each()))


def largest(region):
    return max(region.each(), key=lambda polygon: polygon.area())


def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def holes_region(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region += hole_region(polygon, index)
    return region.merged()


def hull_region(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def facing(box, point):
    gaps = {"south": abs(point.y - box.bottom), "north": abs(point.y - box.top),
            "west": abs(point.x - box.left), "east": abs(point.x - box.right)}
    return min(gaps, key=gaps.get)


def disc(radius):
    # The disc is inscribed in the circle, so the reach test errs toward failing.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])


def tally(devices):
    return ", ".join(f"{region.count()} {name}" for name, region in devices.items())


def tally_present(devices):
    return ", ".join(f"{region.count()} {name}" for name, region in devices.items()
                     if not region.is_empty())


def count(devices):
    return sum(region.count() for region in devices.values())


def lowest(regions):
    return min((polygon.bbox() for region in regions for polygon in region.each()),
               key=lambda box: (box.left, box.bottom))


def read_top(path):
    if not os.path.isfile(path):
        raise RuntimeError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head[:2] == b"\x1f\x8b":
        with gzip.open(path, "rb") as handle:
            head = handle.read(4)
    if head != GDS_HEADER:
        raise RuntimeError(f"{path}: not a GDSII stream (no HEADER record)")
    cells = db.Layout()
    cells.read(path)
    tops = cells.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: {len(tops)} top cells")
    top = tops[0]
    if top.bbox().empty():
        raise RuntimeError(f"{path}: top cell {top.name} is empty")
    return cells, top


class Flat:
    def __init__(self, cells, top):
        self.layout = cells
        self.top = top
        self.drawn = {}

    def region(self, name):
        index = self.layout.find_layer(*layer_of(name))
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name, own=False):
        index = self.layout.find_layer(*layer_of(name))
        if index is None:
            return db.Texts()
        shapes = self.top.begin_shapes_rec(index)
        if own:
            shapes.max_depth = 0
        return db.Texts(shapes)

    def below(self, cell, name):
        """A layer of a cell and everything placed in it, in the cell's own coordinates."""
        key = cell.cell_index(), name
        if key not in self.drawn:
            index = self.layout.find_layer(*layer_of(name))
            self.drawn[key] = (db.Region() if index is None
                               else db.Region(cell.begin_shapes_rec(index)).merged())
        return self.drawn[key]

    def owner(self, ring):
        """The placed cell that draws a ring, with its transformation into the top cell.

        A ring belongs to the deepest instance whose Activ, with all placed
        under it, covers the whole ring. A ring pieced together from shapes of
        several cells belongs to the cell that places them all.
        """
        cell, trans = self.top, db.ICplxTrans()
        piece = db.Region(ring)
        while True:
            for inst in cell.each_inst():
                child = inst.cell
                for placement in inst.cell_inst.each_cplx_trans():
                    here = trans * placement
                    if not ring.bbox().inside(child.bbox().transformed(here)):
                        continue
                    if (piece - self.below(child, "Activ").transformed(here)).is_empty():
                        break
                else:
                    continue
                cell, trans = child, here
                break
            else:
                return cell, trans


def tie_activ(flat, kind):
    activ = flat.region("Activ")
    if kind.implant:
        activ = activ & flat.region(kind.implant)
    else:
        activ = activ - flat.region(PSD)
    if kind.well:
        # Whole polygons are kept, so a ring Activ that leaves its well is still
        # judged as a ring and the well item can say where the well stops short.
        return activ.merged().overlapping(flat.region(kind.well))
    return (activ - flat.region(NWELL)).merged()


def devices_of(flat, kind):
    gates = flat.region("GatPoly") & flat.region("Activ")
    psd = flat.region(PSD)
    nwell = flat.region(NWELL)
    if kind is rings.NWELL:
        return {"pmos gates": (gates & psd & nwell).merged()}
    return {"nmos gates": (gates - psd - nwell).merged(),
            "poly resistors": flat.region("PolyRes")}


def trace(flat, start):
    metals = [flat.region(name) for name in METALS]
    vias = [flat.region(name) for name in VIAS]
    net = [metals[0].interacting(start)] + [db.Region() for _ in METALS[1:]]
    sizes = None
    while sizes != [n.count() for n in net]:
        sizes = [n.count() for n in net]
        for level, via in enumerate(vias):
            down = via.overlapping(net[level + 1])
            up = via.overlapping(net[level])
            net[level + 1] = metals[level + 1].overlapping(up) + net[level + 1]
            net[level] = metals[level].overlapping(down) + net[level]
            net[level + 1].merge()
            net[level].merge()
    return net


def find_pins(flat, net, names):
    """Pins of the top cell on the traced net: texts it draws itself on a pin layer over the net's metal."""
    pins = []
    for metal, shapes in zip(METALS, net):
        if shapes.is_empty():
            continue
        texts = flat.texts(f"{metal}.pin", own=True).interacting(shapes)
        for name in names:
            pins += [(metal, text) for text in texts.with_text(name, False).each()]
    return pins


def judge_well(flat, kind, ring):
    dbu = flat.layout.dbu
    band = db.Region(ring)
    well = flat.region(kind.well)
    needed = to_dbu(kind.well_enclosure, dbu)

    # Square sizing is stricter than the Euclidean NW.e at outer corners, so the
    # test errs toward failing there.
    short = band.sized(needed) - well
    if short.is_empty():
        return True, f"{kind.well} encloses the ring Activ by {kind.well_enclosure} nm or more"

    box = ring.bbox()
    sides = []
    for piece in sorted(short.each(), key=lambda polygon: -polygon.area()):
        side = facing(box, piece.bbox().center())
        if side not in sides:
            sides.append(side)
    where = f"{kind.well} short of {kind.well_enclosure} nm on the {', '.join(sides)} side"
    outside = band - well
    if not outside.is_empty():
        return False, (f"{where}, ring Activ outside the {kind.well} near "
                       f"{at(largest(outside).bbox(), dbu)}")
    pairs = list(well.enclosing_check(band, needed).each())
    spot = at(largest(short).bbox(), dbu)
    if not pairs:
        return False, f"{where} near {spot}"
    least = min(pairs, key=lambda pair: pair.distance())
    return False, (f"{where}, {round(least.distance() * dbu * 1000)} nm near "
                   f"{at(least.bbox(), dbu)}")


def judge_ring(flat, kind, ring, devices, metal1, contacts, expected):
    dbu = flat.layout.dbu
    band = db.Region(ring)
    box = ring.bbox()
    items = []

    # activ loop
    holes = ring.holes()
    if holes != 1:
        items.append((False, "activ", f"Activ loop has {holes} holes, one expected, "
                      f"ring centred at {at(box, dbu)}"))
        hole = None
    else:
        hole = hole_region(ring, 0)
        items.append((True, "activ", f"closed Activ loop around {tally(devices)}"))

    # well enclosure
    if kind.well:
        verdict, seen = judge_well(flat, kind, ring)
        items.append((verdict, "well", seen))

    # metal1 loop
    over = (metal1 & band).merged()
    enclosed = hole_region(ring, 0) if holes else db.Region()
    loops = [polygon for polygon in over.each() if polygon.holes() and not enclosed.is_empty()
             and (enclosed - hull_region(polygon)).is_empty()]
    if loops:
        items.append((True, "metal1", "closed Metal1 loop over the ring Activ"))
        ring_metal = metal1.interacting(db.Region(loops))
    else:
        bare = band - metal1
        spot = largest(bare).bbox() if not bare.is_empty() else box
        items.append((False, "metal1", f"Metal1 loop open, ring Activ bare near {at(spot, dbu)}"))
        ring_metal = metal1.interacting(over)

    # contacts
    cuts = contacts.inside(band)
    reach = kind.reach
    if cuts.is_empty():
        items.append((False, "contacts",
                      f"no contact in the ring Activ, ring centred at {at(box, dbu)}"))
    else:
        missing = []
        if hole is not None:
            inner = hole.bbox()
            sides = {"south": db.Box(inner.left, box.bottom, inner.right, inner.bottom),
                     "north": db.Box(inner.left, inner.top, inner.right, box.top),
                     "west": db.Box(box.left, inner.bottom, inner.left, inner.top),
                     "east": db.Box(inner.right, inner.bottom, box.right, inner.top)}
            missing = [side for side, area in sides.items()
                       if cuts.overlapping(db.Region(area) & band).is_empty()]
        far = band - cuts.minkowski_sum(disc(to_dbu(reach.value, dbu))).merged()
        distance = f"{reach.value / 1000:g} um ({reach.name})"
        if missing:
            spot = sides[missing[0]]
            items.append((False, "contacts", f"no contact on the {', '.join(missing)} side, "
                          f"centred at {at(spot, dbu)}"))
        elif not far.is_empty():
            items.append((False, "contacts", f"ring Activ farther than {distance} from "
                          f"any contact near {at(first(far).bbox(), dbu)}"))
        else:
            items.append((True, "contacts", f"{cuts.count()} contacts, every point of the ring "
                          f"Activ within {distance} of one"))

    # label
    names = {}
    for name in LABELS:
        for text in flat.texts(name).interacting(ring_metal).each():
            names.setdefault(text.string, (layer_of(name), text))
    net = None
    if not names:
        items.append((False, "label", f"no text on the ring Metal1 at {at(box, dbu)}"))
    elif len(names) > 1:
        items.append((False, "label", f"ring Metal1 labelled {', '.join(sorted(names))}"))
    else:
        net, (layer, text) = next(iter(names.items()))
        where = f"{layer[0]}/{layer[1]} at ({um(text.x, dbu)}, {um(text.y, dbu)}) um"
        if expected and net not in expected:
            items.append((False, "label", f"label {net} on {where}, {' or '.join(expected)} expected"))
        else:
            items.append((True, "label", f"label {net} on {where}"))

    # pin of the top cell on the traced net
    if net is None:
        items.append((False, "pin", f"no net name to look for, ring centred at {at(box, dbu)}"))
    else:
        # A placed cell labels its own ring, and only the pins that the top
        # cell draws show that the level above ties the ring by metal. Every
        # name given for the kind is looked for, because the drivers' ring on
        # VCAS, a branch of VDD, reaches the VDD port of ifamp.
        names = [net] + [name for name in expected if name != net]
        traced = trace(flat, ring_metal)
        reached = [metal for metal, shapes in zip(METALS, traced) if not shapes.is_empty()]
        pins = find_pins(flat, traced, names)
        if pins:
            metal, text = pins[0]
            items.append((True, "pin", f"{text.string} pin of the top cell on {metal} at "
                          f"({um(text.x, dbu)}, {um(text.y, dbu)}) um, net spans {', '.join(reached)}"))
        else:
            items.append((False, "pin", f"no {' or '.join(names)} pin on the traced net in the top "
                          f"cell (spans {', '.join(reached)}), ring centred at {at(box, dbu)}"))
    return net, items


def drawn_by(flat, number, found, everything):
    """The cell that draws a guard ring, and the rings and devices drawn in it or placed under it."""
    cell, trans = flat.owner(found[number][1])
    if cell.cell_index() == flat.top.cell_index():
        return cell.name, list(found), everything
    activ = flat.below(cell, "Activ").transformed(trans)
    rings_of_cell = [other for other, (_, ring) in found.items()
                     if (db.Region(ring) - activ).is_empty()]
    gates = flat.below(cell, "GatPoly").transformed(trans)
    bodies = flat.below(cell, "PolyRes").transformed(trans)
    devices = {name: region.inside(bodies if name == "poly resistors" else gates)
               for name, region in everything.items()}
    return cell.name, rings_of_cell, devices


def judge_guard(number, found, holes, within, drawn, dbu):
    cell, rings_of_cell, devices = drawn
    others = [other for other in rings_of_cell if other != number]
    outside = [other for other in others
               if not within[other, number] and not within[number, other]]
    stray = {name: region.not_inside(holes[number]) for name, region in devices.items()}
    parts = []
    if outside:
        named = ", ".join(f"ring {other} ({found[other][0].name}) centred at "
                          f"{at(found[other][1].bbox(), dbu)}" for other in outside)
        parts.append(f"{len(outside)} of {len(others)} rings outside ({named})")
    if count(stray):
        spot = lowest(region for region in stray.values() if not region.is_empty())
        parts.append(f"{count(stray)} of {count(devices)} devices outside "
                     f"({tally_present(stray)}), first at {at(spot, dbu)}")
    if parts:
        return False, "guard", f"guard ring of {cell} leaves {' and '.join(parts)}"
    inner = sum(within[other, number] for other in others)
    return True, "guard", f"guard ring of {cell} around {inner} rings and every device ({tally(devices)})"


def judge_strays(kind, devices, loops, ties, dbu):
    covered = db.Region()
    for ring in loops:
        covered += holes_region(ring)
    stray = {name: region.not_inside(covered.merged()) for name, region in devices.items()}
    open_ties = sorted((polygon.bbox() for polygon in ties.each() if not polygon.holes()),
                       key=lambda box: (box.left, box.bottom))
    lines = []
    if count(stray):
        spot = lowest(region for region in stray.values() if not region.is_empty())
        if loops:
            seen = f", outside every {kind.name} ring"
        elif open_ties:
            seen = f", tie Activ without a hole at {at(open_ties[0], dbu)}"
        else:
            seen = ", no tie Activ"
        lines.append(f"no closed tie ring around {tally_present(stray)}, first at "
                     f"{at(spot, dbu)}{seen}")
    if open_ties and (loops or not count(stray)):
        more = f" and {len(open_ties) - 1} more" if len(open_ties) > 1 else ""
        lines.append(f"open tie Activ without a hole centred at {at(open_ties[0], dbu)}{more}")
    return lines


def check_file(path, expected):
    cells, top = read_top(path)
    flat = Flat(cells, top)
    dbu = cells.dbu
    metal1 = flat.region("Metal1")
    contacts = flat.region("Cont")
    lines = []

    # rings and devices of each kind
    devices = {}
    ties = {}
    found = {}
    for kind in rings.KINDS:
        ties[kind] = tie_activ(flat, kind)
        devices[kind] = devices_of(flat, kind)
        loops = sorted((polygon for polygon in ties[kind].each() if polygon.holes()),
                       key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        for ring in loops:
            found[len(found) + 1] = (kind, ring)
    everything = {name: region for kind in rings.KINDS for name, region in devices[kind].items()}

    # rings inside the holes of others
    holes = {number: holes_region(ring) for number, (_, ring) in found.items()}
    within = {(inner, outer): inner != outer
              and (hull_region(found[inner][1]) - holes[outer]).is_empty()
              for inner in found for outer in found}

    for kind in rings.KINDS:
        own = [number for number, (ring_kind, _) in found.items() if ring_kind is kind]
        for seen in judge_strays(kind, devices[kind], [found[number][1] for number in own],
                                 ties[kind], dbu):
            lines.append((False, top.name, "-", kind.name, "?", "activ", seen))

        for number in own:
            inside = {name: region.inside(holes[number])
                      for name, region in devices[kind].items()}
            net, items = judge_ring(flat, kind, found[number][1], inside, metal1, contacts,
                                    expected.get(kind.name))
            if any(within[other, number] for other in found):
                drawn = drawn_by(flat, number, found, everything)
                items.insert(1, judge_guard(number, found, holes, within, drawn, dbu))
            for verdict, item, seen in items:
                lines.append((verdict, top.name, number, kind.name, net or "?", item, seen))

    if not found and not count(everything):
        lines.append((False, top.name, "-", None, "?", "activ",
                      "no closed tie ring and no device of either kind"))
    return lines


def check(paths, net=None, well_net=None):
    """The verdict and the report lines for the tie rings of each GDS.

    net and well_net each name the label of one kind of ring, or give several
    names separated by commas, any of which a ring may carry.
    """
    expected = {rings.PTAP.name: _names(net), rings.NWELL.name: _names(well_net)}
    lines = []
    passed = bool(paths)
    if not paths:
        lines.append("fail - no GDS given")
    for path in paths:
        try:
            results = check_file(path, expected)
        except Exception as error:
            passed = False
            lines.append(f"fail {path} {type(error).__name__}: {error}")
            continue
        for verdict, cell, number, kind, name, item, seen in results:
            passed = passed and verdict
            tag = f" ({kind})" if kind else ""
            lines.append(f"{'pass' if verdict else 'fail'} {cell} ring {number}{tag} net {name} "
                         f"{item}: {seen}")
    lines.append("RINGS PASS" if passed else "RINGS FAIL")
    return passed, lines


def _names(text):
    if text is None:
        return ()
    names = tuple(name.strip() for name in text.split(","))
    if not all(names):
        raise ValueError(f"empty net name in {text!r}")
    return names
