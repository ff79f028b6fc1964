from dataclasses import replace

import pytest

from elm_shield.cells import dice_latch_x1 as latch
from elm_shield.cells import dice_routes as latch_routes


@pytest.fixture(scope="module")
def routed():
    return latch_routes.route(latch.PLAN)


def test_router_reproduces_the_committed_table(routed):
    routes, count = routed
    assert list(routes) == list(latch.ROUTES)
    for net, words in latch.ROUTES.items():
        assert routes[net] == words, net


def test_printed_table_is_the_one_in_the_cell(routed):
    routes, count = routed
    with open(latch.__file__) as handle:
        assert latch_routes.table(routes) in handle.read()


def test_one_round_short_of_convergence_fails(routed):
    routes, count = routed
    assert count <= latch_routes.ROUNDS
    with pytest.raises(latch_routes.RoutingError, match=f"after {count - 1} rounds"):
        latch_routes.route(latch.PLAN, rounds=count - 1)


def test_no_rounds_fails():
    with pytest.raises(latch_routes.RoutingError, match="at least one"):
        latch_routes.route(latch.PLAN, rounds=0)


def test_walled_in_pin_fails():
    # D's pin goes to lane C at column 31, beside gb1's contact at 30 C, with
    # output-net Metal1 above, below and right of it.
    pins = dict(latch.PINS, D=(31, "C"))
    walls = [(31, "B", "Q", 31.5, "n"), (31, "E", "Q", 31.5, "p"), (32, "C", "Q", 32.5, "np")]
    with pytest.raises(latch_routes.RoutingError, match=r"net D has no route to \[\(31, 'C', 1\)\]"):
        latch_routes.route(replace(latch.PLAN, pins=pins, gate_contacts=latch.PLAN.gate_contacts + tuple(walls)))


def test_pin_on_another_nets_contact_fails():
    with pytest.raises(latch_routes.RoutingError, match="pin of D at 1 C lands on x1"):
        latch_routes.route(replace(latch.PLAN, pins=dict(latch.PINS, D=(1, "C"))))


def test_bridge_between_two_nets_fails():
    with pytest.raises(latch_routes.RoutingError, match="bridge 6-7 on row N"):
        latch_routes.route(replace(latch.PLAN, bridges=latch.PLAN.bridges + ((6, 7, "N"),)))


def test_two_strips_on_one_column_fails():
    strips = latch.STRIPS + [("n", 30, [0.3], ["x1", "VSS"], ["x2"])]
    with pytest.raises(latch_routes.RoutingError, match="two strips hold column 30 on row N"):
        latch_routes.route(replace(latch.PLAN, strips=tuple(strips)))


def test_failed_run_prints_no_table(capsys):
    assert latch_routes.main(["--rounds", "1", "DICE_LATCH_X1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "still shared after 1 rounds" in captured.err


@pytest.mark.parametrize("spans", [[("C", 14, 16), ("C", 15, 20)], [("C", 15, 20), ("C", 14, 16)]])
def test_overlapping_runs_merge_to_the_farthest_end(spans):
    assert latch_routes.merge(spans) == [("C", 14, 20)]


def test_runs_apart_stay_apart_and_keys_sort_as_text():
    spans = [(2, 0, 1), (10, 2, 4), (2, 3, 5)]
    assert latch_routes.merge(spans) == [(10, 2, 4), (2, 0, 1), (2, 3, 5)]


def test_words_of_a_small_route():
    edges = [((3, "A", 1), (4, "A", 1)), ((4, "A", 1), (4, "A", 2)), ((4, "A", 2), (4, "B", 2)),
             ((5, "A", 1), (4, "A", 1))]
    assert latch_routes.words(edges, list(latch.ROWS)) == "A3-5 M4:A-B v4A"
