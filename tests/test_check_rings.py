import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from huitile import ringcheck

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_rings.py"

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
METAL2, METAL2_PIN, VIA1 = (10, 0), (10, 2), (19, 0)
NWELL, POLYRES = (31, 0), (128, 0)
INNER = (0, 0, 16000, 14000)
BESIDE = (26000, 0, 42000, 14000)
WIDTH = 400
CUT = 160
WELL = 240


class Cell:
    def __init__(self, layout=None, name="TOP"):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.top = self.layout.create_cell(name)

    def add(self, layer, shape):
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def child(self, name):
        return Cell(self.layout, name)

    def place(self, child, x, y, mirrored=False):
        turn = db.Trans.M90 if mirrored else db.Trans.R0
        self.top.insert(db.CellInstArray(child.top.cell_index(), db.Trans(turn, x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def device(cell, x, y, pmos=False):
    cell.add(ACTIV, db.Box(x, y, x + 1000, y + 1000))
    cell.add(GATPOLY, db.Box(x + 435, y - 200, x + 565, y + 1200))
    if pmos:
        cell.add(PSD, db.Box(x - 300, y - 300, x + 1300, y + 1300))


def resistor(cell, x, y):
    cell.add(GATPOLY, db.Box(x, y, x + 500, y + 4000))
    cell.add(PSD, db.Box(x - 180, y - 180, x + 680, y + 4180))
    cell.add(POLYRES, db.Box(x, y + 400, x + 500, y + 3600))


def sides(inner):
    x1, y1, x2, y2 = inner
    return {"south": db.Box(x1 - WIDTH, y1 - WIDTH, x2 + WIDTH, y1),
            "north": db.Box(x1 - WIDTH, y2, x2 + WIDTH, y2 + WIDTH),
            "west": db.Box(x1 - WIDTH, y1, x1, y2),
            "east": db.Box(x2, y1, x2 + WIDTH, y2)}


def cuts_along(low, high):
    return list(range(low + 120, high - 120 - CUT + 1, 1000))


def ring(cell, inner=INNER, open_side=None, metal_open_side=None, bare_side=None,
         south_cuts=None, label=METAL1_PIN, name="VSS", kind="ptap", well=None):
    x1, y1, x2, y2 = inner
    band = {side: db.Region(box) for side, box in sides(inner).items()}
    loop = db.Region()
    metal = db.Region()
    for side, region in band.items():
        if side != open_side:
            loop += region
            if side != metal_open_side:
                metal += region
    cell.add(ACTIV, loop.merged())
    cell.add(METAL1, metal.merged())
    if kind == "ptap":
        cell.add(PSD, loop.merged().sized(30))
    else:
        grow = {"south": WELL, "north": WELL, "west": WELL, "east": WELL, **(well or {})}
        cell.add(NWELL, db.Box(x1 - WIDTH - grow["west"], y1 - WIDTH - grow["south"],
                               x2 + WIDTH + grow["east"], y2 + WIDTH + grow["north"]))

    # contacts on the centre line of each side
    half = WIDTH // 2
    south = cuts_along(x1 - WIDTH, x2 + WIDTH) if south_cuts is None else south_cuts
    rows = {"south": [(x, y1 - half - CUT // 2) for x in south],
            "north": [(x, y2 + half - CUT // 2) for x in cuts_along(x1 - WIDTH, x2 + WIDTH)],
            "west": [(x1 - half - CUT // 2, y) for y in cuts_along(y1, y2)],
            "east": [(x2 + half - CUT // 2, y) for y in cuts_along(y1, y2)]}
    for side, origins in rows.items():
        if side in (open_side, bare_side):
            continue
        for x, y in origins:
            cell.add(CONT, db.Box(x, y, x + CUT, y + CUT))

    middle = (x1 + x2) // 2
    if label == METAL1_PIN:
        cell.add(METAL1_PIN, db.Box(middle - 400, y1 - WIDTH, middle + 400, y1))
    cell.add(label, db.Text(name, middle, y1 - half))


def good_cell(**options):
    cell = Cell()
    for x in (2000, 7000, 12000):
        device(cell, x, 2000)
    ring(cell, **options)
    return cell


def pmos(cell, inner):
    for x in (2000, 7000, 12000):
        device(cell, inner[0] + x, 2000, pmos=True)


def well_cell(inner=INNER, name="VDD", **options):
    cell = Cell()
    pmos(cell, inner)
    ring(cell, inner, kind="nwell", name=name, **options)
    return cell


def run(path, net=None, well_net=None):
    passed, lines = ringcheck.check([str(path)], net, well_net)
    assert lines[-1] == ("RINGS PASS" if passed else "RINGS FAIL")
    return passed, lines


def failed(lines, item):
    return [line for line in lines if line.startswith("fail") and f" {item}: " in line]


def failures(lines):
    return [line for line in lines if line.startswith("fail")]


def kind_lines(lines, kind):
    return [line for line in lines if f" ({kind}) " in line]


def test_good_ring_passes(tmp_path):
    passed, lines = run(good_cell().write(tmp_path / "good.gds"), "VSS")
    assert passed, lines
    assert len(lines) == 6


def test_command_line_exit_status(tmp_path):
    path = good_cell().write(tmp_path / "good.gds")
    result = subprocess.run([sys.executable, str(SCRIPT), "--net", "VSS", str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1] == "RINGS PASS"


def test_ring_with_side_left_out_fails(tmp_path):
    passed, lines = run(good_cell(open_side="east").write(tmp_path / "open.gds"))
    assert not passed
    assert "no closed tie ring" in failed(lines, "activ")[0]


def test_metal1_loop_open_fails(tmp_path):
    passed, lines = run(good_cell(metal_open_side="east").write(tmp_path / "metal.gds"))
    assert not passed
    assert "Metal1 loop open" in failed(lines, "metal1")[0]


def test_side_without_contacts_fails(tmp_path):
    passed, lines = run(good_cell(bare_side="east").write(tmp_path / "bare.gds"))
    assert not passed
    assert "east side" in failed(lines, "contacts")[0]


@pytest.mark.parametrize("gap, expected", [(11900, True), (12100, False)])
def test_contact_gap(tmp_path, gap, expected):
    left = 1000
    right = left + CUT + gap
    south = [x for x in cuts_along(INNER[0] - WIDTH, INNER[2] + WIDTH)
             if x + CUT <= left or x >= right] + [left, right]
    passed, lines = run(good_cell(south_cuts=south).write(tmp_path / "gap.gds"))
    assert passed == expected, lines
    assert bool(failed(lines, "contacts")) != expected


def test_text_label_without_pin_fails(tmp_path):
    passed, lines = run(good_cell(label=METAL1_TEXT).write(tmp_path / "label.gds"), "VSS")
    assert not passed
    assert [line for line in lines if line.startswith("pass") and " label: " in line]
    assert "no VSS pin" in failed(lines, "pin")[0]


@pytest.mark.parametrize("via, expected", [(True, True), (False, False)])
def test_metal2_pin_through_via1(tmp_path, via, expected):
    cell = good_cell(label=METAL1_TEXT)
    cell.add(METAL2, db.Box(9000, -1600, 9600, -50))
    cell.add(METAL2_PIN, db.Box(9000, -1600, 9600, -1000))
    cell.add(METAL2_PIN, db.Text("VSS", 9300, -1300))
    if via:
        cell.add(VIA1, db.Box(9205, -300, 9395, -110))
    passed, lines = run(cell.write(tmp_path / "metal2.gds"), "VSS")
    assert passed == expected, lines
    assert bool(failed(lines, "pin")) != expected


def test_pin_reached_only_through_activ_fails(tmp_path):
    cell = good_cell(label=METAL1_TEXT)
    cell.add(ACTIV, db.Box(9000, -2000, 10000, -400))
    cell.add(PSD, db.Box(8970, -2030, 10030, -370))
    cell.add(CONT, db.Box(9420, -1500, 9580, -1340))
    cell.add(METAL1, db.Box(9000, -2000, 10000, -700))
    cell.add(METAL1_PIN, db.Text("VSS", 9500, -1400))
    passed, lines = run(cell.write(tmp_path / "activ.gds"), "VSS")
    assert not passed
    assert failed(lines, "pin")
    assert not failed(lines, "activ") and not failed(lines, "contacts")


def test_device_outside_ring_fails(tmp_path):
    cell = good_cell()
    device(cell, 20000, 2000)
    passed, lines = run(cell.write(tmp_path / "outside.gds"))
    assert not passed
    assert len(failures(lines)) == 1
    assert ("ring - (ptap) net ? activ: no closed tie ring around 1 nmos gates, "
            "first at (20.500, 2.500) um" in failed(lines, "activ")[0])


def test_other_net_name_fails(tmp_path):
    passed, lines = run(good_cell().write(tmp_path / "net.gds"), "VDD")
    assert not passed
    assert "VDD expected" in failed(lines, "label")[0]


@pytest.mark.parametrize("bad", ["inner", "outer"])
@pytest.mark.parametrize("order", ["inner first", "outer first"])
def test_two_rings_one_bad(tmp_path, bad, order):
    cell = Cell()
    for x in (2000, 7000, 12000):
        device(cell, x, 2000)
    rings = {"inner": INNER, "outer": (-2000, -2000, 18000, 16000)}
    names = ["inner", "outer"] if order == "inner first" else ["outer", "inner"]
    for name in names:
        ring(cell, rings[name], bare_side="east" if name == bad else None)
    passed, lines = run(cell.write(tmp_path / "two.gds"))
    assert not passed
    assert len(failed(lines, "contacts")) == 1
    assert len([line for line in lines if " activ: " in line]) == 2


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("fail") and lines[-1] == "RINGS FAIL"


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02\x02\x58"])
def test_garbled_file_fails(tmp_path, head):
    path = tmp_path / "garbled.gds"
    path.write_bytes(head + random.Random(7).randbytes(4096))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("fail") and lines[-1] == "RINGS FAIL"


def test_empty_top_cell_fails(tmp_path):
    passed, lines = run(Cell().write(tmp_path / "empty.gds"))
    assert not passed
    assert "empty" in lines[0]


@pytest.mark.parametrize("well_net", [None, "VDD"])
def test_good_nwell_ring_passes(tmp_path, well_net):
    passed, lines = run(well_cell().write(tmp_path / "well.gds"), "VSS", well_net)
    assert passed, lines
    assert len(kind_lines(lines, "nwell")) == 6
    assert [line for line in lines if line.startswith("pass") and " well: " in line]


def test_command_line_well_net(tmp_path):
    path = well_cell().write(tmp_path / "well.gds")
    for name, status in (("VDD", 0), ("VSS", 1)):
        result = subprocess.run([sys.executable, str(SCRIPT), "--net", "VSS", "--well-net", name,
                                 str(path)], capture_output=True, text=True, cwd=ROOT)
        assert result.returncode == status, result.stdout
        assert result.stdout.splitlines()[-1] == ("RINGS PASS" if status == 0 else "RINGS FAIL")


def test_nwell_ring_with_side_left_out_fails(tmp_path):
    passed, lines = run(well_cell(open_side="east").write(tmp_path / "open.gds"))
    assert not passed
    assert "no closed tie ring" in failed(kind_lines(lines, "nwell"), "activ")[0]


def test_nwell_text_label_without_pin_fails(tmp_path):
    path = well_cell(label=METAL1_TEXT).write(tmp_path / "label.gds")
    passed, lines = run(path, well_net="VDD")
    assert not passed
    assert [line for line in lines if line.startswith("pass") and " label: " in line]
    assert not failed(lines, "activ") and not failed(lines, "contacts")
    assert "no VDD pin on the traced net" in failed(lines, "pin")[0]


@pytest.mark.parametrize("side", ["east", "south"])
@pytest.mark.parametrize("enclosure, expected", [(240, True), (235, False), (-100, False)])
def test_nwell_enclosure(tmp_path, side, enclosure, expected):
    path = well_cell(well={side: enclosure}).write(tmp_path / "enclosure.gds")
    passed, lines = run(path, well_net="VDD")
    assert passed == expected, lines
    short = failed(lines, "well")
    assert bool(short) != expected
    if not expected:
        assert f"{side} side" in short[0]
        assert len(failures(lines)) == 1


def test_nwell_contact_gap_fails(tmp_path):
    south = [x for x in cuts_along(INNER[0] - WIDTH, INNER[2] + WIDTH)
             if x + CUT <= 1000 or x >= 1000 + CUT + 12100] + [1000, 1000 + CUT + 12100]
    passed, lines = run(well_cell(south_cuts=south).write(tmp_path / "gap.gds"))
    assert not passed
    assert "LU.d" in failed(lines, "contacts")[0]


def test_pmos_inside_ptap_ring_only_fails(tmp_path):
    cell = good_cell()
    cell.add(NWELL, db.Box(1000, 1000, 15000, 4000))
    pmos(cell, INNER)
    passed, lines = run(cell.write(tmp_path / "pmos.gds"), "VSS", "VDD")
    assert not passed
    assert not failures(kind_lines(lines, "ptap"))
    assert "no closed tie ring" in failed(kind_lines(lines, "nwell"), "activ")[0]


def test_nothing_to_check_fails(tmp_path):
    cell = Cell()
    cell.add(METAL1, db.Box(0, 0, 1000, 1000))
    passed, lines = run(cell.write(tmp_path / "nothing.gds"))
    assert not passed
    assert "no closed tie ring" in failed(lines, "activ")[0]


@pytest.mark.parametrize("x, expected", [(5000, True), (20000, False)])
def test_rppd_body(tmp_path, x, expected):
    cell = Cell()
    ring(cell)
    resistor(cell, x, 5000)
    passed, lines = run(cell.write(tmp_path / "rppd.gds"), "VSS")
    assert passed == expected, lines
    if not expected:
        assert "1 poly resistors" in failed(lines, "activ")[0]


def test_one_ring_of_each_kind_passes(tmp_path):
    cell = good_cell()
    pmos(cell, BESIDE)
    ring(cell, BESIDE, kind="nwell", name="VDD")
    passed, lines = run(cell.write(tmp_path / "both.gds"), "VSS", "VDD")
    assert passed, lines
    assert len(kind_lines(lines, "ptap")) == 5 and len(kind_lines(lines, "nwell")) == 6


@pytest.mark.parametrize("bad", ["nwell", "ptap"])
@pytest.mark.parametrize("left", ["nwell", "ptap"])
def test_one_ring_of_each_kind_one_bad(tmp_path, bad, left):
    cell = Cell()
    places = {left: INNER, ("ptap" if left == "nwell" else "nwell"): BESIDE}
    for x in (2000, 7000, 12000):
        device(cell, places["ptap"][0] + x, 2000)
    pmos(cell, places["nwell"])
    for kind, name in (("ptap", "VSS"), ("nwell", "VDD")):
        ring(cell, places[kind], kind=kind, name=name, bare_side="east" if kind == bad else None)
    passed, lines = run(cell.write(tmp_path / "both.gds"), "VSS", "VDD")
    assert not passed
    assert len(failures(lines)) == 1
    assert f"({bad})" in failed(lines, "contacts")[0]


def test_other_well_net_name_fails(tmp_path):
    passed, lines = run(well_cell().write(tmp_path / "net.gds"), "VSS", "GND")
    assert not passed
    assert "GND expected" in failed(lines, "label")[0]


BOTH = (-2000, -2000, 44000, 16000)


def via1(cell, x, y):
    cell.add(VIA1, db.Box(x - 95, y - 95, x + 95, y + 95))


def tie(cell, x, y, name="VSS"):
    """A pin of cell on a Metal2 pad, tied by a Via1 to the ring Metal1 below (x, y)."""
    cell.add(METAL2, db.Box(x - 300, y - 300, x + 300, y + 300))
    via1(cell, x, y)
    cell.add(METAL2_PIN, db.Box(x - 300, y - 300, x + 300, y + 300))
    cell.add(METAL2_PIN, db.Text(name, x, y))


def strap(cell, x, y1, y2):
    """A Metal2 strap tying two ring sides, with a Via1 on each."""
    cell.add(METAL2, db.Box(x - 300, min(y1, y2) - 300, x + 300, max(y1, y2) + 300))
    via1(cell, x, y1)
    via1(cell, x, y2)


def block(guard=BOTH, pmos_cell=False, **options):
    cell = Cell()
    array = cell.child("NMOS")
    for x in (2000, 7000, 12000):
        device(array, x, 2000)
    ring(array)
    cell.place(array, 0, 0)
    tie(cell, 4000, -200)
    if pmos_cell:
        other = cell.child("PMOS")
        pmos(other, INNER)
        ring(other, kind="nwell", name="VDD")
        cell.place(other, BESIDE[0], 0)
        tie(cell, BESIDE[0] + 4000, -200, "VDD")
    else:
        cell.place(array, BESIDE[2], 0, mirrored=True)
        tie(cell, BESIDE[2] - 4000, -200)
    if guard:
        ring(cell, guard, **options)
    return cell


def item_lines(lines, item):
    return [line for line in lines if f" {item}: " in line]


def test_guard_ring_around_two_ringed_cells_passes(tmp_path):
    passed, lines = run(block().write(tmp_path / "block.gds"), "VSS")
    assert passed, lines
    assert len(item_lines(lines, "activ")) == 3
    guard = item_lines(lines, "guard")
    assert len(guard) == 1 and guard[0].startswith("pass TOP ring 1 (ptap)")
    assert "around 2 rings and every device (6 nmos gates" in guard[0]


@pytest.mark.parametrize("left_out, guard, number, outside",
                         [("left", (24000, -2000, 44000, 16000), 2, 1),
                          ("right", (-2000, -2000, 18000, 16000), 1, 3)])
def test_guard_ring_leaving_a_cell_outside_fails(tmp_path, left_out, guard, number, outside):
    passed, lines = run(block(guard).write(tmp_path / "block.gds"), "VSS")
    assert not passed
    assert len(failures(lines)) == 1
    line = failed(lines, "guard")[0]
    assert line.startswith(f"fail TOP ring {number} (ptap)")
    assert f"1 of 2 rings outside (ring {outside} (ptap)" in line
    assert "3 of 6 devices outside (3 nmos gates)" in line


def test_open_guard_ring_fails(tmp_path):
    passed, lines = run(block(open_side="east").write(tmp_path / "block.gds"), "VSS")
    assert not passed
    assert len(failures(lines)) == 1
    assert ("ring - (ptap) net ? activ: open tie Activ without a hole centred at "
            "(21.000, 7.000) um" in failed(lines, "activ")[0])
    assert not item_lines(lines, "guard")


@pytest.mark.parametrize("shift, expected", [(0, True), (-5, False)])
def test_resistor_at_guard_hole_edge(tmp_path, shift, expected):
    cell = block()
    cell.add(POLYRES, db.Box(BOTH[0] + shift, 4000, BOTH[0] + shift + 500, 10000))
    passed, lines = run(cell.write(tmp_path / "edge.gds"), "VSS")
    assert passed == expected, lines
    if not expected:
        assert "1 of 7 devices outside (1 poly resistors)" in failed(lines, "guard")[0]


def test_nested_guard_rings_pass(tmp_path):
    cell = block()
    ring(cell, (-4000, -4000, 46000, 18000))
    passed, lines = run(cell.write(tmp_path / "nested.gds"), "VSS")
    assert passed, lines
    guard = item_lines(lines, "guard")
    assert len(guard) == 2
    assert "around 3 rings" in guard[0] and "around 2 rings" in guard[1]


def test_two_separate_ptap_rings_pass(tmp_path):
    cell = good_cell()
    for x in (2000, 7000, 12000):
        device(cell, BESIDE[0] + x, 2000)
    ring(cell, BESIDE)
    passed, lines = run(cell.write(tmp_path / "separate.gds"), "VSS")
    assert passed, lines
    assert len(lines) == 11 and not item_lines(lines, "guard")


@pytest.mark.parametrize("strays", [[(19000, 9000), (21000, 6000)],
                                    [(21000, 6000), (19000, 9000)]])
def test_devices_outside_two_rings_fail(tmp_path, strays):
    cell = good_cell()
    for x in (2000, 7000, 12000):
        device(cell, BESIDE[0] + x, 2000)
    ring(cell, BESIDE)
    for x, y in strays:
        device(cell, x, y)
    passed, lines = run(cell.write(tmp_path / "outside.gds"), "VSS")
    assert not passed
    assert failures(lines) == ["fail TOP ring - (ptap) net ? activ: no closed tie ring around "
                               "2 nmos gates, first at (19.500, 9.500) um, outside every ptap ring"]


@pytest.mark.parametrize("stray", [False, True])
def test_pmos_cell_inside_guard_ring(tmp_path, stray):
    cell = block(pmos_cell=True)
    if stray:
        cell.add(NWELL, db.Box(18000, 5000, 21000, 8000))
        device(cell, 19000, 6000, pmos=True)
    path = cell.write(tmp_path / "block.gds")
    passed, lines = run(path, "VSS", "VDD")
    assert passed != stray, lines
    assert len(kind_lines(lines, "nwell")) == 6 + stray
    guard = item_lines(lines, "guard")
    assert len(guard) == 1 and guard[0].startswith("pass TOP ring 1 (ptap)")
    assert f"{3 + stray} pmos gates" in guard[0]
    if stray:
        assert failures(lines) == [
            "fail TOP ring - (nwell) net ? activ: no closed tie ring around 1 pmos gates, "
            "first at (19.500, 6.500) um, outside every nwell ring"]

    result = subprocess.run([sys.executable, str(SCRIPT), "--net", "VSS", "--well-net", "VDD",
                             str(path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == (1 if stray else 0), result.stdout
    assert result.stdout.splitlines() == lines


@pytest.mark.parametrize("names, expected", [("VDD,VCAS", True), ("VCAS,VDD", True), ("VDD", False),
                                             ("VCAS", True)])
def test_well_net_of_several_names(tmp_path, names, expected):
    path = well_cell(name="VCAS").write(tmp_path / "branch.gds")
    passed, lines = run(path, "VSS", names)
    assert passed is expected, lines


@pytest.mark.parametrize("names", ["VDD,", ",VDD", "VDD,,VCAS"])
def test_empty_name_in_a_list_fails(tmp_path, names):
    path = well_cell(name="VCAS").write(tmp_path / "branch.gds")
    result = subprocess.run([sys.executable, str(SCRIPT), "--net", "VSS", "--well-net", names, str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout.splitlines()[-1] == "RINGS FAIL"


SLOTS = (0, 30000)
OUTER = (-4000, -4000, 52000, 18000)
GUARD = (-2000, -2000, 18000, 16000)


def nested(guarded_left=True, outer=True, guarded_first=True, strays=(), top_strays=()):
    cell = Cell()
    guarded = cell.child("GUARDED")
    array = guarded.child("NMOS")
    for x in (2000, 7000, 12000):
        device(array, x, 2000)
    ring(array)
    guarded.place(array, 0, 0)
    ring(guarded, GUARD)
    strap(guarded, 4000, -200, -2200)
    for x, y in strays:
        device(guarded, x, y)
    beside = cell.child("PMOS")
    pmos(beside, INNER)
    ring(beside, kind="nwell", name="VDD")
    left, right = SLOTS if guarded_left else SLOTS[::-1]
    placements = [(guarded, left), (beside, right)]
    for child, x in placements if guarded_first else placements[::-1]:
        cell.place(child, x, 0)
    tie(cell, left + 12000, -2200)
    tie(cell, right + 4000, -200, "VDD")
    for x, y in top_strays:
        device(cell, x, y)
    if outer:
        ring(cell, OUTER)
    return cell


@pytest.mark.parametrize("guarded_first", [True, False])
@pytest.mark.parametrize("guarded_left", [True, False])
@pytest.mark.parametrize("outer", [True, False])
def test_guarded_block_beside_a_cell_passes(tmp_path, outer, guarded_left, guarded_first):
    cell = nested(guarded_left, outer, guarded_first)
    passed, lines = run(cell.write(tmp_path / "nested.gds"), "VSS", "VDD")
    assert passed, lines
    guard = item_lines(lines, "guard")
    assert len(guard) == 1 + outer
    inner = [line for line in guard if "guard ring of GUARDED " in line]
    assert len(inner) == 1
    assert "around 1 rings and every device (3 nmos gates, 0 poly resistors, 0 pmos gates)" in inner[0]
    if outer:
        whole = [line for line in guard if "guard ring of TOP " in line]
        assert "around 3 rings and every device (3 nmos gates, 0 poly resistors, 3 pmos gates)" in whole[0]


@pytest.mark.parametrize("guarded_left", [True, False])
@pytest.mark.parametrize("strays", [[(20000, 5000)], [(20000, 5000), (-3800, 9000)],
                                    [(-3800, 9000), (20000, 5000)]])
def test_guard_ring_leaving_out_a_device_of_its_cell_fails(tmp_path, guarded_left, strays):
    cell = nested(guarded_left, strays=strays)
    passed, lines = run(cell.write(tmp_path / "stray.gds"), "VSS", "VDD")
    assert not passed
    assert len(failures(lines)) == 1
    line = failed(lines, "guard")[0]
    assert "guard ring of GUARDED leaves " in line
    assert f"{len(strays)} of {3 + len(strays)} devices outside ({len(strays)} nmos gates)" in line
    assert "rings outside" not in line
    first = min(strays, key=lambda point: (point[0], point[1]))
    x = first[0] + (0 if guarded_left else SLOTS[1])
    assert f"first at ({(x + 500) / 1000:.3f}, {(first[1] + 500) / 1000:.3f}) um" in line


def test_guard_ring_leaving_out_a_ring_of_its_cell_fails(tmp_path):
    cell = nested(outer=False)
    guarded = next(child for child in cell.layout.each_cell() if child.name == "GUARDED")
    array = next(child for child in cell.layout.each_cell() if child.name == "NMOS")
    guarded.insert(db.CellInstArray(array.cell_index(), db.Trans(0, 20000)))
    tie(cell, 4000, 19800)
    passed, lines = run(cell.write(tmp_path / "ring.gds"), "VSS", "VDD")
    assert not passed
    assert len(failures(lines)) == 1
    line = failed(lines, "guard")[0]
    assert "guard ring of GUARDED leaves 1 of 2 rings outside" in line
    assert "3 of 6 devices outside (3 nmos gates)" in line


@pytest.mark.parametrize("outer", [True, False])
def test_device_of_the_top_cell_outside_every_ring_fails(tmp_path, outer):
    cell = nested(outer=outer, top_strays=[(54000, 5000)])
    passed, lines = run(cell.write(tmp_path / "top.gds"), "VSS", "VDD")
    assert not passed
    assert len(failures(lines)) == 1 + outer
    assert ("ring - (ptap) net ? activ: no closed tie ring around 1 nmos gates, first at "
            "(54.500, 5.500) um, outside every ptap ring" in failed(lines, "activ")[0])
    if outer:
        assert "guard ring of TOP leaves 1 of 7 devices outside (1 nmos gates)" in failed(lines, "guard")[0]
    inner = [line for line in item_lines(lines, "guard") if "guard ring of GUARDED " in line]
    assert len(inner) == 1 and inner[0].startswith("pass")


@pytest.mark.parametrize("outer", [True, False])
def test_device_of_the_top_cell_beside_the_guarded_block(tmp_path, outer):
    cell = nested(outer=outer, top_strays=[(20000, 5000)])
    passed, lines = run(cell.write(tmp_path / "top.gds"), "VSS", "VDD")
    assert passed == outer, failures(lines)
    if not outer:
        assert len(failures(lines)) == 1
        assert "no closed tie ring around 1 nmos gates, first at (20.500, 5.500) um" in failed(lines, "activ")[0]


def placed_ring(tie=None):
    cell = Cell()
    array = cell.child("NMOS")
    for x in (2000, 7000, 12000):
        device(array, x, 2000)
    ring(array)
    cell.place(array, 0, 0)
    if tie:
        cell.add(METAL2, db.Box(9000, -1600, 9600, -50))
        if tie == "via":
            cell.add(VIA1, db.Box(9205, -300, 9395, -110))
        cell.add(METAL2_PIN, db.Box(9000, -1600, 9600, -1000))
        cell.add(METAL2_PIN, db.Text("VSS", 9300, -1300))
    return cell


@pytest.mark.parametrize("tie, expected", [(None, False), ("strap", False), ("via", True)])
def test_ring_of_a_placed_cell_needs_a_pin_of_the_top_cell(tmp_path, tie, expected):
    passed, lines = run(placed_ring(tie).write(tmp_path / "placed.gds"), "VSS")
    assert passed == expected, lines
    assert [line for line in lines if line.startswith("pass") and " label: " in line]
    if expected:
        assert "VSS pin of the top cell on Metal2 at (9.300, -1.300) um" in item_lines(lines, "pin")[0]
    else:
        assert failures(lines) == failed(lines, "pin")
        assert "no VSS pin on the traced net" in failed(lines, "pin")[0]


def test_label_drawn_by_the_top_cell_over_a_placed_ring_is_its_pin(tmp_path):
    cell = placed_ring()
    cell.add(METAL1_PIN, db.Text("VSS", 3000, -200))
    passed, lines = run(cell.write(tmp_path / "placed.gds"), "VSS")
    assert passed, lines


@pytest.mark.parametrize("names, expected", [("VDD,VCAS", True), ("VCAS,VDD", True), ("VCAS", False)])
def test_ring_of_a_placed_cell_tied_to_a_pin_of_another_well_net(tmp_path, names, expected):
    cell = Cell()
    array = cell.child("PMOS")
    pmos(array, INNER)
    ring(array, kind="nwell", name="VCAS")
    cell.place(array, 0, 0)
    tie(cell, 4000, -200, "VDD")
    passed, lines = run(cell.write(tmp_path / "branch.gds"), "VSS", names)
    assert passed == expected, lines
    if expected:
        assert "VDD pin of the top cell on Metal2 at (4.000, -0.200) um" in item_lines(lines, "pin")[0]
    else:
        assert "no VCAS pin on the traced net" in failed(lines, "pin")[0]


IFAMP = ROOT / "build" / "gds" / "ifamp.gds"


def ifamp_without_cuts(tmp_path, cut):
    if not IFAMP.is_file():
        pytest.fail(f"{IFAMP} is missing; make layouts builds it")
    from blocks import ifamp
    from huitile import block as blocks

    cells = db.Layout()
    cells.read(str(IFAMP))
    top = cells.top_cells()[0]
    placed = [inst for inst in top.each_inst() if inst.cell.name == "ifamp_pair"]
    assert len(placed) == 1
    plan = blocks.plan(ifamp.pair())
    landing = next(pin.box for pin in plan.pins if pin.net == "VSS" and pin.end == "bottom")
    pin = db.Box(*landing).transformed(placed[0].trans)
    ring_box = db.Box(*next(outer for layer, outer, _ in plan.loops if layer == "Activ"))
    centre = ring_box.transformed(placed[0].trans).center()

    # the Via4 cuts under the pair's two VSS wires, on the height of its lower ring pin
    band = db.Box(top.bbox().left, pin.center().y - 300, top.bbox().right, pin.center().y + 300)
    via4 = cells.find_layer(66, 0)
    cuts = [shape for shape in top.shapes(via4).each() if band.contains(shape.bbox().p1)
            and band.contains(shape.bbox().p2)]
    groups = {"landing": [shape for shape in cuts if pin.contains(shape.bbox().center())],
              "left": [shape for shape in cuts if shape.bbox().right < pin.left],
              "right": [shape for shape in cuts if shape.bbox().left > pin.right]}
    assert all(groups.values()), {name: len(shapes) for name, shapes in groups.items()}
    for name in {"both": ("left", "right")}.get(cut, (cut,) if cut else ()):
        for shape in groups[name]:
            top.shapes(via4).erase(shape)
    path = tmp_path / "ifamp.gds"
    cells.write(str(path))
    return path, f"ring centred at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um"


@pytest.mark.parametrize("cut, expected", [(None, True), ("left", True), ("right", True),
                                           ("both", False), ("landing", False)])
def test_pair_ring_of_ifamp_tied_by_via4_to_the_guard_ring(tmp_path, cut, expected):
    path, where = ifamp_without_cuts(tmp_path, cut)
    passed, lines = run(path, "VSS", "VDD,VCAS")
    assert passed == expected, failures(lines)
    if not expected:
        assert failures(lines) == failed(lines, "pin")
        assert len(failures(lines)) == 1
        assert "no VSS pin on the traced net" in failures(lines)[0]
        assert where in failures(lines)[0]


@pytest.mark.parametrize("name", ["ifamp_pair", "ifamp_drivers", "nested_pair_load"])
def test_built_cells_pass(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make layouts builds it")
    passed, lines = run(path, "VSS", "VDD,VCAS")
    assert passed, failures(lines)
