import pytest

from huitile.views import datasheet

HEADER = "row,where,value,unit,netlist\n"


def table(rows):
    lines = [HEADER]
    for name in (*datasheet.ELECTRICAL, *datasheet.MISMATCH_ROWS):
        for corner, value in rows.get(name, {"tt": 1.0}).items():
            lines.append(f"{name},{corner},{value},dB,layout\n")
    return "".join(lines)


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_least_and_greatest_in_both_orders(tmp_path, order):
    gains = {"tt": 10.0, order[0]: 8.8, order[1]: 12.1}
    figures = datasheet.values(write(tmp_path, table({"gain": gains})))
    line = datasheet.characteristics(figures, {"gain": {"about": "gain", "min": 8}})[2]
    assert line.startswith("| gain | 8.8 | 10 | 12.1 | dB | at least 8 |")
    assert line.endswith(f"| {order[0]}, {order[1]} |")


def test_least_mismatch_sample(tmp_path):
    samples = {"tt sample 3": 40.0, "ss_cold sample 21": 32.99, "ff_hot sample 7": 35.0}
    figures = datasheet.values(write(tmp_path, table({"isolation_mismatch_outp": samples})))
    assert "| isolation at OUTP under mismatch | 32.99 dB | ss_cold sample 21 | at least 30 |" in \
        datasheet.mismatch(figures, {"isolation_mismatch_outp": {"min": 30}})


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ngain,tt,1\n", "no column unit, netlist"),
    (HEADER + "gain,tt,1,dB,layout\n", "no section for the rows"),
    (table({}).replace("gain,tt,1.0", "gain,tt,many"), "no number"),
])
def test_a_missing_column_or_section_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        datasheet.values(write(tmp_path, text))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.values(str(tmp_path / "none.csv"))
    with pytest.raises(FileNotFoundError):
        datasheet.report_commit(str(tmp_path / "none.md"))
    with pytest.raises(ValueError, match="names no commit"):
        datasheet.report_commit(write(tmp_path, "# A report\n\nMade by hand.\n", "report.md"))
    with pytest.raises(ValueError, match="prints no"):
        datasheet.toggle_gains(write(tmp_path, "gain_enabled_db = 10\n", "run.log"))
    with pytest.raises(ValueError, match="prints no"):
        datasheet.turnoff(write(tmp_path, "turnoff_ns = 0.4\n", "post.log"))


def test_the_commit_of_a_report_is_read_from_its_first_paragraph(tmp_path):
    path = write(tmp_path, "# R\n\nThis report is generated at commit abc1234.\n\nLater it cites commit fff0000.\n",
                 "report.md")
    assert datasheet.report_commit(path) == "abc1234"


def test_crossings_listed_in_pending(tmp_path):
    path = write(tmp_path, "# rows\nhuitile:margins:ss_cold  not a crossing\n"
                           "huitile:margins:ff_hot_1v08_wcs  a crossing\nhuitile:crossing:ss_hot_1v08_bcs  gain\n",
                 "pending")
    assert datasheet.crossing_misses(path) == ["ff_hot_1v08_wcs", "ss_hot_1v08_bcs"]


def test_pins_of_the_committed_lef():
    lines, size = datasheet.pins("lef/ifamp.lef")
    assert size == (60.36, 137.52)
    assert any(line.startswith("| INP | input | signal | Metal4 |") for line in lines)
    assert len(lines) == 2 + 9
