import tomllib

import pytest

from scripts import tone_check

TONE = (52.8712, 53.5301)
SWEEP = (52.8698, 53.5290)
NOISE = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
         "OSDI(debug) n.xdut.x238.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
         "No. of Data Rows : 16"]


def write(folder, bench, log, lines):
    path = folder / bench / "tt" / log
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(tmp_path, tone=TONE, sweep=SWEEP):
    """A spec folder of signoff's run with the two logs that the check reads."""
    folder = tmp_path / "spec"
    write(folder, "isolation_tran", "run.log", NOISE + ["Note: Simulation executed from .control section"])
    write(folder, "isolation_tran", "post.log", [f"outp_db = {tone[0]:.4f}", f"outm_db = {tone[1]:.4f}"])
    write(folder, "isolation", "run.log", NOISE + [
        "outp_db = 51.8696", "outm_db = 53.2908",
        f"outp_1ghz_db = {sweep[0]:g}", f"outm_1ghz_db = {sweep[1]:g}",
        "Note: Simulation executed from .control section"])
    return folder


def check(folder, capsys):
    code = tone_check.main(["--run", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def shifted(output, difference):
    """Tone figures that differ from SWEEP by the given dB at one output and by nothing at the other."""
    return tuple(round(sweep + difference * (name == output), 4) for name, sweep in zip(tone_check.OUTPUTS, SWEEP))


# the comparison

def test_figures_of_a_run(tmp_path, capsys):
    code, out, _ = check(run_folder(tmp_path), capsys)
    assert code == 0
    assert "outp: isolation_tran 52.8712 dB, isolation at 1 GHz 52.8698 dB, difference +0.0014 dB" in out
    assert "outm: isolation_tran 53.5301 dB, isolation at 1 GHz 53.5290 dB, difference +0.0011 dB" in out
    assert out.splitlines()[-1] == "tone check passed: both outputs within 0.2 dB, largest difference +0.0014 dB at outp"


@pytest.mark.parametrize("output", tone_check.OUTPUTS)
@pytest.mark.parametrize("difference", [0.2001, -0.2001])
def test_just_past_the_tolerance_fails(tmp_path, capsys, output, difference):
    code, out, _ = check(run_folder(tmp_path, tone=shifted(output, difference)), capsys)
    assert code == 1
    assert f"tone check failed: {output} differs by {difference:+.4f} dB, more than 0.2 dB" in out
    assert "passed" not in out
    assert sum("differs by" in line for line in out.splitlines()) == 1


@pytest.mark.parametrize("output", tone_check.OUTPUTS)
@pytest.mark.parametrize("difference", [0.1999, -0.1999, 0.2, -0.2])
def test_just_inside_the_tolerance_passes(tmp_path, capsys, output, difference):
    code, out, _ = check(run_folder(tmp_path, tone=shifted(output, difference)), capsys)
    assert code == 0
    assert f"largest difference {difference:+.4f} dB at {output}" in out


@pytest.mark.parametrize("differences", [(0.05, -0.15), (-0.15, 0.05)])
def test_the_larger_difference_is_named_in_both_orders(differences):
    tone = dict(zip(tone_check.OUTPUTS, (s + d for s, d in zip(SWEEP, differences))))
    rows = tone_check.compare(tone, dict(zip(tone_check.OUTPUTS, SWEEP)))
    output, _, _, difference = tone_check.worst(rows)
    assert (output, difference) == (tone_check.OUTPUTS[differences.index(-0.15)], -0.15)
    assert not tone_check.misses(rows)


@pytest.mark.parametrize("differences", [(0.3, -0.25), (-0.25, 0.3)])
def test_both_outputs_past_the_tolerance_are_named(tmp_path, capsys, differences):
    tone = tuple(round(s + d, 4) for s, d in zip(SWEEP, differences))
    code, out, _ = check(run_folder(tmp_path, tone=tone), capsys)
    assert code == 1
    for output, difference in zip(tone_check.OUTPUTS, differences):
        assert f"{output} differs by {difference:+.4f} dB" in out


# runs that cannot be compared

def test_missing_run_folder_fails(tmp_path, capsys):
    code, out, err = check(tmp_path / "spec", capsys)
    assert code == 2 and not out
    assert "no run folder" in err


@pytest.mark.parametrize("bench", ["isolation_tran", "isolation"])
def test_missing_bench_run_fails(tmp_path, capsys, bench):
    folder = run_folder(tmp_path)
    for path in sorted((folder / bench / "tt").iterdir()):
        path.unlink()
    (folder / bench / "tt").rmdir()
    code, out, err = check(folder, capsys)
    assert code == 2 and not out
    assert f"no run of {bench} at tt" in err


@pytest.mark.parametrize("bench, log", [("isolation_tran", "post.log"), ("isolation", "run.log")])
def test_missing_log_fails(tmp_path, capsys, bench, log):
    folder = run_folder(tmp_path)
    (folder / bench / "tt" / log).unlink()
    code, out, err = check(folder, capsys)
    assert code == 2 and not out
    assert f"{bench}/tt/{log}: no such log" in err


@pytest.mark.parametrize("bench, log, name", [
    ("isolation_tran", "post.log", "outp_db"),
    ("isolation_tran", "post.log", "outm_db"),
    ("isolation", "run.log", "outp_1ghz_db"),
    ("isolation", "run.log", "outm_1ghz_db"),
])
def test_missing_figure_fails(tmp_path, capsys, bench, log, name):
    folder = run_folder(tmp_path)
    path = folder / bench / "tt" / log
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(name)))
    code, out, err = check(folder, capsys)
    assert code == 2 and not out
    assert f"no figure {name}" in err


@pytest.mark.parametrize("line, message", [
    ("outm_1ghz_db = 53.5x90", "is not a number"),
    ("outm_1ghz_db = ", "is not a number"),
    ("outm_1ghz_db = nan", "is not a finite number"),
    ("outm_1ghz_db = -inf", "is not a finite number"),
    ("outm_1ghz_db = 53.529 dB", "is not a number"),
])
def test_garbled_figure_fails(tmp_path, capsys, line, message):
    folder = run_folder(tmp_path)
    path = folder / "isolation" / "tt" / "run.log"
    path.write_text(path.read_text().replace(f"outm_1ghz_db = {SWEEP[1]:g}", line))
    code, out, err = check(folder, capsys)
    assert code == 2 and not out
    assert message in err and "outm_1ghz_db" in err


@pytest.mark.parametrize("how, message", [
    ("twice", "printed twice"),
    ("error", "reported an error"),
    ("bytes", "unreadable"),
    ("empty", "no figure outp_db, outm_db"),
])
def test_garbled_log_fails(tmp_path, capsys, how, message):
    folder = run_folder(tmp_path)
    path = folder / "isolation_tran" / "tt" / "post.log"
    if how == "twice":
        path.write_text(path.read_text() + "outp_db = 40.0000\n")
    elif how == "error":
        path.write_text("Error: no such vector v(outp)\n" + path.read_text())
    elif how == "bytes":
        path.write_bytes(b"outp_db = \xff\xfe\x00\x81\n")
    else:
        path.write_text("")
    code, out, err = check(folder, capsys)
    assert code == 2 and not out
    assert message in err


# the configuration

def test_the_cross_check_runs_at_tt_alone_and_gates_nothing():
    with open("signoff/ifamp.toml", "rb") as handle:
        config = tomllib.load(handle)
    with open("signoff/ifamp.limits.toml", "rb") as handle:
        locked = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["isolation_tran"] == {"name": "isolation_tran", "deck": "benches/isolation_tran.sp",
                                         "post": "python3 benches/fft.py"}
    rows = [row for row in config["spec"] if row["figure"].startswith("isolation_tran.")]
    assert sorted(row["figure"] for row in rows) == ["isolation_tran.outm_db", "isolation_tran.outp_db"]
    for row in rows:
        output = row["figure"].split(".")[1].removesuffix("_db")
        assert row["min"] == locked[f"isolation_{output}"]["min"]
        assert row["corners"] == ["tt"] and row["stretch"] is True and row["reason"]
