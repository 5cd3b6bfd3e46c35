#!/usr/bin/env python3
import argparse
import gzip
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL1_LABELS = ((8, 2), (8, 25))
METALS = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50),
          ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134))
VIAS = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))

# the kit's LU.d1 rule, in um
TIE_REACH = 6.0
DISC_POINTS = 256
GDS_HEADER = b"\x00\x06\x00\x02"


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


def hull_region(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def disc(radius):
    # The disc is inscribed in the circle, so the reach test errs toward failing.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])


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
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: {len(tops)} top cells")
    top = tops[0]
    if top.bbox().empty():
        raise RuntimeError(f"{path}: top cell {top.name} is empty")
    return layout, top


class Flat:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(index))


def trace(flat, start):
    metals = [flat.region(layer, 0) for _, layer in METALS]
    vias = [flat.region(*via) for via in VIAS]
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


def find_pins(flat, net, name):
    pins = []
    for (metal, layer), shapes in zip(METALS, net):
        if shapes.is_empty():
            continue
        for text in flat.texts(layer, 2).with_text(name, False).interacting(shapes).each():
            pins.append((metal, text))
    return pins


def judge_ring(flat, ring, devices, metal1, contacts, expected):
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
        outside = devices - hole
        if outside.is_empty():
            items.append((True, "activ", f"closed Activ loop around {devices.count()} devices"))
        else:
            items.append((False, "activ", f"{outside.count()} of {devices.count()} devices "
                          f"outside the ring, first at {at(first(outside).bbox(), dbu)}"))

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
        reach = round(TIE_REACH / dbu)
        far = band - cuts.minkowski_sum(disc(reach)).merged()
        if missing:
            spot = sides[missing[0]]
            items.append((False, "contacts", f"no contact on the {', '.join(missing)} side, "
                          f"centred at {at(spot, dbu)}"))
        elif not far.is_empty():
            items.append((False, "contacts", f"ring Activ farther than {TIE_REACH:g} um from "
                          f"any contact near {at(first(far).bbox(), dbu)}"))
        else:
            items.append((True, "contacts", f"{cuts.count()} contacts, every point of the ring "
                          f"Activ within {TIE_REACH:g} um of one"))

    # label
    names = {}
    for layer in METAL1_LABELS:
        for text in flat.texts(*layer).interacting(ring_metal).each():
            names.setdefault(text.string, (layer, text))
    net = None
    if not names:
        items.append((False, "label", f"no text on the ring Metal1 at {at(box, dbu)}"))
    elif len(names) > 1:
        items.append((False, "label", f"ring Metal1 labelled {', '.join(sorted(names))}"))
    else:
        net, (layer, text) = next(iter(names.items()))
        where = f"{layer[0]}/{layer[1]} at ({um(text.x, dbu)}, {um(text.y, dbu)}) um"
        if expected is not None and net != expected:
            items.append((False, "label", f"label {net} on {where}, {expected} expected"))
        else:
            items.append((True, "label", f"label {net} on {where}"))

    # pin on the traced net
    if net is None:
        items.append((False, "pin", f"no net name to look for, ring centred at {at(box, dbu)}"))
    else:
        traced = trace(flat, ring_metal)
        reached = [metal for (metal, _), shapes in zip(METALS, traced) if not shapes.is_empty()]
        pins = find_pins(flat, traced, net)
        if pins:
            metal, text = pins[0]
            items.append((True, "pin", f"{net} pin on {metal} at ({um(text.x, dbu)}, "
                          f"{um(text.y, dbu)}) um, net spans {', '.join(reached)}"))
        else:
            items.append((False, "pin", f"no {net} pin on the traced net (spans "
                          f"{', '.join(reached)}), ring centred at {at(box, dbu)}"))
    return net, items


def check_file(path, expected):
    layout, top = read_top(path)
    flat = Flat(layout, top)
    dbu = layout.dbu
    activ = flat.region(*ACTIV)
    psd = flat.region(*PSD)
    ties = (activ & psd).merged()
    devices = (flat.region(*GATPOLY) & (activ - psd)).merged()
    metal1 = flat.region(*METAL1)
    contacts = flat.region(*CONT)

    rings = sorted((polygon for polygon in ties.each() if polygon.holes()),
                   key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not rings:
        seen = (f", tie Activ without a hole at {at(first(ties).bbox(), dbu)}"
                if not ties.is_empty() else ", no tie Activ")
        return [(False, top.name, "-", "?", "activ",
                 f"no closed tie ring around {devices.count()} devices{seen}")]

    lines = []
    for number, ring in enumerate(rings, 1):
        net, items = judge_ring(flat, ring, devices, metal1, contacts, expected)
        for verdict, item, seen in items:
            lines.append((verdict, top.name, number, net or "?", item, seen))
    return lines


def check(paths, expected=None):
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
        for verdict, cell, number, net, item, seen in results:
            passed = passed and verdict
            lines.append(f"{'pass' if verdict else 'fail'} {cell} ring {number} net {net} "
                         f"{item}: {seen}")
    lines.append("RINGS PASS" if passed else "RINGS FAIL")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the ptap tie rings of GDS cells.")
    parser.add_argument("--net", help="net name the ring labels must carry")
    parser.add_argument("gds", nargs="+", help="GDS files, each judged by its top cell")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code:
            print("fail - bad arguments")
            print("RINGS FAIL")
        raise
    try:
        passed, lines = check(arguments.gds, arguments.net)
    except Exception as error:
        passed, lines = False, [f"fail - {type(error).__name__}: {error}", "RINGS FAIL"]
    for line in lines:
        print(line)
    sys.stdout.flush()
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
