from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

from huitile import rules


def to_nm(name, value):
    """Reads a size in um (a number, or a string with an optional u) as whole nm."""
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a size in um, got {value!r}")
    text = value.strip() if isinstance(value, str) else repr(value)
    if text.endswith("u"):
        text = text[:-1]
    try:
        size = Decimal(text) * 1000
    except InvalidOperation:
        raise ValueError(f"{name} must be a size in um, got {value!r}") from None
    if not size.is_finite() or size != size.to_integral_value():
        raise ValueError(f"{name} = {value!r} is off the {rules.GRID.value} nm grid")
    nm = int(size)
    if nm % rules.GRID.value:
        raise ValueError(f"{name} = {value!r} is off the {rules.GRID.value} nm grid")
    return nm


def um_string(nm):
    text = format(Decimal(nm) / 1000, "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text + "u"


def whole_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a positive whole number, got {value!r}")
    return value


@dataclass(frozen=True)
class Mos:
    """One MOS PCell instance: w is the total width, fingers the PCell's ng."""

    kind: str
    w_nm: int
    l_nm: int
    fingers: int

    pcell = None
    model = None
    prefix = "XM"
    terminals = ("d", "g", "s")

    @classmethod
    def make(cls, w, l, fingers):
        fingers = whole_count("fingers", fingers)
        w_nm = to_nm("w", w)
        l_nm = to_nm("l", l)
        if l_nm < rules.GATE_WIDTH.value:
            raise ValueError(f"l = {um_string(l_nm)} is under the least length "
                             f"{um_string(rules.GATE_WIDTH.value)} ({rules.GATE_WIDTH.name})")
        if w_nm % fingers:
            raise ValueError(f"w = {um_string(w_nm)} does not split into {fingers} whole-nm fingers")
        finger = w_nm // fingers
        if finger % rules.GRID.value:
            raise ValueError(f"finger width w/fingers = {finger} nm is off the {rules.GRID.value} nm grid")
        if finger < rules.MIN_FINGER.value:
            raise ValueError(f"finger width w/fingers = {um_string(finger)} is under the least "
                             f"{um_string(rules.MIN_FINGER.value)} ({rules.MIN_FINGER.name})")
        if finger < rules.NARROW_FINGER and finger % rules.NARROW_FINGER_STEP:
            raise ValueError(f"finger width w/fingers = {um_string(finger)} is under "
                             f"{um_string(rules.NARROW_FINGER)} and no multiple of "
                             f"{rules.NARROW_FINGER_STEP} nm, where the PCell drops its contacts")
        return cls(cls.kind_name, w_nm, l_nm, fingers)

    @property
    def finger_nm(self):
        return self.w_nm // self.fingers

    def pcell_params(self):
        return {"w": um_string(self.w_nm), "l": um_string(self.l_nm), "ng": str(self.fingers)}

    def netlist_line(self, name, drain, gate, source, bulk):
        return (f"{self.prefix}{name} {drain} {gate} {source} {bulk} {self.model} "
                f"w={um_string(self.w_nm)} l={um_string(self.l_nm)} ng={self.fingers} m=1")

    def with_fingers(self, fingers):
        return type(self).make(um_string(self.finger_nm * fingers), um_string(self.l_nm), fingers)

    def dummy(self):
        return self.with_fingers(1)

    # geometry of the PCell, x from the left end of its Activ

    @property
    def gate_contact_space(self):
        if self.finger_nm < rules.NARROW_FINGER:
            return rules.CONT_ACTIV_ENCLOSURE.value + rules.GATE_ACTIV_SPACE.value
        return rules.ACTIV_CONT_GATE_SPACE.value

    @property
    def pitch(self):
        return rules.CONT_SIZE.value + 2 * self.gate_contact_space + self.l_nm

    @property
    def space(self):
        return rules.ACTIV_SPACE.value

    @property
    def end_width(self):
        return rules.CONT_SIZE.value + 2 * rules.CONT_ACTIV_ENCLOSURE.value

    @property
    def width(self):
        return self.end_width + self.fingers * self.pitch

    def column_centre(self, column):
        return self.end_width // 2 + column * self.pitch

    def gate_left(self, finger):
        return (rules.CONT_ACTIV_ENCLOSURE.value + rules.CONT_SIZE.value
                + self.gate_contact_space + finger * self.pitch)

    def column_terminal(self, column):
        return "s" if column % 2 == 0 else "d"

    def shares_with(self, other):
        return (type(self) is type(other) and self.finger_nm == other.finger_nm
                and self.l_nm == other.l_nm)


class Nmos(Mos):
    kind_name = "nmos"
    pcell = "nmos"
    model = "sg13_lv_nmos"


class Pmos(Mos):
    kind_name = "pmos"
    pcell = "pmos"
    model = "sg13_lv_pmos"


@dataclass(frozen=True)
class Rppd:
    """One rppd PCell instance; l is the PCell's own l, also for a bent resistor."""

    w_nm: int
    l_nm: int
    bends: int

    pcell = "rppd"
    model = "rppd"
    prefix = "XR"
    terminals = ("a", "b")

    @classmethod
    def make(cls, w, l, bends=0):
        w_nm = to_nm("w", w)
        l_nm = to_nm("l", l)
        if isinstance(bends, bool) or not isinstance(bends, int) or bends < 0:
            raise ValueError(f"bends must be a whole number of 0 or more, got {bends!r}")
        if w_nm < rules.RPPD_WIDTH.value:
            raise ValueError(f"w = {um_string(w_nm)} is under the least rppd width "
                             f"{um_string(rules.RPPD_WIDTH.value)} ({rules.RPPD_WIDTH.name})")
        if l_nm < rules.RPPD_LENGTH.value:
            raise ValueError(f"l = {um_string(l_nm)} is under the least rppd length "
                             f"{um_string(rules.RPPD_LENGTH.value)} ({rules.RPPD_LENGTH.name})")
        return cls(w_nm, l_nm, bends)

    def pcell_params(self):
        return {"w": um_string(self.w_nm), "l": um_string(self.l_nm), "b": str(self.bends)}

    def netlist_line(self, name, plus, minus, substrate):
        return (f"{self.prefix}{name} {plus} {minus} {substrate} {self.model} "
                f"w={um_string(self.w_nm)} l={um_string(self.l_nm)} b={self.bends} m=1")

    def dummy(self):
        return self

    def shares_with(self, other):
        return False

    # geometry of the PCell, x from the left edge of its first leg and y from
    # the lower end of its body

    @property
    def legs(self):
        if self.bends > 1:
            raise ValueError(f"rppd with {self.bends} bends: the tiler draws rppd units with "
                             f"no bend or one bend")
        return self.bends + 1

    @property
    def width(self):
        return self.legs * self.w_nm + (self.legs - 1) * rules.RPPD_BEND_SPACE

    @property
    def height(self):
        return self.l_nm + (self.legs - 1) * self.w_nm

    @property
    def space(self):
        return max(rules.EXTBLOCK_SPACE.value, rules.SALBLOCK_SPACE.value) + 2 * rules.RPPD_BLOCK_EXTENSION

    def heads(self):
        """Terminal, centre x and end of the body (bottom or top) of each contact head."""
        second = self.width - self.w_nm // 2
        return [("a", self.w_nm // 2, "bottom"),
                ("b", second, "top" if self.legs == 1 else "bottom")]


def nmos(w, l, fingers):
    return Nmos.make(w, l, fingers)


def pmos(w, l, fingers):
    return Pmos.make(w, l, fingers)


def rppd(w, l, bends=0):
    return Rppd.make(w, l, bends)
