import os
import re
import tomllib
from dataclasses import dataclass

from huitile import spice

# the devices that conduct in each state, by the base name of their gate net
STATES = {"enabled": ("vdd", "eno"), "disabled": ("vdd", "enbo")}
ROLES = ("tail", "pair", "cascode")
CASCODE_GATES = {"vdd": "M3", "eno": "M4", "enbo": "M5", "vss": "M6"}
RULE_MV = 30.0
LOAD_DROP_MV = 10.0
LEAST_CURRENT = 1e-6
READING = re.compile(r"^(enabled|disabled) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", re.M)
NODE = re.compile(r"^(enabled|disabled) node (\S+) (\S+)$", re.M)


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    label: str
    drain: str
    gate: str
    source: str


def base(node):
    return node.split("__")[0].lower()


def classify(name, drain, gate, source):
    """Role and device name of one extracted nmos finger, or None for drivers and dummies."""
    ends = {base(drain), base(source)}
    g = base(gate)
    if ends == {"tail", "vss"} and g == "ibias":
        return "tail", "MT"
    if len(ends) == 2 and "tail" in ends and ends - {"tail"} <= {"xa", "xb"} and g in ("inp", "inm"):
        return "pair", "M1" if g == "inp" else "M2"
    x_node = ends & {"xa", "xb"}
    if len(x_node) == 1 and ends - x_node <= {"outp", "outm"} and len(ends) == 2 and g in CASCODE_GATES:
        return "cascode", CASCODE_GATES[g] + x_node.pop()[1].upper()
    return None


def devices(path):
    """Every finger of the tail, pair and cascodes in a flat extracted netlist of ifamp."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no extracted netlist")
    with open(path) as handle:
        text = handle.read()
    if not re.search(r"^\.subckt ifamp\s", text, re.M | re.I):
        raise ValueError(f"{path}: no subcircuit ifamp")
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] != "sg13_lv_nmos":
            continue
        kind = classify(fields[0], fields[1], fields[2], fields[3])
        if kind:
            found.append(Device(fields[0].lower(), kind[0], kind[1], *(f.lower() for f in fields[1:4])))
    return found


def expected(sizes):
    """Fingers of each role that the sizes give, the cascodes of all eight devices together."""
    def fingers(role, count):
        return count * sizes[role]["units"] * sizes[role]["fingers"]
    return {"tail": fingers("tail", 1), "pair": fingers("pair", 2), "cascode": fingers("cascode", 8)}


def check_counts(found, sizes):
    counts = {role: sum(1 for d in found if d.role == role) for role in ("tail", "pair", "cascode")}
    wanted = expected(sizes)
    if counts != wanted:
        raise ValueError(f"fingers found {counts}, the sizes give {wanted}")


def conducting(device, state):
    if device.role != "cascode":
        return True
    return base(device.gate) in STATES[state]


def resistors(path):
    """(instance, node on VDD, node on the output, output) of each load in the extracted netlist."""
    loads = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 5 or not fields[0].upper().startswith("X") or fields[4] != "rppd":
                continue
            ends = {base(fields[1]): fields[1].lower(), base(fields[2]): fields[2].lower()}
            if set(ends) in ({"vdd", "outp"}, {"vdd", "outm"}):
                output = "outp" if "outp" in ends else "outm"
                loads.append((fields[0].lower(), ends["vdd"], ends[output], output))
    if sorted(load[3] for load in loads) != ["outm", "outp"]:
        raise ValueError(f"{path}: {len(loads)} loads from VDD to an output, one to each expected")
    return loads


def ports(netlist, stimulus):
    """The node outside the block of each port of ifamp, from the bench's instance line."""
    with open(netlist) as handle:
        header = re.search(r"^\.subckt ifamp\s+(.*)$", handle.read(), re.M | re.I)
    instance = re.search(r"^xdut\s+(.*)\s+ifamp\s*$", stimulus, re.M | re.I)
    if not header or not instance or len(header.group(1).split()) != len(instance.group(1).split()):
        raise ValueError(f"{netlist}: the ports of ifamp do not match the bench's instance xdut")
    return dict(zip(header.group(1).lower().split(), instance.group(1).lower().split()))


def deck(netlist, found, loads, process, temp, vdd=1.2, resistor="res_typ", bench="benches/current.sp",
         params=None):
    """The current bench's stimulus with an operating point in each state and every reading echoed.

    A let that fails in ngspice leaves the vector as it was, so every reading
    is unset first and a failed one prints no number.
    """
    with open(bench) as handle:
        title, _, body = handle.read().partition("\n")
    stimulus = body.split(".control")[0]
    outer = ports(netlist, stimulus)

    def voltage(node):
        if outer.get(node) == "0":
            return "0"
        return f"v({outer[node]})" if node in outer else f"v(xdut.{node})"
    nodes = sorted({"vdd", "outp", "outm"} | {n for _, a, b, _ in loads for n in (a, b)}
                   | {end for d in found if d.role == "cascode" for end in (d.drain, d.source)
                      if base(end) in ("outp", "outm")})
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    lines = [title, spice.header(process, temp, vdd, resistor).rstrip(),
             f".include {os.path.abspath(netlist)}", stimulus.rstrip(), *overrides, ".control",
             "set num_threads=1"]
    for state in STATES:
        if state == "disabled":
            lines += ["alter een gain=0", "alter eenb gain=1"]
        lines.append("op")
        for d in found:
            probe = f"@n.xdut.{d.name}.nsg13_lv_nmos"
            lines += ["unlet r_vds r_vdss r_ids r_d r_s", f"let r_vds = {probe}[vds]",
                      f"let r_vdss = {probe}[vdss]", f"let r_ids = {probe}[ids]",
                      f"let r_d = {voltage(d.drain)}", f"let r_s = {voltage(d.source)}",
                      f'echo "{state} {d.name} $&r_vds $&r_vdss $&r_ids $&r_d $&r_s"']
        for node in nodes:
            lines += ["unlet r_v", f"let r_v = {voltage(node)}", f'echo "{state} node {node} $&r_v"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, found):
    """(vds, vdss, ids, v(drain), v(source)) of every device and the node voltages, by state."""
    readings = {state: {} for state in STATES}
    for state, name, *values in READING.findall(text):
        if name == "node":
            continue
        try:
            readings[state][name] = tuple(float(value) for value in values)
        except ValueError:
            raise RuntimeError(f"{state} reading of {name} is not a number: {' '.join(values)}") from None
    nodes = {state: {} for state in STATES}
    for state, node, value in NODE.findall(text):
        try:
            nodes[state][node] = float(value)
        except ValueError:
            raise RuntimeError(f"{state} voltage of {node} is not a number: {value}") from None
    for state in STATES:
        missing = [d.name for d in found if d.name not in readings[state]]
        if missing:
            raise RuntimeError(f"{state}: no reading of {', '.join(missing[:5])}")
    return readings, nodes


def margins(found, readings):
    """(margin in mV, state, device) of every conducting finger, vds from its node voltages."""
    rows = []
    for state in STATES:
        for d in found:
            if not conducting(d, state):
                continue
            vds, vdss, ids, v_drain, v_source = readings[state][d.name]
            if abs(ids) < LEAST_CURRENT:
                raise RuntimeError(f"{d.label} finger {d.name} carries {ids:.3g} A {state}, "
                                   f"and it should conduct")
            rows.append(((abs(v_drain - v_source) - vdss) * 1e3, state, d))
    return rows


def least(rows, role=None):
    """The row of the least margin, of one role or of all."""
    chosen = [row for row in rows if role is None or row[2].role == role]
    if not chosen:
        raise ValueError(f"no margin of {role or 'any device'}")
    return min(chosen, key=lambda row: row[0])


def drops(found, loads, nodes):
    """Drops in mV along each side's load path in each state: feed, heads to output, output to drains."""
    result = {}
    for state, voltage in nodes.items():
        for _, vdd_head, out_head, output in loads:
            drains = [end for d in found if d.role == "cascode" and conducting(d, state)
                      for end in (d.drain, d.source) if base(end) == output]
            missing = [n for n in ["vdd", output, vdd_head, out_head] + drains if n not in voltage]
            if missing or not drains:
                raise RuntimeError(f"{state}: no voltage of {', '.join(missing) or 'a cascode drain'}")
            feed = voltage["vdd"] - voltage[vdd_head]
            heads = voltage[out_head] - voltage[output]
            wires = voltage[output] - min(voltage[n] for n in drains)
            result[state, output] = {"feed": feed * 1e3, "heads": heads * 1e3, "drains": wires * 1e3,
                                     "total": (feed + heads + wires) * 1e3}
    return result


def corners(path):
    """(name, process, temp, vdd) of every corner of the specification's limits file."""
    try:
        with open(path, "rb") as handle:
            record = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: no corners to read ({error})") from None
    found = [(c["name"], c["process"], c["temp"], c["vdd"]) for c in record.get("corner", [])]
    if not found:
        raise ValueError(f"{path}: no corners")
    return found


def run(netlist, found, loads, corner, folder, resistor="res_typ", params=None):
    """Margins and load-path drops of the extracted block at one corner."""
    name, process, temp, vdd = corner
    text = deck(netlist, found, loads, process, temp, vdd, resistor, params=params)
    spice.run(text, folder, [])
    with open(os.path.join(folder, "run.sp.out")) as handle:
        readings, nodes = parse(handle.read(), found)
    return margins(found, readings), drops(found, loads, nodes)
