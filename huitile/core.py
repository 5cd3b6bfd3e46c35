from huitile.units import to_nm, um_string

PORTS = "outp outm inp inm en enb ibias vdd vss"

# role: drain, gate, source of each device of the core; a and b are the two sides
ROLES = [
    ("mb", "bias", ("ibias", "ibias", "vss")),
    ("mt", "tail", ("tail", "ibias", "vss")),
    ("m1", "pair", ("x1", "inp", "tail")),
    ("m2", "pair", ("x2", "inm", "tail")),
    ("m3a", "cascode", ("outm", "vdd", "x1")),
    ("m4a", "cascode", ("outm", "en", "x1")),
    ("m5a", "cascode", ("outp", "enb", "x1")),
    ("m6a", "cascode", ("outp", "vss", "x1")),
    ("m3b", "cascode", ("outp", "vdd", "x2")),
    ("m4b", "cascode", ("outp", "en", "x2")),
    ("m5b", "cascode", ("outm", "enb", "x2")),
    ("m6b", "cascode", ("outm", "vss", "x2")),
]
LOADS = [("r1", ("vdd", "outp")), ("r2", ("vdd", "outm"))]


def instances(sizes, per_finger=False):
    """(name, d, g, s, w, l, fingers) of every MOS instance, one a unit or one a finger."""
    rows = []
    for name, role, (d, g, s) in ROLES:
        size = sizes[role]
        w, l, fingers = to_nm("w", size["w"]), size["l"], size["fingers"]
        for k in range(size["units"]):
            if per_finger:
                for f in range(fingers):
                    rows.append((f"x{name}_{k}_{f}", d, g, s, um_string(w // fingers), l, 1))
            else:
                rows.append((f"x{name}_{k}", d, g, s, size["w"], l, fingers))
    return rows


def netlist(sizes, per_finger=False, name="ifamp", plain=False):
    """The core of the amplifier as a subcircuit, cascode gates on VDD in place of VCAS.

    plain leaves out M5 and M6 and puts the M4 gates on VDD, which gives the
    stage with one unswitched cascode a side as wide as M3 and M4 together.
    """
    lines = [f".subckt {name} {PORTS}"]
    for inst, d, g, s, w, l, fingers in instances(sizes, per_finger):
        if plain and inst[1:3] in ("m5", "m6"):
            continue
        if plain and inst[1:3] == "m4":
            g = "vdd"
        lines.append(f"{inst} {d} {g} {s} vss sg13_lv_nmos w={w} l={l} ng={fingers}")
    load = sizes["load"]
    for name_, (a, b) in LOADS:
        for k in range(load["units"]):
            lines.append(f"x{name_}_{k} {a} {b} vss rppd w={load['w']} l={load['l']} b=0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def probe(inst, parameter):
    return f"@n.x1.{inst}.nsg13_lv_nmos[{parameter}]"
