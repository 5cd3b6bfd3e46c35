import dataclasses
import json
import math

import klayout.db as db
import numpy
import pytest

from huitile.extract import compare, network, schematic, tech
from scripts import extract as script

GDS, REPORT, NETLIST = "build/gds/{}.gds", "build/report/{}.json", "build/netlist/{}.spice"


def paths(cell):
    return GDS.format(cell), REPORT.format(cell), NETLIST.format(cell)


@pytest.fixture(scope="module")
def coefficients():
    return tech.read()


@pytest.fixture(scope="module")
def cascode(coefficients):
    return network.extract("ifamp_cascode", *paths("ifamp_cascode"), coefficients)


def test_typical_coefficients(coefficients):
    # the file's last Metal1 line reads 85 milliohm a square, from another variant
    assert coefficients.sheet["Metal1"] == pytest.approx(0.110)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert coefficients.sheet[metal] == pytest.approx(0.088)
    assert coefficients.cut["Via1"] == pytest.approx(9.0)
    assert coefficients.cut["Cont"] == pytest.approx(17.0)
    assert coefficients.area["Metal1"] == pytest.approx(35.015)
    assert coefficients.overlap["Metal2", "Metal1"] == pytest.approx(67.225)
    assert coefficients.side_overlap["Metal1", "Metal2"] == pytest.approx(31.073)
    assert coefficients.sidewall["Metal1"] == pytest.approx((28.735, -0.057))


def copy_without(tmp_path, pattern):
    with open(tech.path()) as handle:
        lines = handle.readlines()
    kept = [line for line in lines if pattern not in line]
    assert len(kept) < len(lines)
    copy = tmp_path / "extract.tech"
    copy.write_text("".join(kept))
    return str(copy)


@pytest.mark.parametrize("pattern, message", [
    ("resist (allm3)/metal3", "resist Metal3"),
    ("contact via2", "contact Via2"),
    ("defaultsidewall    allm2", "defaultsidewall Metal2"),
    ("defaultoverlap     allm4 metal4 allm3", "defaultoverlap Metal4 to Metal3"),
    ("sidehalo", "sidehalo"),
])
def test_a_missing_coefficient_fails(tmp_path, pattern, message):
    with pytest.raises(ValueError, match=message):
        tech.read(copy_without(tmp_path, pattern))


def test_missing_or_garbled_tech_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tech.read(str(tmp_path / "none.tech"))
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("tech\nend\n")
    with pytest.raises(ValueError, match="no extract section"):
        tech.read(str(garbled))
    bad = tmp_path / "bad.tech"
    bad.write_text("extract\n style ngspice variants ()\n resist (allm1)/metal1 many\nend\n")
    with pytest.raises(ValueError, match="cannot be read"):
        tech.read(str(bad))


def test_cascode_keeps_its_nets_apart(cascode):
    # one Activ polygon a row; plain Activ as a conductor would join every net below
    assert {"XA", "XB", "OUTP", "OUTM", "VSS"} <= set(cascode.names.values())
    assert len(set(cascode.names.values())) == len(cascode.names)
    for device in cascode.devices:
        for terminal in ("d", "s"):
            node = cascode.pins[device.name][terminal]
            assert node.split("__")[0] == device.nets[terminal], device.name


def test_two_runs_write_the_same_netlist(cascode, coefficients):
    again = network.extract("ifamp_cascode", *paths("ifamp_cascode"), coefficients)
    assert network.spice(again) == network.spice(cascode)


def test_ports_in_the_netlister_order(cascode):
    with open(NETLIST.format("ifamp_cascode")) as handle:
        head = next(line for line in handle if line.startswith(".subckt ifamp_cascode"))
    assert network.spice(cascode).splitlines()[1] == head.strip()


def test_flatten_names_and_nets():
    text = (".subckt inner a b\nXM1 a b b b sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n.ends inner\n"
            ".subckt top p q\nXu p mid inner\nXR1 mid q q rppd w=1u l=1u b=0 m=1\n.ends top\n")
    ports, devices = schematic.flatten(text, "top")
    assert ports == ["p", "q"]
    assert [(d.name, d.nets) for d in devices] == [
        ("u.XM1", {"d": "p", "g": "mid", "s": "mid", "bulk": "mid"}),
        ("XR1", {"a": "mid", "b": "q", "bulk": "q"})]
    with pytest.raises(ValueError, match="neither a subcircuit"):
        schematic.flatten(text.replace("rppd", "nokit_res"), "top")


def stale(tmp_path, cell):
    out = tmp_path / "out"
    out.mkdir(exist_ok=True)
    (out / f"{cell}.spice").write_text("* an earlier netlist\n")
    return out


def refused(tmp_path, cell, gds, report, message):
    out = stale(tmp_path, cell)
    with pytest.raises((ValueError, OSError), match=message):
        script.extract_cells([cell], str(out), {cell: (gds, report, NETLIST.format(cell))})
    assert not (out / f"{cell}.spice").exists()


def test_missing_or_garbled_gds_is_refused(tmp_path):
    _, report, _ = paths("ifamp_pair")
    refused(tmp_path, "ifamp_pair", str(tmp_path / "none.gds"), report, "no layout")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    refused(tmp_path, "ifamp_pair", str(garbled), report, "cannot be read as GDS")


def with_label(tmp_path, text, layer, point):
    layout = db.Layout()
    layout.read(GDS.format("ifamp_pair"))
    top = layout.cell("ifamp_pair")
    top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(*point)))
    path = str(tmp_path / "labelled.gds")
    layout.write(path)
    return path


def test_label_on_no_metal_is_refused(tmp_path):
    gds = with_label(tmp_path, "XA", (50, 2), (-50000, -50000))
    refused(tmp_path, "ifamp_pair", gds, REPORT.format("ifamp_pair"), "label XA .* lies on no Metal4")


def test_two_labels_on_one_metal_are_a_short(tmp_path):
    with open(REPORT.format("ifamp_pair")) as handle:
        x, y = json.load(handle)["pins_um"]["XA:left"]
    gds = with_label(tmp_path, "INP", (50, 2), (round(x * 1000), round(y * 1000)))
    refused(tmp_path, "ifamp_pair", gds, REPORT.format("ifamp_pair"), "labels INP and XA lie on one piece")


def test_terminal_on_no_metal_is_refused(tmp_path):
    with open(REPORT.format("ifamp_pair")) as handle:
        report = json.load(handle)
    report["terminals_nm"][3][3] = [-60000, -60000, -59000, -59000]
    moved = tmp_path / "report.json"
    moved.write_text(json.dumps(report))
    instance, terminal = report["terminals_nm"][3][:2]
    refused(tmp_path, "ifamp_pair", GDS.format("ifamp_pair"), str(moved),
            f"terminal {terminal} of {instance} .* touches no Metal1")


def test_report_without_terminals_is_refused(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"cell": "ifamp_pair"}))
    refused(tmp_path, "ifamp_pair", GDS.format("ifamp_pair"), str(report), "no readable terminals_nm")


# comparisons

def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


LADDER = """* ladder
.subckt ladder A B
XM1 A__2 G__1 A__3 VSS sg13_lv_nmos w=1u l=0.2u
XM2 A__4 G__1 B VSS sg13_lv_nmos w=1u l=0.2u
R1 A A__2 10
R2 A__2 A__3 20
R3 A__2 A__4 {far}
R4 A__3 A__4 {other}
C1 A 0 1f
.ends ladder
"""


@pytest.mark.parametrize("far, other", [(30, 60), (60, 30)])
def test_farthest_terminal_by_hand(tmp_path, far, other):
    # from A: A__2 at 10 ohm, A__3 and A__4 beyond it through 20 ohm and the
    # two resistors far and other around the loop
    netlist = compare.Netlist(write(tmp_path, "ladder.spice", LADDER.format(far=far, other=other)))
    found = netlist.solve({"A"}, {"A__2", "A__3", "A__4"})
    loop = 20 + far + other
    assert found["A__2"] == pytest.approx(10)
    assert found["A__3"] == pytest.approx(10 + 20 * (far + other) / loop)
    assert found["A__4"] == pytest.approx(10 + far * (20 + other) / loop)
    assert max(found.values()) == pytest.approx(10 + max(20 * (far + other), far * (20 + other)) / loop)


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="line 7: not a value"):
        compare.Netlist(write(tmp_path, "bad.spice", LADDER.format(far="ten", other=30)))
    with pytest.raises(ValueError, match="cannot be read"):
        compare.Netlist(write(tmp_path, "odd.spice", LADDER.format(far=1, other=1) + "L1 A B 1n\n"))
    with pytest.raises(OSError):
        compare.Netlist(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("ratio, misses", [(1.299, 0), (1.301, 1), (0.701, 0), (0.699, 1), (2.0, 1), (0.5, 1)])
def test_capacitance_bound(ratio, misses):
    rows = [("tail", 100.0 * ratio, 100.0, ratio), ("xa", 50.0, 50.0, 1.0)]
    assert len(script.judge(rows, [], {})) == misses
    assert len(script.judge(rows[::-1], [], {})) == misses


@pytest.mark.parametrize("ours, theirs, misses", [(10.0, 10.299, 0), (10.0, 10.301, 1), (10.301, 10.0, 1),
                                                  (10.299, 10.0, 0)])
def test_gain_bound_in_both_orders(ours, theirs, misses):
    assert len(script.judge([], [], {("tt", "gain_db"): (ours, theirs)})) == misses


@pytest.mark.parametrize("ours, misses", [(2.0 * 1.0099, 0), (2.0 * 1.0101, 1), (2.0 * 0.9901, 0),
                                          (2.0 * 0.9899, 1), (4.0, 1)])
def test_current_bound(ours, misses):
    assert len(script.judge([], [], {("tt", "enabled_ma"): (ours, 2.0)})) == misses


def test_isolation_has_no_bound():
    assert script.judge([], [], {("tt", "outp_db"): (70.0, 50.0)}) == []


def test_a_net_in_one_netlist_alone_fails(tmp_path):
    own = compare.Netlist(write(tmp_path, "own.spice", LADDER.format(far=1, other=1)))
    other = compare.Netlist(write(tmp_path, "other.spice",
                                  LADDER.format(far=1, other=1).replace("C1 A 0 1f", "C1 B 0 6f")))
    with pytest.raises(ValueError, match="net"):
        script.capacitance_rows(own, other)


def count(region, box):
    return (region & db.Region(db.Box(*box))).count()


def test_tail_resistance_by_hand(tmp_path, coefficients):
    # ifamp_pair's TAIL from its left pin to the farthest source strip, as a
    # network of seven nodes worked from the build report and the drawn cuts:
    # the pad's cuts, the two trunks, the two tracks joined at both trunks, and
    # the strap of the far strip with its Via2 and Via1 cuts
    result = network.extract("ifamp_pair", *paths("ifamp_pair"), coefficients)
    netlist = compare.Netlist(write(tmp_path, "pair.spice", network.spice(result)))
    found = netlist.solve({"TAIL"}, netlist.terminals("tail"))
    far = max(found, key=found.get)
    x_far, y_far = result.nodes["TAIL"][far]

    with open(REPORT.format("ifamp_pair")) as handle:
        report = json.load(handle)
    tracks = [report["tracks_nm"][f"{row}:top:TAIL"] for row in (0, 1)]
    left, right = report["trunks_nm"]["TAIL:left"], report["trunks_nm"]["TAIL:right"]
    pin_y = report["pins_um"]["TAIL:left"][1] * 1000
    layout = db.Layout()
    layout.read(GDS.format("ifamp_pair"))
    top = layout.cell("ifamp_pair")
    cuts = {name: db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
            for name, number in (("Via1", 19), ("Via2", 29), ("Via3", 49))}
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0)))
    m2, m3, cut = coefficients.sheet["Metal2"], coefficients.sheet["Metal3"], coefficients.cut["Via2"]

    def middle(box, axis):
        return (box[axis] + box[axis + 2]) / 2

    trunk_width = left[2] - left[0]
    width = tracks[0][3] - tracks[0][1]
    pad = (left[0], left[1], left[2], left[1] + 700)
    crossing = [count(cuts["Via2"], (left[0], t[1], left[2], t[3])) for t in tracks]
    column = metal2 & db.Region(db.Box(int(x_far) - 150, -10000, int(x_far) + 150, 40000))
    strap = max((p.bbox() for p in column.each() if p.bbox().width() <= 300), key=lambda b: b.height())
    row = 0 if strap.top <= tracks[0][3] + 10 else 1
    track = tracks[row]
    strap_vias2 = count(cuts["Via2"], (strap.left, track[1], strap.right, track[3]))
    strap_vias1 = (cuts["Via1"] & db.Region(strap)).merged()
    via1_y = strap_vias1.bbox().center().y
    x_left, x_right, x_strap = middle(left, 0), middle(right, 0), (strap.left + strap.right) / 2

    # nodes: pad, left trunk at each track, right trunk at each track, each
    # track's two ends, the strap's crossing; the strip beyond it
    names = ["pad", "T0", "T1", "U0", "U1", "L0", "L1", "R0", "R1", "S"]
    index = {name: k for k, name in enumerate(names)}
    ohms = [("pad", "T0", cut / count(cuts["Via3"], pad) + cut / count(cuts["Via2"], pad)
             + m2 * (middle(tracks[0], 1) - pin_y) / trunk_width),
            ("T0", "T1", m2 * (middle(tracks[1], 1) - middle(tracks[0], 1)) / trunk_width),
            ("U0", "U1", m2 * (middle(tracks[1], 1) - middle(tracks[0], 1)) / trunk_width),
            ("T0", "L0", cut / crossing[0]), ("T1", "L1", cut / crossing[1]),
            ("U0", "R0", cut / crossing[0]), ("U1", "R1", cut / crossing[1]),
            (f"L{1 - row}", f"R{1 - row}", m3 * (x_right - x_left) / width),
            (f"L{row}", "S", m3 * (x_strap - x_left) / width), ("S", f"R{row}", m3 * (x_right - x_strap) / width)]
    conductance = numpy.zeros((len(names), len(names)))
    for a, b, ohm in ohms:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    keep = [k for k in range(len(names)) if k != index["pad"]]
    current = numpy.zeros(len(keep))
    current[keep.index(index["S"])] = 1.0
    to_strap = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current)[keep.index(index["S"])]
    beyond = cut / strap_vias2 + m2 * abs(middle(track, 1) - via1_y) / strap.width() \
        + coefficients.cut["Via1"] / strap_vias1.count()
    hand = to_strap + beyond
    print(f"TAIL from its left pin to the farthest source strip: extractor {found[far]:.3f} ohm, hand {hand:.3f} ohm")
    assert found[far] == pytest.approx(hand, rel=0.05)

    # a wrong sheet resistance or a doubled via would be seen
    assert abs(found[far] - (hand + to_strap)) > 0.05 * found[far]
    assert abs(found[far] - (hand + beyond)) > 0.05 * found[far]


def boxes_of(region):
    found = []
    for polygon in region.merged().each():
        found += [trapezoid.bbox() for trapezoid in polygon.decompose_trapezoids()]
    return found


def facing(box, side, others, reach):
    """The parts of one side of a box that face another box within reach, nearest first:
    (other, gap, start, end) for each part, the nearer box shielding the farther, and the open parts."""
    horizontal = side in ("left", "right")
    low, high = (box.bottom, box.top) if horizontal else (box.left, box.right)
    found = []
    for index, other in enumerate(others):
        if side == "right":
            gap = other.left - box.right
        elif side == "left":
            gap = box.left - other.right
        elif side == "top":
            gap = other.bottom - box.top
        else:
            gap = box.bottom - other.top
        start, end = (other.bottom, other.top) if horizontal else (other.left, other.right)
        start, end = max(start, low), min(end, high)
        if 0 <= gap <= reach and end > start:
            found.append((gap, index, start, end))
    open_parts, parts = [(low, high)], []
    for gap, index, start, end in sorted(found):
        kept = []
        for a, b in open_parts:
            if end <= a or start >= b:
                kept.append((a, b))
                continue
            parts.append((index, gap, max(a, start), min(b, end)))
            kept += [(a, max(a, start))] if start > a else []
            kept += [(min(b, end), b)] if end < b else []
        open_parts = kept
    return parts, open_parts


def share(slope, near, far):
    return 2 / math.pi * (math.atan(slope * far) - math.atan(slope * near))


def hand_capacitance(cell, net_name, coefficients):
    """Total capacitance of a net in fF, worked box by box from the drawn shapes of each net.

    The net's own shapes give their area, sidewall and fringe to everything
    else; the shapes of the other nets give what they hold to the net's plates.
    """
    from huitile.extract import geometry
    shapes = geometry.read(GDS.format(cell), cell)
    named = {text: net for text, _, _, net in shapes.labels}
    net = named[net_name]
    dbu = shapes.dbu
    reach = round(network.SIDEWALL_REACH / dbu)
    halo = round(coefficients.halo / dbu)
    layers = tech.CONDUCTORS
    plates = {layer: {n: (s[layer] - shapes.activ if layer == "GatPoly" else s[layer])
                      for n, s in shapes.shapes.items()} for layer in layers}
    union = {layer: sum((r for r in plates[layer].values()), db.Region()).merged() for layer in layers}
    boxes = {layer: [(n, box) for n, region in plates[layer].items() for box in boxes_of(region)]
             for layer in layers}
    total = 0.0
    for index, layer in enumerate(layers[1:], 1):
        lowers = [lower for lower in reversed(layers[:index]) if (layer, lower) != ("GatPoly", "Diffusion")]
        uppers = list(layers[index + 1:])
        side_coefficient, offset = coefficients.sidewall[layer]
        for owner, region in plates[layer].items():
            if region.is_empty():
                continue
            mine = owner == net

            # area over the nearest lower plate of another net, or over the substrate
            remaining = region
            for lower in lowers:
                for other, plate in plates[lower].items():
                    if other != owner and (mine or other == net):
                        total += (remaining & plate).area() * dbu ** 2 * coefficients.overlap[layer, lower]
                remaining = remaining - union[lower]
            if mine:
                total += remaining.area() * dbu ** 2 * coefficients.area[layer]

            # sidewall to other nets within reach, and the fringe of each edge out to its nearest shape
            outline = region.merged().edges()
            for box in boxes_of(region):
                for side in ("left", "right", "top", "bottom"):
                    parts, open_parts = facing(box, side, [b for _, b in boxes[layer]], halo)
                    for other_index, gap, a, b in parts:
                        other = boxes[layer][other_index][0]
                        if mine and 0 < gap <= reach and other != net:
                            total += side_coefficient * (b - a) * dbu / (gap * dbu + offset)
                    spans = [(a, b, gap) for _, gap, a, b in parts if gap] + [(a, b, None) for a, b in open_parts]
                    for a, b, gap in spans:
                        edge = {"left": db.Edge(box.left, a, box.left, b), "right": db.Edge(box.right, a, box.right, b),
                                "top": db.Edge(a, box.top, b, box.top),
                                "bottom": db.Edge(a, box.bottom, b, box.bottom)}[side]
                        if (db.Edges([edge]) & outline).is_empty():
                            continue
                        total += band_fringe(coefficients, plates, union, layer, lowers, uppers, owner, net,
                                             box, side, a, b, gap, dbu)
    return total / 1000


def band_fringe(coefficients, plates, union, layer, lowers, uppers, owner, net, box, side, a, b, gap, dbu):
    """Fringe in aF of one side of a box of owner, between a and b along it, that counts for net."""
    width = gap if gap is not None else round(coefficients.halo / dbu)
    band = {"left": db.Box(box.left - width, a, box.left, b), "right": db.Box(box.right, a, box.right + width, b),
            "top": db.Box(a, box.top, b, box.top + width), "bottom": db.Box(a, box.bottom - width, b, box.bottom)}[side]
    line = box.left if side == "left" else box.right if side == "right" else box.top if side == "top" else box.bottom
    length = (b - a) * dbu
    area_slope = 0.02 * coefficients.area[layer]
    substrate = 1.0 if gap is None else share(area_slope, 0.0, gap * dbu)
    total = 0.0
    for levels, down in ((lowers, True), (uppers, False)):
        covered = db.Region()
        for level in levels:
            if level == "Diffusion" and (layer == "GatPoly" or not down):
                continue
            free = db.Region(band) - covered
            for other, plate in plates[level].items():
                for polygon in (free & plate).each():
                    piece = polygon.bbox()
                    if side in ("left", "right"):
                        near, far = sorted((abs(piece.left - line), abs(piece.right - line)))
                        overlap = piece.height()
                    else:
                        near, far = sorted((abs(piece.bottom - line), abs(piece.top - line)))
                        overlap = piece.width()
                    near, far, overlap = near * dbu, far * dbu, overlap * dbu
                    if down:
                        substrate -= share(area_slope, near, far) * overlap / length
                    if other != owner and net in (owner, other):
                        pair = (layer, level) if down else (level, layer)
                        total += coefficients.side_overlap[layer, level] * overlap * share(
                            0.02 * coefficients.overlap[pair], near, far)
            covered += union[level] & db.Region(band)
    if owner == net and substrate > 0:
        total += substrate * length * coefficients.perimeter[layer]
    return total


@pytest.mark.parametrize("name", ["TAIL", "XA"])
def test_capacitance_by_hand(name, coefficients):
    result = network.extract("ifamp_pair", *paths("ifamp_pair"), coefficients)
    extracted = sum(value for (a, b), value in result.capacitors.items()
                    if name in (a.split("__")[0], b.split("__")[0])) / 1000
    hand = hand_capacitance("ifamp_pair", name, coefficients)
    print(f"{name} of ifamp_pair: extractor {extracted:.2f} fF, hand {hand:.2f} fF")
    assert extracted == pytest.approx(hand, rel=0.05)


def test_capacitance_by_hand_sees_a_doubled_coefficient(coefficients):
    # Metal1's sidewall coefficient doubled, as a reader of the wrong column would give it
    doubled = dataclasses.replace(coefficients, sidewall={**coefficients.sidewall, "Metal1": (
        2 * coefficients.sidewall["Metal1"][0], coefficients.sidewall["Metal1"][1])})
    result = network.extract("ifamp_pair", *paths("ifamp_pair"), coefficients)
    extracted = sum(value for (a, b), value in result.capacitors.items()
                    if "XA" in (a.split("__")[0], b.split("__")[0])) / 1000
    assert extracted != pytest.approx(hand_capacitance("ifamp_pair", "XA", doubled), rel=0.05)
