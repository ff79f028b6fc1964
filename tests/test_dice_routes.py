from dataclasses import replace

import pytest

from elm_shield import template
from elm_shield.cells import dice, dice_routes
from elm_shield.cells import dice_latch_x1 as latch

# A four-column cell: the output strip, then one strip whose middle column is a bare stack node.
SMALL = dice.Plan(
    name="SMALL", sites=6, columns=6,
    strips=(("n", 0, [0.74], ["Q", "VSS"], ["a"]), ("p", 0, [1.12], ["Q", "VDD"], ["a"]),
            ("n", 2, [0.4, 0.4], ["VSS", "k", "a"], ["b", "b"], (1,)),
            ("p", 2, [0.4, 0.4], ["VDD", "k", "a"], ["b", "b"], (1,))),
    gate_contacts=(dice.GateContact(1, "C", "a", 0.5, "np"), dice.GateContact(3, "C", "b", 2.5, "np", on_gate=True)),
    pins={"b": (5, "E")}, routes={}, storage=(), drivers=())


# BARE COLUMNS
def test_bare_column_is_nobodys():
    owner = dice_routes.fixed_metal1(SMALL)
    assert (3, "N") not in owner and (3, "P") not in owner
    assert owner[(4, "N")] == "a"


def test_strip_over_a_bare_column_still_fails():
    strips = SMALL.strips + (("n", 3, [0.3], ["x", "VSS"], ["b"]),)
    with pytest.raises(dice_routes.RoutingError, match="two strips hold column 3 on row N"):
        dice_routes.fixed_metal1(replace(SMALL, strips=strips))


# CONTACTS ON THE GATE
def test_contact_on_its_gate_blocks_the_column_beyond():
    owner = dice_routes.fixed_metal1(SMALL)
    assert owner[(3, "C")] == "b"
    assert owner[(2, "C")] == dice_routes.BLOCKED


def test_blocked_column_is_no_terminal():
    owner = dice_routes.fixed_metal1(SMALL)
    nets = dice_routes.terminals(owner, (), "Q")
    assert dice_routes.BLOCKED not in nets


def test_another_net_beside_a_contact_on_its_gate_fails():
    with pytest.raises(dice_routes.RoutingError, match="too close to c at 2 C"):
        dice_routes.fixed_metal1(replace(SMALL, pins={"c": (2, "C")}))


def test_contact_away_from_its_gate_fails():
    contacts = (dice.GateContact(1, "C", "a", 0.5, "np"), dice.GateContact(4, "C", "b", 2.5, "np", on_gate=True))
    with pytest.raises(dice_routes.RoutingError, match="is not beside its gate"):
        dice_routes.fixed_metal1(replace(SMALL, gate_contacts=contacts))


# JUMPERS
def test_jumper_ends_are_one_group():
    plan = replace(SMALL, jumpers=((5, "a"),), pins={})
    owner = dice_routes.fixed_metal1(plan)
    groups = dice_routes.terminals(owner, (), "Q", plan.jumpers)["a"]
    assert [(5, "A", 1), (5, "F", 1)] in groups
    assert all(len(group) == 1 for group in groups if (5, "A", 1) not in group)


def test_jumper_on_another_nets_point_fails():
    with pytest.raises(dice_routes.RoutingError, match="jumper of a at 5 A lands on b"):
        dice_routes.fixed_metal1(replace(SMALL, jumpers=((5, "a"),), pins={"b": (5, "A")}))


# PIN TRACKS
def track_router(plan):
    owner = dice_routes.fixed_metal1(plan)
    return dice_routes.Router(plan, owner, dice_routes.terminals(owner, (), plan.output))


def test_window_is_a_track_pitch_each_side_of_the_landing():
    plan = replace(SMALL, pin_clearance="track")
    x0, y0, x1, y1 = plan.pin_windows()["b"]
    assert y1 - y0 == pytest.approx(2 * template.METAL2_PITCH)
    assert x1 - x0 == pytest.approx(2 * (dice.METAL2_WIDTH / 2 + dice.METAL2_SPACE))
    assert (x0 + x1) / 2 == pytest.approx(plan.pin_track("b"))


def test_metal2_just_outside_the_window_is_allowed_and_just_inside_is_not():
    plan = replace(SMALL, pin_clearance="track")
    router = track_router(plan)
    x0, y0, x1, y1 = plan.pin_windows()["b"]
    box = router.metal2_box((5, "N"), (5, "N"))
    # Row N lies more than a pitch below lane E, and lane C less than one.
    assert box[3] <= y0
    assert not router.in_window((5, "N"), (5, "N"))
    assert router.in_window((5, "C"), (5, "C"))


def test_horizontal_metal2_across_the_track_is_refused():
    plan = replace(SMALL, pin_clearance="track")
    router = track_router(plan)
    assert router.in_window((4, "E"), (5, "E"))
    assert not router.in_window((0, "P"), (1, "P"))


def test_unknown_pin_clearance_fails():
    with pytest.raises(dice_routes.RoutingError, match="neither lanes nor track"):
        track_router(replace(SMALL, pin_clearance="wide"))


# THE LATCH THROUGH THE HELPER
def test_latch_keeps_its_pin_lanes_rule():
    assert latch.PLAN.pin_clearance == "lanes"
    router = track_router(latch.PLAN)
    column, row = latch.PINS["D"]
    assert (column, row) in router.no_metal2 and not router.windows
