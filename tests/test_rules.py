import importlib.util
from pathlib import Path

import pytest

from gds_cases import draw

spec = importlib.util.spec_from_file_location("rules", Path(__file__).resolve().parent.parent / "layout/rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def tie(x, y):
    """A contacted substrate tie, 1 um square, at (x, y)."""
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x, y, width=2.0, height=1.0):
    return [(rules.ACTIV, x, y, x + width, y + height)]


# LU.b

def test_nplus_near_a_tie_is_clean(tmp_path):
    latch, wide = rules.check(draw(tmp_path, tie(0, 0) + nplus(15, 0)))
    assert latch == [] and wide == []


def test_nplus_beyond_reach_is_found(tmp_path):
    latch, _ = rules.check(draw(tmp_path, tie(0, 0) + nplus(25, 0)))
    assert len(latch) == 1
    assert latch[0].value_um == pytest.approx(26.0, abs=0.05)


def test_every_part_counts_not_only_the_nearest(tmp_path):
    # one strip from 10 um to 40 um: its far end is out of reach although its near end is close
    latch, _ = rules.check(draw(tmp_path, tie(0, 0) + nplus(10, 0, width=30)))
    assert len(latch) == 1
    assert latch[0].value_um == pytest.approx(39.0, abs=0.05)
    assert latch[0].box.left == pytest.approx(21.0, abs=0.1)


def test_diagonal_reach_is_euclidean(tmp_path):
    # far corner at (15.1, 15.1) from the tie's corner (1, 1): 19.94 um, inside; at (16, 16) 21.2 um,
    # outside, although a square reach of 20 um would take both
    inside = rules.check(draw(tmp_path, tie(0, 0) + nplus(14.1, 14.1, 1, 1), "a.gds"))[0]
    outside = rules.check(draw(tmp_path, tie(0, 0) + nplus(15, 15, 1, 1), "b.gds"))[0]
    assert inside == []
    assert len(outside) == 1


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [(rules.NWELL, 38, -2, 45, 3)]
    assert rules.check(draw(tmp_path, shapes))[0] == []


def test_a_tie_without_contact_does_not_count(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.2, -0.2, 1.2, 1.2)] + nplus(5, 0)
    latch, _ = rules.check(draw(tmp_path, shapes))
    assert len(latch) == 1


@pytest.mark.parametrize("order", [(25, 35), (35, 25)])
def test_farthest_first_in_either_order(tmp_path, order):
    shapes = tie(0, 0) + nplus(order[0], 0) + nplus(-order[1] - 1, 0)
    latch, _ = rules.check(draw(tmp_path, shapes))
    assert [round(violation.value_um) for violation in latch] == [36, 26]


# LU.b margin

def farthest(tmp_path, shapes, name="case.gds"):
    layout, top = rules.read(draw(tmp_path, shapes, name))
    return rules.farthest_from_tie(layout, top)


def test_farthest_nplus_of_known_answer(tmp_path):
    # the strip's far corners at x = 17 lie 16 um from the tie's edge at x = 1
    assert farthest(tmp_path, tie(0, 0) + nplus(15, 0)) == pytest.approx(16.0, abs=0.005)


def test_farthest_point_between_two_ties(tmp_path):
    # a strip from 2 to 29 um between ties ending at 1 and starting at 30: every corner is within
    # 1 um of a tie, but the middle of the strip lies 14.5 um from both
    assert farthest(tmp_path, tie(0, 0) + tie(30, 0) + nplus(2, 0, width=27)) == pytest.approx(14.5, abs=0.005)


@pytest.mark.parametrize("order", [(5, 12), (12, 5)])
def test_farthest_of_two_in_either_order(tmp_path, order):
    # strips whose far ends lie order[0] + 1 and order[1] + 1 um from the tie
    shapes = tie(0, 0) + nplus(1 + order[0], 0, width=1) + nplus(-order[1] - 1, 0, width=1)
    assert farthest(tmp_path, shapes) == pytest.approx(13.0, abs=0.005)


def test_farthest_beyond_reach_is_infinite(tmp_path):
    assert farthest(tmp_path, tie(0, 0) + nplus(25, 0)) == float("inf")


def test_no_nplus_has_no_farthest(tmp_path):
    assert farthest(tmp_path, tie(0, 0)) is None


# Wide metal

def lines(layer, width, space, run, other_width=0.2):
    """A wide line and a narrower neighbour above it, overlapping over `run`."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other_width)]


@pytest.mark.parametrize("name, width, space, run, found", [
    ("Metal1", 0.5, 0.21, 5, True),
    ("Metal1", 0.5, 0.23, 5, False),
    ("Metal1", 0.28, 0.21, 5, False),   # not wide
    ("Metal1", 0.5, 0.21, 0.9, False),  # run too short
    ("Metal2", 0.5, 0.23, 5, True),
    ("Metal2", 0.5, 0.25, 5, False),
    ("Metal2", 0.38, 0.23, 5, False),   # not wide on Metal2
    ("Metal4", 0.5, 0.23, 5, True),
    ("Metal5", 12, 0.5, 12, True),      # wide and long
    ("Metal5", 12, 0.62, 12, False),
    ("Metal3", 12, 0.5, 9, False),      # long run missing
    ("TopMetal2", 6, 4.5, 60, True),
    ("TopMetal2", 6, 4.5, 40, False),
    ("TopMetal2", 4.5, 4.5, 60, False),
])
def test_wide_metal_cases(tmp_path, name, width, space, run, found):
    _, wide = rules.check(draw(tmp_path, lines(rules.METALS[name], width, space, run)))
    assert bool(wide) == found
    if found:
        assert wide[0].value_um == pytest.approx(space, abs=0.002)


@pytest.mark.parametrize("spaces", [(0.20, 0.23), (0.23, 0.20)])
def test_closest_first_in_either_order(tmp_path, spaces):
    layer = rules.METALS["Metal2"]
    shapes = [(layer, 0, 0, 5, 0.5), (layer, 0, 0.5 + spaces[0], 5, 0.8 + spaces[0]),
              (layer, 0, -spaces[1] - 0.3, 5, -spaces[1])]
    _, wide = rules.check(draw(tmp_path, shapes))
    assert [round(violation.value_um, 2) for violation in wide] == [0.20, 0.23]


def test_two_wide_lines_too_close_are_found(tmp_path):
    layer = rules.METALS["Metal5"]
    _, wide = rules.check(draw(tmp_path, [(layer, 0, 0, 12, 12), (layer, 12.5, 0, 24.5, 12)]))
    assert wide and wide[0].value_um == pytest.approx(0.5, abs=0.002)


# Wide-metal margin

def spacing_of(tmp_path, shapes, rule):
    layout, top = rules.read(draw(tmp_path, shapes))
    return next(spacing for spacing in rules.wide_metal_spacings(layout, top) if spacing.rule == rule)


def test_wide_metal_margin_of_known_answer(tmp_path):
    found = spacing_of(tmp_path, lines(rules.METALS["Metal2"], 0.5, 0.30, 5),
                       "Metal2 space beside lines wider than 0.39 um")
    assert found.closest_um == pytest.approx(0.30, abs=0.002)
    assert found.margin_um == pytest.approx(0.06, abs=0.002)


@pytest.mark.parametrize("spaces", [(0.30, 0.45), (0.45, 0.30)])
def test_wide_metal_margin_takes_the_closest_in_either_order(tmp_path, spaces):
    layer = rules.METALS["Metal2"]
    shapes = [(layer, 0, 0, 5, 0.5), (layer, 0, 0.5 + spaces[0], 5, 0.8 + spaces[0]),
              (layer, 0, -spaces[1] - 0.3, 5, -spaces[1])]
    found = spacing_of(tmp_path, shapes, "Metal2 space beside lines wider than 0.39 um")
    assert found.margin_um == pytest.approx(0.06, abs=0.002)


def test_wide_line_alone_has_no_closest_space(tmp_path):
    found = spacing_of(tmp_path, [(rules.METALS["Metal2"], 0, 0, 5, 0.5)], "Metal2 space beside lines wider than 0.39 um")
    assert found.wide_lines and found.closest_um is None and found.margin_um is None


# Inputs

@pytest.mark.parametrize("measure", [rules.check, rules.margins])
def test_missing_file_fails(tmp_path, measure):
    with pytest.raises(rules.LayoutError):
        measure(tmp_path / "none.gds")


@pytest.mark.parametrize("measure", [rules.check, rules.margins])
def test_garbled_file_fails(tmp_path, measure):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    with pytest.raises(rules.LayoutError):
        measure(path)


def test_layout_with_nothing_to_check_fails(tmp_path):
    with pytest.raises(rules.LayoutError, match="nothing to check"):
        rules.check(draw(tmp_path, [((63, 0), 0, 0, 1, 1)]))


def test_command_exit_codes(tmp_path, capsys):
    assert rules.main([str(draw(tmp_path, tie(0, 0) + nplus(15, 0), "clean.gds"))]) == 0
    out = capsys.readouterr().out
    assert "lu_b_violations = 0" in out and "lu_b_margin_um = 4.00" in out
    assert "wide_metal_margin_um = none" in out
    assert rules.main([str(draw(tmp_path, tie(0, 0) + nplus(25, 0), "bad.gds"))]) == 1
    assert rules.main([str(tmp_path / "none.gds")]) == 2
