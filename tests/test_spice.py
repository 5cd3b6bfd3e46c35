import os
import re
import shutil
import subprocess
import tomllib

import pytest

from huitile import spice

DECK = """one nmos at its operating point
{header}vd d 0 0.6
vg g 0 0.6
x1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
let id = -i(vd)
echo "id = $&id"
shell grep Threads /proc/$$/status
.endc
.end
"""


def test_a_run_folder_holds_ngspice_to_one_thread(tmp_path):
    printed = spice.run(DECK.format(header=spice.header("tt", 27)), str(tmp_path), ["id"])
    assert printed["id"] > 0
    with open(os.path.join(spice.kit(), ".spiceinit")) as handle:
        kit = handle.read().rstrip("\n").splitlines()
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines == kit + ["set num_threads=1"]
    # $$ is the process id of ngspice itself, whose threads the OSDI models have started by now
    threads = re.findall(r"^Threads:\s*(\d+)", (tmp_path / "run.sp.out").read_text(), re.M)
    assert threads == ["1"]


@pytest.mark.parametrize("config", ["signoff/ifamp.toml", "signoff/primitives.toml"])
def test_signoff_runs_the_benches_on_one_thread(config):
    with open(config, "rb") as handle:
        assert "set num_threads=1" in tomllib.load(handle)["spice"]["init"]
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    result = subprocess.run(["signoff", "validate", config], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_header_takes_a_resistor_corner():
    assert "cornerRES.lib res_typ\n" in spice.header("ff", 125)
    lines = spice.header("ff", 125, resistor="res_wcs").splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_ff") and lines[1].endswith("cornerRES.lib res_wcs")
    assert lines[2:] == [".temp 125", ".param vdd=1.2"]


@pytest.mark.parametrize("process, resistor, words", [
    ("tt", "res_high", "no resistor corner 'res_high'"),
    ("tt", "bcs", "no resistor corner 'bcs'"),
    ("typ", "res_typ", "no transistor corner 'typ'"),
    ("mos_ss", "res_typ", "no transistor corner 'mos_ss'"),
])
def test_header_refuses_unknown_corners(process, resistor, words):
    with pytest.raises(ValueError, match=words):
        spice.header(process, 27, resistor=resistor)


def test_resistor_corners_move_the_sheet_resistance_by_hand(tmp_path):
    # a 2 um by 1.6 um rppd body has 0.8 squares, so the kit's sheet values of
    # 234, 260 and 286 ohm change it by 20.8 ohm each way; the heads stay
    deck = ("rppd unit\n{header}vr a 0 1\nxr a 0 0 rppd w=2u l=1.6u b=0\n"
            ".control\nop\nlet r = -1 / i(vr)\necho \"r = $&r\"\n.endc\n.end\n")
    found = {resistor: spice.run(deck.format(header=spice.header("tt", 27, resistor=resistor)),
                                 str(tmp_path / resistor), ["r"])["r"]
             for resistor in spice.RESISTOR_CORNERS}
    assert found["res_wcs"] - found["res_typ"] == pytest.approx(20.8, abs=0.5)
    assert found["res_typ"] - found["res_bcs"] == pytest.approx(20.8, abs=0.5)


def test_a_deck_that_fails_raises(tmp_path):
    with pytest.raises(RuntimeError, match="printed no id"):
        spice.run(DECK.format(header=spice.header("tt", 27)).replace("echo", "* echo"), str(tmp_path), ["id"])
    with pytest.raises(RuntimeError, match="ngspice exited"):
        spice.run("broken deck\nx1 a b nosuchmodel\n.end\n", str(tmp_path / "broken"), ["id"])
