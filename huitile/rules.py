import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    section: str
    value: int
    about: str


def _rule(name, section, value, about):
    return Rule(name, section, value, about)


GRID = _rule("grid", "3.1", 5, "drawing grid")

ACTIV_SPACE = _rule("Act.b", "5.5", 210, "Activ space or notch")
GATE_WIDTH = _rule("Gat.a", "5.8", 130, "GatPoly width")
GATE_SPACE = _rule("Gat.b", "5.8", 180, "GatPoly space or notch")
GATE_ACTIV_SPACE = _rule("Gat.d", "5.8", 70, "GatPoly space to Activ")
GATE_ENDCAP = _rule("Gat.c", "5.8", 180, "GatPoly extension over Activ")
PSD_ENCLOSURE = _rule("pSD.c1", "5.10", 30, "pSD enclosure of P+Activ in PWell")
PSD_WIDTH = _rule("pSD.a", "5.10", 310, "pSD width")
PSD_GATE_SPACE = _rule("pSD.j", "5.10", 300, "pSD space to NFET gate")
CONT_SIZE = _rule("Cnt.a", "5.14", 160, "Cont width")
CONT_SPACE = _rule("Cnt.b", "5.14", 180, "Cont space")
CONT_ACTIV_ENCLOSURE = _rule("Cnt.c", "5.14", 70, "Activ enclosure of Cont")
CONT_GATE_ENCLOSURE = _rule("Cnt.d", "5.14", 70, "GatPoly enclosure of Cont")
GATE_CONT_ACTIV_SPACE = _rule("Cnt.e", "5.14", 140, "Cont on GatPoly space to Activ")
ACTIV_CONT_GATE_SPACE = _rule("Cnt.f", "5.14", 110, "Cont on Activ space to GatPoly")
METAL1_WIDTH = _rule("M1.a", "5.16", 160, "Metal1 width")
METAL1_SPACE = _rule("M1.b", "5.16", 180, "Metal1 space or notch")
METAL1_ENDCAP = _rule("M1.c1", "5.16", 50, "Metal1 endcap enclosure of Cont")
METAL2_WIDTH = _rule("M2.a", "5.17", 200, "Metal2 width")
METAL2_SPACE = _rule("M2.b", "5.17", 210, "Metal2 space or notch")
METAL2_AREA = _rule("M2.d", "5.17", 0.144, "Metal2 area in um2")
METAL3_WIDTH = _rule("M3.a", "5.17", 200, "Metal3 width")
METALN_SPACE = _rule("Mn.b", "5.17", 210, "Metal2 to Metal5 space or notch")
METALN_AREA = _rule("Mn.d", "5.17", 0.144, "Metal2 to Metal5 area in um2")
METAL_WIDE_SPACE = _rule("M3.e", "5.17", 240, "Metal2 to Metal5 space beside a line wider than 0.39 um")
VIA1_SIZE = _rule("V1.a", "5.19", 190, "Via1 width")
VIA1_SPACE = _rule("V1.b", "5.19", 220, "Via1 space")
VIA1_METAL1_ENCLOSURE = _rule("V1.c", "5.19", 10, "Metal1 enclosure of Via1")
VIA1_METAL1_ENDCAP = _rule("V1.c1", "5.19", 50, "Metal1 endcap enclosure of Via1")
VIA1_ARRAY_SPACE = _rule("V1.b1", "5.19", 290, "Via1 space in an array of more than 3 by 3")
VIA2_SIZE = _rule("V2.a", "5.20", 190, "Via2 width")
VIA2_SPACE = _rule("V2.b", "5.20", 220, "Via2 space")
VIA2_ARRAY_SPACE = _rule("V2.b1", "5.20", 290, "Via2 space in an array of more than 3 by 3")
VIA_METAL_ENCLOSURE = _rule("M2.c", "5.17", 5, "Metal2 and Metal3 enclosure of Via1 and Via2")
VIA_METAL_ENDCAP = _rule("M2.c1", "5.17", 50, "Metal2 and Metal3 endcap enclosure of Via1 and Via2")
LATCHUP_DISTANCE = _rule("LU.b", "7.2", 20000, "N+Activ in PWell to a pSD-PWell tie")
WELL_LATCHUP_DISTANCE = _rule("LU.a", "7.2", 20000, "P+Activ in NWell to an nSD-NWell tie")
TIE_REACH = _rule("LU.d1", "7.2", 6000, "substrate tie Activ beyond Cont")
WELL_TIE_REACH = _rule("LU.d", "7.2", 6000, "NWell tie Activ beyond Cont")
NWELL_TIE_ENCLOSURE = _rule("NW.e", "5.1", 240, "NWell enclosure of an NWell tie in N+Activ")
NWELL_PACTIV_ENCLOSURE = _rule("NW.c", "5.1", 310, "NWell enclosure of P+Activ")
PSD_NACTIV_SPACE = _rule("pSD.d1", "5.10", 30, "pSD space to N+Activ in NWell")
EXTBLOCK_SPACE = _rule("EXTB.b", "5.12", 310, "EXTBlock space or notch")
SALBLOCK_SPACE = _rule("Sal.b", "5.13", 420, "SalBlock space or notch")
RPPD_WIDTH = _rule("Rppd.a", "6.3", 500, "rppd GatPoly width")
RPPD_LENGTH = _rule("Rppd.e", "6.3", 500, "rppd SalBlock length")

# head region above the Activ of a unit, heights from the top of its Activ
# The poly bar starts where the PCell ends its fingers (Gat.c), so the two abut.
BAR_POLY_BOTTOM = GATE_ENDCAP.value
BAR_CONT = (BAR_POLY_BOTTOM + CONT_GATE_ENCLOSURE.value,
            BAR_POLY_BOTTOM + CONT_GATE_ENCLOSURE.value + CONT_SIZE.value)
BAR_POLY = (BAR_POLY_BOTTOM, BAR_CONT[1] + CONT_GATE_ENCLOSURE.value)
BAR_METAL = (BAR_CONT[0] - METAL1_ENDCAP.value, BAR_CONT[1] + METAL1_ENDCAP.value)
BAR_VIA = ((BAR_METAL[0] + BAR_METAL[1] - VIA1_SIZE.value) // 2,
           (BAR_METAL[0] + BAR_METAL[1] + VIA1_SIZE.value) // 2)

# Via1 cuts along a contact column stay this far inside the ends of its
# Metal1 strip, the upper margin large enough that a drain strap ends at the
# Metal2 space below the gate strap that starts above it.
STRIP_VIA = (VIA1_METAL1_ENDCAP.value,
             max(VIA1_METAL1_ENDCAP.value,
                 METAL2_SPACE.value + 2 * VIA_METAL_ENDCAP.value - BAR_VIA[0]))

# rppd PCell geometry: the space between the legs of a bend (its ps), the
# reach of its SalBlock and EXTBlock beside the body, and its contact head
# beyond each end of the body, Metal1 from 130 to 430 nm and 20 nm inside
# the edges of the body
RPPD_BEND_SPACE = 180
RPPD_BLOCK_EXTENSION = 200
RPPD_END_EXTENSION = 610
RPPD_HEAD_METAL = (130, 430)
RPPD_HEAD_METAL_INSET = 20

# house clearances, each wider than the rule it keeps
CHANNEL_GAP_TOP = BAR_POLY[1] + 120         # first Metal3 track above the poly bar
CHANNEL_GAP_BOTTOM = GATE_ENDCAP.value + 240  # first Metal3 track below the fingers
ROW_GAP = 400                                 # Metal2 strap ends of two rows, M2.b plus endcaps
TRUNK_MARGIN = 500                            # trunks beside the outer contact columns, M2.b
RING_CLEARANCE = 300                          # ring to the outermost wire, which is Metal2 or Metal3
MATCHED_SPACE = 1000                          # two nets of a matched pair side by side, against coupling
RING_WIDTH = 400                              # tie Activ, at least Cnt.a plus twice Cnt.c
RING_CONT_SPACE = CONT_SPACE.value + 20
RESISTOR_CHANNEL_GAP = RPPD_END_EXTENSION + 90  # first Metal3 track beyond a resistor's contact head

# The finger width under which the PCell moves its contacts to the corner
# and under which an off-grid value loses the contacts without a warning.
NARROW_FINGER = CONT_SIZE.value + 2 * CONT_ACTIV_ENCLOSURE.value
NARROW_FINGER_STEP = 10
MIN_FINGER = _rule("Act.a", "5.5", 150, "Activ width")

# Current limits of "SG13G2 Process Specification", section 2.15, are
# given for 11 years at 105 degC. Black's equation with an activation energy
# of 0.9 eV and a current exponent of 2 halves them at 125 degC.
DERATE_125C = 0.5
METAL_NARROW_MAX_UA = {"Metal1": 360, "Metal2": 600, "Metal3": 600}
METAL_NARROW_UPTO = {"Metal1": 360, "Metal2": 300, "Metal3": 300}
METAL_DENSITY_UA_PER_UM = {"Metal1": 1000, "Metal2": 2000, "Metal3": 2000}
VIA_MAX_UA = 400


def snap(value, grid=GRID.value):
    return int(round(value / grid)) * grid


def ceil_grid(value, grid=GRID.value):
    return int(math.ceil(round(value / grid, 6))) * grid


def track_width(layer, current_ua):
    """Least width in nm of a wire on layer that carries current_ua at 125 degC."""
    if current_ua < 0:
        raise ValueError(f"current must not be negative, got {current_ua} uA")
    minimum = METAL1_WIDTH.value if layer == "Metal1" else METAL2_WIDTH.value
    if current_ua <= METAL_NARROW_MAX_UA[layer] * DERATE_125C:
        return minimum
    density = METAL_DENSITY_UA_PER_UM[layer] * DERATE_125C
    return ceil_grid(max(METAL_NARROW_UPTO[layer] + GRID.value, 1000 * current_ua / density))


def via_count(current_ua):
    """Least number of Via1 or Via2 cuts that carry current_ua at 125 degC."""
    if current_ua < 0:
        raise ValueError(f"current must not be negative, got {current_ua} uA")
    return max(1, math.ceil(round(current_ua / (VIA_MAX_UA * DERATE_125C), 6)))
