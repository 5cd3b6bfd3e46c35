#!/usr/bin/env python3
import argparse
import os
import sys

PIECE = "__"


def base(node):
    return node.split(PIECE)[0].upper()


def read(path, net):
    """Resistors between pieces of net, and each device terminal on a piece of it, from a netlist."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such netlist")
    edges, terminals = [], []
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: resistor line with {len(fields)} fields")
            a, b = fields[1], fields[2]
            if base(a) == net and base(b) == net:
                edges.append((a, b))
            elif net in (base(a), base(b)):
                raise ValueError(f"{path}:{number}: resistor from {net} to another net")
        elif kind == "X":
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 3:
                raise ValueError(f"{path}:{number}: instance line with {len(nodes) - 1} nodes")
            model, nodes = nodes[-1].lower(), nodes[:-1]
            for position, node in enumerate(nodes):
                if base(node) == net:
                    terminals.append((node, role(model, position)))
    if not terminals:
        raise ValueError(f"{path}: no device terminal on {net}")
    return edges, terminals


def role(model, position):
    """What a terminal of a device is: rppd head, nmos gate, pmos source, and so on."""
    names = {"rppd": ("head", "head", "substrate"),
             "sg13_lv_nmos": ("nmos drain", "nmos gate", "nmos source", "nmos bulk"),
             "sg13_lv_pmos": ("pmos drain", "pmos gate", "pmos source", "pmos bulk")}
    if model not in names or position >= len(names[model]):
        return f"{model} terminal {position + 1}"
    return names[model][position]


def branches(edges, terminals, port):
    """The pieces of a net that hang together through its resistors once the port node is taken away."""
    links = {}
    for a, b in edges:
        if port in (a, b):
            continue
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    for node, _ in terminals:
        links.setdefault(node, set())
    seen, groups = set(), []
    for start in sorted(links):
        if start in seen or start == port:
            continue
        group, stack = set(), [start]
        while stack:
            node = stack.pop()
            if node in group:
                continue
            group.add(node)
            stack.extend(links[node] - group)
        seen |= group
        groups.append(group)
    result = []
    for group in groups:
        roles = {}
        for node, what in terminals:
            if node in group:
                roles[what] = roles.get(what, 0) + 1
        result.append((group, roles))
    return result


def judge(groups, load_role="head", branch_roles=("nmos gate", "pmos source")):
    """Passes when no branch that reaches a load head also reaches an M3 gate or a driver's source."""
    mixed = [roles for _, roles in groups if roles.get(load_role)
             and any(roles.get(other) for other in branch_roles)]
    loads = sum(1 for _, roles in groups if roles.get(load_role))
    branch = sum(1 for _, roles in groups if any(roles.get(other) for other in branch_roles))
    return not mixed and loads > 0 and branch > 0, mixed


def main(argv=None):
    parser = argparse.ArgumentParser(description="shows the branches of a supply net that meet only at its pin")
    parser.add_argument("netlist")
    parser.add_argument("--net", default="VDD")
    args = parser.parse_args(argv)
    net = args.net.upper()
    try:
        edges, terminals = read(args.netlist, net)
    except ValueError as error:
        print(f"branches.py: {error}", file=sys.stderr)
        return 2
    if not any(base(a) == net and PIECE not in a for edge in edges for a in edge):
        print(f"branches.py: {args.netlist}: no resistor reaches the {net} pin node", file=sys.stderr)
        return 2
    port = next(a for edge in edges for a in edge if base(a) == net and PIECE not in a)
    groups = branches(edges, terminals, port)
    for group, roles in sorted(groups, key=lambda item: -len(item[0])):
        held = ", ".join(f"{count} {what}" for what, count in sorted(roles.items())) or "no device"
        print(f"branch of {len(group)} pieces: {held}")
    passed, mixed = judge(groups)
    print(f"BRANCHES {'PASS' if passed else 'FAIL'}: the load heads and the M3 gates and driver sources "
          f"{'meet only at' if passed else 'do not meet only at'} the {port} pin node")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
