import pytest

from blocks import ifamp
from huitile import core, coresim, isolation, spice

SIZES = ifamp.sizes()
DECK = "benches/plain.sp"
PROCESS, TEMP = "tt", 27


def with_wiring(text):
    values = SIZES["wiring_fF"]
    caps = "".join(f"cw{i} {a} {b} {values[key]:g}f\n" for i, (a, b, key) in enumerate(isolation.WIRING))
    return text.replace(".ends", caps + ".ends", 1)


def cells(tmp_path):
    """The switched core as ifamp and the plain core as ifamp_plain, with the block's ports and wiring."""
    switched = with_wiring(core.netlist(SIZES, name="switched_core")) + (
        ".subckt ifamp inp inm outp outm en enb ibias vdd vss\n"
        "xcore outp outm inp inm en enb ibias vdd vss switched_core\n.ends ifamp\n")
    plain = with_wiring(core.netlist(SIZES, name="plain_core", plain=True)) + (
        ".subckt ifamp_plain inp inm outp outm ibias vdd vss\n"
        "xcore outp outm inp inm vdd 0 ibias vdd vss plain_core\n.ends ifamp_plain\n")
    paths = []
    for name, text in (("switched.spice", switched), ("plain.spice", plain)):
        paths.append(tmp_path / name)
        paths[-1].write_text(text)
    return paths


def gain(tmp_path, netlist, name):
    """The enabled differential gain at 1 GHz of a core subcircuit ifamp, from a deck of its own."""
    folder = tmp_path / name
    folder.mkdir()
    (folder / "core.cir").write_text(netlist)
    deck = "\n".join(["core gain at 1 GHz", spice.header(PROCESS, TEMP).rstrip(), ".include core.cir",
                      coresim.stimulus(SIZES["ibias_ua"], SIZES["wiring_fF"]).rstrip(), ".control",
                      "ac lin 1 1e9 1e9", "let g = db(v(outp) - v(outm))", 'echo "gain_db = $&g"',
                      ".endc", ".end"]) + "\n"
    return spice.run(deck, str(folder), ["gain_db"])["gain_db"]


def test_loss_against_two_separate_runs(tmp_path):
    loss = spice.bench(DECK, cells(tmp_path), PROCESS, TEMP, tmp_path / "bench", ["gain_loss_db"])
    alone = gain(tmp_path, core.netlist(SIZES, plain=True), "plain") - gain(tmp_path, core.netlist(SIZES), "core")
    assert loss["gain_loss_db"] == pytest.approx(alone, abs=0.005)
    assert 0 < loss["gain_loss_db"] < 1


def test_the_same_stage_twice_loses_nothing(tmp_path):
    switched, plain = cells(tmp_path)
    twin = plain.read_text().replace("ifamp_plain", "twin") + (
        ".subckt ifamp inp inm outp outm en enb ibias vdd vss\n"
        "xtwin inp inm outp outm ibias vdd vss twin\n.ends ifamp\n")
    switched.write_text(twin)
    loss = spice.bench(DECK, [switched, plain], PROCESS, TEMP, tmp_path / "bench", ["gain_loss_db"])
    assert abs(loss["gain_loss_db"]) < 1e-6


def test_plain_core_has_no_steering_devices():
    text = core.netlist(SIZES, plain=True)
    assert "xm5" not in text and "xm6" not in text
    assert all(line.split()[2] == "vdd" for line in text.splitlines() if line.startswith("xm4"))
    assert core.netlist(SIZES) == core.netlist(SIZES, plain=False)


def test_deck_without_the_plain_cell_fails(tmp_path):
    switched, _ = cells(tmp_path)
    with pytest.raises(RuntimeError):
        spice.bench(DECK, [switched], PROCESS, TEMP, tmp_path / "bench", ["gain_loss_db"])
