import subprocess

import pytest

from scripts import couplings

CASES = "tests/cases"
TWINS = f"{CASES}/couplings_twins.spice"


def with_lines(tmp_path, *lines, source=TWINS):
    """The twins netlist with capacitor lines added before its end."""
    text = open(source).read().replace(".ends", "\n".join(lines) + "\n.ends")
    path = tmp_path / "ifamp.spice"
    path.write_text(text)
    return str(path)


def row_of(path, pair):
    rows = couplings.rows(couplings.measure(path, "ENO", "ENBO"), "ENO", "ENBO")
    return next(row for row in rows if row["pair"] == pair)


def test_hand_sums_over_pieces():
    table = couplings.measure(f"{CASES}/couplings_small.spice", "ENO", "ENBO")
    expected = {"XA": {"OUTP": 0.35, "OUTM": 0.3, "ENBO": 0.7, "ENO": 0.05, "IBIAS": 0.4, "total": 7.7},
                "XB": {"OUTP": 0.4, "OUTM": 0.35, "ENBO": 0.3, "ENO": 0.06, "IBIAS": 1.2, "total": 7.61},
                "INP": {"OUTP": 0.05, "OUTM": 0.01, "ENBO": 0.0, "ENO": 0.1, "IBIAS": 0.0, "total": 0.16},
                "INM": {"OUTP": 0.02, "OUTM": 0.0, "ENBO": 0.3, "ENO": 0.0, "IBIAS": 0.7, "total": 1.02}}
    assert table.keys() == expected.keys()
    for net, values in expected.items():
        assert table[net] == {other: pytest.approx(value, abs=1e-9) for other, value in values.items()}


def test_balanced_block_meets_every_rule():
    table = couplings.measure(TWINS, "ENO", "ENBO")
    rows = couplings.rows(table, "ENO", "ENBO")
    assert len(rows) == 13
    assert all(row["difference"] == pytest.approx(0.0) for row in rows)
    assert {row["verdict"] for row in rows} == {"meets", "meets the target"}


@pytest.mark.parametrize("line, pair", [
    ("XA__3 OUTP__3 {}f", "XA to OUTP against XA to OUTM"),
    ("XB__3 OUTP__3 {}f", "XA to OUTP against XB to OUTP"),
    ("INM__3 OUTM__3 {}f", "INP to OUTM against INM to OUTM"),
])
def test_output_target_edge(tmp_path, line, pair):
    for value, verdict in ((0.34, "meets the target"), (0.36, "meets the budget, misses the target")):
        row = row_of(with_lines(tmp_path, "Cextra " + line.format(value)), pair)
        assert abs(row["difference"]) == pytest.approx(value)
        assert (row["verdict"], row["miss"]) == (verdict, False)


@pytest.mark.parametrize("line, pair, tolerance", [
    ("XA__3 OUTP__3 {}f", "XA to OUTP against XA to OUTM", 6.0),
    ("XA__3 OUTP__3 {}f", "XA to OUTP against XB to OUTP", 6.0),
    ("INM__3 OUTP__3 {}f", "INP to OUTP against INM to OUTP", 6.0),
    ("XB__3 ENBO__3 {}f", "XA to ENBO against XB to ENBO", 0.5),
    ("XB__3 ENO__3 {}f", "XA to ENO against XB to ENO", 0.5),
    ("INP__3 ENBO__3 {}f", "INP to ENBO against INM to ENBO", 0.5),
    ("INM__3 ENO__3 {}f", "INP to ENO against INM to ENO", 0.5),
    ("XA__3 IBIAS__3 {}f", "XA to IBIAS against XB to IBIAS", 1.0),
    ("INP__3 IBIAS__3 {}f", "INP to IBIAS against INM to IBIAS", 1.0),
    ("XB__3 0 {}f", "total of XA against total of XB", 2.0),
])
def test_rule_edge(tmp_path, line, pair, tolerance):
    output = tolerance == couplings.BUDGET_FF
    for value, miss in ((tolerance - 0.01, False), (tolerance + 0.01, True)):
        row = row_of(with_lines(tmp_path, "Cextra " + line.format(value)), pair)
        assert abs(row["difference"]) == pytest.approx(value)
        assert row["miss"] is miss
        if output:
            assert row["verdict"] == ("misses the budget" if miss else "meets the budget, misses the target")
        else:
            assert row["verdict"] == ("misses" if miss else "meets")


@pytest.mark.parametrize("value, verdict", [(0.3, "meets"), (0.7, "misses")])
def test_either_side_larger_gives_the_same_verdict(tmp_path, value, verdict):
    seen = []
    for first, second in (("XA", "XB"), ("XB", "XA")):
        path = with_lines(tmp_path, f"Cextra {first}__3 ENBO__3 {value + 1.0}f",
                          f"Cother {second}__3 ENBO__4 1f")
        rows = couplings.rows(couplings.measure(path, "ENO", "ENBO"), "ENO", "ENBO")
        seen.append([(row["pair"], round(abs(row["difference"]), 9), row["verdict"]) for row in rows])
        control = next(row for row in rows if row["pair"] == "XA to ENBO against XB to ENBO")
        assert abs(control["difference"]) == pytest.approx(value)
        assert control["verdict"] == verdict
    assert seen[0] == seen[1]


def test_output_pair_in_both_orders(tmp_path):
    verdicts = []
    for net in ("XA", "XB"):
        row = row_of(with_lines(tmp_path, f"Cextra {net}__3 OUTP__3 6.5f"), "XA to OUTP against XB to OUTP")
        verdicts.append((round(abs(row["difference"]), 9), row["verdict"], row["miss"]))
    assert verdicts == [(6.5, "misses the budget", True)] * 2


def test_missing_net_fails(tmp_path):
    text = "".join(line for line in open(TWINS) if "IBIAS" not in line)
    path = tmp_path / "ifamp.spice"
    path.write_text(text)
    with pytest.raises(SystemExit, match="no capacitor on IBIAS"):
        couplings.main(["--netlist", str(path), "--out", str(tmp_path / "report.md")])
    with pytest.raises(SystemExit, match=r"no capacitor on EN \(nets found: 0, ENBO, ENO,"):
        couplings.main(["--netlist", TWINS, "--out", str(tmp_path / "report.md"), "--en-net", "EN"])
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("netlist, message", [
    (f"{CASES}/couplings_garbled.spice", "not a capacitance: '0.2q'"),
    (f"{CASES}/couplings_short.spice", "capacitor line with 3 fields"),
    (f"{CASES}/couplings_absent.spice", "cannot read .*No such file"),
])
def test_garbled_or_absent_netlist_fails(tmp_path, netlist, message):
    with pytest.raises(SystemExit, match=message):
        couplings.main(["--netlist", netlist, "--out", str(tmp_path / "report.md")])
    assert not (tmp_path / "report.md").exists()


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "ifamp.spice"
    path.write_text("* no wiring\n.subckt ifamp INP INM\nR0 XA__1 XA__2 4.1\n.ends ifamp\n")
    with pytest.raises(SystemExit, match="no capacitor"):
        couplings.main(["--netlist", str(path), "--out", str(tmp_path / "report.md")])


def test_report_and_strict(tmp_path):
    out = tmp_path / "report.md"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()

    # a target miss alone passes under strict
    near = with_lines(tmp_path, "Cextra XA__3 OUTP__3 0.5f")
    assert couplings.main(["--netlist", near, "--out", str(out), "--strict"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "# Couplings of the extracted IF amplifier"
    assert lines[2].startswith(f"This report is generated by scripts/couplings.py (`make couplings`) "
                               f"from {near} at commit {head}")
    assert "None of the 13 judged pairs misses" in out.read_text()
    assert "| XA to OUTP against XA to OUTM | 1.500 | 1.000 | +0.500 | 0.35 (target), 6 (budget) | " \
           "meets the budget, misses the target |" in lines
    assert "| XA to OUTP against XB to OUTM | 1.500 | 1.000 | +0.500 |" in lines

    # a rule miss is written, and fails under strict only
    far = with_lines(tmp_path, "Cextra XB__3 IBIAS__3 1.2f")
    assert couplings.main(["--netlist", far, "--out", str(out)]) == 0
    assert "1 of the 13 judged pairs miss: XA to IBIAS against XB to IBIAS." in out.read_text()
    out.unlink()
    with pytest.raises(SystemExit, match="1 pairs miss: XA to IBIAS against XB to IBIAS"):
        couplings.main(["--netlist", far, "--out", str(out), "--strict"])
    assert "| XA to IBIAS against XB to IBIAS | 1.000 | 2.200 | -1.200 | 1 | misses |" in out.read_text()


def test_inner_nets_in_lower_case_are_found(tmp_path):
    text = open(f"{CASES}/couplings_small.spice").read()
    for net in ("XA", "XB", "ENO", "ENBO"):
        text = text.replace(f" {net}__", f" {net.lower()}__").replace(f" {net} ", f" {net.lower()} ")
    path = tmp_path / "lower.spice"
    path.write_text(text)
    upper = couplings.measure(f"{CASES}/couplings_small.spice", "ENO", "ENBO")
    assert couplings.measure(str(path), "eno", "ENBO") == upper


def test_output_wiring_by_hand():
    wiring = couplings.output_wiring(f"{CASES}/couplings_small.spice")
    assert wiring["OUTP"] == {"XA": pytest.approx(0.35), "XB": pytest.approx(0.4), "INP": pytest.approx(0.05),
                              "INM": pytest.approx(0.02), "total": pytest.approx(0.82),
                              "effective": pytest.approx(0.82)}
    assert wiring["OUTM"]["total"] == pytest.approx(0.66) and wiring["OUTM"]["XB"] == pytest.approx(0.35)


@pytest.mark.parametrize("line", ["C90 OUTP__1 OUTM__2 0.5f", "C90 OUTM OUTP 0.5f"])
def test_capacitance_between_the_outputs_counts_twice_in_either_order(tmp_path, line):
    path = with_lines(tmp_path, line, "C91 OUTP__2 0 1f", source=f"{CASES}/couplings_small.spice")
    wiring = couplings.output_wiring(path)
    assert wiring["OUTP"]["total"] == pytest.approx(2.32) and wiring["OUTP"]["effective"] == pytest.approx(2.82)
    assert wiring["OUTM"]["total"] == pytest.approx(1.16) and wiring["OUTM"]["effective"] == pytest.approx(1.66)
    assert wiring["OUTP"]["VSS"] == pytest.approx(1.0)


def test_output_wiring_without_an_output_fails(tmp_path):
    path = tmp_path / "ifamp.spice"
    path.write_text(".subckt ifamp XA OUTP VSS\nC0 XA OUTP 1f\n.ends ifamp\n")
    with pytest.raises(ValueError, match="no capacitor on OUTM"):
        couplings.output_wiring(str(path))
