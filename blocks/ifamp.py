from huitile import primitives
from huitile.units import nmos

# worst tail current of the second cut (ff, 125 degC), in uA
TAIL_UA = 2310
SIDE_UA = TAIL_UA / 2


def pair():
    return primitives.pair(
        "ifamp_pair", nmos("72u", "0.13u", 12), "ABBA/BAAB",
        {"DA": "XA", "DB": "XB", "GA": "INP", "GB": "INM", "S": "TAIL", "B": "VSS"},
        current_ua=TAIL_UA)


def cascode():
    unit = nmos("12u", "0.13u", 2)
    side_a = primitives.quad(
        "ifamp_quad_a", unit, "ABCD/DCBA",
        {"DA": "OUTM", "DB": "OUTM", "DC": "OUTP", "DD": "OUTP",
         "GA": "VCAS", "GB": "EN", "GC": "ENB", "GD": "VSS", "S": "XA", "B": "VSS"},
        current_ua=SIDE_UA, letters="ABCD", device_names=["M3A", "M4A", "M5A", "M6A"])
    side_b = primitives.quad(
        "ifamp_quad_b", unit, "HGFE/EFGH",
        {"DA": "OUTP", "DB": "OUTP", "DC": "OUTM", "DD": "OUTM",
         "GA": "VCAS", "GB": "EN", "GC": "ENB", "GD": "VSS", "S": "XB", "B": "VSS"},
        current_ua=SIDE_UA, letters="EFGH", device_names=["M3B", "M4B", "M5B", "M6B"])
    return primitives.side_by_side(
        "ifamp_cascode", [side_a, side_b],
        ports=["OUTP", "OUTM", "XA", "XB", "VCAS", "EN", "ENB", "VSS"],
        matched=[("XA", "XB"), ("OUTP", "OUTM")])


CELLS = {"ifamp_pair": pair, "ifamp_cascode": cascode}
