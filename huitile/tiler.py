from dataclasses import dataclass, field

from huitile import pattern as patterns
from huitile.units import Mos


@dataclass(frozen=True)
class Device:
    """One device of an array: its unit cell and the nets of its terminals."""

    name: str
    unit: object
    drain: str
    gate: str
    source: str

    @property
    def nets(self):
        return {"d": self.drain, "g": self.gate, "s": self.source}


@dataclass(frozen=True)
class Resistor:
    """One resistor of an array: its unit cell and the nets of its two heads."""

    name: str
    unit: object
    plus: str
    minus: str

    @property
    def nets(self):
        return {"a": self.plus, "b": self.minus}


@dataclass
class Array:
    """A matched array: devices by letter, one pattern a segment, and its nets.

    Segments are tiled side by side in the same rows, each with its own end
    dummies (the two quads of a cascode array, say). currents gives the DC
    current of each net in uA at 125 degC, for track widths. notes go into
    the build report as they are. pin_ends gives the end of the cell (top or
    bottom) at which each port leaves; top unless named. widths gives the least
    width in nm of the tracks and trunks of a net, for a signal net whose
    resistance matters more than its current. drains_up mirrors every row of
    the cell top to bottom, so that the drains of the first row leave by its
    upper channel and its sources and gates by its lower one. track_pins
    gives, for a net of one track, the offset of its pin's centre from the
    cell's axis and the pin's width in nm: the pin sits on the track itself and
    the net gets no trunk.
    """

    name: str
    devices: dict
    segments: list
    bulk: str
    ports: list
    currents: dict = field(default_factory=dict)
    matched: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)
    pin_ends: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    drains_up: bool = False
    track_pins: dict = field(default_factory=dict)


@dataclass
class Placed:
    """A unit or a dummy placed in a row; x is the left end of its Activ in nm."""

    letter: str
    unit: object
    row: int
    column: int
    segment: int
    x: int
    flipped: bool
    nets: dict

    @property
    def dummy(self):
        return self.letter == ""

    def column_net(self, column):
        return self.nets[self.unit.column_terminal(column)]

    def end_net(self, side):
        """Net of the contact column at the left or right end as drawn."""
        last = self.unit.fingers
        column = 0 if (side == "left") != self.flipped else last
        return self.column_net(column)

    def column_x(self, column):
        centre = self.unit.column_centre(column)
        return self.x + (self.unit.width - centre if self.flipped else centre)

    def gate_lefts(self):
        unit = self.unit
        lefts = [unit.gate_left(finger) for finger in range(unit.fingers)]
        if self.flipped:
            lefts = [unit.width - left - unit.l_nm for left in lefts]
        return sorted(self.x + left for left in lefts)


@dataclass
class Tiling:
    array: Array
    rows: list
    shared: list

    def units(self):
        return [placed for row in self.rows for placed in row]

    def instance_name(self, placed):
        letter = placed.letter or "DUM"
        return f"{letter}_{placed.row}_{placed.column}"


def _end_nets(unit, nets, flipped):
    left = nets[unit.column_terminal(0)]
    right = nets[unit.column_terminal(unit.fingers)]
    return (right, left) if flipped else (left, right)


def tile(array):
    """Places every unit and dummy of the array, row by row, in nm."""
    if not array.segments:
        raise ValueError(f"array {array.name}: no pattern")
    for letter, device in array.devices.items():
        if len(letter) != 1 or not ("A" <= letter <= "Z"):
            raise ValueError(f"array {array.name}: device letter {letter!r} is not one upper-case letter")
        if isinstance(device, Device) and device.unit.fingers < 2:
            raise ValueError(f"array {array.name}: device {letter} needs two fingers or more, "
                             f"for a strap slot of its gate")
    if len({isinstance(device.unit, Mos) for device in array.devices.values()}) > 1:
        raise ValueError(f"{array.name}: resistors and transistors in one array")
    grids = [patterns.parse(segment, array.devices) for segment in array.segments]
    if len({len(grid) for grid in grids}) > 1:
        raise ValueError(f"array {array.name}: segments differ in their number of rows")

    rows, shared = [], []
    for r in range(len(grids[0])):
        sequence = []
        for s, grid in enumerate(grids):
            letters = grid[r]
            first = array.devices[letters[0]].unit
            sequence.append(("", first.dummy(), s))
            sequence.extend((letter, array.devices[letter].unit, s) for letter in letters)
            last = array.devices[letters[-1]].unit
            sequence.append(("", last.dummy(), s))
        place = _place_row if isinstance(sequence[0][1], Mos) else _place_resistor_row
        row, joins = place(array, sequence, r)
        rows.append(row)
        shared.append(joins)
    return Tiling(array, rows, shared)


def _orient(array, sequence):
    """Flips that share the most diffusion contacts between neighbouring units.

    A dynamic programme over the row with two states a unit (as drawn or
    mirrored); ties keep a unit as drawn.
    """
    best = []
    for index, (letter, unit, _) in enumerate(sequence):
        if not letter:
            best.append(None)
            continue
        nets = array.devices[letter].nets
        previous = best[index - 1] if index else None
        before = sequence[index - 1] if index else None
        states = {}
        for flipped in (False, True):
            left, _ = _end_nets(unit, nets, flipped)
            options = []
            if previous:
                prev_unit = before[1]
                for prev_flipped, (score, path) in previous.items():
                    prev_nets = array.devices[before[0]].nets
                    _, prev_right = _end_nets(prev_unit, prev_nets, prev_flipped)
                    gain = int(prev_unit.shares_with(unit) and prev_right == left)
                    options.append((score + gain, -sum(path) - flipped, path + [flipped]))
            else:
                options.append((0, -int(flipped), [flipped]))
            score, _, path = max(options, key=lambda option: (option[0], option[1]))
            states[flipped] = (score, path)
        best.append(states)
    flips = {}
    index = len(sequence) - 1
    while index >= 0:
        if best[index] is None:
            index -= 1
            continue
        _, path = max(best[index].values(), key=lambda state: (state[0], -sum(state[1])))
        for offset, flipped in enumerate(reversed(path)):
            flips[index - offset] = flipped
        index -= len(path)
    return flips


def _place_row(array, sequence, r):
    flips = _orient(array, sequence)
    placed = []
    for index, (letter, unit, segment) in enumerate(sequence):
        if letter:
            nets = array.devices[letter].nets
            placed.append(Placed(letter, unit, r, index, segment, 0, flips[index], nets))
        else:
            placed.append(Placed("", unit, r, index, segment, 0, False, None))

    # dummies take the net of the unit they face and the bulk net outside
    for index, item in enumerate(placed):
        if not item.dummy:
            continue
        after = placed[index + 1] if index + 1 < len(placed) else None
        if after is not None and not after.dummy and after.segment == item.segment:
            inner = after.end_net("left")
        else:
            inner = placed[index - 1].end_net("right")
            item.flipped = True
        item.nets = {"s": array.bulk, "d": inner, "g": array.bulk}

    joins = []
    x = 0
    for index, item in enumerate(placed):
        if index:
            before = placed[index - 1]
            share = before.unit.shares_with(item.unit) and \
                before.end_net("right") == item.end_net("left")
            joins.append(share)
            if share:
                x += before.unit.width - before.unit.end_width
            else:
                x += before.unit.width + before.unit.space
        item.x = x
    return placed, joins


def _place_resistor_row(array, sequence, r):
    placed, x = [], 0
    for index, (letter, unit, segment) in enumerate(sequence):
        nets = array.devices[letter].nets if letter else {"a": array.bulk, "b": array.bulk}
        placed.append(Placed(letter, unit, r, index, segment, x, False, nets))
        x += unit.width + unit.space
    return placed, [False] * (len(placed) - 1)
