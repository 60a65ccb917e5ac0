"""Capacitor counts that the common-centroid array can draw."""

import dataclasses
import math

# tile pitch of cmim_unit in x and y (um), as khotile::caparray tiles it
PITCH = (11.8, 13.1)


@dataclasses.dataclass(frozen=True)
class Array:
    rows: int
    columns: int
    c1_vdd_units: int
    c2_vdd_units: int
    ring_units: int


def shape(total, pitch=PITCH):
    """Rows and columns of the core for total units and a centre dummy:
    odd both, nearest a square with the ring, as khotile::caparray::shape
    picks them. None where no core holds them."""
    px, py = pitch
    slots = total + 1
    best = None
    for columns in range(1, slots + 1, 2):
        if slots % columns or (slots // columns) % 2 == 0:
            continue
        rows = slots // columns
        skew = abs(math.log((columns + 2) * px / ((rows + 2) * py)))
        if best is None or skew < best[0] - 1e-9:
            best = (skew, rows, columns)
    return None if best is None else best[1:]


def ring_units(rows, columns):
    """Dummy units of the ring around a core."""
    return 2 * (rows + columns) + 4


def rail_split(units, fraction):
    """Units on vdd nearest the fraction, with both rails even so that
    pairs about the centre hold them; None for an odd count."""
    if units % 2:
        return None
    return 2 * round(units * fraction / 2)


def fits(c1, c2, fraction):
    """The array for C1 and C2, or None where it cannot be drawn: every
    rail's count even, odd rows, at least three of them, C2 filling the
    centre row and C1 fitting about the centre column of the others."""
    splits = rail_split(c1, fraction), rail_split(c2, fraction)
    if None in splits or c1 < 2:
        return None
    found = shape(c1 + c2)
    if found is None:
        return None
    rows, columns = found
    if rows < 3 or c2 < columns - 1:
        return None
    half_rows = (rows - 1) // 2
    if math.ceil(c1 / 2 / half_rows) > columns:
        return None
    return Array(rows, columns, splits[0], splits[1],
                 ring_units(rows, columns))
