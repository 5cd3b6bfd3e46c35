from huitile.tiler import Array, Device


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
