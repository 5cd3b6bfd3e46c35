import re

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_capacitance(path):
    """Wiring capacitance in fF of each net and between each two nets of an extracted netlist.

    A capacitor between two nets is counted at both in the totals of the nets.
    """
    nets, between, total = {}, {}, 0.0
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line[:1] not in ("C", "c"):
                continue
            fields = line.split()
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: capacitor line with {len(fields)} fields")
            value = farads(fields[3]) * 1e15
            total += value
            ends = {fields[1].split("__")[0], fields[2].split("__")[0]}
            for net in ends:
                nets[net] = nets.get(net, 0.0) + value
            if len(ends) == 2:
                key = tuple(sorted(ends))
                between[key] = between.get(key, 0.0) + value
    if not nets:
        raise ValueError(f"{path}: no capacitor")
    return nets, between, total


def loads(pair, cascode):
    """Capacitance of each X node and output to ground and between the two of a pair, in fF.

    pair and cascode are the (nets, between) of the two cells. The side with
    more capacitance to ground stands for both.
    """
    (pair_nets, pair_between), (cascode_nets, cascode_between) = pair, cascode
    for cell, nets, wanted in (("pair", pair_nets, ("XA", "XB")),
                               ("cascode", cascode_nets, ("XA", "XB", "OUTP", "OUTM"))):
        missing = [net for net in wanted if net not in nets]
        if missing:
            raise ValueError(f"the {cell} cell has no wiring capacitance on {', '.join(missing)}")
    x_couple = pair_between.get(("XA", "XB"), 0.0) + cascode_between.get(("XA", "XB"), 0.0)
    x_ground = max(pair_nets[n] + cascode_nets[n] for n in ("XA", "XB")) - x_couple
    out_couple = cascode_between.get(("OUTM", "OUTP"), 0.0)
    out_ground = max(cascode_nets[n] for n in ("OUTP", "OUTM")) - out_couple
    return {"x_ground": x_ground, "x_couple": x_couple,
            "out_ground": out_ground, "out_couple": out_couple}
