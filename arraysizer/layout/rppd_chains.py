from dataclasses import dataclass

from arraysizer.layout.primitives import LayoutError


@dataclass
class Link:
    ends: list  # (column, side): side "below" is the top head of the row under the channel, "above" the other
    pin: str = None
    edge: str = None  # a pin's Metal2 runs to the array's "left" or "right" edge


# ARRANGEMENT

def arrangement(names, pattern, per_row, rows):
    """Resistor names by row: ABBA halves alternate in a row (each row mirrored on the next when per_row is
    odd); ABAB repeats the names, each row turned by one name."""
    arrangement = []
    for row in range(rows):
        if pattern == "ABBA":
            sequence = []
            for half in range(per_row):
                sequence += list(names) if half % 2 == 0 else list(reversed(names))
            if per_row % 2 and row % 2:
                sequence.reverse()
        else:
            turn = row % len(names)
            sequence = list(names[turn:] + names[:turn]) * per_row
        arrangement.append(sequence)
    return arrangement


# SERIES CHAINS

def sweep(start, others, end=None):
    """An order of legs (columns) from start through others to end (if given): the side away from end (or the
    shorter side) first, outwards, then the other side outwards."""
    rest = [c for c in others if c not in (start, end)]
    lower = sorted((c for c in rest if c < start), reverse=True)
    upper = sorted(c for c in rest if c > start)
    if end is not None:
        first, then = (lower, upper) if end > start else (upper, lower)
    else:
        reach_low = start - lower[-1] if lower else 0
        reach_high = upper[-1] - start if upper else 0
        first, then = (lower, upper) if reach_low <= reach_high else (upper, lower)
    return [start] + first + then + ([end] if end is not None else [])


def pair(lows, highs, sign, prefer_far_from=None):
    """The (low, high) columns of a row change: high - low of the sign (or zero), shortest first."""
    best = None
    for low in lows:
        for high in highs:
            step = high - low
            if sign and step * sign < 0:
                continue
            key = (abs(step), -abs(low - prefer_far_from) if prefer_far_from is not None else 0, low, high)
            if best is None or key < best[0]:
                best = (key, low, high)
    return None if best is None else best[1:]


def chain(columns_by_row, per_row, sign):
    """One resistor's legs in series as (row, column, entered at 'bottom' or 'top'), or None.

    An odd count per row climbs: each row is entered at the bottom and left at the top. An even count goes
    up by one leg in each row, takes the top row whole and comes down through the rest, so that both ends
    lie in the lowest channel. With sign, every change of row keeps high - low of that sign or zero, and a
    row that is free to end does so at its rightmost leg.
    """
    rows = len(columns_by_row)

    def free(start, others):
        others = [c for c in others if c != start]
        return sweep(start, others, max(others) if sign and others and max(others) > start else None)

    chain = []
    if per_row % 2:
        entry = columns_by_row[0][0]
        for row in range(rows):
            rest = [c for c in columns_by_row[row] if c != entry] or [entry]
            if row < rows - 1:
                found = pair(rest, columns_by_row[row + 1], sign, prefer_far_from=entry)
                if found is None:
                    return None
                leaving, following = found
            else:
                leaving, following = sweep(entry, rest)[-1], None
            order = [entry] if per_row == 1 else sweep(entry, rest, leaving)
            chain += [(row, c, "bottom" if at % 2 == 0 else "top") for at, c in enumerate(order)]
            entry = following
        return chain

    ups = [columns_by_row[0][0]]
    for row in range(1, rows):
        found = pair([ups[-1]], columns_by_row[row], sign)
        if found is None:
            return None
        ups.append(found[1])
    chain += [(row, ups[row], "bottom") for row in range(rows - 1)]
    top = free(ups[-1], columns_by_row[-1])
    chain += [(rows - 1, c, "bottom" if at % 2 == 0 else "top") for at, c in enumerate(top)]
    above = top[-1]
    for row in range(rows - 2, -1, -1):
        rest = [c for c in columns_by_row[row] if c != ups[row]]
        found = pair(rest, [above], sign)
        if found is None:
            return None
        order = free(found[0], rest)
        chain += [(row, c, "top" if at % 2 == 0 else "bottom") for at, c in enumerate(order)]
        above = order[-1]
    return chain


def links(names, chains, rows):
    """The connections in each channel: Metal2 tracks, straight Metal1 links, and the two pins of each chain."""
    channels = [[] for _ in range(rows + 1)]

    def head(row, column, side):
        return (row, (column + 1, "above")) if side == "bottom" else (row + 1, (column + 1, "below"))

    for name in names:
        chain = chains[name]
        exits = [(row, column, "top" if entered == "bottom" else "bottom") for row, column, entered in chain]
        for ends, pin in ((chain[0], f"{name}.a"), (exits[-1], f"{name}.b")):
            channel, end = head(*ends)
            channels[channel].append(Link([end], pin=pin))
        for leaving, entering in zip(exits, chain[1:]):
            channel, first = head(*leaving)
            also, second = head(*entering)
            if channel != also:
                raise LayoutError(f"{name}: a series link would join two channels ({channel} and {also})")
            channels[channel].append(Link([first, second]))
    return channels
