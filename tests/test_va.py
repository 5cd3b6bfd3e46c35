import cmath
import math
import os

import pytest

from scripts import va_model

GOOD = {"gain_db": 10.0, "f3db_ghz": 2.5, "vn_nv": 1.5, "enabled_ma": 2.0, "disabled_ma": 2.0}


def response(gm=0.0147, rout=245.0, total=150e-15, tau=38e-12, delay=7e-12, gres=(-1e-5, 9e-6),
              cres=(-1e-16, -2e-16), vocm=(0.95, 0.95)):
    """The characterisation of the model's own circuit, worked by hand at each point."""
    values = {"vocm_on": vocm[0], "vocm_off": vocm[1], "vbias": 0.40, "vbias2": 0.41}
    for frequency in va_model.ENABLED_POINTS + va_model.DISABLED_POINTS + (1e6,):
        w = 2 * math.pi * frequency
        z = rout / (1 + 1j * w * rout * total)
        first = 1 / (1 + 1j * w * tau)
        shaped = first * (1 - 1j * w * delay) / (1 + 1j * w * delay)
        values[("on", "v_outp", frequency)] = 0.5 * gm * shaped * z
        values[("on", "v_outm", frequency)] = -0.5 * gm * shaped * z
        values[("on", "i_vip", frequency)] = -1j * w * 0.5 * 700e-15
        values[("z", "v_outp", frequency)] = z
        values[("z", "v_outm", frequency)] = -z
        for node, g, c in (("v_outp", gres[0], cres[0]), ("v_outm", gres[1], cres[1])):
            values[("off", node, frequency)] = (g * first + 1j * w * c) * z
    return values


def test_fit_recovers_the_parameters_of_a_known_response():
    found = va_model.fit(response(), 1.5, 2.064, 0.4336)
    assert found["GM"] == pytest.approx(0.0147, rel=1e-3)
    assert found["ROUT"] == pytest.approx(245.0, rel=1e-3)
    assert found["COUT"] == pytest.approx(150e-15 - va_model.CLOAD, rel=1e-2)
    assert found["TAU"] == pytest.approx(38e-12, rel=1e-2)
    assert found["DELAY"] == pytest.approx(7e-12, rel=2e-2)
    assert (found["GRES_P"], found["GRES_M"]) == pytest.approx((-1e-5, 9e-6), rel=1e-2)
    assert (found["CRES_P"], found["CRES_M"]) == pytest.approx((-1e-16, -2e-16), rel=1e-2)
    assert found["CIN"] == pytest.approx(700e-15, rel=1e-3)
    assert found["IDD"] == pytest.approx(2.064e-3 - 91e-6)
    assert found["TAU_SWITCH"] == pytest.approx(0.4336e-9 / math.log(10))
    assert found["SENSE"] == 1.0


def misses(model=None, figures=None, block=None):
    block = block or response()
    rows = va_model.compare(model or response(), block, {**GOOD, **(figures or {})}, GOOD)
    return [row[0] for row in rows if row[3]]


def test_the_model_of_its_own_response_passes():
    assert misses() == []


@pytest.mark.parametrize("figure, inside, outside", [
    ("f3db_ghz", 2.5 * 1.099, 2.5 * 1.101), ("f3db_ghz", 2.5 * 0.901, 2.5 * 0.899),
    ("vn_nv", 1.5 * 1.099, 1.5 * 1.101), ("vn_nv", 1.5 * 0.901, 1.5 * 0.899),
    ("enabled_ma", 2.0 * 1.0199, 2.0 * 1.0201), ("disabled_ma", 2.0 * 0.9801, 2.0 * 0.9799)])
def test_bounds_of_the_bench_figures(figure, inside, outside):
    assert misses(figures={figure: inside}) == []
    assert len(misses(figures={figure: outside})) == 1


@pytest.mark.parametrize("scale, count", [(10 ** (0.49 / 20), 0), (10 ** (0.51 / 20), 1), (10 ** (-0.51 / 20), 1),
                                          (cmath.rect(1, math.radians(4.9)), 0),
                                          (cmath.rect(1, math.radians(5.1)), 1),
                                          (cmath.rect(1, math.radians(-5.1)), 1), (-1, 1)])
def test_bounds_of_the_complex_gain(scale, count):
    model = response()
    for node in ("v_outp", "v_outm"):
        model[("on", node, 1e9)] *= scale
    # the isolation at 1 GHz moves with the enabled output, so only the rows of the gain are counted
    found = [name for name in misses(model=model) if "at 1 GHz (d" in name and "isolation" not in name]
    assert len(found) == count


@pytest.mark.parametrize("decibels, count", [(0.99, 0), (1.01, 1), (-1.01, 1)])
def test_bound_of_the_isolation(decibels, count):
    model = response()
    model[("off", "v_outm", 2e9)] *= 10 ** (decibels / 20)
    assert len(misses(model=model)) == count


def test_exchanged_residuals_are_seen_though_their_magnitudes_are_close():
    model = response(gres=(9e-6, -1e-5), cres=(-2e-16, -1e-16))
    assert any("phase of OUTP disabled" in name for name in misses(model=model))


@pytest.mark.parametrize("millivolts, count", [(4.9, 0), (5.1, 1)])
def test_bound_of_the_common_mode(millivolts, count):
    assert len(misses(model=response(vocm=(0.95 + millivolts / 1000, 0.95)))) == count


def test_every_faulty_copy_changes_the_model():
    with open(va_model.MODEL) as handle:
        text = handle.read()
    for name in va_model.MUTANTS:
        assert va_model.mutant(text, name) != text
    with pytest.raises(ValueError, match="no line"):
        va_model.mutant("module nothing; endmodule", "gain sign reversed")


def test_the_model_compiles_and_runs_in_a_bench(tmp_path):
    osdi = va_model.compile_model(va_model.MODEL, str(tmp_path / "ifamp.osdi"))
    wrapper = va_model.write_wrapper(str(tmp_path / "ifamp.spice"))
    from huitile import spice
    found = spice.bench("benches/current.sp", [wrapper], "tt", 27, str(tmp_path / "current"),
                        ["enabled_ma", "disabled_ma"], osdi=[osdi])
    assert found["enabled_ma"] == pytest.approx(found["disabled_ma"])


def test_missing_openvaf_or_a_broken_model_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog begin V(a) <+ ; end endmodule\n")
    with pytest.raises(RuntimeError, match="could not build"):
        va_model.compile_model(str(broken), str(tmp_path / "broken.osdi"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="openvaf is not installed"):
        va_model.compile_model(va_model.MODEL, str(tmp_path / "ifamp.osdi"))


def test_missing_or_garbled_toggle_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        va_model.turnoff_ns(str(tmp_path / "none.log"))
    garbled = tmp_path / "post.log"
    garbled.write_text("switch_enable_ns = 0.48\n")
    with pytest.raises(ValueError, match="turnoff_ns"):
        va_model.turnoff_ns(str(garbled))
