"""Table indexes in the kit's style, points added where a table bends, worst-case picks."""

import math

# Input slews of the kit's TIMING_DELAY_7x7ds1 template (ns, 20% to 80%).
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
# Slews of setup, hold and pulse width searches: four of the kit's, the second as the Verilog's.
CONSTRAINT_SLEWS = (0.0186, 0.0966, 0.6408, 2.5074)
# The kit's load index over its max_capacitance (0.001 to 0.3 pF for sg13g2_inv_1).
LOAD_SHARES = (0.078, 0.13, 0.216, 0.36, 0.6, 1.0)
LEAST_LOAD = 0.001
# Interpolation error that adds a point: half of signoff's 5% and 2 ps.
BEND_SHARE = 0.025
BEND_NS = 0.001


class TableError(ValueError):
    pass


def loads(max_capacitance):
    """The load index for an output of this max_capacitance (pF).

    A small output's shares that fall at or below the least load drop out; fewer than four
    loads in all is too few for a table.
    """
    shares = [round(max_capacitance * share, 6) for share in LOAD_SHARES]
    index = [LEAST_LOAD] + [load for load in shares if load > LEAST_LOAD]
    if len(index) < 4 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise TableError(f"max_capacitance {max_capacitance} pF is too small for the load index")
    return tuple(index)


def with_midpoints(index):
    """The index with the midpoint of each interval added."""
    fine = [index[0]]
    for earlier, later in zip(index, index[1:]):
        fine += [round((earlier + later) / 2, 6), later]
    return tuple(fine)


def slowest(tables):
    """Pointwise largest of several tables (dicts over the same points): the worst side state."""
    tables = list(tables)
    if not tables:
        raise TableError("no table to pick from")
    points = set(tables[0])
    for table in tables[1:]:
        if set(table) != points:
            raise TableError("tables to compare cover different points")
    return {point: max(table[point] for table in tables) for point in tables[0]}


def _finite(values, pick):
    values = list(values)
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value)
                             for value in values):
        raise TableError(f"cannot pick the {pick} of {values}")
    return values


def least(values):
    """The smallest of several values, refusing an empty or non-finite set."""
    return min(_finite(values, "least"))


def greatest(values):
    """The largest of several values, refusing an empty or non-finite set."""
    return max(_finite(values, "greatest"))


def crossing(points, level):
    """The x at which a rising sampled curve [(x, y), ...] first reaches level, by linear
    interpolation between the two samples around it."""
    points = sorted(points)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 <= level <= y1:
            if y1 == y0:
                return x0
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    raise TableError(f"the swept values {[round(y, 4) for _, y in points]} never reach {level}")
