from blocks import ifamp
from huitile import block, rules
from scripts import steering_area


def test_attempts_leave_the_design_as_it_was():
    patterns, space = dict(ifamp.CASCODE_PATTERNS), rules.MATCHED_SPACE
    rows = dict(steering_area.attempts())
    assert ifamp.CASCODE_PATTERNS == patterns and rules.MATCHED_SPACE == space
    drawn = next(figures for name, figures in rows.items() if name.startswith("as drawn"))
    assert drawn["area"] == block.plan(ifamp.cascode()).report["area_um2"]


def test_area_is_width_times_height_and_the_narrow_space_is_smaller():
    rows = dict(steering_area.attempts())
    for figures in rows.values():
        assert abs(figures["area"] - figures["width"] * figures["height"]) < 0.01
    drawn = next(figures for name, figures in rows.items() if name.startswith("as drawn"))
    narrow = next(figures for name, figures in rows.items() if "240 nm" in name)
    assert narrow["height"] < drawn["height"] and narrow["width"] == drawn["width"]
