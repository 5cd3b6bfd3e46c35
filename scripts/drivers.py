import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())

from blocks import ifamp  # noqa: E402
from huitile import core, coresim, spice  # noqa: E402
from huitile.units import nmos, pmos, um_string  # noqa: E402
from scripts.sizing import revision  # noqa: E402

DRIVERS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "blocks",
                       "ifamp_drivers.json")
PORTS = ("EN", "ENB", "ENO", "ENBO", "VCAS", "VSS")
NETS = {"EN": "en_in", "ENB": "enb_in", "ENO": "en", "ENBO": "enb", "VCAS": "vdd", "VSS": "vss"}
COUNTS = ("nmos_units", "pmos_units")
LEAST_FINGER_NM = 320
LEAST_FINGERS = 2
VDD = 1.2

# units and the sweep of the last inverter
NMOS_UNIT = {"w": "2u", "l": "0.13u", "fingers": 2}
PMOS_UNIT = {"w": "4u", "l": "0.13u", "fingers": 2}
FIRST_UNITS = (1, 2, 4)
LAST_UNITS = (1, 2, 4, 8, 16)

# The plan quotes its planted case with a single 0.5 um driver pmos. The
# nmos and the first inverter of that driver are not stated and are taken
# equal to it, although one finger of 0.5 um is no unit of the layout.
WEAK = {"nmos": {"w": "0.5u", "l": "0.13u", "fingers": 1},
        "pmos": {"w": "0.5u", "l": "0.13u", "fingers": 1},
        "first": {"nmos_units": 1, "pmos_units": 1}, "last": {"nmos_units": 1, "pmos_units": 1}}

# planted couplings of the fifth wiring rule, in fF
PLANTED_FF = 2.0
CASES = {"planted": (("x1.x1", "enb", PLANTED_FF),),
         "twin": (("x1.x1", "enb", PLANTED_FF), ("x1.x2", "enb", PLANTED_FF)),
         "x_ground": (("x1.x1", "0", PLANTED_FF),),
         "none": ()}
ISOLATION_CORNER = ("ss", 125)
EDGE_CORNERS = (("ss", -40), ("ss", 125))

# the toggle: enabled, disabled at the first edge, enabled again at the second
EDGE_PS = 100
FIRST_EDGE_NS = 1.0
HOLD_NS = 15.0
STEP_PS = 5
SETTLE_MV = 4.0
FLAT_MV = 0.5
FLAT_NS = 2.0
IV_STEP_MV = 10

# the choice
KNEE_DB = 1.0
SWITCHING_LIMIT_NS = 2.5
JOBS = min(4, os.cpu_count() or 1)
GENERATED_BY = "scripts/drivers.py (make drivers); do not edit"


def _unit(kind, size, path, ignore_layout):
    if not isinstance(size, dict) or any(field not in size for field in ("w", "l", "fingers")):
        raise ValueError(f"{path}: {kind} lacks one of w, l, fingers")
    try:
        device = (nmos if kind == "nmos" else pmos)(size["w"], size["l"], size["fingers"])
    except ValueError as error:
        raise ValueError(f"{path}: {kind} unit: {error}") from None
    if ignore_layout:
        return device
    if device.fingers < LEAST_FINGERS:
        raise ValueError(f"{path}: {kind} unit has {device.fingers} finger, a unit has "
                         f"{LEAST_FINGERS} or more")
    if device.finger_nm < LEAST_FINGER_NM:
        raise ValueError(f"{path}: {kind} finger {um_string(device.finger_nm)} is under the least "
                         f"{um_string(LEAST_FINGER_NM)}")
    return device


def check(record, path="drivers", ignore_layout=False):
    """The nmos and pmos unit of a drivers record, refused when a field is missing or wrong."""
    if not isinstance(record, dict):
        raise ValueError(f"{path}: no drivers record")
    units = {kind: _unit(kind, record.get(kind), path, ignore_layout) for kind in ("nmos", "pmos")}
    for stage in ("first", "last"):
        counts = record.get(stage)
        if not isinstance(counts, dict) or any(field not in counts for field in COUNTS):
            raise ValueError(f"{path}: {stage} lacks one of {', '.join(COUNTS)}")
        for field in COUNTS:
            value = counts[field]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{path}: {stage} {field} is no positive whole number ({value!r})")
    return units


def load(path=DRIVERS):
    """The drivers this script chose, refused when the file is missing, garbled or wrong."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no drivers to read ({error})") from None
    check(record, path)
    return record


def subcircuit(record, ignore_layout=False):
    """The four inverters as the subcircuit ifamp_drivers, one instance a unit."""
    units = check(record, ignore_layout=ignore_layout)
    lines = [".subckt ifamp_drivers " + " ".join(PORTS)]
    for name, stage, source, target in (("i1", "first", "EN", "eni"), ("i2", "last", "eni", "ENO"),
                                        ("i3", "first", "ENB", "enbi"), ("i4", "last", "enbi", "ENBO")):
        for kind, rail in (("pmos", "VCAS"), ("nmos", "VSS")):
            device = units[kind]
            for k in range(record[stage][f"{kind}_units"]):
                lines.append(f"x{name}{kind[0]}_{k} {target} {source} {rail} {rail} {device.model} "
                             f"w={um_string(device.w_nm)} l={um_string(device.l_nm)} ng={device.fingers}")
    lines.append(".ends ifamp_drivers")
    return "\n".join(lines) + "\n"


def ports_of(path):
    """Port names of the subcircuit ifamp_drivers in a netlist file, in their order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: no drivers netlist to read ({error})") from None
    found = re.findall(r"^[ \t]*\.subckt[ \t]+ifamp_drivers[ \t]+([^\n]*)$", text, re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} subcircuits ifamp_drivers, one expected")
    ports = [port for port in found[0].split() if "=" not in port]
    names = [port.upper() for port in ports]
    if sorted(names) != sorted(PORTS):
        raise ValueError(f"{path}: ifamp_drivers has the ports {' '.join(ports) or 'none'}, "
                         f"{' '.join(PORTS)} expected in any order")
    return names


def drivers_lines(folder, record=None, netlist=None, ignore_layout=False, nets=NETS):
    """Writes the drivers to the run folder unless a netlist is given; their include and instance."""
    os.makedirs(folder, exist_ok=True)
    if netlist is None:
        with open(os.path.join(folder, "drivers.cir"), "w") as handle:
            handle.write(subcircuit(record, ignore_layout))
        include, ports = "drivers.cir", list(PORTS)
    else:
        include, ports = os.path.abspath(netlist), ports_of(netlist)
    return f".include {include}\nxd {' '.join(nets[port] for port in ports)} ifamp_drivers\n"


def bench(sizes, folder, record=None, netlist=None, ignore_layout=False):
    """Writes the core and the drivers to the run folder; their includes and instance of the drivers."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "core.cir"), "w") as handle:
        handle.write(core.netlist(sizes))
    return ".include core.cir\n" + drivers_lines(folder, record, netlist, ignore_layout)


def stimulus(sizes, couplings, sources):
    planted = "".join(f"cp{index} {a} {b} {value}f\n" for index, (a, b, value) in enumerate(couplings))
    return (f"vdd vdd 0 {VDD}\nvss vss 0 0\nib vdd ibias {sizes['ibias_ua']}u\n"
            f"vcm cm 0 {coresim.VICM}\nvin in 0 dc 0 ac 1\nep inp cm in 0 0.5\nem inm cm in 0 -0.5\n"
            f"{sources}x1 outp outm inp inm en enb ibias vdd vss ifamp\n"
            f"c1 outp 0 {coresim.CLOAD}\nc2 outm 0 {coresim.CLOAD}\n"
            f"{coresim.wiring_caps(sizes.get('wiring_fF'))}{planted}")


def isolation_deck(sizes, devices, process, temp, couplings):
    lines = ["ifamp core with its drivers, isolation", spice.header(process, temp, VDD).rstrip(),
             devices.rstrip(), stimulus(sizes, couplings, f"ven en_in 0 {VDD}\nvenb enb_in 0 0\n").rstrip(),
             ".control", "set num_threads=1"]
    for state, en, enb in (("enabled", VDD, 0), ("disabled", 0, VDD)):
        lines += [f"alter ven dc={en}", f"alter venb dc={enb}",
                  f"ac lin {coresim.BAND_POINTS} {coresim.BAND[0]} {coresim.BAND[1]}",
                  "let a = mag(v(outp))", "let b = mag(v(outm))", f'echo "{state} 1 $&a $&b"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decibels(residual):
    """Isolation in dB at OUTP and OUTM from the disabled-to-enabled gain ratios."""
    return {"outp": -20 * math.log10(residual[0]), "outm": -20 * math.log10(residual[1])}


def isolation(sizes, process, temp, couplings, folder, record=None, netlist=None, ignore_layout=False):
    """Isolation in dB at each output: the least over the band of enabled minus disabled gain."""
    devices = bench(sizes, folder, record, netlist, ignore_layout)
    spice.run(isolation_deck(sizes, devices, process, temp, couplings), folder, [])
    with open(os.path.join(folder, "run.sp.out")) as handle:
        return decibels(coresim.parse_spread(handle.read(), [1])[0])


def toggle_deck(sizes, devices, process, temp):
    edge, first, hold = EDGE_PS * 1e-12, FIRST_EDGE_NS * 1e-9, HOLD_NS * 1e-9
    sources = (f"ven en_in 0 pulse({VDD} 0 {first} {edge} {edge} {hold - edge} {2 * hold})\n"
               f"venb enb_in 0 pulse(0 {VDD} {first} {edge} {edge} {hold - edge} {2 * hold})\n")
    lines = ["ifamp core with its drivers, toggle", spice.header(process, temp, VDD).rstrip(),
             devices.rstrip(), stimulus(sizes, [], sources).rstrip(), ".control",
             "set num_threads=1", "set wr_singlescale",
             f"tran {STEP_PS}p {first + 2 * hold} 0 {STEP_PS}p",
             "wrdata toggle.txt v(en_in) v(enb_in) v(en) v(enb)", 'echo "done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, wave, level, start, rising):
    """First time after start at which the wave crosses level in the given sense, interpolated."""
    index = np.searchsorted(time, start)
    t, v = time[index:], wave[index:]
    above = v >= level
    hits = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if not len(hits):
        raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after "
                           f"{start * 1e9:.3f} ns")
    k = hits[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def edge(time, source, gate, start, stop):
    """Edge time from 10 to 90 % and switching time to within SETTLE_MV of one gate, in ns.

    The input edge is where the buffer input crosses half the supply after start. The gate's
    final level is its voltage at stop, and the gate must lie within FLAT_MV of it over the
    last FLAT_NS before stop, or the window was too short to judge.
    """
    before, final = np.interp(start, time, gate), np.interp(stop, time, gate)
    tail = (time >= stop - FLAT_NS * 1e-9) & (time <= stop)
    if not tail.any() or np.max(np.abs(gate[tail] - final)) > FLAT_MV * 1e-3:
        raise RuntimeError(f"gate not settled within {FLAT_MV} mV over the {FLAT_NS} ns before "
                           f"{stop * 1e9:.3f} ns")
    rising = final > before
    source_rising = np.interp(stop, time, source) > np.interp(start, time, source)
    t_in = crossing(time, source, VDD / 2, start, source_rising)
    t10 = crossing(time, gate, before + 0.1 * (final - before), t_in, rising)
    t90 = crossing(time, gate, before + 0.9 * (final - before), t10, rising)
    window = (time >= t_in) & (time <= stop)
    t, distance = time[window], np.abs(gate[window] - final) - SETTLE_MV * 1e-3
    outside = np.nonzero(distance > 0)[0]
    settle = t_in
    if len(outside):
        k = outside[-1]
        settle = t[k] + distance[k] * (t[k + 1] - t[k]) / (distance[k] - distance[k + 1])
    return {"edge_ns": (t90 - t10) * 1e9, "switch_ns": (settle - t_in) * 1e9, "rising": bool(rising)}


def read_waves(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: no waveforms to read ({error})") from None
    if data.shape[1] != columns or len(data) < 10:
        raise RuntimeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values, "
                           f"{columns} columns expected")
    return data.T


def toggle(sizes, process, temp, folder, record=None, netlist=None, ignore_layout=False):
    """Edge and switching times of EN and ENB at the disabling and at the enabling edge."""
    devices = bench(sizes, folder, record, netlist, ignore_layout)
    spice.run(toggle_deck(sizes, devices, process, temp), folder, ["done"])
    time, en_in, enb_in, en, enb = read_waves(os.path.join(folder, "toggle.txt"), 5)
    first, hold = FIRST_EDGE_NS * 1e-9, HOLD_NS * 1e-9
    result = {}
    for label, start, stop in (("disable", first - 0.5e-9, first + hold - 0.5e-9),
                               ("enable", first + hold - 0.5e-9, time[-1])):
        result[label, "en"] = edge(time, en_in, en, start, stop)
        result[label, "enb"] = edge(time, enb_in, enb, start, stop)
    return result


def worst(edges):
    """Longest edge time and longest switching time over a set of edges."""
    return (max(row["edge_ns"] for row in edges.values()), max(row["switch_ns"] for row in edges.values()))


def load_deck(sizes, devices, process, temp):
    names = [row[0] for row in core.instances(sizes) if row[2] == "en"]
    terms = " + ".join(core.probe(name, part) for name in names for part in ("cgg", "cgsol", "cgdol"))
    lines = ["ifamp core with its drivers, gate load of EN", spice.header(process, temp, VDD).rstrip(),
             devices.rstrip(), stimulus(sizes, [], f"ven en_in 0 {VDD}\nvenb enb_in 0 0\n").rstrip(),
             ".control", "set num_threads=1"]
    for state, en, enb in (("enabled", VDD, 0), ("disabled", 0, VDD)):
        lines += [f"alter ven dc={en}", f"alter venb dc={enb}", "op",
                  f"let c_{state} = {terms}", f'echo "c_{state} = $&c_{state}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def iv_deck(devices, process, temp):
    sweep = f"dc vprobe 0 {VDD} {IV_STEP_MV * 1e-3}"
    lines = ["ifamp drivers, DC I-V of the EN output", spice.header(process, temp, VDD).rstrip(),
             devices.rstrip(), f"vdd vdd 0 {VDD}", "vss vss 0 0", f"ven en_in 0 {VDD}", "venb enb_in 0 0",
             "vprobe eno 0 0", "vhold enbo 0 0", ".control", "set num_threads=1", "set wr_singlescale",
             sweep, "let pull = i(vprobe)", "wrdata high.txt pull",
             "alter ven dc=0", sweep, "let pull = i(vprobe)", "wrdata low.txt pull",
             'echo "done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hand(sizes, process, temp, folder, record=None, netlist=None, ignore_layout=False):
    """Hand estimates of the edge and switching time of EN at its rising and falling edge, in ns.

    C is the gate load of the M4 instances from the operating point, the mean of both
    states. The pull current of the last inverter at each output voltage comes from a DC
    sweep of the drivers' EN output alone. The edge time is 2.2 R C, with R the resistance
    that charges C from 10 to 90 % as fast as that current. The switching time is the ramp
    to 90 % in that current plus the triode tail to within SETTLE_MV, at the output
    resistance and gate load of the final state.
    """
    devices = bench(sizes, folder, record, netlist, ignore_layout)
    loads = spice.run(load_deck(sizes, devices, process, temp), folder, ["c_enabled", "c_disabled"],
                      file="load.sp")
    alone = drivers_lines(folder, record, netlist, ignore_layout, dict(NETS, ENO="eno", ENBO="enbo"))
    spice.run(iv_deck(alone, process, temp), folder, ["done"], file="iv.sp")
    c_mean = (loads["c_enabled"] + loads["c_disabled"]) / 2
    result = {}
    for direction, file, state in (("rise", "high.txt", "enabled"), ("fall", "low.txt", "disabled")):
        voltage, current = read_waves(os.path.join(folder, file), 2)
        inner = current[1:-1]
        if not ((inner > 0).all() or (inner < 0).all()):
            raise RuntimeError(f"{folder}/{file}: the driver's pull current changes sign or vanishes")
        current = np.abs(current)
        middle = (voltage >= 0.1 * VDD - 1e-9) & (voltage <= 0.9 * VDD + 1e-9)
        r_edge = np.trapezoid(1 / current[middle], voltage[middle]) / math.log(9)
        if direction == "rise":
            ramp, end, near = voltage <= 0.9 * VDD + 1e-9, -1, -3
        else:
            ramp, end, near = voltage >= 0.1 * VDD - 1e-9, 0, 2
        t_ramp = c_mean * np.trapezoid(1 / current[ramp], voltage[ramp])
        r_on = abs((voltage[near] - voltage[end]) / (current[near] - current[end]))
        t_tail = r_on * loads[f"c_{state}"] * math.log(0.1 * VDD / (SETTLE_MV * 1e-3))
        result[direction] = {"edge_ns": 2.2 * r_edge * c_mean * 1e9, "switch_ns": (t_ramp + t_tail) * 1e9,
                             "r_edge": r_edge, "r_on": r_on, "c_mean": c_mean, "c_final": loads[f"c_{state}"]}
    return result


def record_of(first, last):
    return {"nmos": dict(NMOS_UNIT), "pmos": dict(PMOS_UNIT),
            "first": {"nmos_units": first, "pmos_units": first},
            "last": {"nmos_units": last, "pmos_units": last}}


def gate_um(record, ignore_layout=False):
    """Total gate width of the four inverters in um."""
    units = check(record, ignore_layout=ignore_layout)
    return 2 * sum(units[kind].w_nm * record[stage][f"{kind}_units"]
                   for kind in ("nmos", "pmos") for stage in ("first", "last")) / 1000


def choose(rows, knee_db=KNEE_DB, limit_ns=SWITCHING_LIMIT_NS):
    """The smallest last inverter whose next size in the sweep buys less than knee_db a doubling.

    Each row holds units, planted_db (the worse output) and switch_ns (the worst edge and
    corner). A row whose switching time passes limit_ns is never chosen.
    """
    rows = sorted(rows, key=lambda row: row["units"])
    gains = {}
    for row, larger in zip(rows, rows[1:]):
        doublings = math.log2(larger["units"] / row["units"])
        gains[row["units"]] = (larger["planted_db"] - row["planted_db"]) / doublings
    for row in rows[:-1]:
        if gains[row["units"]] < knee_db and row["switch_ns"] <= limit_ns:
            return row, gains
    raise RuntimeError(f"no size of the sweep {[row['units'] for row in rows]} buys less than "
                       f"{knee_db} dB a doubling within {limit_ns} ns of switching time")


def _task(args):
    key, kind, record, process, temp, couplings, folder, ignore_layout, netlist, sizes = args
    if kind == "isolation":
        return key, isolation(sizes, process, temp, couplings, folder, record, netlist, ignore_layout)
    if kind == "toggle":
        return key, toggle(sizes, process, temp, folder, record, netlist, ignore_layout)
    return key, hand(sizes, process, temp, folder, record, netlist, ignore_layout)


def run_all(tasks, jobs):
    if jobs > 1:
        with ProcessPoolExecutor(jobs) as pool:
            return dict(pool.map(_task, tasks))
    return dict(map(_task, tasks))


def measure(label, sizes, folder, record=None, netlist=None, ignore_layout=False):
    """Tasks of the planted couplings at the isolation corner and the toggles at the edge corners."""
    process, temp = ISOLATION_CORNER
    tasks = [((label, case), "isolation", record, process, temp, CASES[case],
              os.path.join(folder, label, case), ignore_layout, netlist, sizes)
             for case in ("planted", "twin")]
    tasks += [((label, "toggle", process, temp), "toggle", record, process, temp, (),
               os.path.join(folder, label, f"toggle_{process}{temp}"), ignore_layout, netlist, sizes)
              for process, temp in EDGE_CORNERS]
    return tasks


def summary(label, results):
    planted, twin = results[label, "planted"], results[label, "twin"]
    edges = {corner: worst(results[(label, "toggle") + corner]) for corner in EDGE_CORNERS}
    return {"planted": planted, "twin": twin, "planted_db": min(planted.values()),
            "twin_db": min(twin.values()), "edges": edges,
            "edge_ns": max(edge_ns for edge_ns, _ in edges.values()),
            "switch_ns": max(switch_ns for _, switch_ns in edges.values())}


def corner_name(process, temp):
    return f"{process}, {temp} °C"


def report(sweep, weak, firsts, chosen, first, gains, floor, bare, edges, checks, command):
    last = chosen["units"]
    record = record_of(first, last)
    units = check(record)
    lines = [
        "# EN and ENB drivers of the IF amplifier",
        "",
        f"This report is generated by scripts/drivers.py (`{command}`) from {revision()}. The chosen "
        "drivers are written to blocks/ifamp_drivers.json, from which the drivers cell is drawn.",
        "",
        "EN and ENB enter as CMOS levels and are each buffered by two inverters in series, I1 and I2 "
        "for EN and I3 and I4 for ENB. The inverters are powered from VCAS, the current-free branch of "
        "VDD that also biases the M3 gates, so the high level of EN and ENB equals the M3 gate voltage. "
        "I2 drives the gates of M4A and M4B, and I4 drives those of M5A and M5B. Each of these gate nets "
        "carries 8 cascode units of 2 fingers of 3 um at L 0.2 um (48 um of gate). Every transistor of "
        "the drivers is made of whole units of one nmos cell and one pmos cell.",
        "",
        "| unit | model | W | fingers | finger width | L |",
        "|---|---|---|---|---|---|",
    ]
    for kind in ("nmos", "pmos"):
        device = units[kind]
        lines.append(f"| {kind} | {device.model} | {um_string(device.w_nm)} | {device.fingers} | "
                     f"{um_string(device.finger_nm)} | {um_string(device.l_nm)} |")
    lines += ["", "| inverter | input | output | nmos units | pmos units | nmos W | pmos W |",
              "|---|---|---|---|---|---|---|"]
    for name, stage, source, target in (("I1", "first", "EN", "input of I2"),
                                        ("I2", "last", "output of I1", "ENO, gates of M4A and M4B"),
                                        ("I3", "first", "ENB", "input of I4"),
                                        ("I4", "last", "output of I3", "ENBO, gates of M5A and M5B")):
        counts = record[stage]
        lines.append(f"| {name} | {source} | {target} | {counts['nmos_units']} | {counts['pmos_units']} | "
                     f"{um_string(units['nmos'].w_nm * counts['nmos_units'])} | "
                     f"{um_string(units['pmos'].w_nm * counts['pmos_units'])} |")
    lines += [
        "",
        f"The four inverters hold {gate_um(record):g} um of gate in all. The pmos unit is twice as wide "
        "as the nmos unit, and the rising and falling edges come out of about equal length. L is the "
        "least length of the kit, since a longer channel would only add resistance and input load.",
        "",
        "## Testbench",
        "",
        "Every figure comes from ngspice runs of the core as huitile/core.py netlists it from the sizes "
        "in blocks/ifamp_sizes.json, with 50 fF on each output and the wiring capacitance that signoff "
        "extracts from ifamp_pair and ifamp_cascode (the wiring_fF entry of the sizes). The drivers are "
        "transistors between ideal CMOS levels at their inputs and the cascode gates of the core. VCAS "
        "is the ideal VDD source in these runs. The enabled state has EN at VDD and ENB at 0 V at the "
        "buffer inputs, and the disabled state the reverse.",
        "",
        f"The isolation at an output is the least over {coresim.BAND[0] / 1e9:g} to "
        f"{coresim.BAND[1] / 1e9:g} GHz ({coresim.BAND_POINTS} points) of the enabled gain minus the "
        "disabled gain at that single-ended output, as the mismatch spread of the sizing measures it. "
        f"The planted case adds {PLANTED_FF:g} fF from XA (node x1 of the core) to the ENB gate net. "
        f"Its mirror twin adds {PLANTED_FF:g} fF from each X node to ENB. Both are run at "
        f"{corner_name(*ISOLATION_CORNER)}.",
        "",
        f"The toggle run starts enabled, switches both buffer inputs with {EDGE_PS} ps edges at "
        f"{FIRST_EDGE_NS:g} ns to the disabled state and back {HOLD_NS:g} ns later, with a time step of "
        f"{STEP_PS} ps. The edge time is the 10 to 90 % time of a cascode gate net between its levels "
        "before and after the edge. The switching time runs from the crossing of half the supply by the "
        f"buffer input to the last time the gate net lies more than {SETTLE_MV:g} mV from its final "
        f"level. A gate that moves by more than {FLAT_MV:g} mV over the last {FLAT_NS:g} ns before the "
        "next edge fails the run.",
        "",
        "## Sweep of the last inverter",
        "",
        f"I2 and I4 were swept in whole units, with I1 and I3 of {FIRST_UNITS[0]} unit each. The gain is "
        "that of the next size of the sweep over this one in the worse output, per doubling of width. "
        "Edge and switching times are the longest of the four edges (EN and ENB, disabling and "
        "enabling) at each corner.",
        "",
        "| last inverter units | pmos / nmos W (um) | gate of the drivers (um) | planted OUTP / OUTM (dB) | "
        "mirror twin (dB) | gain a doubling (dB) | edge ss, -40 / 125 °C (ns) | "
        "switching ss, -40 / 125 °C (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]

    def row_text(name, width, gate, row, gain):
        edge_text = " / ".join(f"{row['edges'][corner][0]:.3f}" for corner in EDGE_CORNERS)
        switch_text = " / ".join(f"{row['edges'][corner][1]:.3f}" for corner in EDGE_CORNERS)
        return (f"| {name} | {width} | {gate:g} | {row['planted']['outp']:.2f} / "
                f"{row['planted']['outm']:.2f} | {row['twin_db']:.1f} | {gain} | {edge_text} | "
                f"{switch_text} |")

    for row in sweep:
        gain = f"{gains[row['units']]:.2f}" if row["units"] in gains else ""
        lines.append(row_text(row["units"], f"{units['pmos'].w_nm * row['units'] / 1000:g} / "
                              f"{units['nmos'].w_nm * row['units'] / 1000:g}",
                              gate_um(record_of(FIRST_UNITS[0], row["units"])), row, gain))
    lines.append(row_text("0.5 um driver", "0.5 / 0.5", gate_um(WEAK, True), weak, ""))
    lines += [
        "",
        "The 0.5 um driver is the one that the design review of the plan (finding 17) ran, a single "
        "0.5 um pmos of one finger in the last inverter. Its nmos and first inverter are not stated "
        "there and were taken as one 0.5 um device each. It gives "
        f"{weak['planted']['outp']:.2f} and {weak['planted']['outm']:.2f} dB in the planted case, where "
        "the review's rerun gave 45.82 and 45.81 dB, and "
        f"{weak['twin_db']:.1f} dB for the mirror twin, where the review gave 126 dB. The twin's figure "
        "equals that of the same bench without any planted coupling "
        f"({bare[0]:.1f} dB with the 0.5 um driver, {bare[1]:.1f} dB with the chosen one), so the twin "
        "leaves no residual that this bench resolves.",
        "",
        f"No driver takes the planted case past {floor:.2f} dB. That is the isolation with the same "
        f"{PLANTED_FF:g} fF from XA to ground in place of ENB, which unbalances the capacitances of the "
        "two X nodes, and the sweep approaches it as the last inverter widens.",
        "",
        "## Choice",
        "",
        f"The last inverter is the smallest size of the sweep whose next size buys less than "
        f"{KNEE_DB:g} dB of planted isolation per doubling of width and whose switching time stays "
        f"within {SWITCHING_LIMIT_NS:g} ns. I2 and I4 are therefore {last} units of each type "
        f"({um_string(units['pmos'].w_nm * last)} pmos and {um_string(units['nmos'].w_nm * last)} nmos). "
        f"They leave {chosen['planted_db']:.2f} dB in the planted case, {floor - chosen['planted_db']:.2f} "
        f"dB short of the floor, and {chosen['twin_db']:.1f} dB for the mirror twin. Doubling them would "
        f"buy {gains[last]:.2f} dB for {gate_um(record_of(first, 2 * last)) - gate_um(record):g} um more "
        "gate.",
        "",
    ]
    smaller = [row for row in sweep if row["units"] < last]
    if smaller:
        previous = smaller[-1]
        lines += [f"The size below ({previous['units']} units) leaves {previous['planted_db']:.2f} dB, and "
                  f"doubling it buys {gains[previous['units']]:.2f} dB.", ""]
    lines += [
        "The first inverter drives the input of the last one. With the last inverter chosen, I1 and I3 "
        "were swept as below, and the smallest whose switching time stays within "
        f"{SWITCHING_LIMIT_NS:g} ns was taken.",
        "",
        "| first inverter units | edge ss, -40 / 125 °C (ns) | switching ss, -40 / 125 °C (ns) |",
        "|---|---|---|",
    ]
    for units_first, row in firsts:
        lines.append(f"| {units_first} | " + " / ".join(f"{row[corner][0]:.3f}" for corner in EDGE_CORNERS)
                     + " | " + " / ".join(f"{row[corner][1]:.3f}" for corner in EDGE_CORNERS) + " |")
    lines += [
        "",
        "## Edge times of the chosen drivers",
        "",
        "| corner | edge | gate net | sense | edge time (ns) | switching time (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in EDGE_CORNERS:
        for (label, net), row in edges[corner].items():
            lines.append(f"| {corner_name(*corner)} | {label} | {net.upper()} | "
                         f"{'rising' if row['rising'] else 'falling'} | {row['edge_ns']:.3f} | "
                         f"{row['switch_ns']:.3f} |")
    every = [row for corner in EDGE_CORNERS for row in edges[corner].values()]
    lines += [
        "",
        f"The longest switching time is {max(row['switch_ns'] for row in every):.3f} ns, against the "
        "specification's bound of well under 5 ns for the toggle.",
        "",
        "## Hand check of the edge times",
        "",
        f"The edge measurement is held against a hand estimate at {corner_name(*ISOLATION_CORNER)} on "
        "the EN gate net. C is the gate load of M4A and M4B from the operating point (cgg with both "
        "overlaps, the mean of both states). R is the resistance that charges C from 10 to 90 % as fast "
        "as the pull current of a DC sweep of the EN output of the drivers alone, and the edge time is "
        "2.2 R C. The switching estimate adds to the ramp up to 90 % the triode tail to within "
        f"{SETTLE_MV:g} mV, at the output resistance and gate load of the final state.",
        "",
        "| driver | EN edge | C mean / final (fF) | R (kOhm) | R final (kOhm) | edge hand / sim (ns) | "
        "switching hand / sim (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for driver, label in (("weak", "0.5 um driver"), ("chosen", "chosen")):
        estimates, simulated = checks[driver]
        for direction, edge_label in (("rise", "enable"), ("fall", "disable")):
            estimate, measured = estimates[direction], simulated[edge_label, "en"]
            lines.append(f"| {label} | {direction} | {estimate['c_mean'] * 1e15:.1f} / "
                         f"{estimate['c_final'] * 1e15:.1f} | {estimate['r_edge'] / 1e3:.2f} | "
                         f"{estimate['r_on'] / 1e3:.2f} | {estimate['edge_ns']:.3f} / "
                         f"{measured['edge_ns']:.3f} | {estimate['switch_ns']:.3f} / "
                         f"{measured['switch_ns']:.3f} |")
    lines += [
        "",
        "The estimate takes the last inverter alone with an ideal step at its input. It holds for the "
        "0.5 um driver, whose last inverter sets the edge. The chosen last inverter is fast enough that "
        "the edge of its input, driven by the first inverter, takes most of the time, and the estimate "
        "falls short there.",
        "",
        "## Extracted drivers",
        "",
        "`python3 scripts/drivers.py --drivers-netlist PATH` runs the planted case, its mirror twin and "
        "the toggle on a netlist that holds the subcircuit ifamp_drivers with the ports EN, ENB, ENO, "
        "ENBO, VCAS and VSS in any order, in place of the schematic inverters. It prints the figures and "
        "writes neither the drivers file nor this report.",
        "",
        "## Not run",
        "",
        f"The isolation was run at {corner_name(*ISOLATION_CORNER)} alone and the edges at "
        f"{' and '.join(corner_name(*corner) for corner in EDGE_CORNERS)} alone. No coupling into EN was "
        "planted, no mismatch was applied, and VCAS had no wiring resistance. The extracted layout of the "
        "drivers cell was not run, because it is drawn from this result.",
    ]
    return "\n".join(lines) + "\n"


def print_figures(row):
    for case in ("planted", "twin"):
        for output in ("outp", "outm"):
            print(f"{case}_{output}_db = {row[case][output]:.3f}")
    for (process, temp), (edge_ns, switch_ns) in row["edges"].items():
        corner = f"{process}_{'cold' if temp < 0 else 'hot'}"
        print(f"edge_{corner}_ns = {edge_ns:.4f}")
        print(f"switch_{corner}_ns = {switch_ns:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizes the EN and ENB drivers of the IF amplifier")
    parser.add_argument("--sizes", default=ifamp.SIZES)
    parser.add_argument("--work", default="build/drivers")
    parser.add_argument("--drivers", default=DRIVERS)
    parser.add_argument("--report", default="doc/ifamp_drivers.md")
    parser.add_argument("--drivers-netlist", metavar="PATH",
                        help="measure a netlist with the subcircuit ifamp_drivers instead of sizing")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs takes 1 to 4 parallel ngspice runs")
    try:
        sizes = ifamp.sizes(args.sizes)
        if args.drivers_netlist:
            ports_of(args.drivers_netlist)
    except ValueError as error:
        raise SystemExit(f"drivers.py: {error}") from None

    if args.drivers_netlist:
        results = run_all(measure("netlist", sizes, args.work, netlist=args.drivers_netlist), args.jobs)
        print_figures(summary("netlist", results))
        return 0

    # the last inverter, the plan's driver and the hand check
    tasks = []
    for units in LAST_UNITS:
        tasks += measure(f"last_{units}", sizes, args.work, record_of(FIRST_UNITS[0], units))
    tasks += measure("weak", sizes, args.work, WEAK, ignore_layout=True)
    tasks.append((("hand",), "hand", WEAK, *ISOLATION_CORNER, (), os.path.join(args.work, "hand"), True,
                  None, sizes))
    results = run_all(tasks, args.jobs)
    sweep = [dict(summary(f"last_{units}", results), units=units) for units in LAST_UNITS]
    weak = summary("weak", results)
    chosen, gains = choose(sweep)

    # the first inverter, with the last one chosen
    tasks = []
    for units in FIRST_UNITS:
        tasks += measure(f"first_{units}", sizes, args.work, record_of(units, chosen["units"]))[2:]
    results.update(run_all(tasks, args.jobs))
    firsts = [(units, {corner: worst(results[(f"first_{units}", "toggle") + corner])
                       for corner in EDGE_CORNERS}) for units in FIRST_UNITS]
    first = next((units for units, row in firsts
                  if max(switch for _, switch in row.values()) <= SWITCHING_LIMIT_NS), None)
    if first is None:
        raise SystemExit(f"drivers.py: no first inverter switches within {SWITCHING_LIMIT_NS} ns")
    chosen_record = record_of(first, chosen["units"])

    # the floor, the bench without coupling and the hand check of the chosen drivers
    label = f"last_{chosen['units']}"
    tasks = []
    if first != FIRST_UNITS[0]:
        label = "chosen"
        tasks += measure(label, sizes, args.work, chosen_record)
    for case in ("x_ground", "none"):
        tasks.append(((case,), "isolation", chosen_record, *ISOLATION_CORNER, CASES[case],
                      os.path.join(args.work, case), False, None, sizes))
    tasks.append((("weak_none",), "isolation", WEAK, *ISOLATION_CORNER, CASES["none"],
                  os.path.join(args.work, "weak_none"), True, None, sizes))
    tasks.append((("hand_chosen",), "hand", chosen_record, *ISOLATION_CORNER, (),
                  os.path.join(args.work, "hand_chosen"), False, None, sizes))
    results.update(run_all(tasks, args.jobs))
    chosen = dict(summary(label, results), units=chosen["units"])
    edges = {corner: results[(label, "toggle") + corner] for corner in EDGE_CORNERS}
    floor = min(results["x_ground",].values())
    bare = (min(results["weak_none",].values()), min(results["none",].values()))

    record = {"generated_by": GENERATED_BY, **chosen_record}
    check(record)
    with open(args.drivers, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")
    checks = {"weak": (results["hand",], results["weak", "toggle", *ISOLATION_CORNER]),
              "chosen": (results["hand_chosen",], edges[ISOLATION_CORNER])}
    text = report(sweep, weak, firsts, chosen, first, gains, floor, bare, edges, checks, "make drivers")
    with open(args.report, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
