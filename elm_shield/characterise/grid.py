import numpy as np

BEND = 0.05                    # share of the value that interpolation may miss between points
FLOOR = 0.002                  # ns; a miss under 2 ps is no bend
MOST_POINTS = 12               # per axis, after every added point
KINDS = ("delay", "transition")


def middle(index, k):
    return round((index[k] + index[k + 1]) / 2, 7)


def share(table_value, simulated):
    """How far an interpolated value misses a simulated one, as a share of what the limit allows."""
    return abs(table_value - simulated) / max(BEND * abs(simulated), FLOOR)


def centres(slews, loads):
    """The centre of every grid cell, where bilinear interpolation misses most."""
    return [(f"m{row}_{column}", middle(slews, row), middle(loads, column))
            for row in range(len(slews) - 1) for column in range(len(loads) - 1)]


def centre_shares(tables, between, slews, loads):
    """{(row, column): the largest miss at the cell's centre over every delay and transition table, as a share of the limit}.

    tables and between are as ArcTables holds them, in seconds.
    """
    found = {}
    for row in range(len(slews) - 1):
        for column in range(len(loads) - 1):
            point = between[f"m{row}_{column}"]
            found[row, column] = max(share(getattr(tables, kind)[edge][row:row + 2, column:column + 2].mean() * 1e9,
                                           point[kind][edge] * 1e9) for kind in KINDS for edge in getattr(tables, kind))
    return found


def missed(shares):
    """[(row, column)] of grid cells whose centre any delay or transition table misses past the limit."""
    return [place for place, worst in shares.items() if worst > 1]


def sides(cells, slews, loads):
    """The midpoints of the sides of missed grid cells: along the slew axis at both loads, along the load axis at both slews."""
    points = {}
    for row, column in cells:
        for k in (column, column + 1):
            points[f"s{row}_{k}"] = (middle(slews, row), loads[k])
        for k in (row, row + 1):
            points[f"l{k}_{column}"] = (slews[k], middle(loads, column))
    return [(name, slew, load) for name, (slew, load) in sorted(points.items())]


def side_miss(tables, between, name, low, high):
    """The largest miss of straight-line interpolation between two grid points, at the simulated side midpoint."""
    worst = 0.0
    for kind in KINDS:
        for edge in getattr(tables, kind):
            grid = getattr(tables, kind)[edge] * 1e9
            worst = max(worst, share((grid[low] + grid[high]) / 2, between[name][kind][edge] * 1e9))
    return worst


def axis(tables, between, row, column):
    """0 where a missed cell bends more along the slew axis, 1 where along the load axis."""
    along_slew = max(side_miss(tables, between, f"s{row}_{k}", (row, k), (row + 1, k)) for k in (column, column + 1))
    along_load = max(side_miss(tables, between, f"l{k}_{column}", (k, column), (k, column + 1)) for k in (row, row + 1))
    return 0 if along_slew > along_load else 1


def refine(slews, loads, cells, axes):
    """(slews, loads) with a midpoint added to the chosen interval of every missed cell."""
    split = {0: set(), 1: set()}
    for (row, column), chosen in zip(cells, axes):
        split[chosen].add(row if chosen == 0 else column)
    new_slews = sorted(set(slews) | {middle(slews, k) for k in split[0]})
    new_loads = sorted(set(loads) | {middle(loads, k) for k in split[1]})
    if len(new_slews) > MOST_POINTS or len(new_loads) > MOST_POINTS:
        raise ValueError(f"interpolation still misses by more than {BEND:.0%} with {len(new_slews)} slews and {len(new_loads)} loads")
    return new_slews, new_loads
