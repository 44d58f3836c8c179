from collections import Counter

import pytest

from truslew.layout import placer
from truslew.layout.placer import PlacementError

# valid pattern whose rows are not palindromes
SKEWED = ["DABD", "DBAD"]


# generated patterns
@pytest.mark.parametrize("count, rows", [(2, 1), (4, 1), (28, 2), (12, 3), (56, 4)])
def test_pattern_centroids_coincide(count, rows):
    found = placer.centroids(placer.slots(placer.pattern(count, count, rows)))
    (ax, ay), (bx, by) = found["A"], found["B"]
    assert abs(ax - bx) < 1e-9
    assert abs(ay - by) < 1e-9


@pytest.mark.parametrize("count, rows", [(2, 1), (4, 1), (28, 2), (12, 3), (56, 4)])
def test_pattern_rows_have_end_dummies_and_full_counts(count, rows):
    found = placer.pattern(count, count, rows)
    assert len(found) == rows
    for row in found:
        assert row[0] == row[-1] == placer.DUMMY
    letters = Counter("".join(found))
    assert letters["A"] == letters["B"] == count


@pytest.mark.parametrize("count_a, count_b", [(4, 2), (2, 4)])
def test_pattern_refuses_unequal_counts(count_a, count_b):
    with pytest.raises(PlacementError, match="unequal"):
        placer.pattern(count_a, count_b)


def test_pattern_refuses_count_that_does_not_split_into_rows():
    with pytest.raises(PlacementError, match="equal rows"):
        placer.pattern(5, 5, 2)


@pytest.mark.parametrize("count, rows, per_row", [(6, 2, 3), (28, 4, 7)])
def test_pattern_refuses_odd_count_per_row(count, rows, per_row):
    with pytest.raises(PlacementError, match=f"{per_row} fingers per row"):
        placer.pattern(count, count, rows)


# pattern check
@pytest.mark.parametrize(
    "rows, message",
    [
        (["DAABBD"], "centroids differ"),
        (["DBBAAD"], "centroids differ"),
        (["ABBA"], "dummy"),
        (["DABBAD", "DABBAABBAD"], "unequal length"),
        (["DAB-BAD"], "unknown"),
    ],
)
def test_check_refuses_bad_pattern(rows, message):
    with pytest.raises(PlacementError, match=message):
        placer.check(rows)


def test_check_accepts_skewed_pattern():
    placer.check(SKEWED)
    assert [row[::-1] for row in SKEWED] != SKEWED


# slots
def test_reversed_pattern_gives_mirror_image():
    forward = placer.slots(SKEWED)
    backward = placer.slots([row[::-1] for row in SKEWED])
    assert Counter((slot.row, slot.device, -slot.x, slot.y) for slot in forward) == Counter(
        (slot.row, slot.device, slot.x, slot.y) for slot in backward
    )


def test_slots_are_in_pitches():
    expected = [
        (device, row, column, column - 1.5, row - 0.5)
        for row, line in enumerate(SKEWED)
        for column, device in enumerate(line)
    ]
    assert [(s.device, s.row, s.column, s.x, s.y) for s in placer.slots(SKEWED)] == expected


def test_slots_centre_array_on_origin():
    slots = placer.slots(placer.pattern(12, 12, 3))
    xs = [slot.x for slot in slots]
    ys = [slot.y for slot in slots]
    assert abs(min(xs) + max(xs)) < 1e-9
    assert abs(min(ys) + max(ys)) < 1e-9
    assert abs(sum(xs)) < 1e-9
    assert abs(sum(ys)) < 1e-9


# rows around a central device
@pytest.mark.parametrize("counts, rows", [([("A", 70), ("B", 8), ("C", 4)], 2), ([("A", 11)], 1), ([("A", 4), ("C", 2)], 1)])
def test_centred_rows_share_one_centroid(counts, rows):
    found = placer.centred(counts, rows)
    assert len(found) == rows
    letters = Counter("".join(found))
    assert {letter: letters[letter] for letter, _ in counts} == dict(counts)
    centres = set(placer.centroids(placer.slots(found)).values())
    assert len({(round(x, 9), round(y, 9)) for x, y in centres}) == 1


def test_centred_odd_half_alternates_sides():
    found = placer.centred([("A", 6), ("C", 4)], 2)
    assert found == ["DAACCAD", "DACCAAD"]


@pytest.mark.parametrize("counts", [[("A", 70), ("B", 8), ("C", 5)], [("A", 71), ("C", 4)]])
def test_centred_refuses_odd_count_over_two_rows(counts):
    with pytest.raises(PlacementError, match="do not split into 2 equal rows"):
        placer.centred(counts, 2)


def test_centred_refuses_odd_half_in_one_row():
    with pytest.raises(PlacementError, match="centroids differ"):
        placer.centred([("A", 3), ("C", 2)], 1)


def test_centred_refuses_odd_row_count():
    with pytest.raises(PlacementError, match="3 rows"):
        placer.centred([("A", 6)], 3)
