import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from blocks import ifamp
from huitile import isolation, spice
from scripts import drivers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = "benches/isolation_tran.sp"
AC_DECK = "benches/isolation.sp"
SCRIPT = os.path.join(ROOT, "benches", "fft.py")
SIZES = ifamp.sizes()
PROCESS, TEMP = "ss", 125
CHOSEN = drivers.subcircuit(drivers.load())
WEAK = drivers.subcircuit(drivers.WEAK, ignore_layout=True)

spec = importlib.util.spec_from_file_location("fft", SCRIPT)
fft = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fft)

# the deck's record: 10 to 15 ns on a 5 ps grid, both ends written
START, STOP, STEP = 10e-9, 15e-9, 5e-12
LEVEL = 0.9


def grid(start=START, stop=STOP, step=STEP):
    return start + step * np.arange(round((stop - start) / step) + 1)


def cosine(time, amplitude, phase_degrees=0.0, frequency=fft.TONE_HZ):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_degrees))


def write(path, time, outp, outm, header=" time            v(outp)         v(outm)"):
    rows = [f" {t:.8e}  {p:.8e}  {m:.8e} " for t, p, m in zip(time, outp, outm)]
    path.write_text("\n".join([header] + rows) + "\n")


def record(folder, enabled, disabled, time=None):
    """Files of both states with tones of the given (outp, outm) amplitudes on a 0.9 V level."""
    time = grid() if time is None else time
    for state, (outp, outm) in (("enabled", enabled), ("disabled", disabled)):
        write(folder / f"{state}.txt", time, LEVEL + cosine(time, outp, 30),
              LEVEL + cosine(time, outm, -150))
    return folder


def script(folder=None, env_folder=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_folder is not None:
        env["SIGNOFF_DIR"] = str(env_folder)
    result = subprocess.run([sys.executable, SCRIPT] + ([str(folder)] if folder else []), cwd=ROOT,
                            capture_output=True, text=True, env=env)
    return result.returncode, dict(spice.FIGURE.findall(result.stdout)), result.stderr


def figures(folder):
    code, printed, error = script(env_folder=folder)
    assert code == 0, error
    assert sorted(printed) == ["outm_db", "outp_db"]
    return {name: float(value) for name, value in printed.items()}


# the tone bin

@pytest.mark.parametrize("points", [1001, 1000])
def test_known_sine_with_offset_and_harmonic(points):
    time = grid()[:points]
    wave = LEVEL + cosine(time, 1.5e-3, 37.0) + cosine(time, 4e-4, 80.0, 3 * fft.TONE_HZ) \
        + cosine(time, 2e-4, 0.0, 2 * fft.TONE_HZ)
    amplitude, phase, rival = fft.tone(time, wave)
    assert 20 * math.log10(amplitude / 1.5e-3) == pytest.approx(0, abs=0.01)
    assert phase == pytest.approx(37.0, abs=0.01)
    assert rival == pytest.approx(4e-4, rel=1e-3)


def test_sine_from_zero_reads_minus_90_degrees():
    time = grid()
    amplitude, phase, _ = fft.tone(time, 2e-3 * np.sin(2 * np.pi * fft.TONE_HZ * time))
    assert amplitude == pytest.approx(2e-3, rel=1e-4)
    assert phase == pytest.approx(-90, abs=0.01)


@pytest.mark.parametrize("stop, message", [
    (15.5e-9, "no whole number"),
    (15e-9 + 7 * STEP, "no whole number"),
    (13e-9, "fewer than 4"),
])
def test_incoherent_or_short_record_refused(stop, message):
    time = grid(stop=stop)
    with pytest.raises(fft.DataError, match=message):
        fft.tone(time, LEVEL + cosine(time, 1e-3))


def test_four_periods_pass():
    time = grid(stop=14e-9)
    assert fft.whole_periods(time) == (800, 4)


@pytest.mark.parametrize("skew, passes", [(0.5e-4, True), (2e-4, False)])
def test_coherence_limit(skew, passes):
    # five periods stretched by skew periods
    time = START + STEP * (1 + skew / 5) * np.arange(1000)
    if passes:
        assert fft.whole_periods(time) == (1000, 5)
    else:
        with pytest.raises(fft.DataError, match="no whole number"):
            fft.whole_periods(time)


@pytest.mark.parametrize("points, passes", [(16, True), (15, False)])
def test_points_a_period_limit(points, passes):
    time = START + np.arange(5 * points + 1) / (points * fft.TONE_HZ)
    if passes:
        assert fft.whole_periods(time) == (5 * points, 5)
    else:
        with pytest.raises(fft.DataError, match="points a period"):
            fft.whole_periods(time)


@pytest.mark.parametrize("shift, passes", [(0.5e-3, True), (2e-3, False)])
def test_uneven_steps_limit(shift, passes):
    time = grid()
    time[400] += shift * STEP
    if passes:
        assert fft.whole_periods(time) == (1000, 5)
    else:
        with pytest.raises(fft.DataError, match="uniform"):
            fft.whole_periods(time)


# the script on written records

def test_figures_at_each_output(tmp_path):
    result = figures(record(tmp_path, (2e-3, 1e-3), (2e-6, 1e-5)))
    assert result["outp_db"] == pytest.approx(60, abs=0.01)
    assert result["outm_db"] == pytest.approx(40, abs=0.01)


def test_figures_at_each_output_swapped(tmp_path):
    result = figures(record(tmp_path, (1e-3, 2e-3), (1e-5, 2e-6)))
    assert result["outp_db"] == pytest.approx(40, abs=0.01)
    assert result["outm_db"] == pytest.approx(60, abs=0.01)


def test_states_in_the_wrong_sense_read_negative(tmp_path):
    result = figures(record(tmp_path, (2e-6, 1e-5), (2e-3, 1e-3)))
    assert result["outp_db"] == pytest.approx(-60, abs=0.01)
    assert result["outm_db"] == pytest.approx(-40, abs=0.01)


def test_folder_as_argument(tmp_path):
    record(tmp_path, (2e-3, 1e-3), (2e-6, 1e-5))
    code, printed, error = script(folder=tmp_path)
    assert code == 0, error
    assert float(printed["outp_db"]) == pytest.approx(60, abs=0.01)


def test_no_folder_fails():
    code, printed, error = script()
    assert code != 0 and not printed and "SIGNOFF_DIR" in error


@pytest.mark.parametrize("harmonic, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_enabled_tone_must_lead_its_harmonics(tmp_path, harmonic, passes):
    time = grid()
    outp = LEVEL + cosine(time, 1e-3) + cosine(time, harmonic, 0, 2 * fft.TONE_HZ)
    write(tmp_path / "enabled.txt", time, outp, LEVEL + cosine(time, 1e-3))
    write(tmp_path / "disabled.txt", time, LEVEL + cosine(time, 1e-6), LEVEL + cosine(time, 1e-6))
    code, printed, error = script(env_folder=tmp_path)
    if passes:
        assert code == 0 and float(printed["outp_db"]) == pytest.approx(60, abs=0.01)
    else:
        assert code != 0 and not printed and "no 1 GHz tone" in error


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "empty":
        lines = []
    elif how == "header only":
        lines = lines[:1]
    elif how == "no header":
        lines = lines[1:]
    elif how == "other vectors":
        lines[0] = " time            v(outm)         v(outp)"
    elif how == "word":
        lines[300] = lines[300].replace("e-", "x-", 1)
    elif how == "nan":
        lines[300] = " ".join(lines[300].split()[:2] + ["nan"])
    elif how == "column missing":
        lines[300] = " ".join(lines[300].split()[:2])
    elif how == "cut short":
        lines = lines[:602]
    elif how == "cut mid-period":
        lines = lines[:951]
    path.write_text("\n".join(lines) + "\n")


HOWS = ["empty", "header only", "no header", "other vectors", "word", "nan", "column missing", "cut short",
        "cut mid-period"]


@pytest.mark.parametrize("state", fft.STATES)
@pytest.mark.parametrize("how", HOWS)
def test_garbled_record_fails(tmp_path, state, how):
    record(tmp_path, (2e-3, 1e-3), (2e-6, 1e-5))
    garble(tmp_path / f"{state}.txt", how)
    code, printed, error = script(env_folder=tmp_path)
    assert code != 0 and not printed, (how, error)
    assert f"{state}.txt" in error


@pytest.mark.parametrize("state", fft.STATES)
def test_missing_record_fails(tmp_path, state):
    record(tmp_path, (2e-3, 1e-3), (2e-6, 1e-5))
    (tmp_path / f"{state}.txt").unlink()
    code, printed, error = script(env_folder=tmp_path)
    assert code != 0 and not printed and "no data" in error


# the deck

def test_deck_form():
    with open(DECK) as handle:
        text = handle.read()
    assert "\nxdut inp inm outp outm en enb ibias vdd 0 ifamp\n" in text
    assert not re.search(r"^\s*\.(lib|include|model)\b", text, re.M | re.I)
    assert re.search(rf"\bibias={SIZES['ibias_ua']:g}u\b", text)
    assert re.search(r"\bcload=50f\b", text) and text.count("{cload}") == 2
    tone = re.search(r"^vin in 0 dc 0 sin\(0 \{vtone\} (\S+)\)$", text, re.M)
    assert tone and float(tone.group(1)) == fft.TONE_HZ
    assert "set num_threads=1" in text
    assert text.count("tran 5p 15n 10n 5p") == 2
    assert "wrdata enabled.txt v(outp) v(outm)" in text and "wrdata disabled.txt v(outp) v(outm)" in text


def block(tmp_path, name, couplings=(), driver=CHOSEN):
    path = tmp_path / f"{name}.spice"
    path.write_text(isolation.block(SIZES, driver, couplings))
    return path


def transient(tmp_path, netlist, name="tran"):
    folder = tmp_path / name
    spice.bench(DECK, [netlist], PROCESS, TEMP, folder, [])
    return figures(folder)


def at_one_gigahertz(tmp_path, netlist, name="ac"):
    found = spice.bench(AC_DECK, [netlist], PROCESS, TEMP, tmp_path / name, ["outp_1ghz_db", "outm_1ghz_db"])
    return {f"{output}_db": found[f"{output}_1ghz_db"] for output in ("outp", "outm")}


@pytest.mark.parametrize("name, couplings, driver, ranges", [
    # 1 fF from XA to OUTP, about 69 dB at OUTP and 71 dB at OUTM
    ("xa_outp", (("x1", "outp", 1.0),), CHOSEN, {"outp_db": (67, 70.5), "outm_db": (70.5, 73)}),
    # 2 fF from XA to ENB with the plan's 0.5 um driver, about 50 dB at both
    ("xa_enb", (("x1", "enb", 2.0),), WEAK, {"outp_db": (48, 52), "outm_db": (48, 52)}),
])
def test_planted_coupling_against_the_ac_isolation(tmp_path, name, couplings, driver, ranges):
    netlist = block(tmp_path, name, couplings, driver)
    tran = transient(tmp_path, netlist)
    ac = at_one_gigahertz(tmp_path, netlist)
    for figure, (low, high) in ranges.items():
        assert tran[figure] == pytest.approx(ac[figure], abs=1.0), (figure, tran, ac)
        assert low < tran[figure] < high, (figure, tran)


def test_clean_core_floor(tmp_path):
    # the symmetric core reads about 126 dB in .ac at 1 GHz, so the
    # transient's own floor must lie well under that
    netlist = block(tmp_path, "clean")
    tran = transient(tmp_path, netlist)
    ac = at_one_gigahertz(tmp_path, netlist)
    for figure in ("outp_db", "outm_db"):
        assert ac[figure] > 120
        assert tran[figure] == pytest.approx(ac[figure], abs=1.0), (figure, tran, ac)


def test_deck_without_its_cell_leaves_no_figures(tmp_path):
    with pytest.raises(RuntimeError):
        spice.bench(DECK, [], PROCESS, TEMP, tmp_path / "bare", [])
    code, printed, error = script(env_folder=tmp_path / "bare")
    assert code != 0 and not printed and "no data" in error
