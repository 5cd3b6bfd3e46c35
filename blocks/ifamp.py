from huitile.tiler import Array, Device
from huitile.units import nmos

# worst tail current of the second cut (ff, 125 degC), in uA
TAIL_UA = 2310
SIDE_UA = TAIL_UA / 2


def pair():
    unit = nmos("72u", "0.13u", 12)
    return Array(
        name="ifamp_pair",
        devices={"A": Device("M1", unit, "XA", "INP", "TAIL"),
                 "B": Device("M2", unit, "XB", "INM", "TAIL")},
        segments=["ABBA/BAAB"],
        bulk="VSS",
        ports=["XA", "XB", "INP", "INM", "TAIL", "VSS"],
        currents={"TAIL": TAIL_UA, "XA": SIDE_UA, "XB": SIDE_UA},
        matched=[("XA", "XB"), ("INP", "INM")],
    )


def cascode():
    unit = nmos("12u", "0.13u", 2)
    side_a = {"A": ("M3A", "OUTM", "VCAS"), "B": ("M4A", "OUTM", "EN"),
              "C": ("M5A", "OUTP", "ENB"), "D": ("M6A", "OUTP", "VSS")}
    side_b = {"E": ("M3B", "OUTP", "VCAS"), "F": ("M4B", "OUTP", "EN"),
              "G": ("M5B", "OUTM", "ENB"), "H": ("M6B", "OUTM", "VSS")}
    devices = {letter: Device(name, unit, drain, gate, "XA")
               for letter, (name, drain, gate) in side_a.items()}
    devices.update({letter: Device(name, unit, drain, gate, "XB")
                    for letter, (name, drain, gate) in side_b.items()})
    return Array(
        name="ifamp_cascode",
        devices=devices,
        segments=["ABCD/DCBA", "HGFE/EFGH"],
        bulk="VSS",
        ports=["OUTP", "OUTM", "XA", "XB", "VCAS", "EN", "ENB", "VSS"],
        currents={"XA": SIDE_UA, "XB": SIDE_UA, "OUTP": SIDE_UA, "OUTM": SIDE_UA},
        matched=[("XA", "XB"), ("OUTP", "OUTM")],
    )


CELLS = {"ifamp_pair": pair, "ifamp_cascode": cascode}
