import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from elm_shield import liberty
from elm_shield.characterise import run as characterise
from elm_shield.characterise import cells, config, constraint, deck, flop, pool, sweep, writer

TYPICAL = config.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
THRESHOLDS = config.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
RAMP = [(0.0, 0.0), (1.0, 1.0)]
FLOP = cells.model("DICE_DFFR_X1")
CLOCK, CLEAR = FLOP.arcs
PORTS = ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]
NETLIST = "build/extracted/DICE_DFFR_X1.spice"
# An edge of 40 ps in both tables, so every run takes a step of 10 ps.
REFERENCE = [(([1e-11, 1e-9], [1e-15, 1e-12], [[1e-10, 1e-10], [1e-10, 1e-10]]),
              ([1e-11, 1e-9], [1e-15, 1e-12], [[4e-11, 4e-11], [4e-11, 4e-11]]))] * 2


SCHEMATIC = "cells/DICE_DFFR_X1.cdl"


def schematic_netlist(folder):
    """The schematic with the kit's devices as subcircuit lines, as signoff extract writes them."""
    path = folder / "DICE_DFFR_X1.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", open(SCHEMATIC).read()))
    return str(path)


# MODEL
def test_storage_levels_of_each_latch():
    assert FLOP.flop.storage(1, 0) == (("m0", 1), ("m1", 0), ("m2", 1), ("m3", 0), ("s0", 0), ("s1", 1), ("s2", 0), ("s3", 1))


def test_clear_arc_has_only_the_falling_edge():
    assert CLEAR.edges == ("fall",) and CLOCK.edges == ("rise", "fall")
    assert cells.Arc("SET_B", "Q", "negative_unate", kind="preset").edges == ("rise",)


# DELAY RUNS
def clock_plan(slews=(0.1, 0.2), loads=(0.01, 0.02), between=()):
    return sweep.plan(FLOP, CLOCK, TYPICAL, slews, loads, RAMP, THRESHOLDS, REFERENCE, between=between)


def test_clock_runs_start_from_two_set_states():
    plan = clock_plan()
    groups = sweep.groups(plan)
    assert len(groups) == 2 and [len(runs) for runs in groups] == [4, 4]
    rising, falling = groups
    # Q rises where the master holds 1 and the slave 0, and falls from the opposite state.
    assert dict(rising[0].start)["m0"] == 1.2 and dict(rising[0].start)["s1"] == 1.2 and rising[0].directions == ((True, True),)
    assert dict(falling[0].start)["m0"] == 0 and falling[0].directions == ((True, False),)
    text = sweep.text(plan, PORTS, NETLIST, THRESHOLDS, rising)
    assert ".ic v(xdut.m0)=1.2 v(xdut.m1)=0 v(xdut.m2)=1.2 v(xdut.m3)=0 v(xdut.s0)=0 v(xdut.s1)=1.2" in text


def test_one_process_holds_one_set_state():
    plan = clock_plan()
    with pytest.raises(deck.DeckError, match="2 set states"):
        sweep.text(plan, PORTS, NETLIST, THRESHOLDS)


def test_only_the_first_load_of_the_grid_carries_the_further_edges():
    plan = clock_plan(between=[("m0_0", 0.15, 0.015)])
    carrying = sorted(run.tag for run in plan.runs if run.charges)
    assert carrying == ["0_0_0", "0_1_0", "1_0_0", "1_1_0"]
    run = next(run for run in plan.runs if run.tag == "1_0_0")
    (clock, falling), (data, data_edge) = run.charges
    # The clock falls after its rise has ended, and data moves to the other level once the fall has ended.
    assert (data, clock) == ("D", "CLK") and falling.start == pytest.approx(max(run.windows[0][1], run.edges[0].end) + sweep.QUIET)
    assert data_edge.start == pytest.approx(falling.end + sweep.QUIET) and data_edge.levels[-1] == 0
    assert run.stop > data_edge.centre


def test_window_reaches_the_switching_point_of_a_slow_edge():
    plan = clock_plan(slews=(2.5,), loads=(0.01,))
    run = plan.runs[0]
    edge = run.edges[0]
    # With a straight ramp 90% lies 0.667 slews past the 50% point, beyond the settling time of 0.36 ns.
    assert run.windows[0][1] == pytest.approx(edge.centre + 0.4 / 0.6 * 2.5e-9)


def test_run_off_the_grid_ends_once_the_output_has_crossed():
    plan = clock_plan(slews=(0.1, 0.2), loads=(0.01, 0.02), between=[("m0_0", 0.15, 0.015)])
    run = next(run for run in plan.runs if run.tag == "1_m0_0")
    # Twice the reference's 100 ps delay and 40 ps edge, and the floor of 0.2 ns.
    assert run.windows[0][1] == pytest.approx(run.edges[0].centre + 2 * (1e-10 + 4e-11) + deck.SETTLE_FLOOR)
    assert not run.charges


@pytest.mark.parametrize("tag, fails", [("m0_0", False), ("0_0", True)])
def test_unsettled_output_fails_on_the_grid_only(tag, fails):
    plan = clock_plan(slews=(0.1, 0.2), loads=(0.01, 0.02), between=[("m0_0", 0.15, 0.015)])
    values = {run.tag: clock_values(run) for run in plan.runs}
    for bit in (0, 1):
        values[f"{bit}_{tag}"]["s1"] = 0.6
    if fails:
        with pytest.raises(sweep.MeasureError, match="at the end of edge 1 of run"):
            sweep.reduce(plan, values, THRESHOLDS)
    else:
        assert sweep.reduce(plan, values, THRESHOLDS).between["m0_0"]["delay"]["rise"] == pytest.approx(1e-10)


@pytest.mark.parametrize("slew", [0.0186, 2.5074])
def test_every_input_waveform_runs_forward(slew):
    for arc in (CLOCK, CLEAR):
        plan = sweep.plan(FLOP, arc, TYPICAL, [slew], [0.001], config.waveform(), THRESHOLDS, REFERENCE)
        for runs in sweep.groups(plan):
            sweep.text(plan, PORTS, NETLIST, THRESHOLDS, runs)


def test_pwl_going_back_fails():
    with pytest.raises(deck.DeckError, match="PWL times go back at 1.000000e-10"):
        deck.pwl_text([(0.0, 0.0), (2e-10, 1.2), (1e-10, 0.0)])


def test_clear_runs_hold_the_clock_high():
    plan = sweep.plan(FLOP, CLEAR, TYPICAL, [0.1], [0.01], RAMP, THRESHOLDS, REFERENCE)
    run, = plan.runs
    assert run.state == {"CLK": 1, "D": 1} and run.directions == ((False, False),)
    assert all(level == 1.2 for node, level in run.start if node in ("m0", "s0")) and run.pwl["CLK"][0][1] == 1.2


def flop_output(plan, runs, values_of):
    lines = []
    for run in runs:
        values = values_of(run)
        lines.append(f"@@ {run.tag} " + " ".join(f"{name} {value:.6e}" for name, value in values.items()))
    return "\n".join(lines) + "\n"


def clock_values(run, charge=3e-15, delay=1e-10):
    vdd = 1.2
    rises = run.directions[0][1]
    values = {"d1": delay, "t1": 3e-11, "b1": 0.0 if rises else vdd, "s1": vdd if rises else 0.0, "c1": -5e-15 * 0.4 * vdd,
              "ic1": 0.0, "p1": -2e-14, "g1": 2e-14, "ip1": 0.0, "ig1": 0.0}
    for number, (pin, edge) in enumerate(run.charges, 1):
        rising = edge.levels[-1] > edge.levels[0]
        values |= {f"q{number}": (-1 if rising else 1) * charge * 0.4 * vdd, f"iq{number}": 0.0}
    return values


def reduce_clock(plan, values_of):
    found = {}
    for runs in sweep.groups(plan):
        found |= sweep.parse(flop_output(plan, runs, values_of), plan, runs)
    return sweep.reduce(plan, found, THRESHOLDS)


def test_clock_tables_and_the_data_pin_capacitance():
    plan = clock_plan()
    # Data falls in the runs that store 1 and rises in those that store 0: 2 fF and 4 fF.
    tables = reduce_clock(plan, lambda run: clock_values(run, 2e-15 if run.tag.startswith("1") else 4e-15))
    assert set(tables.delay) == {"rise", "fall"} and np.all(tables.delay["rise"] == 1e-10)
    assert tables.pins["D"]["fall"] == (pytest.approx(2e-15),) * 3 and tables.pins["D"]["rise"] == (pytest.approx(4e-15),) * 3
    assert tables.capacitance["rise"][0] == pytest.approx(5e-15) and tables.capacitance["fall"][0] == pytest.approx(4e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_data_pin_capacitance_is_mean_least_and_greatest_over_the_slews(order):
    plan = clock_plan()
    # Only the first load's grid runs carry a data edge: the first slew gives one figure and the second the other.
    row = dict(zip(["0_0", "1_0"], [1e-15, 3e-15][::order]))
    tables = reduce_clock(plan, lambda run: clock_values(run, row.get(run.tag[2:], 0)))
    assert tables.pins["D"]["rise"] == (pytest.approx(2e-15), pytest.approx(1e-15), pytest.approx(3e-15))


def test_clear_arc_writes_only_its_fall_tables():
    plan = sweep.plan(FLOP, CLEAR, TYPICAL, [0.1, 0.2], [0.01, 0.02], RAMP, THRESHOLDS, REFERENCE)

    def values(run):
        found = clock_values(run)
        return found | {"c1": 5e-15 * 0.4 * 1.2}

    tables = reduce_clock(plan, values)
    assert set(tables.delay) == {"fall"} and tables.capacitance["rise"][0] == pytest.approx(3e-15)
    text = "\n".join(writer.cell_lines(FLOP, 104.832, {"leakage": [({"CLK": 0}, 1e-10)], "constraints": [],
                                                        "arcs": {CLEAR: tables, CLOCK: reduce_clock(clock_plan(), clock_values)}}))
    groups = re.findall(r"(?s)\n      (timing|internal_power) \(\) \{\n(.*?)\n      \}", text)
    clear = [body for kind, body in groups if 'related_pin : "RESET_B"' in body]
    assert len(clear) == 2 and "timing_type : clear ;" in clear[0]
    assert re.findall(r"(\w+) \(delay", clear[0]) == ["cell_fall", "fall_transition"]
    assert re.findall(r"(\w+) \(energy", clear[1]) == ["fall_power"]
    assert 'ff (IQ, IQN) {\n      next_state : "D" ;\n      clocked_on : "CLK" ;\n      clear : "!RESET_B" ;' in text
    assert "    pin (D) {" in text and "nextstate_type : data ;" in text


def test_a_rise_in_a_clear_arc_fails():
    plan = sweep.plan(FLOP, CLEAR, TYPICAL, [0.1], [0.01], RAMP, THRESHOLDS, REFERENCE)
    run = plan.runs[0]
    values = clock_values(run) | {"b1": 0.0, "s1": 1.2}
    run.directions = ((False, True),)
    with pytest.raises(sweep.MeasureError, match="a clear arc has no rise edge"):
        sweep.reduce(plan, {run.tag: values}, THRESHOLDS)


def test_missing_further_charge_fails():
    plan = clock_plan()
    runs = sweep.groups(plan)[0]
    text = flop_output(plan, runs, lambda run: {name: value for name, value in clock_values(run).items() if name != "q2"})
    with pytest.raises(sweep.MeasureError, match="lacks q2"):
        sweep.parse(text, plan, runs)


# CONSTRAINTS
def constant_delay(related, edge, slew):
    return 1.5e-10


def kit_value(point):
    return 1e-10


def flop_table(kind, pin, edge, committed=None):
    return constraint.table(FLOP, kind, edge, TYPICAL, committed, pin)


def test_flip_flop_has_nine_constraint_tables_of_63_values():
    tables = [flop_table(kind, pin, edge) for kind, pin, edge in constraint.flop_tables(FLOP)]
    assert len(tables) == 9 and sum(len(table.points) for table in tables) == 63
    with pytest.raises(constraint.ConstraintError, match="no min_pulse_width rise constraint on RESET_B"):
        flop_table("min_pulse_width", "RESET_B", "rise")


def test_flop_committed_value_is_confirmed_one_step_either_side():
    table = flop_table("setup_rising", "D", "rise", {(0.0186, 0.0186): 1.2e-10})
    text = flop.text(table, PORTS, NETLIST, RAMP, THRESHOLDS, constant_delay, kit_value)
    point = text.split("* point 0")[1].split("* point 1")[0]
    assert "let t = 1.190000e-10" in point and "let t = 1.210000e-10" in point and "let confirmed = (1 - low) * ok" in point
    assert "let confirmed = 0" in text.split("* point 1")[1].split("* point 2")[0]
    # The confirming runs place their edges as the searching ones do and end sooner, and both ends are allowed.
    assert len(set(re.findall(r"let tg = (\S+)", point))) == 1
    assert len(table.points[0].stops) == 2 and table.points[0].stops[1] < table.points[0].stops[0]


def test_given_tg_too_soon_fails():
    table = flop_table("setup_rising", "D", "rise")
    bench = flop.Bench(table, RAMP, THRESHOLDS, constant_delay)
    tg, _, _ = bench.timing(table.points[0], 0.0, 1e-10)
    assert bench.timing(table.points[0], 0.0, 1e-10, tg + 1e-12)[0] == tg + 1e-12
    with pytest.raises(constraint.ConstraintError, match="need tg at"):
        bench.timing(table.points[0], 0.0, 1e-10, tg - 1e-12)


@pytest.mark.parametrize("kind, pin, edge", constraint.flop_tables(FLOP))
def test_flop_deck_steps_and_control_lines(kind, pin, edge):
    table = flop_table(kind, pin, edge)
    text = flop.text(table, PORTS, NETLIST, RAMP, THRESHOLDS, constant_delay, kit_value)
    transients = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert transients and all(len(words) == 5 and float(words[4]) == 10e-12 for words in transients)
    control = text.split(".control")[1]
    assert ">" not in control and "<" not in control
    assert text.count(".ic ") == 1


def test_flop_edges_start_after_the_set_state():
    # The earliest edge of a search over 0.1 ns either side starts no sooner than PRE_EDGE.
    table = flop_table("hold_rising", "D", "rise")
    bench = flop.Bench(table, RAMP, THRESHOLDS, constant_delay)
    point = table.points[-1]
    tg, judged, stop = bench.timing(point, -1e-10, 1e-10)
    start = min(tg + offset(t) - flop.pre(RAMP, THRESHOLDS, slew) for offset, slew in bench.events(point) for t in (-1e-10, 1e-10))
    assert start == pytest.approx(deck.PRE_EDGE)
    assert judged == pytest.approx(tg + 1e-10 + flop.post(RAMP, THRESHOLDS, 2.5074) + flop.SETTLE)


@pytest.mark.parametrize("kind, pin, edge, copies, state", [
    ("setup_rising", "D", "rise", [1], {"s1": 1, "m0": 0}),
    ("hold_rising", "D", "rise", [0], {"s1": 0, "m0": 0}),
    ("recovery_rising", "RESET_B", "rise", [1], {"s1": 1, "m1": 1}),
    ("min_pulse_width", "CLK", "fall", [1, 0], {"m0": 0, "s1": 1}),
    ("min_pulse_width", "RESET_B", "fall", [0], {"s1": 0, "m0": 1}),
])
def test_flop_bench_set_states(kind, pin, edge, copies, state):
    bench = flop.Bench(flop_table(kind, pin, edge), RAMP, THRESHOLDS, constant_delay)
    assert bench.copies == copies
    assert {node: level for node, level in bench.states[0] if node in state} == state


@pytest.mark.parametrize("kit, bracket", [(1e-10, (1e-10 - 0.4e-9 - 2.5074e-9, 1e-10 + 0.4e-9 + 2.5074e-9)),
                                         (-2e-10, (-2e-10 - 0.5e-9 - 2.5074e-9, -2e-10 + 0.5e-9 + 2.5074e-9))])
def test_search_bracket_is_centred_on_the_kit_value(kit, bracket):
    table = flop_table("setup_rising", "D", "fall")
    bench = flop.Bench(table, RAMP, THRESHOLDS, constant_delay)
    assert bench.bracket(table.points[2], kit) == (pytest.approx(bracket[0]), pytest.approx(bracket[1]))


def test_kit_constraint_at_the_point():
    kit = config.kit_library(TYPICAL)
    table = flop_table("setup_rising", "D", "fall")
    value = characterise.kit_constraints(kit, FLOP, table)
    # sg13g2_dfrbpq_1's typical setup of a falling D: 0.603606 ns at 2.51 ns data and 18.6 ps clock.
    point = next(point for point in table.points if (point.data_slew, point.enable_slew) == (2.5074, 0.0186))
    assert value(point) == pytest.approx(0.603606e-9)
    width = flop_table("min_pulse_width", "CLK", "fall")
    assert characterise.kit_constraints(kit, FLOP, width)(width.points[0]) == pytest.approx(0.131073e-9)
    point.data_slew = 0.1
    with pytest.raises(characterise.CharacteriseError, match="no point 0.1"):
        value(point)


def test_free_running_delay_comes_from_the_right_table():
    tables = sweep.ArcTables([0.1, 0.2], [0.001, 0.01], {"rise": np.array([[1e-10, 2e-10], [3e-10, 4e-10]]), "fall": np.zeros((2, 2))},
                             {}, {}, {}, [])
    delay = characterise.table_delay({CLOCK: tables})
    # Load 0.005 pF lies 4/9 of the way from 0.001 to 0.01 pF.
    assert delay("CLK", "rise", 0.1e-9) == pytest.approx(1e-10 + 4 / 9 * 1e-10)
    with pytest.raises(characterise.CharacteriseError, match="no rise delay table from RESET_B"):
        delay("RESET_B", "rise", 0.1e-9)


def committed_text(kind, pin, edge, values):
    return (f'library (x) {{ cell (DICE_DFFR_X1) {{ pin ({pin}) {{ timing () {{ related_pin : "CLK" ; timing_type : {kind} ; '
            f'{edge}_constraint (constraint_3x3) {{ index_1 ("0.0186, 0.51636, 2.5074") ; index_2 ("0.0186, 0.51636, 2.5074") ; '
            f'values ({values}) ; }} }} }} }} }}')


def test_committed_flop_constraint_is_read_from_its_own_pin():
    values = '"0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9"'
    committed = liberty.parse(committed_text("recovery_rising", "RESET_B", "rise", values))
    found = characterise.committed_constraints(committed, FLOP, "recovery_rising", "rise", "RESET_B")
    assert found[(0.51636, 2.5074)] == pytest.approx(0.6e-9) and len(found) == 9
    assert characterise.committed_constraints(committed, FLOP, "recovery_rising", "rise", "D") == {}
    assert characterise.committed_constraints(committed, FLOP, "removal_rising", "rise", "RESET_B") == {}


def test_flop_constraint_groups_on_each_pin():
    tables = [flop_table(kind, pin, edge) for kind, pin, edge in constraint.flop_tables(FLOP)]
    for table in tables:
        for number, point in enumerate(table.points):
            point.value = (number + 1) * 1e-11
    text = {pin: "\n".join(writer.constraint_lines(FLOP, pin, tables)) for pin in FLOP.inputs}
    assert re.findall(r"timing_type : (\w+)", text["D"]) == ["setup_rising", "hold_rising"]
    assert re.findall(r"timing_type : (\w+)", text["RESET_B"]) == ["recovery_rising", "removal_rising", "min_pulse_width"]
    assert text["CLK"].count("_constraint (width_3)") == 2 and 'related_pin : "CLK"' in text["CLK"]
    assert 'related_pin : "RESET_B" ;\n        timing_type : min_pulse_width' in text["RESET_B"]
    assert "fall_constraint (width_3)" in text["RESET_B"] and "rise_constraint (width_3)" not in text["RESET_B"]


# LEAKAGE
def test_leakage_states_of_a_flop_with_clear():
    states = flop.leakage_states(FLOP)
    assert len(states) == 12 and sum(1 for levels, stored in states if not levels["RESET_B"]) == 4
    assert all(stored == 0 for levels, stored in states if not levels["RESET_B"])
    # The open master follows data; a closed master holds the stored bit.
    assert dict(flop.storage_of(FLOP.flop, {"CLK": 0, "D": 1, "RESET_B": 1}, 0))["m0"] == 1
    assert dict(flop.storage_of(FLOP.flop, {"CLK": 1, "D": 1, "RESET_B": 1}, 0))["m0"] == 0


def leakage_output(held_of=lambda copy, stored: stored * 1.2):
    return "".join(f"@@ leak{copy} supply -1e-10 held {held_of(copy, stored):.6e}\n"
                   for copy, (_, stored) in enumerate(flop.leakage_states(FLOP)))


@pytest.mark.parametrize("off, holds", [(0.0119, True), (0.0121, False)])
def test_flop_leakage_state_must_hold_its_rail(off, holds):
    output = leakage_output(lambda copy, stored: abs(stored * 1.2 - off))
    if holds:
        figures = flop.leakage_reduce(FLOP, TYPICAL, output)
        assert len(figures) == 12 and figures[0][1] == pytest.approx(-1.2e-10)
    else:
        with pytest.raises(sweep.MeasureError, match="not within 1%"):
            flop.leakage_reduce(FLOP, TYPICAL, output)


@pytest.mark.parametrize("damage, message", [(lambda text: text.replace("@@ leak11", "@@ leak12"), "unexpected run leak12"),
                                             (lambda text: text.replace("held", "", 1), "garbled")])
def test_flop_leakage_missing_or_garbled_fails(damage, message):
    with pytest.raises(sweep.MeasureError, match=message):
        flop.leakage_reduce(FLOP, TYPICAL, damage(leakage_output()))


# AGAINST DECKS WRITTEN APART
def deck_written_apart(folder, case, netlist):
    """{name: value} of the result line of a deck in tests/cases, run in folder on the given netlist."""
    shutil.copy(os.path.join(config.pdk_root(), config.SPICEINIT), folder / ".spiceinit")
    text = open(case).read().replace("NETLIST", os.path.abspath(netlist))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=config.pdk_root()))
    words = next(line.split() for line in done.stdout.splitlines() if line.startswith("@@"))
    return dict(zip(words[2::2], map(float, words[3::2])))


def test_data_capacitance_against_a_deck_written_apart(tmp_path):
    """D's rise and fall capacitance at 0.1 ns, from the clock arc's runs, against tests/cases/dffr_data_charge.sp."""
    netlist = schematic_netlist(tmp_path)
    kit = config.kit_library(TYPICAL)
    thresholds = config.thresholds(kit)
    _, _, reference = characterise.kit_arc(kit, FLOP, CLOCK)
    plan = sweep.plan(FLOP, CLOCK, TYPICAL, [0.1], [0.005], RAMP, thresholds, reference)
    workers = pool.Pool(str(tmp_path / "runs"), 1)
    found = {}
    for number, runs in enumerate(sweep.groups(plan)):
        output, = workers.map([(f"clock{number}", sweep.text(plan, deck.subcircuit_ports(netlist, FLOP.name), netlist, thresholds, runs))])
        found |= sweep.parse(output, plan, runs)
    tables = sweep.reduce(plan, found, thresholds)

    simulated = deck_written_apart(tmp_path, "tests/cases/dffr_data_charge.sp", netlist)
    expected = {edge: abs(simulated[f"charge_{edge}"]) / (0.4 * 1.2) for edge in ("rise", "fall")}

    # Rise and fall differ by 10 percent here, so 2 percent catches a swapped edge.
    for edge in ("rise", "fall"):
        assert tables.pins["D"][edge][0] == pytest.approx(expected[edge], rel=0.02)
    assert abs(expected["rise"] - expected["fall"]) > 0.05 * expected["fall"]


def test_leakage_against_a_deck_written_apart(tmp_path):
    """The leakage of state CLK&D&RESET_B&Q against tests/cases/dffr_leakage.sp, one operating point of its own."""
    netlist = schematic_netlist(tmp_path)
    ports = deck.subcircuit_ports(netlist, FLOP.name)
    output, = pool.Pool(str(tmp_path / "runs"), 1).map([("leakage", flop.leakage_text(FLOP, TYPICAL, ports, netlist))])
    figures = flop.leakage_reduce(FLOP, TYPICAL, output)
    state = {"CLK": 1, "D": 1, "RESET_B": 1, "Q": 1}
    ours = next(watts for levels, watts in figures if levels == state)
    cleared = next(watts for levels, watts in figures if levels == {"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0})

    simulated = deck_written_apart(tmp_path, "tests/cases/dffr_leakage.sp", netlist)
    assert ours == pytest.approx(simulated["leakage"], rel=0.01)
    # The cleared state draws a different current, so 1 percent tells the states apart.
    assert abs(cleared - simulated["leakage"]) > 0.01 * simulated["leakage"]
