from huitile.tiler import Array, Device
from huitile.units import nmos


def finger_off_step():
    unit = nmos("0.59u", "0.13u", 2)
    return Array("finger_off_step", {"A": Device("M1", unit, "D", "G", "S")}, ["A"], "VSS",
                 ["D", "G", "S", "VSS"])


def good_small():
    unit = nmos("1u", "0.13u", 2)
    return Array("good_small", {"A": Device("M1", unit, "DA", "GA", "S"),
                                "B": Device("M2", unit, "DB", "GB", "S")},
                 ["AB/BA"], "VSS", ["DA", "DB", "GA", "GB", "S", "VSS"])


CELLS = {"finger_off_step": finger_off_step, "good_small": good_small}
