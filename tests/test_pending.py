import pytest

from huitile import pending

SMALL = "tests/cases/pending_small"


def written(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def test_names_under_each_prefix():
    assert pending.listed(SMALL, pending.MARGINS) == {
        "ff_hot": "M3A keeps 24.6 mV of vds - vdss at ff_hot against the 30 mV rule",
        "load_path": "the load path drops 19.1 mV at ff_hot against its 10 mV budget",
        "ff_hot_1v2_wcs": "the cascodes keep 2.5 mV at ff, 125 degC, 1.2 V and res_wcs"}
    assert list(pending.listed(SMALL, pending.CROSSING)) == ["ff_hot_1v08_bcs"]
    assert pending.listed(SMALL, "huitile:proof:") == {}


@pytest.mark.parametrize("missed, names, result", [
    (["ff_hot", "load_path", "ff_hot"], ["load_path", "ff_hot"], ([], [])),
    (["ss_hot", "ff_hot"], ["ff_hot"], (["ss_hot"], [])),
    ([], ["load_path", "ff_hot"], ([], ["ff_hot", "load_path"])),
    (["b", "a"], ["d", "c"], (["a", "b"], ["c", "d"])),
])
def test_verdict(missed, names, result):
    assert pending.verdict(missed, names) == result


@pytest.mark.parametrize("line, message", [
    ("huitile:margins:ff_hot one space only", "pending:2: no key and reason"),
    ("huitile:margins:ff_hot", "pending:2: no key and reason"),
    ("  huitile:margins:ff_hot  indented", "pending:2: no key and reason"),
    ("huitile:margins:ff/hot  a slash", "pending:2: a key takes"),
])
def test_a_garbled_row_fails_with_its_line(tmp_path, line, message):
    path = written(tmp_path, f"# a comment\n{line}\n")
    with pytest.raises(ValueError, match=message) as error:
        pending.read(path)
    assert line in str(error.value)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="none: no pending list"):
        pending.listed(str(tmp_path / "none"), pending.MARGINS)


@pytest.mark.parametrize("prefix, fails", [(pending.MARGINS, True), (pending.CROSSING, True),
                                           ("huitile:study:", False)])
def test_a_row_over_300_characters_fails_under_the_two_prefixes(tmp_path, prefix, fails):
    key = f"{prefix}ff_hot"
    reason = "x" * (300 - len(key) - 2)
    assert pending.read(written(tmp_path, f"{key}  {reason}\n")) == [(key, reason)]
    path = written(tmp_path, f"{key}  {reason}x\n")
    if fails:
        with pytest.raises(ValueError, match=f"the row {key} is 301 characters long"):
            pending.read(path)
    else:
        assert pending.read(path) == [(key, reason + "x")]


@pytest.mark.parametrize("text, message", [
    ("huitile:margins:*  any item\n", "huitile:margins:\\* names no single item"),
    ("huitile:margins:  no name\n", "huitile:margins: names no single item"),
    ("huitile:margins:ff_hot  one\nhuitile:margins:ff_hot  two\n", "ff_hot is listed twice"),
])
def test_a_row_must_name_one_item_once(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        pending.listed(written(tmp_path, text), pending.MARGINS)


def test_the_project_list_reads():
    for prefix in (pending.CROSSING, pending.MARGINS):
        pending.listed("signoff/pending", prefix)
