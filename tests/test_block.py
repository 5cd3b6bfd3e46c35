import re

import pytest

from blocks import ifamp
from huitile import block, layout, rules
from huitile.block import Block, Pin, Place, Port, Tap, Wire
from tests.cases import block_cases, small_cells


def two_cells(nets=None, second=(20000, 0), wires=None, guard=False, ports=None):
    cell = small_cells.good_small()
    nets = nets or {"DA": "DA", "DB": "DB", "GA": "G", "GB": "G", "S": "S", "VSS": "VSS"}
    places = [Place("left", cell, 0, 0, dict(nets)), Place("right", cell, *second, dict(nets))]
    return Block("twin", ports or ["DA", "DB", "G", "S", "VSS"], places, wires or [], guard)


def test_net_on_a_port_the_cell_lacks_is_refused():
    nets = {"DA": "DA", "DB": "DB", "GA": "G", "GB": "G", "S": "S", "VSS": "VSS", "D": "X"}
    with pytest.raises(ValueError, match=r"twin: left \(good_small\) has no port D"):
        block.netlist(two_cells(nets))


def test_port_on_no_net_is_refused():
    nets = {"DA": "DA", "DB": "DB", "GA": "G", "GB": "G", "VSS": "VSS"}
    with pytest.raises(ValueError, match=r"port S of left \(good_small\) is on no net"):
        block.netlist(two_cells(nets))


def test_overlapping_cells_are_refused():
    width = block.outline(block.plan(small_cells.good_small()))
    inside = width[2] - width[0] - 5
    with pytest.raises(ValueError, match=r"left \(good_small\) overlaps right \(good_small\)"):
        block.plan(two_cells(second=(inside, 0)))
    block.plan(small_cells.twin(second=inside + 5))


@pytest.mark.parametrize("x", [20002, 20000.5])
def test_position_off_the_grid_is_refused(x):
    with pytest.raises(ValueError, match=r"right \(good_small\) at x = .* off the 5 nm grid"):
        block.plan(two_cells(second=(x, 0)))


def test_nothing_written_for_a_refused_block(tmp_path):
    import subprocess
    import sys

    out = tmp_path / "x.spice"
    result = subprocess.run([sys.executable, "scripts/build_netlist.py", "port_on_no_net", "--out", str(out),
                             "--module", "tests.cases.small_cells"], capture_output=True, text=True)
    assert result.returncode and not out.exists()
    assert "port S of x (good_small) is on no net" in result.stderr


def test_block_netlist_instantiates_each_cell_once_defined():
    text = block.netlist(ifamp.drivers())
    assert text.count(".subckt ifamp_drivers_n ") == 1 and text.count(".subckt ifamp_drivers_p ") == 1
    assert text.index(".subckt ifamp_drivers_n") < text.index(".subckt ifamp_drivers ")
    body = text[text.index(".subckt ifamp_drivers "):].splitlines()
    assert body[0] == ".subckt ifamp_drivers EN ENB ENO ENBO VCAS VSS"
    assert body[1:3] == ["Xn EN ENB ENI ENBI ENO ENBO VSS ifamp_drivers_n",
                         "Xp EN ENB ENI ENBI ENO ENBO VCAS ifamp_drivers_p"]
    assert not re.search(r"\bm=(?!1\b)", text)


def test_wire_onto_a_pin_of_another_net_is_refused():
    wires = [Wire("DA", [Pin("left", "DB"), (Pin("left", "DB"), 30000), Port("DA")])]
    with pytest.raises(ValueError, match=r"ends on port DB of left \(good_small\), which is on DB"):
        block.plan(two_cells(wires=wires))


def test_wires_of_two_nets_too_close_are_refused():
    gap = rules.METALN_SPACE.value + block.WIRE_WIDTH
    wires = [Wire("DA", [(0, 30000), (0, 32000), Port("DA")]),
             Wire("DB", [(gap - 5, 30000), (gap - 5, 32000), Port("DB")])]
    with pytest.raises(ValueError, match="Metal4 of DB comes within 210 nm of DA"):
        block.plan(two_cells(wires=wires))
    wires[1] = Wire("DB", [(gap, 30000), (gap, 32000), Port("DB")])
    with pytest.raises(ValueError, match="ends at .* on nothing of its net"):
        block.plan(two_cells(wires=wires))


def test_wide_wires_keep_the_wide_space():
    width = 400
    gap = rules.METAL_WIDE_SPACE.value + width
    wires = [Wire("DA", [(0, 30000), (0, 32000), Port("DA")], width),
             Wire("DB", [(gap - 5, 30000), (gap - 5, 32000), Port("DB")], width)]
    with pytest.raises(ValueError, match="Metal4 of DB comes within 240 nm of DA"):
        block.plan(two_cells(wires=wires))


def test_askew_wire_is_refused():
    wires = [Wire("DA", [Pin("left", "DA"), (1000, 30000), Port("DA")])]
    with pytest.raises(ValueError, match="runs askew"):
        block.plan(two_cells(wires=wires))


def test_corner_gets_a_via4_and_a_pin_on_metal5_lands_by_one():
    plan = block.plan(block_cases.with_wires(small_cells.twin(), Wire(
        "DA", [Pin("left", "DA"), (Pin("left", "DA"), 30000), (40000, 30000), Port("DA")])))
    assert len([b for b in plan.boxes if b[0] == "Via4"]) >= 1
    assert ("Metal5.pin", "DA") in [label[:2] for label in plan.labels]


def test_mirrored_cell_swaps_its_twin_pins():
    cell = small_cells.good_small()
    pins = {pin.net: pin for pin in block.plan(cell).pins if pin.side in ("left", "right")}
    box = block.outline(block.plan(cell))
    placed = Block("m", ["DA", "DB", "G", "S", "VSS"],
                   [Place("x", cell, 0, 0, {"DA": "DA", "DB": "DB", "GA": "G", "GB": "G", "S": "S",
                                           "VSS": "VSS"}, mirror=True)])
    builder = block._Builder(placed)
    builder.place_cells()
    moved = {pin.net: pin for pin in builder.placed["x"][2] if pin.side in ("left", "right")}
    for net, pin in pins.items():
        width = box[2] - box[0]
        assert moved[net].side != pin.side
        assert moved[net].box[0] == width - (pin.box[2] - box[0])


def test_guard_ring_encloses_everything_and_taps_reach_it():
    wires = [Wire("VSS", [Pin("left", "VSS", "axis", "bottom"), Tap("bottom")])]
    plan = block.plan(block_cases.tapped())
    outer, inner = [(o, i) for layer, o, i in plan.loops if layer == "Activ"][0]
    for _, _, _, _, box in plan.children:
        assert inner[0] < box[0] and inner[1] < box[1] and box[2] < inner[2] and box[3] < inner[3]
    assert [b for b in plan.boxes if b[0] == "Via1" and b[2] <= inner[1]]
    with pytest.raises(ValueError, match="taps a guard ring the block does not have"):
        block.plan(two_cells(wires=wires))


def test_cell_pins_of_matched_nets_are_mirror_twins():
    for make, pairs in ((ifamp.pair, [("XA", "XB"), ("INP", "INM")]),
                        (ifamp.cascode, [("XA", "XB"), ("OUTP", "OUTM")]),
                        (ifamp.load, [("OUTP", "OUTM")])):
        plan = block.plan(make())
        x1, _, x2, _ = block.outline(plan)
        pins = {(pin.net, pin.side): pin.box for pin in plan.pins}
        for a, b in pairs:
            left, right = pins[a, "left"], pins[b, "right"]
            assert (left[1], left[3]) == (right[1], right[3])
            assert left[0] - x1 == x2 - right[2]


def test_control_nets_leave_as_twins_or_on_the_axis():
    for make, nets in ((ifamp.cascode, ["EN", "ENB", "VCAS"]), (ifamp.pair, ["TAIL"]),
                       (ifamp.bias, ["IBIAS", "TAIL"])):
        plan = block.plan(make())
        x1, _, x2, _ = block.outline(plan)
        for net in nets:
            boxes = {pin.side: pin.box for pin in plan.pins if pin.net == net}
            assert set(boxes) == {"left", "right"}, (make.__name__, net)
            assert boxes["left"][0] - x1 == x2 - boxes["right"][2]
            assert boxes["left"][1] == boxes["right"][1]


def test_pins_leave_at_the_ends_asked():
    plan = block.plan(ifamp.pair())
    centre = {(pin.net, pin.side): (pin.box[1] + pin.box[3]) / 2 for pin in plan.pins}
    assert centre["XA", "left"] > centre["INP", "left"] or centre["XA", "left"] > 0
    tops = [centre["XA", "left"], centre["XB", "right"]]
    bottoms = [centre["INP", "left"], centre["INM", "right"], centre["TAIL", "left"]]
    assert min(tops) > max(bottoms)


def test_pin_stack_reaches_metal4_clear_of_metal3_tracks():
    for make in (ifamp.pair, ifamp.cascode, ifamp.load, ifamp.bias):
        array = make()
        plan = block.plan(array)
        tracks = list(plan.tracks.values())
        for pin in plan.pins:
            # a pin on its own track stacks no Metal3 of its own
            if pin.side == "axis" or pin.net in array.track_pins:
                continue
            x1, y1, x2, y2 = pin.box
            for a, b, c, d in tracks:
                if a < x2 and x1 < c:
                    assert y2 + rules.METAL_WIDE_SPACE.value <= b or d + rules.METAL_WIDE_SPACE.value <= y1


def test_pin_of_a_wrong_end_is_refused():
    array = ifamp.pair()
    array.pin_ends = {"INP": "left"}
    with pytest.raises(ValueError, match="pin end 'left' of INP is neither top nor bottom"):
        block.plan(array)


def test_layers_of_the_block_are_known():
    for name in ("Metal4", "Metal5", "Via3", "Via4", "Metal4.pin", "Metal5.pin"):
        assert name in layout.LAYERS


def test_corners_closer_than_the_width_share_their_cuts():
    wires = [Wire("DA", [Port("DA"), (0, 30000), (0, 32000), (400, 32000), (400, 34000), Port("DA")], 1200)]
    plan = block.plan(block_cases.with_wires(small_cells.twin(), *wires))
    cuts = [b[1:] for b in plan.boxes if b[0] == "Via4"]
    assert cuts
    space = rules.VIA1_SPACE.value
    for i, (a, b, c, d) in enumerate(cuts):
        assert c - a == d - b == rules.VIA1_SIZE.value
        for e, f, g, h in cuts[i + 1:]:
            assert g + space <= a or c + space <= e or h + space <= b or d + space <= f


REFUSED = {
    "overlapping": r"overlapping: left \(good_small\) overlaps right \(good_small\)",
    "onto_another_net": r"a wire of DA ends on port DB of left \(good_small\), which is on DB",
    "too_close": r"Metal5 of DA comes within 210 nm of DB",
    "zero_length": r"wire of DA has no length",
    "diagonal": r"wire of DA runs askew",
    "nested_port_unlabelled": r"core \(inner_unlabelled\): inner_unlabelled: port S of the block is labelled "
                              r"by no wire",
    "mirrored_side": r"port DA of left \(good_small\) has no pin on side left, only on right",
    "port_not_of_the_block": r"S is no port of the block",
    "unplaced_instance": r"a wire of DA ends on ghost, which is not placed",
    "one_name_two_cells": r"left \(good_small\) and right \(good_small\) are two different cells under the name "
                          r"good_small",
    "block_port_unlabelled": r"port DB of the block is labelled by no wire that ends on Port",
    "cell_port_unwired": r"port GB of right \(good_small\) is on G, but no wire ends on its pin",
    "width_off_the_grid": r"wire of DA is 301 nm wide, which puts its edges off the 5 nm grid",
    "width_odd_step": r"wire of DA is 305 nm wide",
    "instance_twice": r"instance name left is used twice",
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_both_back_ends_refuse_and_write_nothing(tmp_path, name):
    import os
    import subprocess
    import sys

    netlist, layout_out = tmp_path / f"{name}.spice", tmp_path / f"{name}.gds"
    for old in (netlist, layout_out):
        old.write_text("an earlier build\n")
    result = subprocess.run([sys.executable, "scripts/build_netlist.py", name, "--out", str(netlist),
                             "--module", "tests.cases.block_cases"], capture_output=True, text=True)
    assert result.returncode and re.search(REFUSED[name], result.stderr), result.stderr
    assert not netlist.exists()

    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"),
               TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", "scripts/build_layout.py", "-rd", f"cell={name}", "-rd",
                             f"out={layout_out}", "-rd", "module=tests.cases.block_cases"],
                            capture_output=True, text=True, env=env)
    assert result.returncode and re.search(REFUSED[name], result.stderr), result.stderr
    assert not layout_out.exists() and not os.path.exists(f"build/report/{name}.json")


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_one_check_refuses_for_both_back_ends(name):
    for back_end in (block.plan, block.netlist):
        with pytest.raises(ValueError, match=REFUSED[name]):
            back_end(block_cases.CELLS[name]())


def test_the_accepted_cases_are_planned_and_netlisted():
    for name in ("tapped", "tapped_sideways"):
        block.plan(block_cases.CELLS[name]())
        assert ".subckt " + name in block.netlist(block_cases.CELLS[name]())


def test_tap_stacks_meet_the_least_area():
    plan = block.plan(block_cases.tapped())
    least = 1e6 * rules.METALN_AREA.value
    for layer in ("Metal2", "Metal3"):
        areas = [(x2 - x1) * (y2 - y1) for name, x1, y1, x2, y2 in plan.boxes if name == layer]
        assert areas and min(areas) >= least, layer


@pytest.mark.parametrize("make", [block_cases.tapped_sideways, ifamp.block])
def test_every_via4_lies_under_the_metal5_above_it(make):
    plan = block.plan(make())
    upper = [box[1:] for box in plan.boxes if box[0] == "Metal5"]
    for cut in (box[1:] for box in plan.boxes if box[0] == "Via4"):
        assert any(a <= cut[0] and b <= cut[1] and cut[2] <= c and cut[3] <= d for a, b, c, d in upper), cut


def test_a_metal5_tap_across_a_wider_pin_keeps_its_cuts_under_the_run():
    plan = block.plan(block_cases.tapped_sideways())
    cuts = [box[1:] for box in plan.boxes if box[0] == "Via4"]
    assert cuts


def test_a_cell_port_alone_on_its_net_needs_no_wire():
    block.plan(small_cells.twin(nets=dict(small_cells.TWIN_NETS)))
