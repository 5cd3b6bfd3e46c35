from huitile import pattern as patterns
from huitile.tiler import Array, Device, Resistor


def pair(name, unit, pattern, nets, current_ua=0):
    """Differential pair: A and B on a common source, ports DA DB GA GB S B."""
    n = dict(nets)
    return Array(
        name=name,
        devices={"A": Device("A", unit, n["DA"], n["GA"], n["S"]),
                 "B": Device("B", unit, n["DB"], n["GB"], n["S"])},
        segments=[pattern],
        bulk=n["B"],
        ports=[n[port] for port in ("DA", "DB", "GA", "GB", "S", "B")],
        currents={n["S"]: current_ua, n["DA"]: current_ua / 2, n["DB"]: current_ua / 2},
        matched=[(n["DA"], n["DB"]), (n["GA"], n["GB"])],
    )


def mirror(name, unit, pattern, nets, counts=None, unit_ua=0, rows=1):
    """Ratioed mirror: A diode-connected on DA, B the output on DB, ports DA DB S B.

    pattern is a string of A and B units. In its place (pattern None, or the
    counts themselves) the unit counts (m, n) of A and B take the pattern with
    the least centroid distance over the given rows. Given both, they must
    agree. unit_ua is the current of one unit, for track widths.
    """
    if pattern is not None and not isinstance(pattern, str) and counts is None:
        pattern, counts = None, pattern
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"{name}: mirror rows must be a positive whole number, got {rows!r}")
    if counts is not None:
        counts = tuple(counts)
        if len(counts) != 2 or any(isinstance(c, bool) or not isinstance(c, int) for c in counts):
            raise ValueError(f"{name}: mirror counts must be two whole numbers (A, B), got {counts!r}")
        for letter, count in zip("AB", counts):
            if count < 1:
                raise ValueError(f"{name}: mirror counts {counts} give {letter} {count} units; "
                                 f"a mirror needs one or more of A and of B")
    if pattern is None and counts is None:
        raise ValueError(f"{name}: a mirror needs a pattern or unit counts")

    notes = {}
    if pattern is None:
        pattern, distance = patterns.least_centroid({"A": counts[0], "B": counts[1]}, rows)
        notes = {"pattern": pattern, "pattern_centroid_distance": distance}
    letters = [letter for row in patterns.parse(pattern) for letter in row]
    stray = sorted(set(letters) - {"A", "B"})
    if stray:
        raise ValueError(f"{name}: mirror pattern {pattern!r} names {', '.join(stray)}; "
                         f"a mirror has only A (diode) and B (output)")
    found = (letters.count("A"), letters.count("B"))
    for letter, count in zip("AB", found):
        if count == 0:
            raise ValueError(f"{name}: mirror pattern {pattern!r} has no unit of {letter}; "
                             f"a mirror needs one or more of A and of B")
    if counts is not None and found != counts:
        raise ValueError(f"{name}: mirror pattern {pattern!r} holds {found[0]}:{found[1]} units, "
                         f"not the {counts[0]}:{counts[1]} given")

    n = dict(nets)
    return Array(
        name=name,
        devices={"A": Device("A", unit, n["DA"], n["DA"], n["S"]),
                 "B": Device("B", unit, n["DB"], n["DA"], n["S"])},
        segments=[pattern],
        bulk=n["B"],
        ports=[n[port] for port in ("DA", "DB", "S", "B")],
        currents={n["S"]: unit_ua * sum(found), n["DA"]: unit_ua * found[0],
                  n["DB"]: unit_ua * found[1]},
        notes=notes,
    )


def quad(name, unit, pattern, nets, current_ua=0, letters="ABCD", device_names=None):
    """Split-cascode quad: four devices on one source, ports DA DB DC DD GA GB GC GD S B.

    Letters rename the four devices, so that two quads can stand in one cell.
    """
    n = dict(nets)
    names = device_names or letters
    devices = {}
    for letter, role, device_name in zip(letters, "ABCD", names):
        devices[letter] = Device(device_name, unit, n["D" + role], n["G" + role], n["S"])
    drains = {n["D" + role] for role in "ABCD"}
    currents = {n["S"]: current_ua}
    currents.update({drain: current_ua for drain in drains})
    return Array(
        name=name,
        devices=devices,
        segments=[pattern],
        bulk=n["B"],
        ports=[n[port] for port in ("DA", "DB", "DC", "DD", "GA", "GB", "GC", "GD", "S", "B")],
        currents=currents,
    )


def resistors(name, unit, pattern, terminals, bulk, ports, current_ua=None, matched=()):
    """Resistor array: each letter of terminals names a device and its (plus, minus) nets.

    The units of one device are joined in parallel. current_ua gives the DC
    current of each device, for track widths.
    """
    devices = {letter: Resistor(letter, unit, plus, minus)
               for letter, (plus, minus) in terminals.items()}
    currents = {}
    for letter, (plus, minus) in terminals.items():
        for net in (plus, minus):
            currents[net] = currents.get(net, 0) + (current_ua or {}).get(letter, 0)
    return Array(name, devices, [pattern], bulk, list(ports), currents, list(matched))


def side_by_side(name, arrays, ports, matched=()):
    """One cell of several arrays, each a segment of the same rows, under one ring."""
    devices, segments, currents = {}, [], {}
    bulks = {array.bulk for array in arrays}
    if len(bulks) != 1:
        raise ValueError(f"{name}: arrays side by side must share one bulk net")
    for array in arrays:
        for letter, device in array.devices.items():
            if letter in devices:
                raise ValueError(f"{name}: device letter {letter} is used twice")
            devices[letter] = device
        segments.extend(array.segments)
        for net, current in array.currents.items():
            currents[net] = max(currents.get(net, 0), current)
    return Array(name, devices, segments, bulks.pop(), list(ports), currents, list(matched))
