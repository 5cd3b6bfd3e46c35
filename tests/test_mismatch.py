import math

import numpy as np
import pytest

from scripts import mismatch

# captured from signoff sim signoff/ifamp.toml isolation --corner tt --samples 4 -j 4 at 755410c
VALUES = """row,where,value,unit,netlist
isolation_outp,tt,49.8196,dB,layout
isolation_outm,tt,53.7371,dB,layout
isolation_mismatch_outp,tt sample 1,56.5191,dB,layout
isolation_mismatch_outp,tt sample 2,42.6657,dB,layout
isolation_mismatch_outp,tt sample 3,45.5235,dB,layout
isolation_mismatch_outp,tt sample 4,40.3738,dB,layout
isolation_mismatch_outm,tt sample 1,57.9881,dB,layout
isolation_mismatch_outm,tt sample 2,43.1247,dB,layout
isolation_mismatch_outm,tt sample 3,53.8476,dB,layout
isolation_mismatch_outm,tt sample 4,44.331,dB,layout
"""
PRINTOUT = """isolation tt: outp_db=49.82, outm_db=53.737
isolation tt mismatch: outp_db=40.374..56.519(sigma 7.15), outm_db=43.125..57.988(sigma 7.25)
row isolation_outp, met: 49.8196 dB (at least 40) at tt
row isolation_outm, met: 53.7371 dB (at least 40) at tt
row isolation_mismatch_outp, met: 40.3738 dB (at least 30) at tt sample 4; 4 values from 40.374 to 56.519
row isolation_mismatch_outm, met: 43.1247 dB (at least 30) at tt sample 2; 4 values from 43.125 to 57.988
Not a sign-off. Extracted netlists; runs in build/mismatch_try/tt/spec
"""
DECK = """* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed={seed} 
.temp 27
"""
LIMITS = [40, 30]


def db(ratios):
    return -20 * np.log10(np.asarray(ratios, dtype=float))


def write(path, text):
    path.write_text(text)
    return str(path)


def test_parser_reads_captured_signoff_output(tmp_path):
    values = mismatch.read_values(write(tmp_path / "values.csv", VALUES), ["tt"], 4)
    plain, table = values["tt"]
    assert plain.tolist() == [49.8196, 53.7371]
    assert table.tolist() == [[56.5191, 57.9881], [42.6657, 43.1247], [45.5235, 53.8476], [40.3738, 44.331]]
    printout = mismatch.read_printout(PRINTOUT)
    assert printout["isolation_mismatch_outp"] == (40.3738, "tt sample 4")
    assert printout["isolation_outm"] == (53.7371, "tt")
    mismatch.agree(printout, values)


def test_statistics_by_hand():
    outp, outm = [0.01, 0.04, 0.001, 0.02], [0.03, 0.005, 0.002, 0.02]
    found = mismatch.figures(np.column_stack([db(outp), db(outm)]), LIMITS)
    # worse residuals 0.03, 0.04, 0.002, 0.02: rms 0.026944, times 3.5 is 0.094305
    assert found["worse"]["sigma35_db"] == pytest.approx(20.509, abs=1e-3)
    assert found["worse"]["worst_db"] == pytest.approx(27.959, abs=1e-3)
    assert found["worse"]["median_db"] == pytest.approx(32.041, abs=1e-3)
    assert found["outp"]["sigma35_db"] == pytest.approx(21.915, abs=1e-3)
    assert found["outm"]["sigma35_db"] == pytest.approx(23.904, abs=1e-3)
    assert found["row_worst_db"] == pytest.approx(27.959, abs=1e-3)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_is_picked_in_either_order(order, swap):
    table = np.array([[45.0, 38.0], [52.0, 50.0], [36.0, 47.0]])[order]
    if swap:
        table = table[:, ::-1]
    found = mismatch.figures(table, LIMITS)
    assert found["worse"]["worst_db"] == pytest.approx(36.0)
    assert found["row_worst_db"] == pytest.approx(36.0)
    assert found["worse"]["median_db"] == pytest.approx(38.0)


def test_yield_just_at_and_just_past_each_row():
    worse = [40.0, 39.999, 30.0, 29.999, 55.0]
    table = np.column_stack([worse, np.array(worse) + 3])
    found = mismatch.figures(table, LIMITS)
    assert found["yield"] == {40: pytest.approx(2 / 5), 30: pytest.approx(4 / 5)}
    found = mismatch.figures(table[:, ::-1], LIMITS)
    assert found["yield"] == {40: pytest.approx(2 / 5), 30: pytest.approx(4 / 5)}


def test_rows_worst_takes_only_the_first_forty_samples():
    table = np.full((41, 2), 50.0)
    table[39, 1], table[40, 0] = 35.0, 31.0
    found = mismatch.figures(table, LIMITS)
    assert found["row_worst_db"] == pytest.approx(35.0)
    assert found["worse"]["worst_db"] == pytest.approx(31.0)


def test_histogram_bins_hold_their_lower_edge():
    lines = mismatch.histogram([30.0, 31.99, 32.0, 35.5, 35.9], width=2, bar=10)
    assert lines == ["   30 to 32    dB    2 ##########",
                     "   32 to 34    dB    1 #####",
                     "   34 to 36    dB    2 ##########"]


def test_histogram_keeps_an_empty_bin_and_a_small_count():
    lines = mismatch.histogram([41.0] * 100 + [45.0], width=2, bar=50)
    assert [line.split()[0] for line in lines] == ["40", "42", "44"]
    assert [int(line.split()[4]) for line in lines] == [100, 0, 1]
    assert [line.split()[5:] for line in lines] == [["#" * 50], [], ["#"]]


@pytest.mark.parametrize("values", [[], [35.0, math.nan], [math.inf]])
def test_histogram_refuses_missing_values(values):
    with pytest.raises(ValueError):
        mismatch.histogram(values)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("isolation_mismatch_outm,tt sample 3,53.8476,dB,layout\n", ""),
     "3 samples of isolation_mismatch_outm"),
    (lambda text: text.replace("tt sample 3,53.8476", "tt sample 2,53.8476"), "samples 1 to 4 once"),
    (lambda text: text.replace("45.5235", "nan"), "value nan"),
    (lambda text: text.replace("45.5235", "4x.5"), "is no number"),
    (lambda text: text.replace("tt sample 4,40.3738,dB,layout", "tt sample 4,40.3738,dB"), "4 fields"),
    (lambda text: text.replace("tt sample 4,40.3738,dB,layout", "tt sample 4,40.3738,dB,schematic"),
     "dB on the layout expected"),
    (lambda text: text.replace("isolation_outp,tt,49.8196,dB,layout\n", ""), "no value of isolation_outp"),
    (lambda text: text.replace("tt sample 1,56.5191", "ss sample 1,56.5191"), "not at a corner"),
    (lambda text: text.replace("tt sample 1,56.5191", "tt sample 5,56.5191"), "samples 1 to 4"),
    (lambda text: text.replace("row,where", "row;where"), "not a values file"),
    (lambda text: "", "not a values file"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, change, message):
    path = write(tmp_path / "values.csv", change(VALUES))
    with pytest.raises(ValueError, match=message):
        mismatch.read_values(path, ["tt"], 4)


def test_a_missing_values_file_or_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no values file"):
        mismatch.read_values(str(tmp_path / "none.csv"), ["tt"], 4)
    with pytest.raises(ValueError, match="no value of isolation_outp at ss_cold"):
        mismatch.read_values(write(tmp_path / "values.csv", VALUES), ["tt", "ss_cold"], 4)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row isolation_mismatch_outm, met", "row isolation_mismatch_outm, not measured"),
     "isolation_mismatch_outm not measured"),
    (lambda text: text.replace("row isolation_outm, met: 53.7371 dB", "row isolation_outm, met: none"),
     "no worst value"),
    (lambda text: text.replace("row isolation_outp, met: 49.8196 dB (at least 40) at tt\n", ""),
     "no line for row isolation_outp"),
])
def test_a_garbled_printout_fails(change, message):
    with pytest.raises(ValueError, match=message):
        mismatch.read_printout(change(PRINTOUT))


def test_printout_must_agree_with_the_values(tmp_path):
    values = mismatch.read_values(write(tmp_path / "values.csv", VALUES), ["tt"], 4)
    printout = mismatch.read_printout(PRINTOUT.replace("40.3738 dB", "40.5 dB"))
    with pytest.raises(ValueError, match="isolation_mismatch_outp"):
        mismatch.agree(printout, values)


def sample_decks(folder, corner, seeds):
    for sample, seed in enumerate(seeds, 1):
        place = folder / mismatch.sample_folder(corner, sample)
        place.mkdir(parents=True)
        if seed is not None:
            (place / "run.sp").write_text(DECK.format(seed=seed))


def test_seeds_are_read_from_each_deck(tmp_path):
    sample_decks(tmp_path, "tt", [1, 2, 3])
    assert mismatch.seeds(str(tmp_path), "tt", 3) == [1, 2, 3]


@pytest.mark.parametrize("seeds, message", [([1, None, 3], "no deck of sample 2"),
                                            ([1, 3, 3], "sample 2 of tt ran with the seed 3")])
def test_a_missing_deck_or_wrong_seed_fails(tmp_path, seeds, message):
    sample_decks(tmp_path, "tt", seeds)
    with pytest.raises(ValueError, match=message):
        mismatch.seeds(str(tmp_path), "tt", 3)


def test_specification_reads_the_corners_and_rows():
    corners, limits = mismatch.specification("signoff/ifamp.limits.toml")
    assert len(corners) == 9 and corners[0] == ("tt", "tt", 27) and ("sf_cold", "sf", -40) in corners
    assert limits == [40, 30]


def test_specification_without_a_row_fails(tmp_path):
    text = open("signoff/ifamp.limits.toml").read().replace('name = "isolation_mismatch_outm"', 'name = "other"')
    with pytest.raises(ValueError, match="isolation_mismatch_outm"):
        mismatch.specification(write(tmp_path / "limits.toml", text))


def fake_run(work, corners, samples, worst):
    """A work folder as signoff sim leaves it, every sample at 50 and 45 dB but one per corner."""
    spec = work / "signoff" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for name, _, _ in corners:
        lines += [f"isolation_outp,{name},60,dB,layout", f"isolation_outm,{name},61,dB,layout"]
        for sample in range(1, samples + 1):
            value = worst[name] if sample == 7 else 50
            lines.append(f"isolation_mismatch_outp,{name} sample {sample},{value},dB,layout")
            lines.append(f"isolation_mismatch_outm,{name} sample {sample},45,dB,layout")
        sample_decks(spec / "isolation", name, range(1, samples + 1))
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    least = min(worst.values())
    (work / "revision.txt").write_text("commit 0123abc\n")
    (work / "sim.txt").write_text(
        "row isolation_outp, met: 60 dB (at least 40) at tt\nrow isolation_outm, met: 61 dB (at least 40) at tt\n"
        f"row isolation_mismatch_outp, met: {least} dB (at least 30) at x sample 7\n"
        "row isolation_mismatch_outm, met: 45 dB (at least 30) at tt sample 1\n")


def test_report_from_a_finished_run(tmp_path):
    corners, _ = mismatch.specification("signoff/ifamp.limits.toml")
    worst = {name: 44.0 for name, _, _ in corners} | {"sf_cold": 35.0}
    fake_run(tmp_path, corners, 40, worst)
    report = tmp_path / "report.md"
    assert mismatch.main(["--read", "--samples", "40", "--work", str(tmp_path), "--report", str(report)]) == 0
    text = report.read_text()
    assert text.startswith("# Isolation of the extracted block under mismatch\n\nThis report is generated by "
                           "scripts/mismatch.py (`make mismatch`), which ran `signoff sim")
    assert "--samples 40 -j 4` at commit 0123abc. The report was written from the results of that run" in text
    assert "the seeds 1 to 40 were read" in text
    assert "| sf_cold (sf, -40 °C) | 60.00 / 61.00 | 35.00 |" in text
    assert "The least yield at 40 dB is 97.5 % (sf_cold)." in text
    assert "The least yield at 30 dB is 100.0 % at every corner." in text
    assert text.count("```") == 18


def test_least_names_every_corner_that_has_it():
    results = [{"corner": name, "value": value} for name, value in (("tt", 3), ("ss_cold", 1), ("ff_hot", 1))]
    value, corners = mismatch.least_of(results, lambda result: result["value"])
    assert (value, corners) == (1, ["ss_cold", "ff_hot"])
    assert mismatch.places(corners, results) == "(ss_cold, ff_hot)"
    results[0]["value"] = 1
    assert mismatch.places(mismatch.least_of(results, lambda result: result["value"])[1], results) == "at every corner"


def test_reading_a_run_without_its_revision_fails(tmp_path, capsys):
    corners, _ = mismatch.specification("signoff/ifamp.limits.toml")
    fake_run(tmp_path, corners, 40, {name: 44.0 for name, _, _ in corners})
    (tmp_path / "revision.txt").unlink()
    assert mismatch.main(["--read", "--samples", "40", "--work", str(tmp_path), "--report", str(tmp_path / "r.md")]) == 1
    assert "revision.txt" in capsys.readouterr().err


def test_report_fails_when_a_corner_is_short(tmp_path, capsys):
    corners, _ = mismatch.specification("signoff/ifamp.limits.toml")
    fake_run(tmp_path, corners, 40, {name: 44.0 for name, _, _ in corners})
    values = tmp_path / "signoff" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("isolation_mismatch_outm,ff_hot sample 40,45,dB,layout\n", ""))
    report = tmp_path / "report.md"
    assert mismatch.main(["--read", "--samples", "40", "--work", str(tmp_path), "--report", str(report)]) == 1
    assert "39 samples of isolation_mismatch_outm at ff_hot" in capsys.readouterr().err
    assert not report.exists()


def test_more_than_four_jobs_is_refused():
    with pytest.raises(SystemExit):
        mismatch.main(["--jobs", "5", "--read"])
