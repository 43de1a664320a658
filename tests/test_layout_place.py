"""Placement module tests"""

import klayout.db as kdb
import pytest

from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.layout.ldo_cload import grid
from prasize.layout.ldo_div import cff_grid, order
from prasize.layout.place import (
    Channel, Drawing, Placed, join_plates, layers_of, series_chain, stack_down, tie_to_ring,
)

LAYERS = layers_of(load_kit("sky130"))


def drawing() -> Drawing:
    return Drawing("test", LAYERS)


def shapes(dr: Drawing, key: str) -> list[kdb.Box]:
    return [s.box for s in dr.top.shapes(dr.index[key]).each()]


def resistor_row(dr: Drawing, units: int, pitch_um: float = 0.83) -> Placed:
    """A stand-in array: met1 ends 0.25 x 2.1 um at the bottom and top of each unit."""
    d = dr.d
    placed = Placed("units", kdb.Box(0, 0, d(units * pitch_um), d(46)))
    for k in range(units):
        x = d(k * pitch_um)
        placed.units.append((kdb.Box(x, 0, x + d(0.25), d(2.1)), kdb.Box(x, d(43.9), x + d(0.25), d(46))))
    return placed


@pytest.mark.parametrize("upper, lower, expected", [
    (6, 3, "D R1 R2 R1 R1 R2 R1 R1 R2 R1 D"),
    (3, 6, "D R2 R1 R2 R2 R1 R2 R2 R1 R2 D"),
    (2, 2, "D R1 R2 R1 R2 D"),
    (4, 1, "D R1 R1 R2 R1 R1 D"),
])
def test_divider_order_spreads_the_smaller_chain(upper, lower, expected):
    # R2's k-th unit sits at the floor of (k + 1/2) n / lower, n the units of both.
    got = order(upper, lower)
    if lower > upper:
        got = [{"R1": "R2", "R2": "R1"}.get(k, k) for k in order(lower, upper)]
    assert " ".join(got) == expected


def test_divider_order_keeps_both_centroids_together():
    sequence = order(6, 3)
    centre = {kind: sum(i for i, k in enumerate(sequence) if k == kind) / sequence.count(kind)
              for kind in ("R1", "R2")}
    assert centre["R1"] == centre["R2"] == 5


@pytest.mark.parametrize("units, expected", [(55, (11, 5)), (8, (4, 2)), (7, (7, 1)), (36, (6, 6)), (1, (1, 1))])
def test_capacitor_grid_is_the_squarest_divisor(units, expected):
    assert grid(units) == expected


@pytest.mark.parametrize("units, expected", [(1, (1, 1)), (2, (1, 2)), (3, (1, 3)), (4, (2, 2)), (6, (2, 3))])
def test_lead_capacitor_grid_stands_upright(units, expected):
    # Beside the divider's tall array the lead capacitor is never wider than tall.
    assert cff_grid(units) == expected


def test_chain_bridges_neighbours_and_routes_the_rest():
    dr = drawing()
    res = resistor_row(dr, 6)
    drops, side = series_chain(dr, res, [0, 1, 3, 4], "bottom", "A", "B", "R")
    # 0 bottom (A), 0-1 bridged at the top, 1-3 through R_2 at the bottom, 3-4 bridged at the top, 4 bottom (B).
    assert [(net, s) for net, s, _ in drops] == [("A", "bottom"), ("R_2", "bottom"), ("R_2", "bottom"),
                                                 ("B", "bottom")]
    assert side == "bottom"
    bridges = shapes(dr, "met1")
    assert len(bridges) == 2
    assert all(b.bottom == res.units[0][1].bottom for b in bridges)


def test_chain_of_odd_length_ends_on_the_far_side():
    dr = drawing()
    res = resistor_row(dr, 3)
    drops, side = series_chain(dr, res, [0, 1, 2], "bottom", "A", "B", "R")
    assert side == "top"
    assert drops[-1][2] == res.units[2][1]


def test_wires_of_two_nets_that_touch_stop_the_build():
    dr = drawing()
    channel = Channel(dr, ["A", "B"], 0, dr.d(20), dr.d(10))
    channel.drop("A", kdb.Box(dr.d(5), 0, dr.d(5.25), dr.d(2)))
    with pytest.raises(PrasizeError, match="met2 wire of B at x 5.30 um runs into a wire of A"):
        channel.drop("B", kdb.Box(dr.d(5.2), 0, dr.d(5.4), dr.d(2)))


def test_wires_of_one_net_may_touch():
    dr = drawing()
    channel = Channel(dr, ["A"], 0, dr.d(20), dr.d(10))
    channel.drop("A", kdb.Box(dr.d(5), 0, dr.d(5.25), dr.d(2)))
    channel.drop("A", kdb.Box(dr.d(5.2), 0, dr.d(5.4), dr.d(2)))


def test_wires_from_both_sides_on_other_levels_cross_freely():
    dr = drawing()
    channel = Channel(dr, ["A", "B"], 0, dr.d(20), dr.d(10))
    channel.drop("A", kdb.Box(dr.d(5), 0, dr.d(5.25), dr.d(2)))
    channel.drop("B", kdb.Box(dr.d(5), dr.d(20), dr.d(5.25), dr.d(22)), layer="met4")
    # A's via2 on its track; B's stack at its end (via1, via2, via3) and its via3 on its track.
    assert [len(shapes(dr, key)) for key in ("via", "via2", "via3")] == [2, 2, 2]


def test_wire_past_its_track_stops():
    dr = drawing()
    channel = Channel(dr, ["A"], 0, dr.d(4), dr.d(10))
    with pytest.raises(PrasizeError, match="lands past its track's end"):
        channel.drop("A", kdb.Box(dr.d(5), 0, dr.d(5.25), dr.d(2)))


def test_each_track_has_its_own_height():
    dr = drawing()
    channel = Channel(dr, ["A", "B", "C"], 0, dr.d(4), dr.d(10))
    bottoms = [t.bottom for t in channel.tracks.values()]
    assert bottoms == [dr.d(10), dr.d(10.9), dr.d(11.8)]
    assert channel.top == dr.d(11.8 + 0.5)


def test_stack_grows_the_met3_pad_to_its_least_area():
    dr = drawing()
    stack_down(dr, kdb.Box(0, 0, dr.d(0.38), dr.d(0.38)), "met4", "met1")
    (pad,) = shapes(dr, "met3")
    assert dr.um(pad.width()) * dr.um(pad.height()) >= 0.24
    assert [len(shapes(dr, key)) for key in ("via", "via2", "via3")] == [1, 1, 1]


def test_stack_upwards_stops():
    with pytest.raises(PrasizeError, match="no via stack from met1 down to met3"):
        stack_down(drawing(), kdb.Box(0, 0, 400, 400), "met1", "met3")


def test_track_that_misses_the_ring_stops():
    dr = drawing()
    ring = kdb.Box(0, 0, dr.d(20), dr.d(20))
    with pytest.raises(PrasizeError, match="crosses no side of the ring"):
        tie_to_ring(dr, kdb.Box(dr.d(2), dr.d(5), dr.d(18), dr.d(5.5)), ring)


def stand_in_capacitor(dr: Drawing) -> Placed:
    """One MIM unit's met4 as the generator draws it: the top plate over the unit, the bottom plate's strip
    at its right, neither reaching the unit's top or bottom edge."""
    d = dr.d
    placed = Placed("cap", kdb.Box(0, 0, d(13.86), d(12.4)))
    placed.top_plate.append(kdb.Box(d(0.395), d(0.395), d(12.005), d(12.005)))
    placed.bottom_plate.append(kdb.Box(d(13.36), d(0.06), d(13.84), d(12.34)))
    return placed


@pytest.mark.parametrize("top_up", [True, False])
def test_plates_join_on_their_own_bars(top_up):
    dr = drawing()
    cap = stand_in_capacitor(dr)
    upper, lower = join_plates(dr, cap, 1.0, 1.0, top_up=top_up)
    met4 = kdb.Region(shapes(dr, "met4")) + kdb.Region(cap.top_plate) + kdb.Region(cap.bottom_plate)
    nets = list(met4.merged().each())
    # The two plates stay apart, each with one bar.
    assert len(nets) == 2
    up, down = (cap.top_plate[0], cap.bottom_plate[0]) if top_up else (cap.bottom_plate[0], cap.top_plate[0])
    for poly in nets:
        region = kdb.Region(poly)
        if region.interacting(kdb.Region(upper)).count():
            assert region.interacting(kdb.Region(up)).count() and not region.interacting(kdb.Region(lower)).count()
        else:
            assert region.interacting(kdb.Region(lower)).count() and region.interacting(kdb.Region(down)).count()
