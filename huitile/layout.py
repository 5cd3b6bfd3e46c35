from dataclasses import dataclass, field

from huitile import rules

# layer name: (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PolyRes": (128, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Via1": (19, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}


@dataclass(frozen=True)
class Pin:
    """A place where a wire of the level above can land: a box on a metal, in nm."""

    net: str
    layer: str
    box: tuple
    side: str
    end: str = ""


@dataclass(frozen=True)
class Terminal:
    """The metal at which a terminal of a device instance is reached, a box in nm.

    instance is the netlister's name of the device, with the names of the
    placed cells above it joined by dots in a block.
    """

    instance: str
    terminal: str
    layer: str
    box: tuple

    def placed(self, name, mirror, dx, dy):
        """The same terminal seen from a block that places its cell as name."""
        x1, y1, x2, y2 = self.box
        if mirror:
            x1, x2 = -x2, -x1
        return Terminal(f"{name}.{self.instance}", self.terminal, self.layer,
                        (x1 + dx, y1 + dy, x2 + dx, y2 + dy))


@dataclass
class Plan:
    """Everything the layout builder draws, in nm, with no KLayout in it."""

    name: str
    pcells: list = field(default_factory=list)
    boxes: list = field(default_factory=list)
    loops: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    report: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    children: list = field(default_factory=list)
    terminals: list = field(default_factory=list)

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} box {(x1, y1, x2, y2)}")
        self.boxes.append((layer, int(x1), int(y1), int(x2), int(y2)))

    def extent(self, layers=None):
        boxes = [b[1:] for b in self.boxes if layers is None or b[0] in layers]
        boxes += [p["extent"] for p in self.pcells]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


def cuts_across(length, size=rules.VIA1_SIZE.value, space=rules.VIA1_SPACE.value):
    """Cuts that fit in a row of the given length at the plain spacing."""
    return max(1, (length + space) // (size + space))


def cut_span(count, size=rules.VIA1_SIZE.value, space=rules.VIA1_SPACE.value):
    return count * size + (count - 1) * space


def via_array(plan, layer, x1, y1, x2, y2, needed, inset=rules.VIA_METAL_ENDCAP.value):
    """Fills a crossing with cuts, inset by the endcap rule on every side."""
    size = rules.VIA1_SIZE.value
    space = rules.VIA1_SPACE.value
    x1, y1, x2, y2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset
    if x2 - x1 < size:
        x1, x2 = (x1 + x2 - size) // 2, (x1 + x2 + size) // 2
    if y2 - y1 < size:
        y1, y2 = (y1 + y2 - size) // 2, (y1 + y2 + size) // 2

    def fit(length, pitch):
        return max(1, (length + pitch - size) // pitch)

    columns, rows_ = fit(x2 - x1, size + space), fit(y2 - y1, size + space)
    if columns > 3 and rows_ > 3:
        space = rules.VIA1_ARRAY_SPACE.value
        columns, rows_ = fit(x2 - x1, size + space), fit(y2 - y1, size + space)
    if columns * rows_ < needed:
        raise ValueError(f"{plan.name}: {layer} crossing of {x2 - x1 + 2 * inset} by "
                         f"{y2 - y1 + 2 * inset} nm holds {columns * rows_} cuts, {needed} needed")
    pitch = size + space
    left = rules.snap(x1 + (x2 - x1 - (columns * pitch - space)) / 2)
    bottom = rules.snap(y1 + (y2 - y1 - (rows_ * pitch - space)) / 2)
    for i in range(columns):
        for j in range(rows_):
            plan.box(layer, left + i * pitch, bottom + j * pitch,
                     left + i * pitch + size, bottom + j * pitch + size)
    return columns * rows_
