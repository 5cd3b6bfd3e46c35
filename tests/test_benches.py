import pytest

from blocks import sweep
from huitile import netlister, primitives, spice
from huitile.tiler import tile
from huitile.units import nmos


def subckt(tmp_path, array):
    path = tmp_path / f"{array.name}.spice"
    path.write_text(netlister.subckt(tile(array)))
    return path


def tail_mirror(pattern):
    # the bench's cell name on another ratio, so the deck runs unchanged
    return primitives.mirror("mirror_1to3_babb_f2", nmos(*sweep.TAIL_UNIT), pattern, sweep.MIRROR)


def run(tmp_path, deck, netlists, figure):
    return spice.bench(deck, netlists, "tt", 27, tmp_path / "run", [figure])[figure]


@pytest.mark.parametrize("pattern, expected", [("BAB", 100 / 3), ("BBABB", 100 / 3), ("BABB", 0)])
def test_mirror_deck_reads_the_ratio(tmp_path, pattern, expected):
    # 1:2 gives 2/3 of the 1:3 current and 1:4 gives 4/3, so both print 33.3 %
    error = run(tmp_path, "benches/mirror.sp", [subckt(tmp_path, tail_mirror(pattern))], "ratio_error_pct")
    assert error == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("planted", ["1m", "-1m"])
def test_pair_deck_reads_a_planted_offset(tmp_path, planted):
    netlist = subckt(tmp_path, sweep.CELLS["pair_abba_baab_f2"]())
    with open("benches/pair.sp") as handle:
        text = handle.read()
    assert "xdut da db ga gb s 0 pair_abba_baab_f2" in text
    text = text.replace("xdut da db ga gb", "vplant gap ga " + planted + "\nxdut da db gap gb")
    deck = tmp_path / "planted.sp"
    deck.write_text(text)
    assert run(tmp_path, deck, [netlist], "offset_mv") == pytest.approx(1.0, abs=0.02)


def test_pair_deck_on_the_clean_schematic(tmp_path):
    netlist = subckt(tmp_path, sweep.CELLS["pair_abba_baab_f2"]())
    assert run(tmp_path, "benches/pair.sp", [netlist], "offset_mv") < 0.001


def test_bench_without_its_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ratio_error_pct"):
        run(tmp_path, "benches/mirror.sp", [], "ratio_error_pct")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt mirror_1to3_babb_f2 DA DB S VSS\nXM1 DA DA S\n.ends\n")
    with pytest.raises(RuntimeError):
        run(tmp_path, "benches/mirror.sp", [garbled], "ratio_error_pct")


def test_no_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        spice.header("tt", 27)
