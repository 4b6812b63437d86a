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


def bends(fine, values, axis, tolerance_share=BEND_SHARE, tolerance_ns=BEND_NS):
    """Midpoints of one axis where linear interpolation misses the simulated value.

    fine is (slews, loads) with midpoints; values maps (slew, load) to a number for every
    pair of fine. Returns the midpoints to keep on that axis (0 slews, 1 loads).
    """
    along, across = fine[axis], fine[1 - axis]
    keep = []
    for position in range(1, len(along) - 1, 2):
        low, middle, high = along[position - 1], along[position], along[position + 1]
        for other in across[::2]:
            key = (lambda at: (at, other)) if axis == 0 else (lambda at: (other, at))
            try:
                start, simulated, end = values[key(low)], values[key(middle)], values[key(high)]
            except KeyError as missing:
                raise TableError(f"no simulated value at {missing.args[0]}") from None
            guess = start + (end - start) * (middle - low) / (high - low)
            if abs(guess - simulated) > max(tolerance_share * abs(simulated), tolerance_ns):
                keep.append(middle)
                break
    return keep


def refine(fine, tables):
    """The final (slews, loads): the kit grid and every midpoint where any table bends."""
    slews = set(fine[0][::2])
    loads_ = set(fine[1][::2])
    for values in tables:
        slews.update(bends(fine, values, 0))
        loads_.update(bends(fine, values, 1))
    return tuple(sorted(slews)), tuple(sorted(loads_))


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
