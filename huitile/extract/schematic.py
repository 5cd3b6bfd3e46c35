from dataclasses import dataclass

# terminal names of each model's nodes, in the order of its netlist line
PINS = {"sg13_lv_nmos": ("d", "g", "s", "bulk"), "sg13_lv_pmos": ("d", "g", "s", "bulk"),
        "rppd": ("a", "b", "bulk")}


@dataclass
class Device:
    """One device instance of the flattened schematic; nets by terminal name."""

    name: str
    model: str
    nets: dict
    params: list

    def line(self, nodes):
        pins = " ".join(nodes[pin] for pin in PINS[self.model])
        name = self.name if self.name.startswith("X") else f"X{self.name}"
        return f"{name} {pins} {self.model} {' '.join(self.params)}"


def _subcircuits(text, source):
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise ValueError(f"{source}: line {number} opens a subcircuit inside another or names none")
            current = (words[1], words[2:], [])
        elif head == ".ends":
            if not current:
                raise ValueError(f"{source}: line {number} closes no subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and head.startswith("x"):
            current[2].append(words)
        elif current:
            raise ValueError(f"{source}: line {number} is no subcircuit instance: {line.strip()}")
    if current:
        raise ValueError(f"{source}: subcircuit {current[0]} is not closed")
    return found


def flatten(text, cell, source="netlist"):
    """The ports of cell and its devices, with hierarchical names joined by dots."""
    subcircuits = _subcircuits(text, source)
    if cell not in subcircuits:
        raise ValueError(f"{source}: no subcircuit {cell}")
    devices = []

    def expand(name, nets, prefix):
        ports, lines = subcircuits[name]
        for words in lines:
            plain = [w for w in words[1:] if "=" not in w]
            if not plain:
                raise ValueError(f"{source}: instance {prefix}{words[0]} in {name} names no cell")
            master, nodes = plain[-1], plain[:-1]
            local = {}
            for node in nodes:
                local[node] = nets.get(node, f"{prefix}{node}")
            if master in subcircuits:
                inner = subcircuits[master][0]
                if len(inner) != len(nodes):
                    raise ValueError(f"{source}: instance {prefix}{words[0]} gives {len(nodes)} nets to "
                                     f"{master}, which has {len(inner)} ports")
                expand(master, {port: local[node] for port, node in zip(inner, nodes)},
                       f"{prefix}{words[0][1:]}.")
                continue
            if master not in PINS:
                raise ValueError(f"{source}: instance {prefix}{words[0]} in {name} is of {master}, "
                                 f"which is neither a subcircuit nor a device the extractor knows")
            if len(nodes) != len(PINS[master]):
                raise ValueError(f"{source}: device {prefix}{words[0]} has {len(nodes)} nodes, "
                                 f"{master} takes {len(PINS[master])}")
            key = f"{prefix}{words[0]}"
            devices.append(Device(key, master, dict(zip(PINS[master], (local[n] for n in nodes))),
                                  [w for w in words[1:] if "=" in w]))

    ports = subcircuits[cell][0]
    expand(cell, {port: port for port in ports}, "")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"{source}: two devices of {cell} flatten to one name")
    return ports, devices


def read(path, cell):
    with open(path) as handle:
        return flatten(handle.read(), cell, path)

