import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from blocks import ifamp
from huitile import isolation, spice, toggle
from scripts import drivers

SIZES = ifamp.sizes()
DECK = "benches/toggle.sp"
POST = "benches/toggle.py"
GAINS = ["gain_enabled_db", "gain_disabled_db", "gain_both_low_db", "gain_both_high_db"]
PROCESS, TEMP = "ss", 125
VDD = 1.2
CHOSEN = drivers.subcircuit(drivers.load())
DRIVERS_LINE = "xdrivers en enb eno enbo vdd vss ifamp_drivers"
CORE_LINE = "xcore outp outm inp inm eno enbo ibias vdd vss ifamp_core"

# 200 kOhm between the drivers and the cascode gates, a weak driver whose
# gates take about 75 ns to settle; at the block's EN and ENB ports the
# first inverters would restore the edge
SLOW_GATES = ("xdrivers en enb eno_drive enbo_drive vdd vss ifamp_drivers\n"
              "rslow_en eno_drive eno 200k\nrslow_enb enbo_drive enbo 200k")

# a common-mode step planted at the outputs: EN through 2 kOhm and 1 pF
# (tau 2 ns), with one weight for the rise of EN and another for its fall
TAU_NS = 2.0
RAMP_NS = 0.1
RISE_WEIGHT, FALL_WEIGHT = 0.056, 0.046
PLANTED_CORE = "xcore outp_core outm_core inp inm eno enbo ibias vdd vss ifamp_core"
PLANT = ("rlag en lag 2k\nclag lag vss 1p\n"
         f"bplantp outp outp_core v={RISE_WEIGHT}*max(v(en)-v(lag),0)+{FALL_WEIGHT}*max(v(lag)-v(en),0)\n"
         f"bplantm outm outm_core v={RISE_WEIGHT}*max(v(en)-v(lag),0)+{FALL_WEIGHT}*max(v(lag)-v(en),0)")


def block(folder, name, driver=CHOSEN, replacements=()):
    text = isolation.block(SIZES, driver)
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def post(folder):
    result = subprocess.run([sys.executable, POST], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(result.stderr)
    printed = spice.FIGURE.findall(result.stdout)
    assert sorted(name for name, _ in printed) == sorted(toggle.FIGURES)
    return {name: float(value) for name, value in printed}


def run(folder, netlists, process=PROCESS, temp=TEMP):
    gains = spice.bench(DECK, netlists, process, temp, folder, GAINS)
    return gains | post(folder)


def gain_deck(netlist, process, temp):
    lines = ["ifamp differential gain at 1 GHz in each state", spice.header(process, temp, VDD).rstrip(),
             f".include {os.path.abspath(netlist)}", f"vsupply vdd 0 {VDD}",
             f"ibias vdd ibias {SIZES['ibias_ua']}u", f"vinp inp 0 dc {ifamp.VICM} ac 0.5 0",
             f"vinm inm 0 dc {ifamp.VICM} ac 0.5 180", "ven en 0 0", "venb enb 0 0", "cloadp outp 0 50f",
             "cloadm outm 0 50f", "xblock inp inm outp outm en enb ibias vdd 0 ifamp", ".control",
             "set num_threads=1"]
    states = (("enabled", VDD, 0), ("disabled", 0, VDD), ("both_low", 0, 0), ("both_high", VDD, VDD))
    for name, en, enb in states:
        lines += [f"alter ven dc={en}", f"alter venb dc={enb}", "ac lin 1 1e9 1e9",
                  "let gain = db(v(outp) - v(outm))", f'echo "gain_{name}_db = $&gain"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    netlist = block(folder, "clean")
    return netlist, run(folder / "bench", [netlist])


def test_deck_form():
    with open(DECK) as handle:
        text = handle.read()
    assert "\nxdut inp inm outp outm en enb ibias vdd 0 ifamp\n" in text
    assert not re.search(r"^\s*\.(lib|include|model)\b", text, re.M | re.I)
    assert re.search(rf"\bibias={SIZES['ibias_ua']:g}u\b", text)
    assert re.search(r"\bcload=50f\b", text) and text.count("{cload}") == 2
    assert "set num_threads=1" in text and f"wrdata {toggle.WAVES} " in text


def test_clean_core(clean):
    _, figures = clean
    assert figures["switch_enable_ns"] < 1 and figures["switch_disable_ns"] < 1
    assert figures["enable_error_mv"] < 0.05 and figures["disable_error_mv"] < 0.05
    assert figures["gain_enabled_db"] > 8
    assert figures["gain_disabled_db"] < figures["gain_enabled_db"] - 60
    assert 8 < figures["gain_enabled_db"] - figures["gain_both_high_db"] < 12
    assert abs(figures["gain_enabled_db"] - figures["gain_both_low_db"]) < 2


def test_skew_moves_the_turnoff(clean):
    # both inputs low keep the full gain, so ENB 100 ps late delays the
    # turn-off by the skew; both high take the gain to a third before EN falls
    _, figures = clean
    assert figures["turnoff_enb_late_ns"] - figures["turnoff_ns"] == pytest.approx(0.1, abs=0.01)
    assert figures["turnoff_enb_early_ns"] < figures["turnoff_ns"] - 0.03
    assert 0.1 < figures["turnoff_ns"] < 1


def test_gains_against_separate_ac_runs(clean, tmp_path):
    netlist, figures = clean
    separate = spice.run(gain_deck(netlist, PROCESS, TEMP), tmp_path / "gains", GAINS)
    for name in GAINS:
        assert figures[name] == pytest.approx(separate[name], abs=0.1)


def test_switching_against_the_drivers_script(tmp_path):
    # one unit of eight in the pull-down of ENO and the pull-up of ENBO
    # slows the disabling edge alone
    lines = CHOSEN.splitlines()
    kept = [line for line in lines if not re.match(r"x(i2n|i4p)_[1-9] ", line)]
    assert len(lines) - len(kept) == 14
    weak = "\n".join(kept) + "\n"
    figures = run(tmp_path / "bench", [block(tmp_path, "weak", weak)])
    path = tmp_path / "drivers.spice"
    path.write_text(weak)
    script = drivers.toggle(SIZES, PROCESS, TEMP, str(tmp_path / "script"), netlist=str(path))
    for label in ("enable", "disable"):
        second = max(script[label, gate]["switch_ns"] for gate in ("en", "enb"))
        assert figures[f"switch_{label}_ns"] == pytest.approx(second, rel=0.03)
    assert figures["switch_disable_ns"] > 2 * figures["switch_enable_ns"]


def test_slow_gates_switch_late_while_the_common_mode_settles(tmp_path):
    netlist = block(tmp_path, "slow", replacements=((DRIVERS_LINE, SLOW_GATES),))
    figures = run(tmp_path / "bench", [netlist], "ss", -40)
    assert figures["switch_enable_ns"] > 5 and figures["switch_disable_ns"] > 5
    assert figures["enable_error_mv"] < 1 and figures["disable_error_mv"] < 1


def planted_error_mv(weight):
    # a first-order lag of a linear ramp, read 5 ns after the ramp's middle
    ramp = (TAU_NS / RAMP_NS) * (math.exp(RAMP_NS / TAU_NS) - 1)
    return weight * VDD * ramp * math.exp(-(toggle.AFTER_NS + RAMP_NS / 2) / TAU_NS) * 1e3


def test_planted_common_mode_step_against_a_hand_figure(tmp_path):
    netlist = block(tmp_path, "planted", replacements=((CORE_LINE, f"{PLANTED_CORE}\n{PLANT}"),))
    figures = run(tmp_path / "bench", [netlist])
    assert planted_error_mv(RISE_WEIGHT) == pytest.approx(5.52, abs=0.01)
    assert planted_error_mv(FALL_WEIGHT) == pytest.approx(4.53, abs=0.01)
    assert figures["enable_error_mv"] == pytest.approx(planted_error_mv(RISE_WEIGHT), abs=0.05)
    assert figures["disable_error_mv"] == pytest.approx(planted_error_mv(FALL_WEIGHT), abs=0.05)


def test_deck_without_its_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="gain_enabled_db"):
        spice.bench(DECK, [], PROCESS, TEMP, tmp_path, GAINS)
    with pytest.raises(RuntimeError, match="no waves"):
        post(tmp_path)


@pytest.mark.parametrize("text", [
    ".subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS\nXM1 OUTP INP\n.ends\n",
    ".subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD\nR1 VDD OUTP 1k\n.ends\n",
    "this is no netlist\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text)
    with pytest.raises(RuntimeError):
        spice.bench(DECK, [garbled], PROCESS, TEMP, tmp_path, GAINS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spice.bench(DECK, [tmp_path / "missing.spice"], PROCESS, TEMP, tmp_path, GAINS)


# waves written by hand: edges as in the deck, each gate an RC step from its
# input's edge, the differential output an RC step from the EN edge
STEP_NS = 0.002
HOLD_NS = 20.0
SKEWS_NS = (0, 0, -0.1, 0, 0.1)
ON_V = 0.03
CM_V = 0.95


def synthetic(gate_tau=(0.1, 0.1), output_tau=0.05, planted=None, hold=HOLD_NS, skews=SKEWS_NS, drift_mv=0.0):
    time = np.arange(0, 2 + hold * len(skews) + STEP_NS / 2, STEP_NS)
    en_level, enb_level = np.full_like(time, VDD), np.zeros_like(time)
    eno, enbo = np.full_like(time, VDD), np.zeros_like(time)
    difference, common = np.full_like(time, ON_V), np.full_like(time, CM_V)
    for index, skew in enumerate(skews):
        moment = 2 + index * hold
        enable = index % 2 == 1
        for start, level, gate, tau, high in ((moment, en_level, eno, gate_tau[0], enable),
                                              (moment + skew, enb_level, enbo, gate_tau[1], not enable)):
            ramp = np.clip((time - start) / RAMP_NS + 0.5, 0, 1)
            after = time >= start - RAMP_NS
            level[after] = VDD * (ramp[after] if high else 1 - ramp[after])
            after = time >= start
            settle = np.exp(-(time[after] - start) / tau)
            gate[after] = VDD * (1 - settle) if high else VDD * settle
        after = time >= moment
        settle = np.exp(-(time[after] - moment) / output_tau)
        difference[after] = ON_V * (1 - settle) if enable else ON_V * settle
        if planted and index in planted:
            common[after] = CM_V + planted[index] * np.exp(-(time[after] - moment) / TAU_NS)
    end = 2 + hold - toggle.GUARD_NS
    eno = eno + drift_mv * 1e-3 * np.clip((time - end + toggle.FLAT_NS) / toggle.FLAT_NS, 0, 1)
    waves = {"v(en)": en_level, "v(enb)": enb_level, "v(xdut.eno)": eno, "v(xdut.enbo)": enbo,
             "v(outp)": common + difference / 2, "v(outm)": common - difference / 2}
    return time * 1e-9, waves


@pytest.mark.parametrize("gate_tau", [(0.1, 0.3), (0.3, 0.1)])
def test_switching_is_the_slower_gate(gate_tau):
    # an RC step comes within 4 mV of 1.2 V after tau ln 300
    figures = toggle.figures(*synthetic(gate_tau))
    expected = 0.3 * math.log(VDD / 4e-3)
    assert figures["switch_enable_ns"] == pytest.approx(expected, rel=2e-3)
    assert figures["switch_disable_ns"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("planted", [{1: 0.01, 3: 0.02, 0: 0.005}, {1: 0.02, 3: 0.01, 0: 0.005}])
def test_common_mode_error_is_the_greater_of_the_enabling_edges(planted):
    figures = toggle.figures(*synthetic(planted=planted))
    decay = math.exp(-toggle.AFTER_NS / TAU_NS)
    assert figures["enable_error_mv"] == pytest.approx(20 * decay, rel=1e-3)
    assert figures["disable_error_mv"] == pytest.approx(5 * decay, rel=1e-3)


def test_turnoff_of_an_rc_fall():
    # an RC fall reaches 10 % after tau ln 10
    figures = toggle.figures(*synthetic(output_tau=0.2))
    for name in ("turnoff_ns", "turnoff_enb_early_ns", "turnoff_enb_late_ns"):
        assert figures[name] == pytest.approx(0.2 * math.log(10), rel=1e-3)


def test_a_gate_still_moving_before_the_next_edge_fails():
    toggle.figures(*synthetic(drift_mv=0.4))
    with pytest.raises(RuntimeError, match="not settled"):
        toggle.figures(*synthetic(drift_mv=0.6))


def test_a_short_hold_fails():
    toggle.figures(*synthetic(hold=7.3))
    with pytest.raises(RuntimeError, match="shorter than"):
        toggle.figures(*synthetic(hold=7.0))


def test_waves_without_skewed_edges_fail():
    with pytest.raises(RuntimeError, match="turnoff_enb_early_ns, turnoff_enb_late_ns"):
        toggle.figures(*synthetic(skews=(0, 0, 0, 0, 0)))


def test_waves_of_other_columns_fail(tmp_path):
    path = tmp_path / toggle.WAVES
    path.write_text("time v(en) v(enb)\n0 1.2 0\n")
    with pytest.raises(RuntimeError, match="columns"):
        toggle.read(path)
    path.write_text("time " + " ".join(toggle.COLUMNS) + "\n" + "0 1 2\n" * 20)
    with pytest.raises(RuntimeError, match="20 rows of 3 values"):
        toggle.read(path)
