import os
import subprocess
import sys

import pytest

from huitile import gmid, spice
from scripts import gmid as generator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "data", "gmid")
SCRIPT = os.path.join(ROOT, "scripts", "gmid.py")
TABLES = [(device, corner) for device in gmid.DEVICES for corner in gmid.CORNERS]


def operating_point(device, corner, l, vds, vgs, folder, analysis=""):
    """ID, gm and optionally a noise line of one device of w=20u ng=4 at a bias."""
    process, temp = gmid.CORNERS[corner]
    inner = f"@n.xm1.nsg13_lv_{device}"
    if device == "nmos":
        bias = f"vg g 0 {vgs} ac 1\nvd d 0 {vds}\nvs s 0 0\n"
    else:
        bias = f"vsupply sup 0 1.2\nvg sup g {vgs} ac 1\nvd sup d {vds}\nvs sup s 0\n"
    deck = (f"gmid reference\n{spice.header(process, temp)}{bias}"
            f"xm1 d g s {'0' if device == 'nmos' else 'sup'} sg13_lv_{device} "
            f"w=20u l={l}u ng=4\n"
            "h1 out 0 vs 1\n"
            ".control\nop\n"
            f"let id = abs({inner}[ids])\nlet gm = {inner}[gm]\n"
            "echo \"id = $&id\"\necho \"gm = $&gm\"\n"
            f"{analysis}.endc\n.end\n")
    names = ["id", "gm"] + (["noise"] if analysis else [])
    return spice.run(deck, str(folder), names)


@pytest.fixture(scope="module")
def tables():
    return {(device, corner): gmid.load(device, corner, FOLDER) for device, corner in TABLES}


@pytest.mark.parametrize("device,corner,l,vds,vgs", [("nmos", "tt", 0.13, 0.4, 0.6),
                                                      ("pmos", "ss_hot", 0.5, 0.2, 0.8)])
def test_a_point_matches_a_device_of_another_width(tables, tmp_path, device, corner, l, vds, vgs):
    figures = operating_point(device, corner, l, vds, vgs, tmp_path)
    table = tables[device, corner]
    assert table.at(l, vds, vgs, "id_w") == pytest.approx(figures["id"] / 20, rel=0.01)
    assert table.at(l, vds, vgs, "gm_id") == pytest.approx(figures["gm"] / figures["id"], rel=0.01)


def test_the_noise_density_is_the_channel_part_of_a_noise_run(tables, tmp_path):
    analysis = ("noise v(out) vg lin 2 1e10 2e10\nsetplot noise1\n"
                "let noise = onoise_spectrum[0]^2\necho \"noise = $&noise\"\n")
    figures = operating_point("nmos", "tt", 0.13, 0.4, 0.6, tmp_path, analysis)
    channel = tables["nmos", "tt"].at(0.13, 0.4, 0.6, "sid_w") * 20
    assert 0.95 * figures["noise"] < channel <= figures["noise"]


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_id_in_weak_and_strong_inversion(tables, device):
    table = tables[device, "tt"]
    threshold = table.at(1, 0.4, 0.5, "vth")
    assert 20 < table.at(1, 0.4, threshold - 0.2, "gm_id") < 35
    for overdrive in (0.2, 0.25, 0.3):
        vgs = threshold + overdrive
        vth = table.at(1, 0.4, vgs, "vth")
        assert table.at(1, 0.4, vgs, "gm_id") == pytest.approx(2 / (vgs - vth), rel=0.2)


@pytest.mark.parametrize("device,corner", TABLES)
def test_tables_hold_the_full_grid(tables, device, corner):
    table = tables[device, corner]
    assert table.lengths == (0.13, 0.2, 0.3, 0.5, 1.0)
    assert table.vds_values == (0.2, 0.4, 0.6)
    assert table.vgs[0] == 0 and table.vgs[-1] == 1.2 and len(table.vgs) == 121
    for field in gmid.FIELDS:
        assert table.at(0.13, 0.4, 0.6, field) > 0


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_interpolation_lies_between_the_neighbours(tables, device):
    table = tables[device, "tt"]
    for field in ("id_w", "gm_id", "ft"):
        low, high = sorted(table.at(0.2, 0.4, vgs, field) for vgs in (0.5, 0.51))
        assert low < table.at(0.2, 0.4, 0.503, field) < high
        low, high = sorted(table.at(0.2, vds, 0.7, field) for vds in (0.2, 0.4))
        assert low < table.at(0.2, 0.3, 0.7, field) < high


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_vgs_for_inverts_at(tables, device):
    table = tables[device, "tt"]
    target = table.at(0.3, 0.5, 0.62, "id_w")
    assert table.vgs_for(0.3, 0.5, "id_w", target) == pytest.approx(0.62, abs=1e-6)
    with pytest.raises(ValueError, match="outside"):
        table.vgs_for(0.3, 0.5, "id_w", 1.0)
    with pytest.raises(ValueError, match="steadily"):
        table.vgs_for(0.3, 0.5, "ft", 1e9)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_the_loader_refuses_what_the_tables_do_not_hold(tables, device):
    table = tables[device, "tt"]
    with pytest.raises(ValueError, match="unknown corner"):
        gmid.load(device, "tt_hot", FOLDER)
    with pytest.raises(ValueError, match="unknown device"):
        gmid.load("npn", "tt", FOLDER)
    with pytest.raises(ValueError, match="no L of 0.15"):
        table.at(0.15, 0.4, 0.6, "id_w")
    with pytest.raises(ValueError, match="VDS of 0.7"):
        table.at(0.13, 0.7, 0.6, "id_w")
    with pytest.raises(ValueError, match="VDS of 0.1"):
        table.vgs_for(0.13, 0.1, "id_w", 1e-6)
    with pytest.raises(ValueError, match="VGS of 1.3"):
        table.at(0.13, 0.4, 1.3, "id_w")
    with pytest.raises(ValueError, match="VGS of -0.1"):
        table.at(0.13, 0.4, -0.1, "id_w")
    with pytest.raises(ValueError, match="unknown field"):
        table.at(0.13, 0.4, 0.6, "gm")
    assert table.at(0.13 + 1e-10, 0.4, 0.6, "id_w") == table.at(0.13, 0.4, 0.6, "id_w")


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_a_garbled_table_fails_to_load(tmp_path, device):
    with open(os.path.join(FOLDER, f"{device}_tt.txt")) as handle:
        lines = handle.read().splitlines(keepends=True)
    cases = {"a row removed": lines[:500] + lines[501:],
             "the last row removed": lines[:-1],
             "a field that is not a number": lines[:700] + [lines[700].replace(" ", " x", 1)]
             + lines[701:],
             "a field missing": lines[:9] + [lines[9].rsplit(" ", 1)[0] + "\n"] + lines[10:],
             "a wrong header": lines[:1] + [lines[1].replace("ft[Hz]", "ft[GHz]")] + lines[2:],
             "a wrong title": [lines[0].replace(f"{device}_tt", f"{device}_ss_hot")] + lines[1:],
             "rows out of order": lines[:2] + lines[3:4] + lines[2:3] + lines[4:],
             "no rows": lines[:2]}
    for case, text in cases.items():
        (tmp_path / f"{device}_tt.txt").write_text("".join(text))
        with pytest.raises(ValueError):
            gmid.load(device, "tt", str(tmp_path))
            pytest.fail(f"a table with {case} was loaded")
    os.remove(tmp_path / f"{device}_tt.txt")
    with pytest.raises(ValueError, match="no table can be read"):
        gmid.load(device, "tt", str(tmp_path))


def test_regenerated_table_equals_the_committed_one(tmp_path):
    out, work = tmp_path / "gmid", tmp_path / "work"
    subprocess.run([sys.executable, SCRIPT, "--only", "nmos_tt", "--jobs", "1",
                    "--out", str(out), "--work", str(work)], cwd=ROOT, check=True,
                   capture_output=True)
    assert os.listdir(out) == ["nmos_tt.txt"]
    with open(out / "nmos_tt.txt", "rb") as fresh:
        with open(os.path.join(FOLDER, "nmos_tt.txt"), "rb") as kept:
            assert fresh.read() == kept.read()


def test_a_failed_run_writes_nothing(tmp_path):
    out = tmp_path / "gmid"
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "no_kit"))
    result = subprocess.run([sys.executable, SCRIPT, "--only", "pmos_ff_hot", "--out", str(out),
                             "--work", str(tmp_path / "work")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "GMID FAIL" in result.stderr
    assert os.listdir(out) == []


def test_a_missing_quantity_fails_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(generator, "QUANTITIES", generator.QUANTITIES[:4] + ("nosuch",)
                        + generator.QUANTITIES[4:])
    with pytest.raises((RuntimeError, ValueError)):
        generator.table("nmos", "tt", str(tmp_path))
