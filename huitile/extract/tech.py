import os
import re
from dataclasses import dataclass, field

# conductors of the stack from the bottom, and the cut that joins each to the next
CONDUCTORS = ("Diffusion", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
              "TopMetal1", "TopMetal2")
METALS = CONDUCTORS[2:]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
        "TopVia2": ("TopMetal1", "TopMetal2")}
MAGIC_TYPES = {"alldifflvnonfet": "Diffusion", "allpoly": "GatPoly", "allm1": "Metal1", "allm2": "Metal2",
               "allm3": "Metal3", "allm4": "Metal4", "allm5": "Metal5", "allm6": "TopMetal1",
               "allm7": "TopMetal2", "pwell": "substrate"}
MAGIC_CUTS = {"alldiffcont": "Cont", "pc": "GatCont", "via1": "Via1", "via2": "Via2", "via3": "Via3",
              "via4": "Via4", "via5": "TopVia1", "via6": "TopVia2"}
STYLE = "ngspice"
TYPICAL = "()"


def path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's Magic extraction file cannot be found")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")


@dataclass
class Coefficients:
    """Typical extraction coefficients in ohm, ohm a cut, aF/um2 and aF/um."""

    source: str
    sheet: dict = field(default_factory=dict)
    cut: dict = field(default_factory=dict)
    area: dict = field(default_factory=dict)
    perimeter: dict = field(default_factory=dict)
    sidewall: dict = field(default_factory=dict)
    overlap: dict = field(default_factory=dict)
    side_overlap: dict = field(default_factory=dict)
    halo: float = 0.0


def _lines(text, source):
    """The lines of the extract section's ngspice style that hold for its typical variant."""
    section = re.search(r"^extract\b(.*?)^end\b", text, re.M | re.S)
    if not section:
        raise ValueError(f"{source}: no extract section")
    style, active, found = None, True, []
    for number, raw in enumerate(section.group(1).splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "style":
            style = words[1] if len(words) > 1 else None
            active = True
            continue
        if style != STYLE:
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or TYPICAL in names
            continue
        if active:
            found.append((number, words))
    if style is None:
        raise ValueError(f"{source}: the extract section names no style")
    if not found:
        raise ValueError(f"{source}: no lines of style {STYLE} for the typical variant")
    return found


def _conductor(word):
    """The conductor of a Magic type list, named by its first type (allm5,*mimcap is Metal5)."""
    return MAGIC_TYPES.get(word.strip("()").split(",")[0])


def read(file=None):
    """The typical coefficients of the kit's Magic extraction file; a missing one is an error."""
    file = file or path()
    if not os.path.isfile(file):
        raise FileNotFoundError(f"no Magic extraction file at {file}")
    with open(file) as handle:
        text = handle.read()
    found = Coefficients(file)
    for number, words in _lines(text, file):
        kind = words[0]
        try:
            if kind == "sidehalo":
                found.halo = float(words[1])
            elif kind == "resist" and len(words) >= 3:
                layer = _conductor(words[1].split("/")[0])
                if layer in METALS:
                    found.sheet[layer] = float(words[2]) / 1000
            elif kind == "contact" and words[1] in MAGIC_CUTS:
                found.cut[MAGIC_CUTS[words[1]]] = float(words[2]) / 1000
            elif kind == "defaultareacap" and _conductor(words[1]):
                found.area[_conductor(words[1])] = float(words[3])
            elif kind == "defaultperimeter" and _conductor(words[1]):
                found.perimeter[_conductor(words[1])] = float(words[3])
            elif kind == "defaultsidewall" and _conductor(words[1]):
                found.sidewall[_conductor(words[1])] = (float(words[3]), float(words[4]))
            elif kind in ("defaultoverlap", "defaultsideoverlap"):
                upper, lower = _conductor(words[1]), _conductor(words[3])
                if upper and lower and lower != "substrate":
                    table = found.overlap if kind == "defaultoverlap" else found.side_overlap
                    table[upper, lower] = float(words[5])
        except (IndexError, ValueError):
            raise ValueError(f"{file}: extract line {number} ({' '.join(words)}) cannot be read") from None
    _check(found)
    return found


def _check(found):
    wanted = [("resist", layer, found.sheet) for layer in METALS]
    wanted += [("contact", via, found.cut) for via in (*VIAS, "Cont", "GatCont")]
    for layer in CONDUCTORS[1:]:
        wanted += [("defaultareacap", layer, found.area), ("defaultperimeter", layer, found.perimeter),
                   ("defaultsidewall", layer, found.sidewall)]
    for index, upper in enumerate(CONDUCTORS):
        for lower in CONDUCTORS[:index]:
            if (upper, lower) == ("GatPoly", "Diffusion"):
                continue
            wanted.append(("defaultoverlap", (upper, lower), found.overlap))
            wanted.append(("defaultsideoverlap", (upper, lower), found.side_overlap))
            if lower != "Diffusion":
                wanted.append(("defaultsideoverlap", (lower, upper), found.side_overlap))
    if found.halo <= 0:
        wanted.append(("sidehalo", "", {}))
    missing = [f"{kind} {key if isinstance(key, str) else ' to '.join(key)}"
               for kind, key, table in wanted if key not in table]
    if missing:
        raise ValueError(f"{found.source}: the typical variant of style {STYLE} has no "
                         f"{', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
