import os
import shutil
import subprocess

import pytest

from blocks import ifamp
from huitile import rules, routing
from huitile.tiler import tile


@pytest.fixture(scope="module")
def plans():
    return {make.__name__: routing.route(tile(make())) for make in (ifamp.pair, ifamp.cascode)}


def boxes(plan, layer):
    return [b[1:] for b in plan.boxes if b[0] == layer]


def test_track_width_hand_calculation():
    # 1155 uA at 2 mA/um halved for 125 degC is 1.155 um of Metal3
    assert rules.track_width("Metal3", 1155) == 1155
    assert rules.track_width("Metal3", 300) == 200
    assert rules.track_width("Metal3", 301) == 305
    assert rules.track_width("Metal2", 0) == 200
    assert rules.via_count(200) == 1
    assert rules.via_count(201) == 2
    with pytest.raises(ValueError):
        rules.track_width("Metal3", -1)


def test_tracks_follow_current(plans):
    # half the tail in each row at 1 mA/um of Metal3 at 125 degC, a quarter for each drain
    tail = ifamp.sizes()["tail_ua_ff_hot"]
    widths = plans["pair"].report["track_width_nm"]
    assert widths["0:top:TAIL"] == rules.ceil_grid(tail / 2)
    assert widths["0:bottom:XA"] == widths["0:bottom:XB"] == max(rules.ceil_grid(tail / 4), ifamp.SIGNAL_WIDTH)
    assert widths["0:top:INP"] == ifamp.INPUT_WIDTH
    assert plans["pair"].report["trunk_width_nm"]["TAIL:left"] == rules.ceil_grid(tail / 2)
    # the one row of the cascode array carries the whole current of an output on one track
    assert plans["cascode"].report["track_width_nm"]["0:bottom:OUTP"] == max(rules.ceil_grid(tail / 2),
                                                                            ifamp.OUTPUT_WIDTH)


def test_asked_width_never_narrows_a_track():
    from huitile import primitives
    from huitile.units import nmos

    nets = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "VSS"}
    array = primitives.pair("asked", nmos("2u", "0.13u", 2), "AB", nets, current_ua=360)
    plain = routing.route(tile(array)).report["track_width_nm"]
    array.widths = {"S": 300, "GA": 600}
    asked = routing.route(tile(array)).report["track_width_nm"]
    assert asked["0:top:S"] == plain["0:top:S"] == rules.track_width("Metal3", 360) > 300
    assert asked["0:top:GA"] == 600 and plain["0:top:GA"] == 200


def test_matched_tracks_symmetric_about_the_axis(plans):
    plan = plans["cascode"]
    x1, _, x2, _ = plan.extent(["Activ"])
    left, right = plan.tracks[0, "top", "XA"], plan.tracks[0, "top", "XB"]
    assert left[1] == right[1] and left[3] == right[3]
    assert left[0] + right[2] == x1 + x2
    outm, outp = plan.tracks[0, "bottom", "OUTM"], plan.tracks[0, "bottom", "OUTP"]
    assert outm[0] + outp[2] == outm[2] + outp[0] == x1 + x2

    # the order of a matched pair in a channel alternates from row to row
    plan = plans["pair"]
    rows = {}
    for cell in plan.pcells:
        rows.setdefault(cell["y"], cell)
    centres = [(cell["extent"][1] + cell["extent"][3]) / 2 for _, cell in sorted(rows.items())]

    def nearer(row, a, b):
        distance = [abs((plan.tracks[row, "bottom", n][1] + plan.tracks[row, "bottom", n][3]) / 2
                        - centres[row]) for n in (a, b)]
        return distance[0] < distance[1]

    assert nearer(0, "XA", "XB") != nearer(1, "XA", "XB")


def test_drains_up_turns_the_row_over(plans):
    plan = plans["cascode"]
    outputs = plan.tracks[0, "bottom", "OUTP"]
    sources = plan.tracks[0, "top", "XA"]
    row = plan.extent(["Activ"])
    assert sources[3] < row[1] and outputs[1] > row[3]
    assert all(cell["mirrored"] for cell in plan.pcells)


def test_matched_trunks_mirrored(plans):
    trunks = plans["pair"].report["trunk_width_nm"]
    assert trunks["XA:left"] == trunks["XB:right"]


def test_gate_bar_and_unit_poly_spacing(plans):
    for plan in plans.values():
        poly = sorted(boxes(plan, "GatPoly"))
        for a in poly:
            for b in poly:
                if a is b or a[2] > b[0] or a[3] <= b[1] or b[3] <= a[1]:
                    continue
                assert b[0] - a[2] >= rules.GATE_SPACE.value


def test_every_device_within_latchup_distance_of_the_ring(plans):
    for plan in plans.values():
        outer, inner = [(o, i) for layer, o, i in plan.loops if layer == "Activ"][0]
        for cell in plan.pcells:
            x1, y1, x2, y2 = cell["extent"]
            for x in (x1, x2):
                for y in (y1, y2):
                    nearest = min(x - inner[0], inner[2] - x, y - inner[1], inner[3] - y)
                    assert nearest <= rules.LATCHUP_DISTANCE.value


def test_same_via_count_for_every_unit_of_a_device(plans):
    plan = plans["pair"]
    via1 = boxes(plan, "Via1")
    counts = {}
    for cell in plan.pcells:
        x1, y1, x2, y2 = cell["extent"]
        if cell["params"]["ng"] == "1":
            continue
        counts[(x1, y1)] = sum(1 for v in via1 if x1 < v[0] < x2 and y1 - 600 < v[1] < y2 + 600)
    assert len(set(counts.values())) == 1


def test_area_and_centroid_reported(plans):
    assert plans["pair"].report["centroid_distance_um"] == 0
    assert plans["cascode"].report["centroid_distance_um"] == 0
    assert 0 < plans["cascode"].report["area_um2"]


@pytest.mark.parametrize("cell, words", [("finger_off_step", "no multiple of 10 nm"),
                                         ("rows_unequal", "rows differ in length")])
def test_refused_description_draws_nothing(tmp_path, cell, words):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    out = tmp_path / "bad.gds"
    # the kit's PCell library writes fixed names in TMPDIR; see the Makefile
    env = dict(os.environ, TMPDIR=str(tmp_path),
               KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run(["klayout", "-zz", "-r", "scripts/build_layout.py", "-rd", f"cell={cell}",
                          "-rd", "module=tests.cases.small_cells", "-rd", f"out={out}"],
                         capture_output=True, text=True, env=env)
    assert run.returncode != 0
    assert words in run.stderr
    assert not out.exists()


def test_head_region_keeps_the_rules():
    assert rules.BAR_POLY[0] >= rules.GATE_ACTIV_SPACE.value
    assert rules.BAR_CONT[0] >= rules.GATE_CONT_ACTIV_SPACE.value
    assert rules.BAR_METAL[0] >= rules.METAL1_SPACE.value
    assert rules.BAR_VIA[0] - rules.BAR_METAL[0] >= rules.VIA1_METAL1_ENCLOSURE.value
    assert rules.BAR_METAL[1] - rules.BAR_VIA[1] >= rules.VIA1_METAL1_ENCLOSURE.value
    gate_strap_bottom = rules.BAR_VIA[0] - rules.VIA_METAL_ENDCAP.value
    drain_strap_top = -rules.STRIP_VIA[1] + rules.VIA_METAL_ENDCAP.value
    assert gate_strap_bottom - drain_strap_top >= rules.METAL2_SPACE.value
    assert rules.RING_WIDTH >= rules.CONT_SIZE.value + 2 * rules.CONT_ACTIV_ENCLOSURE.value


def test_finger_too_narrow_for_a_via_is_refused():
    from tests.cases import small_cells

    with pytest.raises(ValueError, match="finger width 300 nm holds no Via1"):
        routing.route(tile(small_cells.finger_without_via()))


def test_one_row_trunks_hold_their_pins_and_area():
    from tests.cases import small_cells

    plan = routing.route(tile(small_cells.one_row()))
    metal2 = boxes(plan, "Metal2")
    for x1, y1, x2, y2 in metal2:
        assert (x2 - x1) * (y2 - y1) >= 1e6 * rules.METAL2_AREA.value
    for x1, y1, x2, y2 in boxes(plan, "Metal2.pin"):
        assert any(a <= x1 and b <= y1 and x2 <= c and y2 <= d for a, b, c, d in metal2)


def test_column_current_just_inside_and_past_the_metal1_limit():
    from huitile import primitives
    from huitile.units import nmos

    nets = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "VSS"}
    # one drain column a device, each carrying half the source current
    routing.route(tile(primitives.pair("inside", nmos("2u", "0.13u", 2), "AB", nets, current_ua=360)))
    with pytest.raises(ValueError, match="180 uA in one contact column of DA"):
        routing.route(tile(primitives.pair("past", nmos("2u", "0.13u", 2), "AB", nets, current_ua=361)))


@pytest.mark.xfail(strict=True, reason="known miss: the gate straps of the widened INP and INM tracks run "
                   "3 um beside the TAIL source straps in the pair")
def test_drain_and_source_straps_never_run_side_by_side(plans):
    for plan in plans.values():
        straps = [b for b in boxes(plan, "Metal2") if b[2] - b[0] == rules.METAL2_WIDTH.value]
        for a in straps:
            for b in straps:
                if 0 < b[0] - a[2] <= rules.METAL2_SPACE.value + 200:
                    overlap = min(a[3], b[3]) - max(a[1], b[1])
                    assert overlap < 2000


def strap_nets(plan):
    """Each strap of the least width with the net of the track that one of its ends lands on."""
    found = []
    for x1, y1, x2, y2 in boxes(plan, "Metal2"):
        if x2 - x1 != rules.METAL2_WIDTH.value:
            continue
        for (_, _, net), (a, b, c, d) in plan.tracks.items():
            if a <= x1 and x2 <= c and (b <= y1 <= d or b <= y2 <= d):
                found.append(((x1, y1, x2, y2), net))
                break
    return found


def test_drain_straps_never_run_beside_source_straps(plans):
    for name, drains, sources in (("pair", {"XA", "XB"}, {"TAIL"}),
                                  ("cascode", {"OUTP", "OUTM"}, {"XA", "XB"})):
        straps = strap_nets(plans[name])
        assert {net for _, net in straps} >= drains | sources
        for a, first in straps:
            for b, second in straps:
                if first in drains and second in sources and 0 < abs(b[0] - a[2]) <= rules.METAL2_SPACE.value + 200:
                    assert min(a[3], b[3]) - max(a[1], b[1]) < 2000, (name, first, second)


def test_pair_is_symmetric_under_a_half_turn_with_a_and_b_swapped(plans):
    plan = plans["pair"]
    x1, y1, x2, y2 = plan.extent(["Activ"])
    swap = {"XA": "XB", "XB": "XA", "INP": "INM", "INM": "INP", "TAIL": "TAIL"}
    rows = len({key[0] for key in plan.tracks})
    for (row, side, net), (a, b, c, d) in plan.tracks.items():
        turned = plan.tracks[rows - 1 - row, side, swap[net]]
        assert (x1 + x2 - c, y1 + y2 - d, x1 + x2 - a, y1 + y2 - b) == turned


def test_matched_tracks_keep_the_wider_space(plans):
    for plan, (a, b), side in ((plans["cascode"], ("OUTP", "OUTM"), "bottom"),
                               (plans["pair"], ("XA", "XB"), "bottom"),
                               (plans["pair"], ("INP", "INM"), "top")):
        for row in sorted({key[0] for key in plan.tracks}):
            first, second = plan.tracks[row, side, a], plan.tracks[row, side, b]
            gap = max(first[1], second[1]) - min(first[3], second[3])
            assert gap >= rules.MATCHED_SPACE


def test_spread_moves_a_partner_past_a_third_net():
    from huitile.tiler import Array

    array = Array("spread", {}, ["A"], "VSS", [], matched=[("P", "M")])
    assert routing._spread(["P", "M", "X", "Y"], array) == ["P", "X", "M", "Y"]
    assert routing._spread(["M", "P", "X"], array) == ["M", "X", "P"]
    assert routing._spread(["X", "P", "M"], array) == ["X", "P", "M"]
    assert routing._spread(["P", "M"], array) == ["P", "M"]


def test_matched_trunks_have_a_third_trunk_between(plans):
    for plan, (a, b) in ((plans["pair"], ("XA", "XB")), (plans["pair"], ("INP", "INM"))):
        for side in ("left", "right"):
            low, high = sorted((plan.trunks[a, side], plan.trunks[b, side]))
            between = [net for (net, s), box in plan.trunks.items()
                       if s == side and low[1] <= box[0] and box[1] <= high[0]]
            assert between, (a, b, side)


def test_inner_dummies_of_rows_of_unequal_width_reach_the_ring_by_straps():
    from huitile.tiler import Array, Device
    from huitile.units import nmos

    two, three = nmos("2u", "0.13u", 2), nmos("3u", "0.13u", 3)
    devices = {"A": Device("A", two, "DA", "GA", "S"), "C": Device("C", three, "DA", "GA", "S"),
               "B": Device("B", two, "DB", "GB", "S")}
    ports = ["DA", "DB", "GA", "GB", "S", "VSS"]
    plan = routing.route(tile(Array("unequal", devices, ["AC/AA", "BB/BB"], "VSS", ports)))
    # no Metal1 runs across the rows: every Metal1 box lies within one row and its channels
    rows = sorted({(key[0]) for key in plan.tracks})
    assert len(rows) == 2
    spans = [(min(b[1] for k, b in plan.tracks.items() if k[0] == r), max(b[3] for k, b in plan.tracks.items() if k[0] == r))
             for r in rows]
    for x1, y1, x2, y2 in boxes(plan, "Metal1"):
        assert not (y1 < spans[0][1] and y2 > spans[1][0]), (x1, y1, x2, y2)
    assert ("VSS", "left") in plan.trunks or ("VSS", "right") in plan.trunks


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def cuts_in(plan, layer, outer):
    return [cut for cut in boxes(plan, layer) if inside(cut, outer)]


@pytest.mark.parametrize("net, cuts", [("OUTP", 3), ("XA", 3)])
def test_drain_straps_take_the_via2_cuts_their_track_holds(plans, net, cuts):
    # a 1110 nm output track and a 1200 nm X-node track each hold three cuts at the 410 nm pitch
    plan = plans["cascode"]
    side = "bottom" if net == "OUTP" else "top"
    track = plan.tracks[0, side, net]
    found = cuts_in(plan, "Via2", track)
    columns = {(cut[0], cut[2]) for cut in found}
    assert columns and all(len([c for c in found if (c[0], c[2]) == column]) == cuts for column in columns)


def test_output_straps_keep_off_the_length_of_their_strips(plans):
    # Metal2 along the whole drain strip would run beside the source straps of the X nodes
    plan = plans["cascode"]
    track = plan.tracks[0, "bottom", "OUTP"]
    row = plan.extent(["Activ"])
    columns = {cut[0] for cut in cuts_in(plan, "Via2", track)}
    per_strap = [len([cut for cut in boxes(plan, "Via1") if cut[0] == x and row[1] < cut[1] < row[3]])
                 for x in columns]
    assert per_strap and max(per_strap) == routing.STRAP_VIAS


def test_output_pins_sit_on_their_tracks_as_twins(plans):
    plan = plans["cascode"]
    assert not [key for key in plan.trunks if key[0] in ("OUTP", "OUTM")]
    pins = {pin.net: pin for pin in plan.pins if pin.net in ("OUTP", "OUTM")}
    assert (pins["OUTP"].side, pins["OUTM"].side) == ("left", "right")
    x1, _, x2, _ = plan.extent(["Activ"])
    left, right = pins["OUTP"].box, pins["OUTM"].box
    assert left[0] + right[2] == x1 + x2 and (left[1], left[3]) == (right[1], right[3])
    for net, pin in pins.items():
        track = plan.tracks[0, "bottom", net]
        other = plan.tracks[0, "bottom", "OUTM" if net == "OUTP" else "OUTP"]
        assert cuts_in(plan, "Via3", (pin.box[0], track[1], pin.box[2], track[3]))
        assert not cuts_in(plan, "Via3", (pin.box[0], other[1], pin.box[2], other[3]))


def test_a_pin_on_a_net_of_several_tracks_is_refused():
    array = ifamp.pair()
    array.track_pins = {"XA": (-3000, 2000), "XB": (3000, 2000)}
    with pytest.raises(ValueError, match="ifamp_pair: XA has 2 tracks; a pin on its track needs one"):
        routing.route(tile(array))


def test_resistor_straps_carry_their_current_through_via2_arrays():
    plan = routing.route(tile(ifamp.load()))
    share = ifamp.sizes()["tail_ua_ff_hot"] / 2
    for net in ("OUTP", "OUTM"):
        track = plan.tracks[0, "bottom", net]
        assert len(cuts_in(plan, "Via2", track)) >= rules.via_count(share)
    vdd = plan.tracks[0, "top", "VDD"]
    assert len(cuts_in(plan, "Via2", vdd)) >= 2 * rules.via_count(share)


def test_resistor_track_widens_to_hold_the_cuts_of_its_current():
    from huitile import primitives
    from huitile.units import rppd

    array = primitives.resistors("narrow", rppd("1u", "1.8u"), "AB", {"A": ("P", "M"), "B": ("P", "N")}, "VSS",
                                 ["P", "M", "N", "VSS"], current_ua={"A": 500, "B": 500})
    plan = routing.route(tile(array))
    for key, track in plan.tracks.items():
        if key[2] == "VSS":
            continue
        assert len(cuts_in(plan, "Via2", track)) >= rules.via_count(500), key
