"""Channel choice, spans and track geometry."""

from .islands import PITCH


def channel_spans(routes):
    """Return {net: (left, right)} of the nets with at least two routes in one channel."""
    found = {}
    for route in routes:
        found.setdefault(route.net, []).append(route.x)
    return {net: (min(xs), max(xs)) for net, xs in found.items() if len(xs) >= 2}


def channels_for(rows, below=False, aligned=()):
    """Return {row: channel} for a net with pins in the sorted rows.

    A net within one pair of aligned rows uses the channel between them. Any other net leaves
    those inner channels alone: the lower row of a pair uses the channel below it and the upper
    row the channel above it. A free row joins a channel that the net already uses next to it,
    and otherwise neighbouring free rows share the channel between them, taken pairwise from the
    bottom, and a row left alone uses the channel above it (or below it, for a one-row net routed below).
    """
    for low, high in aligned:
        if set(rows) <= {low, high}:
            return {row: low for row in rows}
    if len(rows) == 1:
        return {rows[0]: rows[0] - 1 if below else rows[0]}
    chosen = {}
    for low, high in aligned:
        if low in rows:
            chosen[low] = low - 1
        if high in rows:
            chosen[high] = high
    free = [row for row in rows if row not in chosen]
    used = set(chosen.values())
    for row in free:
        if row - 1 in used:
            chosen[row] = row - 1
        elif row in used:
            chosen[row] = row
    free = [row for row in free if row not in chosen]
    index = 0
    while index < len(free):
        row = free[index]
        if index + 1 < len(free) and free[index + 1] == row + 1:
            chosen[row] = chosen[row + 1] = row
            index += 2
        else:
            chosen[row] = row
            index += 1
    return chosen


def column_constraints(routes):
    """Return (upper, lower) net pairs whose pins face each other within a pitch in one channel."""
    from_above = [r for r in routes if r.side == "above"]
    from_below = [r for r in routes if r.side == "below"]
    pairs = set()
    for upper in from_above:
        for lower in from_below:
            if upper.net != lower.net and abs(upper.x - lower.x) < PITCH:
                pairs.add((upper.net, lower.net))
    return sorted(pairs)


def track_geometry(tracks, widths, width, pitch):
    """Return ({track: offset}, height) of one channel's tracks, offset from its top edge to a track's centre.

    tracks maps a net to its track index and widths a net to its drawn width; a net left out of
    widths is width wide. Each track is as wide as its widest net and keeps the gap of pitch less
    width to the next.
    """
    heights = {}
    for net, track in tracks.items():
        heights[track] = max(heights.get(track, 0), widths.get(net, width))
    offsets = {}
    edge = 0
    for track in sorted(heights):
        offsets[track] = edge + heights[track] // 2
        edge += heights[track] + pitch - width
    height = edge - (pitch - width) if heights else 0
    return offsets, height
