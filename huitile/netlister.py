import os


def subckt(tiling, ports=None):
    """The array as .subckt text: one instance a unit or dummy, never an m= above 1."""
    array = tiling.array
    ports = list(ports or array.ports)
    lines = [f".subckt {array.name} {' '.join(ports)}"]
    for placed in tiling.units():
        nets = placed.nets
        terminals = [nets[terminal] for terminal in placed.unit.terminals]
        lines.append(placed.unit.netlist_line(tiling.instance_name(placed), *terminals, array.bulk))
    lines.append(f".ends {array.name}")
    used = {net for placed in tiling.units() for net in placed.nets.values()} | {array.bulk}
    missing = sorted(used - set(ports))
    if missing:
        raise ValueError(f"{array.name}: nets {', '.join(missing)} are not ports")
    return "\n".join(lines) + "\n"


def write(tiling, path):
    """Writes the subcircuit only after the whole text is made, so a refused size writes nothing."""
    text = subckt(tiling)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
