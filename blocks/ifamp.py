import json
import os

from huitile import primitives
from huitile.units import nmos

SIZES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ifamp_sizes.json")
ROLES = ("pair", "cascode", "tail", "bias", "load")
CASCODE_PATTERNS = {2: ("ABCD/DCBA", "HGFE/EFGH"), 4: ("ABCDDCBA/DCBAABCD", "HGFEEFGH/EFGHHGFE")}


def sizes(path=SIZES):
    """The sizes that scripts/sizing.py chose, refused when a role or field is missing or wrong."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no sizes to read ({error})") from None
    for role in ROLES:
        size = record.get(role)
        fields = ("w", "l", "units") if role == "load" else ("w", "l", "fingers", "units")
        if not isinstance(size, dict) or any(field not in size for field in fields):
            raise ValueError(f"{path}: {role} lacks one of {', '.join(fields)}")
        if not all(isinstance(size[field], int) and size[field] > 0
                   for field in fields if field in ("fingers", "units")):
            raise ValueError(f"{path}: {role} has a count that is no positive whole number")
    for key in ("ibias_ua", "tail_ua_ff_hot"):
        if not isinstance(record.get(key), (int, float)) or record[key] <= 0:
            raise ValueError(f"{path}: {key} is not a positive number")
    if record["pair"]["units"] != 4:
        raise ValueError(f"{path}: the pair is drawn as ABBA/BAAB, four units a device")
    if record["cascode"]["units"] not in CASCODE_PATTERNS:
        raise ValueError(f"{path}: cascodes of {record['cascode']['units']} units a device have no pattern")
    return record


def unit(size):
    return nmos(size["w"], size["l"], size["fingers"])


def pair(path=SIZES):
    chosen = sizes(path)
    return primitives.pair(
        "ifamp_pair", unit(chosen["pair"]), "ABBA/BAAB",
        {"DA": "XA", "DB": "XB", "GA": "INP", "GB": "INM", "S": "TAIL", "B": "VSS"},
        current_ua=chosen["tail_ua_ff_hot"])


def cascode(path=SIZES):
    chosen = sizes(path)
    side_ua = chosen["tail_ua_ff_hot"] / 2
    pattern_a, pattern_b = CASCODE_PATTERNS[chosen["cascode"]["units"]]
    device = unit(chosen["cascode"])
    side_a = primitives.quad(
        "ifamp_quad_a", device, pattern_a,
        {"DA": "OUTM", "DB": "OUTM", "DC": "OUTP", "DD": "OUTP",
         "GA": "VCAS", "GB": "EN", "GC": "ENB", "GD": "VSS", "S": "XA", "B": "VSS"},
        current_ua=side_ua, letters="ABCD", device_names=["M3A", "M4A", "M5A", "M6A"])
    side_b = primitives.quad(
        "ifamp_quad_b", device, pattern_b,
        {"DA": "OUTP", "DB": "OUTP", "DC": "OUTM", "DD": "OUTM",
         "GA": "VCAS", "GB": "EN", "GC": "ENB", "GD": "VSS", "S": "XB", "B": "VSS"},
        current_ua=side_ua, letters="EFGH", device_names=["M3B", "M4B", "M5B", "M6B"])
    return primitives.side_by_side(
        "ifamp_cascode", [side_a, side_b],
        ports=["OUTP", "OUTM", "XA", "XB", "VCAS", "EN", "ENB", "VSS"],
        matched=[("XA", "XB"), ("OUTP", "OUTM")])


CELLS = {"ifamp_pair": pair, "ifamp_cascode": cascode}
