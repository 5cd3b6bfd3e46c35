import json
import os

from huitile import primitives
from huitile.block import Block, Pin, Place, Port, Tap, Wire, axis, outline, plan
from huitile.tiler import Array, Device
from huitile.units import nmos, pmos, rppd

SIZES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ifamp_sizes.json")
DRIVERS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ifamp_drivers.json")
ROLES = ("pair", "cascode", "tail", "bias", "load")
# The input common mode in V, a design value of the block: every bench of the
# amplifier takes it as its parameter vicm, and the sizing and the core runs
# as VICM.
VICM = 0.68
# The gates of the pair load the inputs with about 1 pF each, so every ohm of
# their wiring costs bandwidth and adds noise; their tracks and trunks are
# widened although they carry no current.
INPUT_WIDTH = 1000
# the X nodes and the outputs likewise, where their current would leave them narrower
SIGNAL_WIDTH = 1000
# The load path sets the headroom of the cascodes, because every millivolt it
# drops comes off their vds, so its tracks, trunks and pins are widened past
# what its current needs.
LOAD_PATH_WIDTH = 2000
OUTPUT_WIDTH = 1110
# The outputs leave the cascode array and enter the loads by pins on their own
# tracks, twins at this distance from the axis, so that one straight wire as
# wide as the pins joins each pair.
OUTPUT_PIN = 3000
OUTPUT_WIRE = LOAD_PATH_WIDTH
OUTPUT_PINS = {"OUTP": (-OUTPUT_PIN, OUTPUT_WIRE), "OUTM": (OUTPUT_PIN, OUTPUT_WIRE)}
CASCODE_PATTERNS = {2: ("ABCDDCBA", "HGFEEFGH"), 4: ("ABCDDCBADCBAABCD", "HGFEEFGHEFGHHGFE")}


def sizes(path=SIZES):
    """The sizes that scripts/sizing.py chose, refused when a role or field is missing or wrong."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no sizes to read ({error})") from None
    for role in ROLES:
        size = record.get(role)
        fields = ("w", "l", "units") if role == "load" else ("w", "l", "fingers", "units")
        if not isinstance(size, dict) or any(field not in size for field in fields):
            raise ValueError(f"{path}: {role} lacks one of {', '.join(fields)}")
        if not all(isinstance(size[field], int) and size[field] > 0
                   for field in fields if field in ("fingers", "units")):
            raise ValueError(f"{path}: {role} has a count that is no positive whole number")
    for key in ("ibias_ua", "tail_ua_ff_hot"):
        if not isinstance(record.get(key), (int, float)) or record[key] <= 0:
            raise ValueError(f"{path}: {key} is not a positive number")
    if record["pair"]["units"] != 4:
        raise ValueError(f"{path}: the pair is drawn as ABBA/BAAB, four units a device")
    if record["cascode"]["units"] not in CASCODE_PATTERNS:
        raise ValueError(f"{path}: cascodes of {record['cascode']['units']} units a device have no pattern")
    return record


def unit(size):
    return nmos(size["w"], size["l"], size["fingers"])


def pair(path=SIZES):
    chosen = sizes(path)
    array = primitives.pair(
        "ifamp_pair", unit(chosen["pair"]), "ABBA/BAAB",
        {"DA": "XA", "DB": "XB", "GA": "INP", "GB": "INM", "S": "TAIL", "B": "VSS"},
        current_ua=chosen["tail_ua_ff_hot"])
    array.pin_ends = {"INP": "bottom", "INM": "bottom", "TAIL": "bottom"}
    array.widths = {"INP": INPUT_WIDTH, "INM": INPUT_WIDTH, "XA": SIGNAL_WIDTH, "XB": SIGNAL_WIDTH}
    return array


def cascode(path=SIZES):
    chosen = sizes(path)
    side_ua = chosen["tail_ua_ff_hot"] / 2
    pattern_a, pattern_b = CASCODE_PATTERNS[chosen["cascode"]["units"]]
    device = unit(chosen["cascode"])
    side_a = primitives.quad(
        "ifamp_quad_a", device, pattern_a,
        {"DA": "OUTM", "DB": "OUTM", "DC": "OUTP", "DD": "OUTP",
         "GA": "VCAS", "GB": "EN", "GC": "ENB", "GD": "VSS", "S": "XA", "B": "VSS"},
        current_ua=side_ua, letters="ABCD", device_names=["M3A", "M4A", "M5A", "M6A"])
    side_b = primitives.quad(
        "ifamp_quad_b", device, pattern_b,
        {"DA": "OUTP", "DB": "OUTP", "DC": "OUTM", "DD": "OUTM",
         "GA": "VCAS", "GB": "EN", "GC": "ENB", "GD": "VSS", "S": "XB", "B": "VSS"},
        current_ua=side_ua, letters="EFGH", device_names=["M3B", "M4B", "M5B", "M6B"])
    array = primitives.side_by_side(
        "ifamp_cascode", [side_a, side_b],
        ports=["OUTP", "OUTM", "XA", "XB", "VCAS", "EN", "ENB", "VSS"],
        matched=[("XA", "XB"), ("OUTP", "OUTM")])
    array.pin_ends = {net: "bottom" for net in ("XA", "XB", "VCAS", "EN", "ENB", "VSS")}
    # the X nodes and VCAS land as wide as the wires of the block that reach them
    array.widths = {"OUTP": OUTPUT_WIDTH, "OUTM": OUTPUT_WIDTH, "XA": HEAVY, "XB": HEAVY, "VCAS": SIGNAL}
    array.drains_up = True
    array.track_pins = OUTPUT_PINS
    return array


def plain_cascode(path=SIZES):
    """One unswitched cascode a side, as wide as the two that conduct in each state of ifamp_cascode."""
    chosen = sizes(path)
    device = unit(chosen["cascode"])
    units = 2 * chosen["cascode"]["units"]
    if units % 4:
        raise ValueError(f"ifamp_plain_cascode: {units} units a side do not fill a row of ABBA and BAAB")
    devices = {"A": Device("MA", device, "OUTM", "VCAS", "XA"), "B": Device("MB", device, "OUTP", "VCAS", "XB")}
    side_ua = chosen["tail_ua_ff_hot"] / 2
    array = Array("ifamp_plain_cascode", devices, ["ABBA" * (units // 4) + "BAAB" * (units // 4)], "VSS",
                  ["OUTP", "OUTM", "XA", "XB", "VCAS", "VSS"],
                  {"XA": side_ua, "XB": side_ua, "OUTP": side_ua, "OUTM": side_ua},
                  [("XA", "XB"), ("OUTP", "OUTM")])
    array.pin_ends = {net: "bottom" for net in ("XA", "XB", "VCAS")}
    array.widths = {"OUTP": OUTPUT_WIDTH, "OUTM": OUTPUT_WIDTH, "XA": HEAVY, "XB": HEAVY, "VCAS": SIGNAL}
    array.drains_up = True
    array.track_pins = OUTPUT_PINS
    return array


def load(path=SIZES):
    """R1 (VDD to OUTP) and R2 (VDD to OUTM) side by side between dummy resistors."""
    chosen = sizes(path)
    size = chosen["load"]
    side_ua = chosen["tail_ua_ff_hot"] / 2
    units = size["units"]
    array = primitives.resistors(
        "ifamp_load", rppd(size["w"], size["l"]), "A" * units + "B" * units,
        {"A": ("OUTP", "VDD"), "B": ("OUTM", "VDD")}, "VSS", ["OUTP", "OUTM", "VDD", "VSS"],
        current_ua={"A": side_ua, "B": side_ua}, matched=[("OUTP", "OUTM")])
    array.pin_ends = {"OUTP": "bottom", "OUTM": "bottom"}
    array.widths = {net: LOAD_PATH_WIDTH for net in ("OUTP", "OUTM", "VDD")}
    array.track_pins = OUTPUT_PINS
    return array


def bias(path=SIZES):
    """MB, the diode, at the centre of the tail MT, in rows of the tail's unit."""
    chosen = sizes(path)
    tail, diode = chosen["tail"], chosen["bias"]
    if (tail["w"], tail["l"], tail["fingers"]) != (diode["w"], diode["l"], diode["fingers"]):
        raise ValueError("ifamp_bias: the bias diode and the tail must share one unit")
    units = tail["units"] + diode["units"]
    rows = next(r for r in range(int(units ** 0.5), 0, -1) if units % r == 0)
    array = primitives.mirror(
        "ifamp_bias", unit(tail), None, {"DA": "IBIAS", "DB": "TAIL", "S": "VSS", "B": "VSS"},
        counts=(diode["units"], tail["units"]), unit_ua=chosen["tail_ua_ff_hot"] / tail["units"],
        rows=rows)
    array.ports = ["IBIAS", "TAIL", "VSS"]
    array.pin_ends = {"IBIAS": "bottom", "VSS": "bottom"}
    return array


def driver_sizes(path=DRIVERS):
    """The units of the EN and ENB buffers that scripts/drivers.py chose."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no driver sizes to read ({error})") from None
    for kind in ("nmos", "pmos"):
        size = record.get(kind)
        if not isinstance(size, dict) or any(key not in size for key in ("w", "l", "fingers")):
            raise ValueError(f"{path}: {kind} lacks one of w, l, fingers")
    for stage in ("first", "last"):
        counts = record.get(stage)
        if not isinstance(counts, dict) or not all(
                isinstance(counts.get(key), int) and counts[key] > 0 for key in ("nmos_units", "pmos_units")):
            raise ValueError(f"{path}: {stage} lacks a positive nmos_units or pmos_units")
    return record


def buffer_row(first, last):
    """One row of units, the ENB buffer the mirror image of the EN buffer about the axis.

    The last inverters (B, D) stand as often left of the axis as right of it, so
    ENO and ENBO leave by twin pins on both sides. First inverters of an odd
    count put their middle units A and C on either side of the axis.
    """
    if last % 2:
        raise ValueError(f"ifamp_drivers: {last} last units a device do not split about the axis")
    left = "BD" * (last // 2) + "AC" * (first // 2)
    if first % 2:
        return left + "AC" + left[::-1]
    return left + left[::-1]


def driver_array(kind, path=DRIVERS):
    """The pull-ups (pmos, on VCAS) or pull-downs (nmos, on VSS) of both buffers."""
    chosen = driver_sizes(path)
    make, supply = (pmos, "VCAS") if kind == "pmos" else (nmos, "VSS")
    device = make(chosen[kind]["w"], chosen[kind]["l"], chosen[kind]["fingers"])
    devices = {"A": ("ENI", "EN"), "B": ("ENO", "ENI"), "C": ("ENBI", "ENB"), "D": ("ENBO", "ENBI")}
    array = Array(
        f"ifamp_drivers_{kind[0]}",
        {letter: Device(letter, device, drain, gate, supply)
         for letter, (drain, gate) in devices.items()},
        [buffer_row(chosen["first"][f"{kind}_units"], chosen["last"][f"{kind}_units"])],
        supply, ["EN", "ENB", "ENI", "ENBI", "ENO", "ENBO", supply])
    end = "bottom" if kind == "pmos" else "top"
    array.pin_ends = {net: end for net in array.ports}
    return array


DRIVER_GAP = 5000
DRIVER_WIRE = 300
# the height of each port's Metal5 in the gap, the inputs as mirror twins
DRIVER_PORTS = {"EN": 0, "ENB": 0, "ENO": 1, "ENBO": 2, "VCAS": 3}


def drivers(path=DRIVERS):
    """Both buffers: the pmos array above the nmos array, each centred on the axis.

    ENO and ENBO join their twin pins left and right of the axis, so both sides
    of the amplifier see the same gate wiring. Each port leaves on Metal5 at a
    height of its own in the gap, on every side where its net has a pin, and
    VCAS on both sides from the trunks of the pmos array.
    """
    up, down = driver_array("pmos", path), driver_array("nmos", path)
    up_box, down_box = outline(plan(up)), outline(plan(down))
    down_place = Place("n", down, down_box[0] - axis(plan(down)), 0, {net: net for net in down.ports})
    low = down_box[3] - down_box[1]
    up_place = Place("p", up, up_box[0] - axis(plan(up)), low + DRIVER_GAP,
                     {net: net for net in up.ports})
    edge = max(down_box[2] - down_box[0], up_box[2] - up_box[0]) // 2 + DRIVER_WIRE
    sides = {net: [pin.side for pin in plan(down).pins if pin.net == net] for net in down.ports}
    sides["VCAS"] = ["left", "right"]
    wires = []
    for net in ("EN", "ENB", "ENI", "ENBI", "ENO", "ENBO"):
        for side in sides[net]:
            wires.append(Wire(net, [Pin("n", net, side), (Pin("n", net, side), low + DRIVER_GAP // 2),
                                    (Pin("p", net, side), low + DRIVER_GAP // 2), Pin("p", net, side)],
                              DRIVER_WIRE))
    step = DRIVER_GAP // (max(DRIVER_PORTS.values()) + 2)
    for net, level in DRIVER_PORTS.items():
        y = low + step * (level + 1)
        array = "p" if net == "VCAS" else "n"
        for side in sides[net]:
            sign = -1 if side == "left" else 1
            start = [Pin(array, net, side), (Pin(array, net, side), y)] if net == "VCAS" else \
                [(Pin(array, net, side), y)]
            wires.append(Wire(net, start + [(_snap(sign * edge), y), Port(net)], DRIVER_WIRE))
    wires.append(Wire("VSS", [Pin("n", "VSS", "axis", "bottom"), (0, -DRIVER_WIRE), Port("VSS")],
                      DRIVER_WIRE))
    return Block("ifamp_drivers", ["EN", "ENB", "ENO", "ENBO", "VCAS", "VSS"],
                 [down_place, up_place], wires)


def _snap(value):
    return int(round(value / 5)) * 5


# gaps between the cells of the block, from the bottom up
GAP_BIAS_DRIVERS = 3000
GAP_DRIVERS_PAIR = 2000
GAP_PAIR_CASCODE = 5000
GAP_CASCODE_LOAD = 3000
# vertical channels beside the pair, each a distance from the axis
CHANNEL = {"EN": 19000, "ENO": 26500, "ENBO": 27500, "VCAS": 28500}
PORT_DROP = 3000
SIGNAL = 300
# wires that carry the tail current, or half of it, and the feed of each load,
# as wide as its pin
HEAVY = 1200
LOAD_FEED = LOAD_PATH_WIDTH


def centred(name, cell, y, nets):
    """A cell placed with its axis on the block's axis, its outline's lower side at y."""
    child = plan(cell)
    return Place(name, cell, outline(child)[0] - axis(child), y, nets)


def block(path=SIZES, drivers_path=DRIVERS):
    """The IF amplifier: bias, drivers, pair, cascode array and loads stacked on one axis.

    Every wire beside the axis has a mirror twin, XA against XB, INP against
    INM, OUTP against OUTM and EN against ENB, and the gate nets ENO and ENBO
    and the VCAS branch run on both sides. VCAS leaves the VDD pin as a branch
    of its own to the M3 gates and the supply of the drivers.
    """
    return amplifier("ifamp", path, drivers_path)


def plain(path=SIZES, drivers_path=DRIVERS):
    """The same stage with the plain cascode array and no drivers, placed and wired as ifamp."""
    return amplifier("ifamp_plain", path, drivers_path)


def amplifier(name, path, drivers_path):
    switched = name == "ifamp"
    cells = {"bias": bias(path), "drivers": drivers(drivers_path), "pair": pair(path),
             "cascode": cascode(path) if switched else plain_cascode(path), "load": load(path)}
    heights = {key: outline(plan(cell))[3] - outline(plan(cell))[1] for key, cell in cells.items()}
    if not switched:
        del cells["drivers"]
    bottom = {"bias": 0}
    bottom["drivers"] = heights["bias"] + GAP_BIAS_DRIVERS
    bottom["pair"] = bottom["drivers"] + heights["drivers"] + GAP_DRIVERS_PAIR
    bottom["cascode"] = bottom["pair"] + heights["pair"] + GAP_PAIR_CASCODE
    bottom["load"] = bottom["cascode"] + heights["cascode"] + GAP_CASCODE_LOAD
    top = bottom["load"] + heights["load"]
    nets = {
        "bias": {"IBIAS": "IBIAS", "TAIL": "TAIL", "VSS": "VSS"},
        "drivers": {"EN": "EN", "ENB": "ENB", "ENO": "ENO", "ENBO": "ENBO", "VCAS": "VDD", "VSS": "VSS"},
        "pair": {"XA": "XA", "XB": "XB", "INP": "INP", "INM": "INM", "TAIL": "TAIL", "VSS": "VSS"},
        "cascode": {"OUTP": "OUTP", "OUTM": "OUTM", "XA": "XA", "XB": "XB", "VCAS": "VDD", "VSS": "VSS"}
        | ({"EN": "ENO", "ENB": "ENBO"} if switched else {}),
        "load": {"OUTP": "OUTP", "OUTM": "OUTM", "VDD": "VDD", "VSS": "VSS"},
    }
    places = [centred(key, cell, bottom[key], nets[key]) for key, cell in cells.items()]

    tail_y = heights["bias"] + GAP_BIAS_DRIVERS // 2
    pair_top = bottom["pair"] + heights["pair"]
    x_jog, eno_jog, enbo_jog, vcas_jog = (pair_top + 1000, pair_top + 2200, pair_top + 3000,
                                          pair_top + 3800)
    vdd_y = top + 1500
    vcas_y = vdd_y + 1500
    port_y = vcas_y + 1500

    wires = [
        # bias and drivers tied down the axis to the guard ring
        Wire("VSS", [Pin("drivers", "VSS", "axis") if switched else Pin("bias", "VSS", "axis", "top"),
                     Tap("bottom")], 2 * SIGNAL),
        Wire("IBIAS", [Pin("bias", "IBIAS", "right"), (Pin("bias", "IBIAS", "right"), -1500), (0, -1500)],
             SIGNAL),
    ]
    for sign, side in ((-1, "left"), (1, "right")):
        x_node, data_in, out, control = (("XA", "INP", "OUTP", "EN") if side == "left" else
                                         ("XB", "INM", "OUTM", "ENB"))

        def at(name):
            return sign * CHANNEL[name]

        wires += [
            Wire("VSS", [Pin("bias", "VSS", side), Tap("bottom")], HEAVY),
            Wire("TAIL", [Pin("bias", "TAIL", side), (Pin("bias", "TAIL", side), tail_y),
                          (Pin("pair", "TAIL", side), tail_y), Pin("pair", "TAIL", side)], HEAVY),
            Wire(data_in, [Pin("pair", data_in, side), (Pin("pair", data_in, side), -PORT_DROP),
                           Port(data_in)], 2 * INPUT_WIDTH),
            Wire(x_node, [Pin("pair", x_node, side), (Pin("pair", x_node, side), x_jog),
                          (Pin("cascode", x_node, side), x_jog), Pin("cascode", x_node, side)], HEAVY),
            Wire(out, [Pin("cascode", out, side), Pin("load", out, side)], OUTPUT_WIRE),
            Wire(out, [Pin("load", out, side), (Pin("load", out, side), port_y), Port(out)], SIGNAL),
            Wire("VDD", [Pin("load", "VDD", side), (Pin("load", "VDD", side), vdd_y), (0, vdd_y)]
                 + ([Port("VDD")] if side == "left" else []), LOAD_FEED),
        ]
        if switched:
            wires.append(Wire(control, [Pin("drivers", control, side), (at("EN"), Pin("drivers", control, side)),
                                        (at("EN"), -PORT_DROP), Port(control)], SIGNAL))
        for gate, port, jog in (("ENO", "EN", eno_jog), ("ENBO", "ENB", enbo_jog)) if switched else ():
            wires.append(Wire(gate, [Pin("drivers", gate, side), (at(gate), Pin("drivers", gate, side)),
                                     (at(gate), jog), (Pin("cascode", port, side), jog),
                                     Pin("cascode", port, side)], SIGNAL))

        # the VCAS branch from the VDD pin, and the ring of each cell tied to the guard ring
        branch = [(0, vdd_y), (0, vcas_y), (at("VCAS"), vcas_y)]
        branch += [(at("VCAS"), Pin("drivers", "VCAS", side)), Pin("drivers", "VCAS", side)] if switched else \
            [(at("VCAS"), vcas_jog)]
        wires += [
            Wire("VDD", branch, SIGNAL),
            Wire("VDD", [(at("VCAS"), vcas_jog), (Pin("cascode", "VCAS", side), vcas_jog),
                         Pin("cascode", "VCAS", side)], SIGNAL),
        ]
        # the loads tie down above them, clear of the output wires below
        for key, end in (("pair", "bottom"), ("cascode", "bottom"), ("load", "top")):
            wires.append(Wire("VSS", [Pin(key, "VSS", "axis", end), Tap(side)], 2 * SIGNAL))
    wires.append(Wire("IBIAS", [Pin("bias", "IBIAS", "left"), (Pin("bias", "IBIAS", "left"), -1500), (0, -1500),
                                Port("IBIAS")], SIGNAL))
    ports = ["INP", "INM", "OUTP", "OUTM"] + (["EN", "ENB"] if switched else []) + ["IBIAS", "VDD", "VSS"]
    return Block(name, ports, places, wires, guard_ring=True)


# direction, use and side of the symbol of every port of the blocks
PORT_KINDS = {"INP": ("input", "signal", "left"), "INM": ("input", "signal", "left"),
              "OUTP": ("output", "signal", "right"), "OUTM": ("output", "signal", "right"),
              "EN": ("input", "signal", "bottom"), "ENB": ("input", "signal", "bottom"),
              "IBIAS": ("input", "signal", "bottom"), "VDD": ("inout", "power", "top"),
              "VSS": ("inout", "ground", "bottom")}
VIEWS = ("ifamp", "ifamp_plain")


def port_kinds(name):
    """Port, direction, use and side of a block, in the order of its subcircuit."""
    cell = {"ifamp": block, "ifamp_plain": plain}[name]()
    return [(port, *PORT_KINDS[port]) for port in cell.ports]


def lef_ports(name):
    """The port table of a block as scripts/lef.tcl reads it: name, direction and use of each port."""
    return " ".join(f"{port} {direction} {use}" for port, direction, use, _ in port_kinds(name))


CELLS = {"ifamp_pair": pair, "ifamp_cascode": cascode, "ifamp_load": load, "ifamp_bias": bias,
         "ifamp_drivers_p": lambda: driver_array("pmos"), "ifamp_drivers_n": lambda: driver_array("nmos"),
         "ifamp_drivers": drivers, "ifamp": block, "ifamp_plain_cascode": plain_cascode, "ifamp_plain": plain}
