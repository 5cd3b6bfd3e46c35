import math

from huitile.units import to_nm

BOLTZMANN = 1.380649e-23
VDS_RANGE = (0.2, 0.6)
VCM = 0.68
CLOAD = 50e-15
FREQUENCY = 1e9
ITERATIONS = 30


def _clip(vds):
    return min(max(vds, VDS_RANGE[0]), VDS_RANGE[1])


def _width_um(size, units=None):
    return to_nm("w", size["w"]) / 1000 * (size["units"] if units is None else units)


def _length_um(size):
    return to_nm("l", size["l"]) / 1000


class _Device:
    """One device at its operating point, looked up in the table by its current density."""

    def __init__(self, table, size, width_um, current, vds):
        self.l = _length_um(size)
        self.width = width_um
        self.current = current
        self.vds = vds
        density = current / width_um
        self.vgs = table.vgs_for(self.l, _clip(vds), "id_w", density)
        self.get = lambda field: table.at(self.l, _clip(vds), self.vgs, field)
        self.gm = self.get("gm_id") * current
        self.vdsat = self.get("vdsat")

    @property
    def margin(self):
        return self.vds - self.vdsat


def estimate(sizes, table, temp, resistance, wiring=None, vdd=1.2):
    """Hand estimates of the core at one corner from the gm/ID table of that corner.

    The table holds devices with their source on the bulk, so the operating
    point leaves out the body effect of the pair and the cascodes. resistance
    is the resistance of one load in ohm, all its units in parallel.
    """
    wiring = wiring or {}
    pair, cascode, tail, bias = sizes["pair"], sizes["cascode"], sizes["tail"], sizes["bias"]
    ibias = sizes["ibias_ua"] * 1e-6

    # bias diode and tail
    diode_vds = 0.6
    for _ in range(ITERATIONS):
        diode = _Device(table, bias, _width_um(bias), ibias, diode_vds)
        diode_vds = diode.vgs
    tail_width = _width_um(tail)
    v_tail, current = 0.3, None
    for _ in range(ITERATIONS):
        density = table.at(_length_um(tail), _clip(v_tail), diode.vgs, "id_w")
        current = density * tail_width
        side = current / 2
        out = vdd - resistance * side
        m1 = _Device(table, pair, _width_um(pair), side, 0.3)
        cas = _Device(table, cascode, _width_um(cascode), side / 2, 0.3)
        v_x = vdd - cas.vgs
        m1 = _Device(table, pair, _width_um(pair), side, v_x - (VCM - m1.vgs))
        cas = _Device(table, cascode, _width_um(cascode), side / 2, out - v_x)
        v_tail = VCM - m1.vgs
    mt = _Device(table, tail, tail_width, current, v_tail)

    # output pole: load, wiring, four cascode drains on and off
    off_cdd = table.at(cas.l, _clip(out - v_x), 0.0, "cdd_w") * _width_um(cascode)
    c_out = (CLOAD + 1e-15 * (wiring.get("out_ground", 0) + 2 * wiring.get("out_couple", 0))
             + 2 * cas.get("cdd_w") * cas.width + 2 * off_cdd)
    pole_out = 1 / (2 * math.pi * resistance * c_out)

    # The pair's output conductance takes a share of its signal current at
    # the X node, where the on cascodes offer 2 gm (their gmb left out).
    g_x = 2 * cas.gm
    gds_pair = m1.get("gds_id") * m1.current
    share = g_x / (g_x + gds_pair)

    # cascode source pole at the X node, the off devices' source junction taken as their drain's
    c_x = (1e-15 * (wiring.get("x_ground", 0) + 2 * wiring.get("x_couple", 0))
           + m1.get("cdd_w") * m1.width + 2 * cas.get("cgg_w") * cas.width + 2 * off_cdd)
    pole_x = (g_x + gds_pair) / (2 * math.pi * c_x)

    dc_gain = m1.gm * resistance * share
    f3db = 1 / math.sqrt(1 / pole_out ** 2 + 1 / pole_x ** 2)
    at_band = dc_gain / math.sqrt((1 + (FREQUENCY / pole_out) ** 2) * (1 + (FREQUENCY / pole_x) ** 2))

    # noise of both sides, input-referred: pair, load, and the cascodes through the X node
    kelvin = temp + 273.15
    pair_noise = m1.get("sid_w") * m1.width
    load_noise = 4 * BOLTZMANN * kelvin / resistance
    leak = (2 * math.pi * FREQUENCY * c_x / g_x) ** 2
    cascode_noise = 2 * cas.get("sid_w") * cas.width * leak
    noise = math.sqrt(2 * (pair_noise + load_noise / share ** 2 + cascode_noise / share ** 2)) / m1.gm

    supply = (current + ibias) * 1e3
    return {
        "gain_db": 20 * math.log10(at_band),
        "f3db_hz": f3db,
        "noise_nv": noise * 1e9,
        "enabled_ma": supply,
        "disabled_ma": supply,
        "tail_ma": current * 1e3,
        "margins_mv": {"tail": 1e3 * mt.margin, "pair": 1e3 * m1.margin, "cascode": 1e3 * cas.margin},
        "nodes_v": {"tail": v_tail, "x": v_x, "out": out},
        "gm_id": {"pair": m1.gm / m1.current, "cascode": cas.gm / cas.current},
    }
