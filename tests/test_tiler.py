"""Track assignment: mirror pairs share a track; a pair crossing the centre
is twisted by the core's own twist (blocks.ta_core.twist_tracks), or without
one takes a track per net."""
from egtam import tiler
from egtam.blocks import ta_core

ROW_W = 20000


def net(name, xs):
    n = tiler.Net(name, stubs=[(x, 500) for x in xs])
    n.span = tiler._span(xs)
    return n


def occupancy(nets):
    by = {}
    for n in nets:
        for x0, x1, t in n.segs:
            by.setdefault(t, []).append((x0, x1, n.name))
    return by


def test_crossing_pair_is_twisted_into_mirror_images():
    a = net("a_d", [2000, 14000])                 # left end -> right of centre
    b = net("b_d", [ROW_W - 2000, ROW_W - 14000])  # its mirror image
    c = net("q1", [3000, 6000])
    d = net("q2", [ROW_W - 3000, ROW_W - 6000])
    tiler.left_edge([a, b, c, d], ROW_W, ta_core.twist_tracks)
    assert a.twist and b.twist and not c.twist
    assert {t for *_, t in a.segs} == {t for *_, t in b.segs} == {0, 1}
    mirrored = sorted((ROW_W - x1, ROW_W - x0, t) for x0, x1, t in b.segs)
    assert mirrored == sorted(a.segs)
    # each net's stubs land on the piece over them
    assert a.track_at(2000) != a.track_at(14000)
    # the untwisted mirror pair shares one track
    assert c.segs[0][2] == d.segs[0][2]


def test_no_two_pieces_on_a_track_closer_than_metal_space():
    nets = [net("a_d", [2000, 14000]), net("b_d", [ROW_W - 2000, ROW_W - 14000]),
            net("x", [1000, 9000]), net("y", [ROW_W - 1000, ROW_W - 9000])]
    tiler.left_edge(nets, ROW_W, ta_core.twist_tracks)
    for t, pieces in occupancy(nets).items():
        pieces.sort()
        for (a0, a1, na), (b0, b1, nb) in zip(pieces, pieces[1:]):
            assert b0 - a1 >= 210, (t, na, nb, a1, b0)


def test_without_a_twist_a_crossing_pair_takes_a_track_each():
    a, b = net("a_d", [2000, 14000]), net("b_d", [ROW_W - 2000, ROW_W - 14000])
    c, d = net("q1", [3000, 6000]), net("q2", [ROW_W - 3000, ROW_W - 6000])
    tiler.left_edge([a, b, c, d], ROW_W)
    assert not a.twist and not b.twist and len(a.segs) == len(b.segs) == 1
    assert a.track != b.track and c.track == d.track
