import math
import numbers

DUMMY = -1


def check_weights(weights, units=None):
    if not isinstance(weights, (list, tuple)) or not weights:
        raise ValueError(f"weights is a list of unit counts, not {weights!r}")
    for weight in weights:
        if not isinstance(weight, numbers.Integral) or isinstance(weight, bool):
            raise ValueError(f"weight {weight!r} is not a whole number of units")
        if weight < 1:
            raise ValueError(f"weight {weight} is not a positive number of units")
    if units is not None and sum(weights) != units:
        raise ValueError(f"weights {list(weights)} add up to {sum(weights)} units, not the {units} units of the cell")
    odd = [weight for weight in weights if weight % 2]
    if len(odd) > 2:
        raise ValueError(f"weights {list(weights)}: at most two odd weights can share the centre, not {len(odd)}")
    return list(weights)


def plan(weights, units=None):
    """Common-centroid core: a square grid of group indices, DUMMY where no unit goes.

    Even parts of every group take cells in point-symmetric pairs, so their centroid is the
    centre. The odd unit of a group takes one cell of the innermost pair, next to the centre.
    Pairs are dealt from the centre outwards to the group with the largest share still to
    place, so that each group spreads over the core.
    """
    weights = check_weights(weights, units)
    side = math.isqrt(sum(weights) - 1) + 1
    centre = (side - 1) / 2
    cells = sorted(((r, c) for r in range(side) for c in range(side)),
                   key=lambda cell: ((cell[0] - centre) ** 2 + (cell[1] - centre) ** 2, cell))
    pairs, seen = [], set()
    for r, c in cells:
        if (r, c) not in seen:
            partner = (side - 1 - r, side - 1 - c)
            seen.update({(r, c), partner})
            pairs.append(((r, c), partner))

    grid = [[DUMMY] * side for _ in range(side)]
    odd = [group for group, weight in enumerate(weights) if weight % 2]
    if odd:
        first, second = pairs.pop(0)
        for group, cell in zip(odd, (first, second) if first != second else (first,)):
            grid[cell[0]][cell[1]] = group
    if len(odd) == 2 and first == second:
        # the centre cell of an odd side holds one; the other takes the next pair's first cell
        first, _ = pairs.pop(0)
        grid[first[0]][first[1]] = odd[1]

    needed = {group: weight // 2 for group, weight in enumerate(weights)}
    for pair in pairs:
        open_groups = [group for group in needed if needed[group]]
        if not open_groups:
            break
        group = max(open_groups, key=lambda g: (needed[g] / (weights[g] // 2), weights[g], -g))
        needed[group] -= 1
        for r, c in pair:
            grid[r][c] = group
    if any(needed.values()):
        raise ValueError(f"weights {weights} do not fit a {side} by {side} core")
    return grid


def centroids(grid):
    """Offset of each group's centroid from the core centre, in unit pitches."""
    side = len(grid)
    centre = (side - 1) / 2
    sums = {}
    for r, row in enumerate(grid):
        for c, group in enumerate(row):
            if group != DUMMY:
                count, x, y = sums.get(group, (0, 0, 0))
                sums[group] = (count + 1, x + c - centre, y + r - centre)
    return {group: math.hypot(x / count, y / count) for group, (count, x, y) in sums.items()}
