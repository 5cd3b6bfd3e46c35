from dataclasses import dataclass

from huitile import rules


@dataclass(frozen=True)
class Kind:
    """A tie ring: the implant or well that makes its Activ a tie, and the rules it keeps.

    A ptap ring is P+ Activ under pSD in the substrate. An nwell ring is N+
    Activ (Activ with no pSD) inside an NWell that also covers the devices.
    """

    name: str
    implant: str
    well: str
    well_enclosure: int
    reach: rules.Rule
    latchup: rules.Rule


PTAP = Kind("ptap", "pSD", "", 0, rules.TIE_REACH, rules.LATCHUP_DISTANCE)
NWELL = Kind("nwell", "", "NWell", rules.NWELL_TIE_ENCLOSURE.value, rules.WELL_TIE_REACH,
             rules.WELL_LATCHUP_DISTANCE)
KINDS = (PTAP, NWELL)


def for_units(name, units):
    """The ring kind of an array, from its unit types: nwell for pmos, ptap otherwise."""
    kinds = {NWELL if unit.pcell == "pmos" else PTAP for unit in units}
    if len(kinds) != 1:
        raise ValueError(f"{name}: pmos and other units in one array need rings of two kinds")
    return kinds.pop()


def draw(plan, kind, net, inner, width=rules.RING_WIDTH):
    """Closed tie Activ and Metal1 loop with contacts all round, labelled net; returns its outer box."""
    x1, y1, x2, y2 = inner
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    plan.loops.append(("Activ", outer, inner))
    plan.loops.append(("Metal1", outer, inner))
    if kind.implant:
        enclosure = rules.PSD_ENCLOSURE.value
        plan.loops.append((kind.implant, (outer[0] - enclosure, outer[1] - enclosure,
                                          outer[2] + enclosure, outer[3] + enclosure),
                           (x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)))
    if kind.well:
        grow = kind.well_enclosure
        plan.box(kind.well, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    size = rules.CONT_SIZE.value
    pitch = size + rules.RING_CONT_SPACE
    half = width // 2
    for along, fixed, horizontal in ((range(outer[0] + half, outer[2] - half), y1 - half, True),
                                     (range(outer[0] + half, outer[2] - half), y2 + half, True),
                                     (range(y1 + half, y2 - half), x1 - half, False),
                                     (range(y1 + half, y2 - half), x2 + half, False)):
        count = (along.stop - along.start - size) // pitch + 1
        start = along.start + (along.stop - along.start - size - (count - 1) * pitch) // 2
        start = rules.snap(start)
        for k in range(count):
            a = start + k * pitch
            if horizontal:
                plan.box("Cont", a, fixed - size // 2, a + size, fixed + size // 2)
            else:
                plan.box("Cont", fixed - size // 2, a, fixed + size // 2, a + size)
    middle = rules.snap((x1 + x2) / 2)
    plan.labels.append(("Metal1.pin", net, middle, y1 - half))
    plan.box("Metal1.pin", middle - 400, y1 - width, middle + 400, y1)
    return outer
