"""Channel track assignment tests."""

import pytest

from kisquench import tracks


def _both_orders(spans, **options):
    forward = tracks.assign(dict(spans), **options)
    backward = tracks.assign(dict(reversed(list(spans.items()))), **options)
    assert forward == backward, "the tracks depend on the order of the nets"
    return forward


def test_disjoint_spans_share_a_track():
    print("tracks: two disjoint spans")
    result = _both_orders({"A": (0, 10), "B": (20, 30)})
    assert result == {"A": 0, "B": 0}


def test_overlapping_spans_do_not_share():
    print("tracks: two overlapping spans")
    result = _both_orders({"A": (0, 25), "B": (20, 30)})
    assert result["A"] != result["B"]
    assert sorted(result.values()) == [0, 1]


def test_touching_spans_do_not_share():
    print("tracks: one span ends where the other starts")
    result = _both_orders({"A": (0, 20), "B": (20, 30)})
    assert result["A"] != result["B"]


def test_gap_just_met_and_just_missed():
    print("tracks: spans 500 apart against gaps of 500 and 505")
    assert _both_orders({"A": (0, 100), "B": (600, 700)}, gap=500) == {"A": 0, "B": 0}
    result = _both_orders({"A": (0, 100), "B": (600, 700)}, gap=505)
    assert result["A"] != result["B"]


def test_left_edge_packs_three_nets_in_two_tracks():
    print("tracks: A and C fit one track, B overlaps both")
    result = _both_orders({"A": (0, 10), "B": (5, 40), "C": (20, 30)})
    assert result == {"A": 0, "B": 1, "C": 0}


def test_column_constraint_puts_the_upper_net_above():
    print("tracks: B must lie above A although A comes first by left edge")
    spans = {"A": (0, 10), "B": (5, 30)}
    assert _both_orders(spans) == {"A": 0, "B": 1}
    result = _both_orders(spans, above=[("B", "A")])
    assert result == {"B": 0, "A": 1}


def test_constraint_keeps_disjoint_nets_apart():
    print("tracks: disjoint nets under a column constraint")
    result = _both_orders({"A": (0, 10), "B": (20, 30)}, above=[("A", "B")])
    assert result["A"] < result["B"]


def test_constraint_cycle_fails():
    print("tracks: A above B and B above A")
    with pytest.raises(tracks.TrackError, match="cycle"):
        tracks.assign({"A": (0, 10), "B": (5, 30)}, above=[("A", "B"), ("B", "A")])


def test_reversed_span_fails():
    with pytest.raises(tracks.TrackError, match="left end"):
        tracks.assign({"A": (10, 0)})
