import re

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}


def read(path):
    """Class, size and pins of the macros of a LEF file: {macro: {"class", "size", "pins"}}.

    Each pin is {"direction", "use", "layers"}; a statement the reader does
    not know inside a pin is an error, so that a garbled file is refused.
    """
    with open(path) as handle:
        text = handle.read()
    macros, macro, pin, in_port = {}, None, None, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        head = words[0]
        if head == "MACRO":
            macro = macros.setdefault(words[1], {"class": None, "size": None, "origin": (0.0, 0.0), "pins": {}})
        elif macro is None:
            continue
        elif pin is not None:
            if head == "END" and len(words) > 1 and words[1] == pin_name:
                pin = None
            elif head == "PORT":
                in_port = True
            elif head == "END" and in_port:
                in_port = False
            elif head == "LAYER" and in_port:
                pin["layers"].add(words[1])
                pin_layer = words[1]
            elif head == "RECT" and in_port:
                pin["rects"].append((pin_layer, tuple(float(w) for w in words[1:5])))
            elif head == "POLYGON" and in_port:
                continue
            elif head == "DIRECTION":
                pin["direction"] = words[1]
            elif head == "USE":
                pin["use"] = words[1]
            elif head.startswith("ANTENNA") or head in ("SHAPE",):
                continue
            else:
                raise ValueError(f"{path}: line {number} cannot be read inside pin {pin_name}: {raw.strip()}")
        elif head == "PIN":
            pin_name = words[1]
            pin = macro["pins"].setdefault(pin_name, {"direction": None, "use": None, "layers": set(), "rects": []})
        elif head == "CLASS":
            macro["class"] = words[1]
        elif head == "ORIGIN":
            macro["origin"] = (float(words[1]), float(words[2]))
        elif head == "SIZE":
            if len(words) != 4 or words[2] != "BY" or not all(re.fullmatch(r"[\d.]+", w) for w in (words[1], words[3])):
                raise ValueError(f"{path}: line {number} is no SIZE W BY H: {raw.strip()}")
            macro["size"] = (float(words[1]), float(words[3]))
    if pin is not None:
        raise ValueError(f"{path}: pin {pin_name} is not closed")
    if not macros:
        raise ValueError(f"{path}: no MACRO")
    return macros


def check(path, cell, ports):
    """What the LEF of cell misses against its port table: ports is (port, direction, use, ...)."""
    macros = read(path)
    if cell not in macros:
        return [f"{path} holds no macro {cell}"]
    macro = macros[cell]
    problems = []
    if macro["class"] != "BLOCK":
        problems.append(f"{cell} is of class {macro['class']}, not BLOCK")
    if not macro["size"] or min(macro["size"]) <= 0:
        problems.append(f"{cell} has no size")
    wanted = {port: (DIRECTIONS[direction], USES[use]) for port, direction, use, *_ in ports}
    for port, (direction, use) in wanted.items():
        pin = macro["pins"].get(port)
        if pin is None:
            problems.append(f"port {port} of {cell} is no PIN of the LEF")
            continue
        if (pin["direction"], pin["use"]) != (direction, use):
            problems.append(f"pin {port} of {cell} is {pin['direction']} {pin['use']}, the port table says "
                            f"{direction} {use}")
        if not pin["layers"]:
            problems.append(f"pin {port} of {cell} has no shape")
    for extra in sorted(set(macro["pins"]) - set(wanted)):
        problems.append(f"pin {extra} of {cell} is no port of the block")
    return problems
