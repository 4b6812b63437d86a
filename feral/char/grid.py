"""Where a table gains midpoints, and the output slew that bounds a point's time step."""

from feral.char import tables

# A midpoint is probed where the cubic through four kit points differs from the straight line
# between two by more than this share of tables.bends' tolerance. On the three cells' full
# 13 x 13 grids at three corners, every midpoint that bends had a probed point at 0.5; at 0.7
# two were missed.
PROBE_SHARE = 0.5


def cubic(xs, ys, x):
    """The Lagrange polynomial through the points (xs, ys), at x."""
    if len(xs) != len(ys) or len(set(xs)) != len(xs):
        raise tables.TableError(f"cannot fit a curve through {list(zip(xs, ys))}")
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def tolerance(value):
    return max(tables.BEND_SHARE * abs(value), tables.BEND_NS)


def predicted_bends(coarse, values, axis):
    """{(midpoint, other): ratio} over one axis of a table known at the kit grid only.

    coarse is (slews, loads), values maps (slew, load) to a number at each of their pairs. The
    ratio is how far the cubic through the four nearest kit points lies from the straight line
    at the midpoint, over the bend tolerance there.
    """
    along, across = coarse[axis], coarse[1 - axis]
    if len(along) < 4:
        raise tables.TableError(f"an index of {len(along)} points is too short to fit a cubic")
    found = {}
    for position in range(len(along) - 1):
        first = max(0, min(position - 1, len(along) - 4))
        xs = along[first:first + 4]
        low, high = along[position], along[position + 1]
        middle = round((low + high) / 2, 6)
        for other in across:
            def at(x):
                key = (x, other) if axis == 0 else (other, x)
                if key not in values:
                    raise tables.TableError(f"no simulated value at {key}")
                return values[key]
            curve = cubic(xs, [at(x) for x in xs], middle)
            line = at(low) + (at(high) - at(low)) * (middle - low) / (high - low)
            found[(middle, other)] = abs(curve - line) / tolerance(curve)
    return found


def probes(coarse, timing_tables, share=PROBE_SHARE):
    """The points outside the kit grid to simulate: (slew midpoint, kit load) and (kit slew, load
    midpoint) wherever any timing table may bend by more than share of the tolerance."""
    found = set()
    for values in timing_tables:
        for axis in (0, 1):
            for (middle, other), ratio in predicted_bends(coarse, values, axis).items():
                if ratio > share:
                    found.add((middle, other) if axis == 0 else (other, middle))
    return found


def bending(coarse, timing_tables, probed):
    """(slew midpoints, load midpoints) where a probed point misses the straight line between
    its kit neighbours by more than tables.bends' tolerance, in any timing table."""
    kept = (set(), set())
    for axis in (0, 1):
        along = coarse[axis]
        for low, high in zip(along, along[1:]):
            middle = round((low + high) / 2, 6)
            for point in probed:
                if point[axis] != middle:
                    continue
                other = point[1 - axis]

                def key(x):
                    return (x, other) if axis == 0 else (other, x)
                for values in timing_tables:
                    try:
                        start, simulated, end = values[key(low)], values[point], values[key(high)]
                    except KeyError as missing:
                        raise tables.TableError(
                            f"no simulated value at {missing.args[0]}") from None
                    line = start + (end - start) * (middle - low) / (high - low)
                    if abs(line - simulated) > tolerance(simulated):
                        kept[axis].add(middle)
    return tuple(sorted(found) for found in kept)


def slew_bound(point, measured):
    """The greatest least slew measured at a point of no greater slew and load than point, or 0.

    An output's edge slows as its input's slew or its load grows, so that slew bounds the
    point's own from below.
    """
    slew, load = point
    below = [value for (other_slew, other_load), value in measured.items()
             if other_slew <= slew and other_load <= load and (other_slew, other_load) != point]
    return tables.greatest(below) if below else 0.0


def nearest_before(point, earlier):
    """Of the earlier points, the nearest below point in slew at its load, and in load at its
    slew."""
    slew, load = point
    found = []
    same_load = [other for other in earlier if other[1] == load and other[0] < slew]
    same_slew = [other for other in earlier if other[0] == slew and other[1] < load]
    if same_load:
        found.append(max(same_load))
    if same_slew:
        found.append(max(same_slew))
    return found
