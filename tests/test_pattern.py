import pytest

from huitile.pattern import centroid_distance, least_centroid, parse


@pytest.mark.parametrize("text, words", [
    ("", "empty pattern"),
    ("AB//BA", "row 1 is empty"),
    ("/AB", "row 0 is empty"),
    ("AB/", "row 1 is empty"),
    ("AB/ABA", "rows differ in length"),
    ("ABC", "device C is not defined"),
    ("abba", "'a' is not an upper-case letter"),
    ("AB BA", "' ' is not an upper-case letter"),
    ("A-B", "'-' is not an upper-case letter"),
    ("A1", "'1' is not an upper-case letter"),
    ("AÄ", "is not an upper-case letter"),
])
def test_refused_patterns(text, words):
    with pytest.raises(ValueError) as error:
        parse(text, {"A", "B"})
    assert words in str(error.value)


def test_rows():
    assert parse("ABBA/BAAB") == [list("ABBA"), list("BAAB")]


def test_common_centroid_from_positions():
    assert centroid_distance(parse("BAB")) == 0
    assert centroid_distance(parse("BBABABB")) == 0
    assert centroid_distance(parse("ABBA/BAAB")) == 0
    assert centroid_distance(parse("ABCD/DCBA")) == 0
    assert centroid_distance(parse("ABBB")) == pytest.approx(2.0)
    assert centroid_distance(parse("BABB")) == pytest.approx(2 / 3)


def test_least_centroid_for_one_to_three_in_one_row():
    pattern, distance = least_centroid({"A": 1, "B": 3})
    assert pattern == "BABB"
    assert distance == pytest.approx(2 / 3)
    assert least_centroid({"A": 1, "B": 2}) == ("BAB", 0.0)
    assert least_centroid({"A": 2, "B": 5})[1] == 0.0


def test_greatest_distance_in_both_orders():
    # C lies far from A in one drawing and from B in the other
    assert centroid_distance(parse("CAB")) == pytest.approx(2.0)
    assert centroid_distance(parse("ABC")) == pytest.approx(2.0)
    assert centroid_distance(parse("ACB")) == pytest.approx(2.0)
    assert centroid_distance([["A", "B"], ["B", "A"]], [[(0, 0), (1, 0)], [(0, 3), (1, 3)]]) == 0
    assert centroid_distance([["A", "B"], ["A", "B"]], [[(0, 0), (5, 0)], [(0, 1), (5, 1)]]) == 5


def test_search_is_bounded_by_count():
    with pytest.raises(ValueError, match="patterns to search"):
        least_centroid({"A": 4, "B": 4}, limit=10)
    with pytest.raises(ValueError, match="equal rows"):
        least_centroid({"A": 1, "B": 2}, rows=2)
