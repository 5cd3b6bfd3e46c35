import math
import re

import numpy as np
import pytest

from blocks import ifamp
from huitile import coresim, gmid, handcalc, isolation, spice
from scripts import drivers, sizing

SIZES = ifamp.sizes()
WIRING = SIZES["wiring_fF"]
DECKS = {"ac": ["gain_db", "f3db_ghz"], "noise": ["vn_nv"], "current": ["enabled_ma", "disabled_ma"]}
CHOSEN = drivers.subcircuit(drivers.load())

# the core's gate nets joined to EN and ENB, so the block is the core that coresim simulates
PASSING = "\n".join([".subckt ifamp_drivers en enb eno enbo vcas vss", "veno eno en 0", "venbo enbo enb 0",
                     ".ends ifamp_drivers"])

SWEEP = "ac dec 50 1e8 2e10"
EDGE = "let edge = gain[0] - 3"
POLE_GHZ = 1.5
SECOND_POLE_GHZ = 20
STAGE_OHM = 1e3
STAGE_GAIN = 3

# 12 kOhm from VDD to the ENB gate net draws 0.1 mA while ENBO is low (enabled),
# and 24 kOhm to the EN gate net 0.05 mA while ENO is low (disabled)
PLANTED = ("rplantb vdd enb 12k", "rplant vdd en 24k")


def deck(name):
    return f"benches/{name}.sp"


def bench(tmp_path, name, netlists, process="tt", temp=27, folder=None, path=None):
    return spice.bench(path or deck(name), netlists, process, temp, tmp_path / (folder or name), DECKS[name])


def block(tmp_path, name, driver=CHOSEN, elements=()):
    path = tmp_path / f"{name}.spice"
    path.write_text(isolation.block(SIZES, driver, elements=elements))
    return path


def poles(tmp_path, name, first_ghz, second_ghz):
    """An ifamp of ideal stages: a transconductance into an RC for each pole, outputs in antiphase."""
    def farads(ghz):
        return 1 / (2 * math.pi * STAGE_OHM * ghz * 1e9)

    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([
        ".subckt ifamp inp inm outp outm en enb ibias vdd vss",
        "rbias ibias vss 1k",
        f"gfirst vss first inp inm {STAGE_GAIN / STAGE_OHM}",
        f"rfirst first vss {STAGE_OHM}",
        f"cfirst first vss {farads(first_ghz):.6e}",
        f"gsecond vss second first vss {1 / STAGE_OHM}",
        f"rsecond second vss {STAGE_OHM}",
        f"csecond second vss {farads(second_ghz):.6e}",
        "eoutp outp vss second vss 0.5",
        "eoutm outm vss second vss -0.5",
        ".ends ifamp"]) + "\n")
    return path


def two_pole_edge(reference_hz, first_ghz, second_ghz):
    """Where two real poles take the gain 3 dB below its value at reference_hz, by bisection."""
    def loss(hz):
        return sum(10 * math.log10(1 + (hz / (ghz * 1e9)) ** 2) for ghz in (first_ghz, second_ghz))

    low, high = reference_hz, 1e12
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if loss(middle) - loss(reference_hz) < 3 else (low, middle)
    return low / 1e9


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    base = tmp_path_factory.mktemp("core")
    return {corner: coresim.corner_figures(SIZES, process, temp, str(base / corner), wiring=WIRING)
            for corner, (process, temp) in (("tt", ("tt", 27)), ("ss_hot", ("ss", 125)))}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_form(name):
    with open(deck(name)) as handle:
        text = handle.read()
    assert "\nxdut inp inm outp outm en enb ibias vdd 0 ifamp\n" in text
    assert not re.search(r"^\s*\.(lib|include|model)\b", text, re.M | re.I)
    assert re.search(rf"\bibias={SIZES['ibias_ua']:g}u\b", text)
    assert re.search(r"\bcload=50f\b", text) and text.count("{cload}") == 2
    assert "\nset num_threads=1\n" in text
    assert sorted(re.findall(r'^\s*echo "(\w+) = ', text, re.M)) == sorted(DECKS[name])


# ac

def test_ac_reads_the_edge_against_100_mhz(tmp_path):
    # 1.5 GHz and 20 GHz: 1.495 GHz against 100 MHz, 2.045 GHz against the 1 GHz gain
    netlist = poles(tmp_path, "poles", POLE_GHZ, SECOND_POLE_GHZ)
    figures = bench(tmp_path, "ac", [netlist])
    true_edge = two_pole_edge(1e8, POLE_GHZ, SECOND_POLE_GHZ)
    late_edge = two_pole_edge(1e9, POLE_GHZ, SECOND_POLE_GHZ)
    assert true_edge == pytest.approx(1.495, abs=0.001) and late_edge == pytest.approx(2.045, abs=0.001)
    assert figures["f3db_ghz"] == pytest.approx(true_edge, rel=0.005)
    assert figures["f3db_ghz"] < 2
    at_band = 20 * math.log10(STAGE_GAIN) - 10 * math.log10(
        (1 + (1 / POLE_GHZ) ** 2) * (1 + (1 / SECOND_POLE_GHZ) ** 2))
    assert figures["gain_db"] == pytest.approx(at_band, abs=0.01)

    # the same search begun at 1 GHz passes the specification's 2 GHz row
    with open(deck("ac")) as handle:
        text = handle.read()
    assert text.count(SWEEP) == 1 and text.count(EDGE) == 1
    late = tmp_path / "late.sp"
    late.write_text(text.replace(SWEEP, "ac dec 50 1e9 2e10"))
    figures = bench(tmp_path, "ac", [netlist], folder="late", path=late)
    assert figures["f3db_ghz"] == pytest.approx(late_edge, rel=0.005)
    assert figures["f3db_ghz"] > 2


@pytest.mark.parametrize("pole_ghz", [2.5, 19.5])
def test_ac_reads_a_lone_pole(tmp_path, pole_ghz):
    netlist = poles(tmp_path, "poles", pole_ghz, 1e4)
    figures = bench(tmp_path, "ac", [netlist])
    assert figures["f3db_ghz"] == pytest.approx(two_pole_edge(1e8, pole_ghz, 1e4), rel=0.005)


def test_ac_without_a_fall_inside_the_sweep_fails(tmp_path):
    # a lone pole at 21 GHz leaves the gain within 3 dB up to 20 GHz
    with pytest.raises(RuntimeError, match="f3db_ghz"):
        bench(tmp_path, "ac", [poles(tmp_path, "poles", 21, 1e4)])


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_ac_against_coresim(tmp_path, core, corner):
    process, temp = gmid.CORNERS[corner]
    figures = bench(tmp_path, "ac", [block(tmp_path, "core", PASSING)], process, temp)
    assert figures["gain_db"] == pytest.approx(core[corner]["gain_db"], abs=0.1)
    assert figures["f3db_ghz"] == pytest.approx(core[corner]["f3db_hz"] / 1e9, rel=0.02)


# noise

@pytest.mark.parametrize("corner", ["tt", SIZES["worst_corner"]])
def test_noise_against_the_hand_estimate(tmp_path, corner):
    process, temp = gmid.CORNERS[corner]
    resistance = sizing.resistance(SIZES["load"], temp, str(tmp_path / "rppd"))
    estimate = handcalc.estimate(SIZES, gmid.load("nmos", corner), temp, resistance, WIRING)
    figures = bench(tmp_path, "noise", [block(tmp_path, "block")], process, temp)
    assert figures["vn_nv"] == pytest.approx(estimate["noise_nv"], rel=0.15)


def test_noise_of_a_known_resistor(tmp_path):
    # a transconductance of 1 mS into 1 kOhm at each output and 1 kOhm in series with INP:
    # 4kT of each load and gm^2 R^2 of the series resistor, over the gain of 2 (4.99 nV/rtHz at 27 degC)
    path = tmp_path / "resistors.spice"
    path.write_text("\n".join([
        ".subckt ifamp inp inm outp outm en enb ibias vdd vss",
        "rbias ibias vss 1k",
        "rseries inp inner 1k",
        "gp vss outp inner inm 1m",
        "rp outp vss 1k",
        "gm outm vss inner inm 1m",
        "rm outm vss 1k",
        ".ends ifamp"]) + "\n")
    four_kt = 4 * 1.380649e-23 * 300.15 * 1e3
    expected = math.sqrt(four_kt * (1 + 2 / 2 ** 2)) * 1e9
    assert bench(tmp_path, "noise", [path])["vn_nv"] == pytest.approx(expected, rel=0.01)


# current

def test_current_against_the_hand_figure_and_coresim(tmp_path, core):
    ratio = SIZES["tail"]["units"] // SIZES["bias"]["units"]
    assert ratio == 24
    hand = SIZES["ibias_ua"] * 1e-3 * (ratio + 1)
    figures = bench(tmp_path, "current", [block(tmp_path, "block")])
    for state in ("enabled_ma", "disabled_ma"):
        assert figures[state] == pytest.approx(hand, rel=0.1)
        assert figures[state] == pytest.approx(core["tt"][state], rel=0.01)


def test_current_of_each_state(tmp_path):
    clean = bench(tmp_path, "current", [block(tmp_path, "clean")], folder="clean")
    planted = bench(tmp_path, "current", [block(tmp_path, "planted", elements=PLANTED)], folder="planted")
    assert planted["enabled_ma"] - clean["enabled_ma"] == pytest.approx(0.1, abs=0.005)
    assert planted["disabled_ma"] - clean["disabled_ma"] == pytest.approx(0.05, abs=0.0025)


def test_current_holds_the_bias_branch(tmp_path):
    # a block that takes nothing but the bias current into 1 kOhm reads 91 uA in both states
    path = tmp_path / "bias.spice"
    path.write_text(".subckt ifamp inp inm outp outm en enb ibias vdd vss\nrbias ibias vss 1k\n"
                    "rp outp vss 1meg\nrm outm vss 1meg\n.ends ifamp\n")
    figures = bench(tmp_path, "current", [path])
    assert figures["enabled_ma"] == pytest.approx(SIZES["ibias_ua"] * 1e-3, rel=1e-3)
    assert figures["disabled_ma"] == pytest.approx(SIZES["ibias_ua"] * 1e-3, rel=1e-3)


# failing inputs

@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_without_its_cell_fails(tmp_path, name):
    with pytest.raises(RuntimeError, match=DECKS[name][0]):
        bench(tmp_path, name, [])


@pytest.mark.parametrize("name", sorted(DECKS))
@pytest.mark.parametrize("text", [
    ".subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS\nXM1 OUTP INP\n.ends\n",
    ".subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD\nR1 VDD OUTP 1k\n.ends\n",
    "this is no netlist\n",
])
def test_deck_on_a_garbled_netlist_fails(tmp_path, name, text):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text)
    with pytest.raises(RuntimeError):
        bench(tmp_path, name, [garbled])


@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_on_a_missing_netlist_fails(tmp_path, name):
    with pytest.raises(RuntimeError):
        bench(tmp_path, name, [tmp_path / "missing.spice"])
