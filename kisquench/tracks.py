"""Channel track assignment."""


class TrackError(RuntimeError):
    def __init__(self, message, nets=()):
        super().__init__(message)
        self.nets = list(nets)


def assign(spans, above=(), gap=0):
    """Give each net a channel track by the left-edge rule and return {net: track}.

    spans maps a net to its (left, right) extent. Two nets share a track only
    when one ends at least gap before the other starts, so spans that touch do
    not share. above holds (upper, lower) pairs of nets whose pins face each
    other in one column, where the upper net's track must lie above the
    lower's. Track 0 is the top one.
    """
    for net, (left, right) in spans.items():
        if left > right:
            raise TrackError(f"net {net} has its left end {left} right of its right end {right}")
    over = {net: set() for net in spans}
    for upper, lower in above:
        if upper == lower or upper not in spans or lower not in spans:
            continue
        over[lower].add(upper)

    # fill tracks from the top, each by left edge among the nets free to go there
    waiting = sorted(spans, key=lambda net: (spans[net][0], spans[net][1], net))
    tracks = {}
    track = 0
    while waiting:
        end = None
        taken = []
        for net in waiting:
            if over[net] - tracks.keys():
                continue
            left, right = spans[net]
            if end is None or left - end >= gap and left > end:
                taken.append(net)
                end = right
        if not taken:
            raise TrackError(f"nets {', '.join(sorted(waiting))} must each lie above another: "
                             f"the column constraints form a cycle", waiting)
        for net in taken:
            tracks[net] = track
        waiting = [net for net in waiting if net not in tracks]
        track += 1
    return tracks
