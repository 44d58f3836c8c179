"""Common-centroid rows of unit fingers with a dummy at each end."""

from dataclasses import dataclass

DUMMY = "D"


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Slot:
    device: str
    row: int
    column: int
    x: float
    y: float


def pattern(count_a, count_b, rows=1):
    """Rows of 'A', 'B' and 'D' for count_a and count_b fingers.

    Every row holds ABBA groups and a dummy at each end, and all rows are alike,
    so a column carries one device from bottom to top and its gate can be
    strapped to one track.
    """
    if rows < 1:
        raise PlacementError(f"rows must be 1 or more, got {rows}")
    if count_a != count_b:
        raise PlacementError(f"unequal finger counts {count_a} and {count_b} have no common centroid")
    if count_a < 1:
        raise PlacementError(f"finger count must be 1 or more, got {count_a}")
    if count_a % rows:
        raise PlacementError(f"{count_a} fingers do not split into {rows} equal rows")
    per_row = count_a // rows
    if per_row % 2:
        raise PlacementError(f"{per_row} fingers per row cannot form ABBA groups")
    row = DUMMY + "ABBA" * (per_row // 2) + DUMMY
    found = [row] * rows
    check(found)
    return found


def centroids(placed):
    sums = {}
    for slot in placed:
        if slot.device == DUMMY:
            continue
        total = sums.setdefault(slot.device, [0.0, 0.0, 0])
        total[0] += slot.x
        total[1] += slot.y
        total[2] += 1
    return {device: (x / count, y / count) for device, (x, y, count) in sums.items()}


def centred(counts, rows=1):
    """Rows for several devices around a central one, as (letter, count) from the outside in.

    The last device sits in the middle of every row and each other one is split
    to both sides of it. An odd half goes left in one row and right in the next,
    so every device keeps its centroid at the middle of the group.
    """
    if rows < 1:
        raise PlacementError(f"rows must be 1 or more, got {rows}")
    if rows > 1 and rows % 2:
        raise PlacementError(f"{rows} rows cannot balance an odd half")
    per_row = []
    for letter, count in counts:
        if count < 1:
            raise PlacementError(f"finger count of {letter} must be 1 or more, got {count}")
        if count % rows:
            raise PlacementError(f"{count} fingers of {letter} do not split into {rows} equal rows")
        per_row.append((letter, count // rows))
    *sides, (centre, middle) = per_row
    left = "".join(letter * (count - count // 2) for letter, count in sides)
    right = "".join(letter * (count // 2) for letter, count in reversed(sides))
    first = DUMMY + left + centre * middle + right + DUMMY
    found = [first if index % 2 == 0 else first[::-1] for index in range(rows)]
    check(found)
    return found


def check(rows):
    if not rows:
        raise PlacementError("empty pattern")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise PlacementError(f"rows of unequal length {sorted(widths)}")
    for index, row in enumerate(rows):
        if not all(letter.isalpha() and letter.isupper() for letter in row):
            raise PlacementError(f"row {index} holds unknown devices: {row!r}")
        if len(row) < 3 or row[0] != DUMMY or row[-1] != DUMMY:
            raise PlacementError(f"row {index} does not end in a dummy at each side: {row!r}")
    devices = sorted(set("".join(rows)) - {DUMMY})
    if not devices:
        raise PlacementError("no device in the pattern")
    found = centroids(slots(rows))
    first = devices[0]
    for device in devices[1:]:
        (ax, ay), (bx, by) = found[first], found[device]
        if abs(ax - bx) > 1e-9 or abs(ay - by) > 1e-9:
            raise PlacementError(f"centroids differ: {first} at ({ax:g}, {ay:g}), {device} at ({bx:g}, {by:g}) in pitches")


def slots(rows):
    """Slots in units of one pitch, centred on the origin."""
    width = len(rows[0])
    return [
        Slot(device, row_index, column, column - (width - 1) / 2, row_index - (len(rows) - 1) / 2)
        for row_index, row in enumerate(rows)
        for column, device in enumerate(row)
    ]
