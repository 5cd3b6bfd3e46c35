import math
import re

import numpy

from huitile import wiring

DEVICE_MODELS = {"sg13_lv_nmos": ("d", "g", "s", "bulk"), "sg13_lv_pmos": ("d", "g", "s", "bulk"),
                 "rppd": ("a", "b", "bulk")}
OHMS = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk]?)$", re.I)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}
# the driving point and far ends of each net whose resistance is compared
RESISTANCE_NETS = ("TAIL", "XA", "XB", "OUTP", "OUTM", "VDD", "VCAS")
# The own extractor joins each MOS terminal to its strips through their
# contacts at a node of its own (NET__tK). Through such a node the strips of
# one device form paths that no wire draws, so the comparison takes the strips
# themselves as the device's terminals and leaves those nodes out.
TERMINAL_NODE = re.compile(r"__t\d+$")


def net_name(node):
    """The net of a node: the part of its name before a double underscore, in one spelling."""
    return node.split("__")[0].lower().replace(".", "_")


def value(text):
    match = OHMS.match(text)
    if not match:
        raise ValueError(f"not a value: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


class Netlist:
    """The resistors, capacitors and devices of one flat extracted subcircuit."""

    def __init__(self, path):
        self.path = path
        self.resistors, self.devices = [], []
        lines = []
        with open(path) as handle:
            for raw in handle:
                if raw.startswith("+") and lines:
                    lines[-1] += " " + raw[1:].strip()
                else:
                    lines.append(raw.strip())
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            head = words[0][0].upper()
            if head == "R":
                if len(words) < 4:
                    raise ValueError(f"{path}: line {number} is a resistor with {len(words)} fields")
                try:
                    self.resistors.append((words[1], words[2], value(words[3])))
                except ValueError as error:
                    raise ValueError(f"{path}: line {number}: {error}") from None
            elif head == "X":
                plain = [w for w in words[1:] if "=" not in w]
                model = plain[-1] if plain else ""
                if model not in DEVICE_MODELS or len(plain) - 1 != len(DEVICE_MODELS[model]):
                    raise ValueError(f"{path}: line {number} is no device the comparison knows: {line}")
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                self.devices.append((words[0], model, dict(zip(DEVICE_MODELS[model], plain[:-1])), params))
            elif head != "C":
                raise ValueError(f"{path}: line {number} cannot be read: {line}")
        if not self.devices:
            raise ValueError(f"{path}: no device")
        self.strips = {}
        for a, b, _ in self.resistors:
            for own, other in ((a, b), (b, a)):
                if TERMINAL_NODE.search(own) and not TERMINAL_NODE.search(other):
                    self.strips.setdefault(own, set()).add(other)
        self.capacitance = wiring.net_capacitance(path)[0]

    def totals(self):
        """Total capacitance in fF of each net, by its name in one spelling."""
        found = {}
        for node, farad in self.capacitance.items():
            found[net_name(node)] = found.get(net_name(node), 0.0) + farad
        return found

    def terminals(self, net, keep=lambda model, terminal, nets, params: True):
        """Nodes of a net at device terminals that keep() accepts; keep sees the nets of the device."""
        found = set()
        for _, model, nodes, params in self.devices:
            nets = {terminal: net_name(node) for terminal, node in nodes.items()}
            for terminal, node in nodes.items():
                if terminal != "bulk" and nets[terminal] == net and keep(model, terminal, nets, params):
                    found |= self.strips.get(node, {node})
        return found

    def solve(self, sources, sinks):
        """Resistance from the shorted sources to each sink, by a DC solve on the net's resistors."""
        nodes = set(sources) | set(sinks)
        nets = {net_name(node) for node in nodes}
        resistors = [(a, b, ohm) for a, b, ohm in self.resistors if net_name(a) in nets
                     and not (TERMINAL_NODE.search(a) or TERMINAL_NODE.search(b))]
        for a, b, _ in resistors:
            nodes |= {a, b}
        merged = {node: ("source" if node in sources else node) for node in nodes}
        index = {name: k for k, name in enumerate(sorted(set(merged.values())))}
        size = len(index)
        conductance = numpy.zeros((size, size))
        for a, b, ohm in resistors:
            i, j = index[merged[a]], index[merged[b]]
            if i == j:
                continue
            if ohm <= 0:
                raise ValueError(f"{self.path}: resistor of {ohm} ohm between {a} and {b}")
            g = 1.0 / ohm
            conductance[i, i] += g
            conductance[j, j] += g
            conductance[i, j] -= g
            conductance[j, i] -= g
        ground = index["source"]
        keep = [k for k in range(size) if k != ground]
        reduced = conductance[numpy.ix_(keep, keep)] + numpy.eye(len(keep)) * 1e-12
        found = {}
        for sink in sinks:
            if merged[sink] == "source":
                found[sink] = 0.0
                continue
            current = numpy.zeros(len(keep))
            current[keep.index(index[merged[sink]])] = 1.0
            potential = numpy.linalg.solve(reduced, current)
            ohm = float(potential[keep.index(index[merged[sink]])])
            if ohm > 1e9:
                raise ValueError(f"{self.path}: {sink} is not joined to {', '.join(sorted(sources))}")
            found[sink] = ohm
        return found


def _length(params):
    text = params.get("l", "0")
    return value(text[:-1] if text.endswith("u") else text) * (1e-6 if text.endswith("u") else 1)


def drives(netlist, net):
    """The driving point (a set of nodes shorted) and the far ends of a compared net."""
    port = net.upper()
    if net in ("outp", "outm", "vdd"):
        ports = {node for node in _nodes(netlist) if node == port}
        if not ports:
            raise ValueError(f"{netlist.path}: no port node {port}")
        return ports, netlist.terminals(net)
    if net == "vcas":
        cascode_gate = lambda model, terminal, nets, params: (terminal == "g" and model == "sg13_lv_nmos"
                                                              and {"xa", "xb"} & {nets["d"], nets["s"]})
        ports = {node for node in _nodes(netlist) if node == "VDD"}
        return ports, netlist.terminals("vdd", cascode_gate)
    if net == "tail":
        tail_drain = lambda model, terminal, nets, params: (terminal in ("d", "s") and model == "sg13_lv_nmos"
                                                            and nets["g"] == "ibias" and _length(params) > 0.3e-6)
        return netlist.terminals("tail", tail_drain), netlist.terminals("tail")
    if net in ("xa", "xb"):
        pair = lambda model, terminal, nets, params: (terminal in ("d", "s") and nets["g"] in ("inp", "inm"))
        cascode = lambda model, terminal, nets, params: (terminal in ("d", "s") and nets["g"] not in ("inp", "inm")
                                                         and model == "sg13_lv_nmos" and nets["g"] != "vss")
        drains, far = netlist.terminals(net, pair), netlist.terminals(net, cascode)
        if not drains or not far:
            raise ValueError(f"{netlist.path}: {net} has no pair drain or no cascode source")
        nearest = {drain: min(netlist.solve({drain}, far).values()) for drain in drains}
        return {min(nearest, key=nearest.get)}, netlist.terminals(net)
    raise ValueError(f"no driving point is defined for {net}")


def _nodes(netlist):
    found = set()
    for a, b, _ in netlist.resistors:
        found |= {a, b}
    for _, _, nodes, _ in netlist.devices:
        found |= set(nodes.values())
    return found


def farthest(netlist, net):
    """Resistance in ohm from a net's driving point to its farthest device terminal."""
    sources, sinks = drives(netlist, net.lower())
    if not sources or not sinks:
        raise ValueError(f"{netlist.path}: {net} has no driving point or no device terminal")
    return max(netlist.solve(sources, sinks).values())


def ratio(own, other):
    if other <= 0 or not math.isfinite(own):
        raise ValueError(f"cannot compare {own} with {other}")
    return own / other
