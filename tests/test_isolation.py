import re

import pytest

from blocks import ifamp
from huitile import isolation, spice
from scripts import drivers

SIZES = ifamp.sizes()
DECK = "benches/isolation.sp"
FIGURES = ["outp_db", "outm_db"]
AT_1GHZ = ["outp_1ghz_db", "outm_1ghz_db"]
PROCESS, TEMP = "ss", 125
CHOSEN = drivers.subcircuit(drivers.load())
WEAK = drivers.subcircuit(drivers.WEAK, ignore_layout=True)
PLANTED = (("x1", "enb", 2.0),)
TWIN = (("x1", "enb", 2.0), ("x2", "enb", 2.0))

# a series 10 pF and 10 uH from XA to OUTP couples as 1/f over the band
# (resonance near 16 MHz), so its isolation is least at the low edge
FALLING = ("cfall x1 mid 10p", "lfall mid outp 10u")


def block(tmp_path, name, couplings=(), driver=CHOSEN, elements=()):
    path = tmp_path / f"{name}.spice"
    path.write_text(isolation.block(SIZES, driver, couplings, elements=elements))
    return path


def bench(tmp_path, netlists, name="bench"):
    return spice.bench(DECK, netlists, PROCESS, TEMP, tmp_path / name, FIGURES)


def second(tmp_path, netlist, name="second"):
    frequency, difference = isolation.reference(netlist, PROCESS, TEMP, tmp_path / name, SIZES["ibias_ua"])
    return frequency, difference, isolation.least(frequency, difference)


def test_deck_form():
    with open(DECK) as handle:
        text = handle.read()
    assert "\nxdut inp inm outp outm en enb ibias vdd 0 ifamp\n" in text
    assert not re.search(r"^\s*\.(lib|include|model)\b", text, re.M | re.I)
    assert re.search(rf"\bibias={SIZES['ibias_ua']:g}u\b", text)
    assert re.search(r"\bcload=50f\b", text) and text.count("{cload}") == 2
    assert text.count("ac lin 16 0.5e9 2e9") == 2


def test_sixth_point_is_1_ghz():
    with open(DECK) as handle:
        text = handle.read()
    sweeps = re.findall(r"^ac lin (\d+) (\S+) (\S+)$", text, re.M)
    assert len(set(sweeps)) == 1
    points, start, stop = int(sweeps[0][0]), float(sweeps[0][1]), float(sweeps[0][2])
    assert start + 5 * (stop - start) / (points - 1) == pytest.approx(1e9, rel=1e-12)
    for output, side in (("outp", "p"), ("outm", "m")):
        assert f"let {output}_1ghz_db = {{$enabled}}.enabled_{side}[5] - disabled_{side}[5]" in text


def test_symmetric_core_reads_over_100_db(tmp_path):
    figures = bench(tmp_path, [block(tmp_path, "clean")])
    assert min(figures.values()) > 100
    with open(tmp_path / "bench" / "run.sp.out") as handle:
        printed = spice.FIGURE.findall(handle.read())
    assert sorted(name for name, _ in printed) == sorted(FIGURES + AT_1GHZ)


@pytest.mark.xfail(strict=True, reason="known miss: the plan's 45.8 dB was read on the second-cut core; the core "
                   "sized at 0.68 V reads 46.5 dB at each output with the 0.5 um driver")
def test_planted_enb_coupling_with_the_plans_driver(tmp_path):
    # a 0.5 um driver pmos leaves the planted 2 fF just under 46 dB
    planted = bench(tmp_path, [block(tmp_path, "planted", PLANTED, WEAK)], "planted")
    twin = bench(tmp_path, [block(tmp_path, "twin", TWIN, WEAK)], "twin")
    assert 45 < planted["outp_db"] < 46 and 45 < planted["outm_db"] < 46
    assert min(twin.values()) > 100


def test_planted_enb_coupling_with_the_chosen_drivers(tmp_path):
    # the chosen last inverter holds ENB hard enough that the planted 2 fF
    # stays over 46 dB, as the drivers script reads it on its own deck
    planted = bench(tmp_path, [block(tmp_path, "planted", PLANTED)], "planted")
    twin = bench(tmp_path, [block(tmp_path, "twin", TWIN)], "twin")
    script = drivers.isolation(SIZES, PROCESS, TEMP, drivers.CASES["planted"], str(tmp_path / "script"),
                               record=drivers.load())
    assert 46 < planted["outp_db"] < 70 and 46 < planted["outm_db"] < 70
    assert planted["outp_db"] == pytest.approx(script["outp"], abs=0.1)
    assert planted["outm_db"] == pytest.approx(script["outm"], abs=0.1)
    assert min(twin.values()) > 100


def test_xa_to_outp_against_a_second_simulation(tmp_path):
    netlist = block(tmp_path, "xa_outp", (("x1", "outp", 1.0),))
    figures = bench(tmp_path, [netlist])
    frequency, difference, least = second(tmp_path, netlist)
    for output in ("outp", "outm"):
        assert figures[f"{output}_db"] == pytest.approx(least[output][0], abs=1.0)
        assert least[output][1] == pytest.approx(2e9)
        assert difference[output][0] > least[output][0] + 6
    assert figures["outp_db"] < 70 and figures["outm_db"] > figures["outp_db"] + 2


def test_1_ghz_figures_against_a_one_point_sweep(tmp_path):
    netlist = block(tmp_path, "xa_outp", (("x1", "outp", 1.0),))
    figures = spice.bench(DECK, [netlist], PROCESS, TEMP, tmp_path / "bench", FIGURES + AT_1GHZ)

    # the deck without its 1 GHz lines, swept at 1 GHz alone
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if "1ghz" not in line and not line.startswith("let disabled_")]
    deck = tmp_path / "one_point.sp"
    deck.write_text("\n".join(kept).replace("ac lin 16 0.5e9 2e9", "ac lin 1 1e9 1e9") + "\n")
    one = spice.bench(deck, [netlist], PROCESS, TEMP, tmp_path / "one", FIGURES)

    for output in ("outp", "outm"):
        assert figures[f"{output}_1ghz_db"] == pytest.approx(one[f"{output}_db"], abs=0.001)
        assert figures[f"{output}_1ghz_db"] > figures[f"{output}_db"] + 2
    assert 67 < figures["outp_1ghz_db"] < 70.5


def test_least_at_the_low_edge_against_a_second_simulation(tmp_path):
    netlist = block(tmp_path, "falling", elements=FALLING)
    figures = bench(tmp_path, [netlist])
    frequency, difference, least = second(tmp_path, netlist)
    for output in ("outp", "outm"):
        assert figures[f"{output}_db"] == pytest.approx(least[output][0], abs=1.0)
        assert least[output][1] == pytest.approx(0.5e9)
        assert difference[output][-1] > least[output][0] + 6
    assert max(figures.values()) < 90


def test_deck_without_its_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="outp_db"):
        bench(tmp_path, [])


@pytest.mark.parametrize("text", [
    ".subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS\nXM1 OUTP INP\n.ends\n",
    ".subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD\nR1 VDD OUTP 1k\n.ends\n",
    "this is no netlist\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text)
    with pytest.raises(RuntimeError):
        bench(tmp_path, [garbled])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench(tmp_path, [tmp_path / "missing.spice"])


def test_second_simulation_without_its_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(RuntimeError):
        second(tmp_path, empty)


@pytest.mark.parametrize("drop, low, high", [("0", 100, 200), ("4m", 36, 44)])
def test_driver_supply_off_the_m3_gates(tmp_path, drop, low, high):
    # 4 mV between the M3 gates and the high level of ENB, as 2 ohm of load wiring in VDD
    # would drop, spends the 40 dB row; VCAS keeps the two on one current-free node
    path = block(tmp_path, f"drop_{drop}")
    text = path.read_text().replace("xdrivers en enb eno enbo vdd vss ifamp_drivers",
                                    f"vdrop vdd vcas {drop}\nxdrivers en enb eno enbo vcas vss ifamp_drivers")
    assert "vdrop" in text
    path.write_text(text)
    figures = bench(tmp_path, [path], f"bench_{drop}")
    assert low < min(figures.values()) < high, figures
