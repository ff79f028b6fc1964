import os
import shutil
import subprocess

import numpy as np
import pytest

from elm_shield import liberty
from elm_shield.characterise import run as characterise
from elm_shield.characterise import cells, config, constraint, deck, grid, pool, sweep, tie, writer

TYPICAL = config.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
THRESHOLDS = config.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
RAMP = [(0.0, 0.0), (1.0, 1.0)]
INV = cells.model("INV_X1")
# A made-up cell whose arc from A has three side states, for the worst-of tests.
AND_OR = cells.CellModel("AND_OR", "logic", inputs=("A", "B", "C"), functions=(("Y", "A&(B|C)"),),
                         arcs=(cells.Arc("A", "Y", "positive_unate"),))


def inverter_sweep(slews=(0.1, 0.2), loads=(0.01, 0.02)):
    return sweep.plan(INV, INV.arcs[0], TYPICAL, slews, loads, RAMP, THRESHOLDS, leakage=True)


def good_values(vdd=1.2, delay=50e-12):
    """One run's results for an inverter: Y falls after the first edge and rises after the second."""
    return {"d1": delay, "t1": 40e-12, "b1": vdd, "s1": 0.0, "c1": -3e-15 * 0.4 * vdd, "ic1": 0.0, "p1": -1e-15, "g1": 3e-15,
            "ip1": 0.0, "ig1": 0.0,
            "d2": delay * 1.2, "t2": 45e-12, "b2": 0.0, "s2": vdd, "c2": 3e-15 * 0.4 * vdd, "ic2": 0.0, "p2": -20e-15, "g2": 1e-15,
            "ip2": 0.0, "ig2": 0.0}


def output_text(plan, values_of=None, drop=None):
    lines = ["Circuit: test", "No. of Data Rows : 100"]
    for run in plan.runs:
        values = (values_of or {}).get(run.tag, good_values())
        lines.append(f"@@ {run.tag} " + " ".join(f"{name} {value:.6e}" for name, value in values.items() if name != drop))
    lines += [f"@@ leak{k} supply 3.1e-11" for k in range(len(plan.leakage_states))]
    return "\n".join(lines) + "\n"


# PARSING
def test_parse_reads_every_run():
    plan = inverter_sweep()
    found = sweep.parse(output_text(plan), plan)
    assert len(found) == 4 + 2
    assert found["0_1_1"]["d1"] == pytest.approx(50e-12)


@pytest.mark.parametrize("name", ["t2", "c1", "ic2"])
def test_missing_measurement_fails(name):
    plan = inverter_sweep()
    with pytest.raises(sweep.MeasureError, match=f"lacks {name}"):
        sweep.parse(output_text(plan, drop=name), plan)


def test_failed_measure_line_fails():
    plan = inverter_sweep()
    text = output_text(plan).replace("d1 5.000000e-11 ", "d1 ", 1)
    with pytest.raises(sweep.MeasureError, match="garbled|not a number"):
        sweep.parse(text, plan)


def test_garbled_value_fails():
    plan = inverter_sweep()
    text = output_text(plan).replace("5.000000e-11", "5.0OOe-11", 1)
    with pytest.raises(sweep.MeasureError, match="not a number"):
        sweep.parse(text, plan)


def test_missing_run_fails():
    plan = inverter_sweep()
    text = "\n".join(line for line in output_text(plan).splitlines() if not line.startswith("@@ 0_1_0"))
    with pytest.raises(sweep.MeasureError, match="run 0_1_0 gave no results"):
        sweep.parse(text, plan)


def test_ngspice_error_fails():
    plan = inverter_sweep()
    text = output_text(plan) + "Error: measure  d1  trig(TRIG) : out of interval\n"
    with pytest.raises(sweep.MeasureError, match="out of interval"):
        sweep.parse(text, plan)


def test_empty_output_fails():
    plan = inverter_sweep()
    with pytest.raises(sweep.MeasureError, match="gave no results"):
        sweep.parse("", plan)


# LIMITS
@pytest.mark.parametrize("offset, settles", [(0.0119, True), (0.0121, False)])
def test_settling_limit(offset, settles):
    plan = inverter_sweep()
    values = {run.tag: good_values() for run in plan.runs}
    values["0_0_1"]["s1"] = offset
    found = sweep.parse(output_text(plan, values), plan)
    if settles:
        sweep.reduce(plan, found, THRESHOLDS)
    else:
        with pytest.raises(sweep.MeasureError, match="not within 1%"):
            sweep.reduce(plan, found, THRESHOLDS)


def arc_tables(grid_ns, between=None):
    """ArcTables whose delay and transition tables, both edges, all hold grid_ns."""
    table = np.asarray(grid_ns, float) * 1e-9
    same = {"rise": table, "fall": table}
    return sweep.ArcTables([], [], same, same, {}, {}, [], between or {})


def at_centre(value_ns):
    return {"delay": {"rise": value_ns * 1e-9, "fall": value_ns * 1e-9},
            "transition": {"rise": value_ns * 1e-9, "fall": value_ns * 1e-9}}


@pytest.mark.parametrize("centre, miss", [(1.0525, False), (1.0527, True), (0.9525, False), (0.9523, True)])
def test_centre_miss_limit(centre, miss):
    # Interpolation gives 1 ns at the centre; 5 percent of the simulated value is allowed.
    tables = arc_tables([[1.0, 1.0], [1.0, 1.0]], {"m0_0": at_centre(centre)})
    assert (grid.missed(grid.centre_shares(tables, tables.between, [0.1, 0.2], [0.01, 0.02])) == [(0, 0)]) == miss


@pytest.mark.parametrize("centre, miss", [(0.0119, False), (0.0121, True)])
def test_centre_miss_floor(centre, miss):
    # Small values: the 2 ps floor governs.
    tables = arc_tables([[0.01, 0.01], [0.01, 0.01]], {"m0_0": at_centre(centre)})
    assert (grid.missed(grid.centre_shares(tables, tables.between, [0.1, 0.2], [0.01, 0.02])) == [(0, 0)]) == miss


def test_centres_and_sides_lie_midway():
    assert grid.centres([0.1, 0.3], [0.01, 0.03, 0.07]) == [("m0_0", 0.2, 0.02), ("m0_1", 0.2, 0.05)]
    assert grid.sides([(0, 1)], [0.1, 0.3], [0.01, 0.03, 0.07]) == [
        ("l0_1", 0.1, 0.05), ("l1_1", 0.3, 0.05), ("s0_1", 0.2, 0.03), ("s0_2", 0.2, 0.07)]


@pytest.mark.parametrize("slew_side, load_side, chosen", [(1.2, 1.05, 0), (1.05, 1.2, 1)])
def test_split_axis_is_the_one_that_bends_more(slew_side, load_side, chosen):
    between = {"s0_0": at_centre(slew_side), "s0_1": at_centre(1.0), "l0_0": at_centre(load_side), "l1_0": at_centre(1.0)}
    tables = arc_tables([[1.0, 1.0], [1.0, 1.0]])
    assert grid.axis(tables, between, 0, 0) == chosen


def test_refine_splits_the_chosen_interval():
    assert grid.refine([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [(0, 1), (1, 0)], [1, 0]) == ([0.0, 1.0, 1.5, 2.0], [0.0, 1.0, 1.5, 2.0])


@pytest.mark.parametrize("points, fails", [(11, False), (12, True)])
def test_refine_point_limit(points, fails):
    loads = [float(k) for k in range(points)]
    if fails:
        with pytest.raises(ValueError, match="still misses"):
            grid.refine([0.0, 1.0], loads, [(0, 0)], [1])
    else:
        assert len(grid.refine([0.0, 1.0], loads, [(0, 0)], [1])[1]) == grid.MOST_POINTS


class Pending:
    """A job whose first centre keeps missing for a given number of sweeps."""

    def __init__(self, bends):
        self.bends = bends
        self.slews, self.loads = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
        self.name = f"job{bends}"
        self.tables = None

    def result(self, on_grid, between):
        bent = on_grid and self.bends > 0
        if on_grid:
            self.bends -= 1
        points = {name: at_centre(1.2 if bent and name == "m0_0" else 1.0) for name, _, _ in between}
        return arc_tables(np.ones((len(self.slews), len(self.loads))), points)


def run_pending(waiting, label, on_grid, between):
    return [job.result(on_grid, between[job]) for job in waiting]


@pytest.mark.parametrize("bends, fails", [(characterise.SWEEPS - 1, False), (characterise.SWEEPS, True)])
def test_sweep_count_limit(bends, fails):
    jobs = [Pending(bends)]
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="still misses"):
            characterise.sweep_until_flat(jobs, run_pending)
    else:
        characterise.sweep_until_flat(jobs, run_pending)
        assert len(jobs[0].slews) + len(jobs[0].loads) == 6 + bends


def test_start_index_from_the_committed_liberty(tmp_path):
    arc = INV.arcs[0]
    assert characterise.committed_library(str(tmp_path / "none.lib")) is None
    assert characterise.start_index(None, INV, arc) is None
    committed = characterise.committed_library("tests/cases/verilog_entries.lib")
    assert characterise.start_index(committed, INV, arc) == ([0.05, 0.12, 0.4], [0.001, 0.015, 0.027, 0.3])
    assert characterise.start_index(committed, cells.model("TAP"), cells.Arc("A", "Y", "negative_unate")) is None
    (tmp_path / "bad.lib").write_text(open("tests/cases/verilog_entries.lib").read()[:-40])
    with pytest.raises(liberty.LibertyError):
        characterise.committed_library(str(tmp_path / "bad.lib"))


# WORST OF THE SIDE STATES
def test_side_states_of_a_three_input_arc():
    states = cells.side_states(AND_OR, AND_OR.arcs[0])
    assert states == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]


@pytest.mark.parametrize("slow_state", [0, 2])
def test_slowest_side_state_is_taken(slow_state):
    plan = sweep.plan(AND_OR, AND_OR.arcs[0], TYPICAL, [0.1], [0.01], RAMP, THRESHOLDS)
    values = {}
    for run in plan.runs:
        number = int(run.tag.split("_")[0])
        delay = 90e-12 if number == slow_state else 50e-12 + number * 1e-12
        one = good_values(delay=delay)
        # Y rises after the first edge for this positive arc.
        one.update(b1=0.0, s1=1.2, b2=1.2, s2=0.0)
        values[run.tag] = one
    tables = sweep.reduce(plan, sweep.parse(output_text(plan, values), plan), THRESHOLDS)
    assert tables.delay["rise"][0, 0] == pytest.approx(90e-12)
    assert tables.delay["fall"][0, 0] == pytest.approx(90e-12 * 1.2)


@pytest.mark.parametrize("rise, fall", [((3e-15, 2.5e-15, 3.5e-15), (2e-15, 1.5e-15, 2.5e-15)),
                                        ((2e-15, 1.5e-15, 2.5e-15), (3e-15, 2.5e-15, 3.5e-15))])
def test_capacitance_is_the_mean_of_rise_and_fall(rise, fall):
    tables = sweep.ArcTables([0.1], [0.01], {"rise": [[1e-10]], "fall": [[1e-10]]}, {"rise": [[1e-10]], "fall": [[1e-10]]},
                             {"rise": [[1e-15]], "fall": [[1e-15]]}, {"rise": rise, "fall": fall},
                             [({"A": 0}, 1e-11), ({"A": 1}, 3e-11)])
    text = "\n".join(writer.cell_lines(INV, 4.8384, {INV.arcs[0]: tables}))
    assert "      capacitance : 0.0025 ;" in text
    assert f"      rise_capacitance_range ({rise[1] * 1e12:g}, {rise[2] * 1e12:g}) ;" in text
    assert f"      fall_capacitance : {fall[0] * 1e12:g} ;" in text
    assert "cell_leakage_power : 20 ;" in text


@pytest.mark.parametrize("order", [1, -1])
def test_pin_with_two_arcs_takes_the_arc_of_greater_mean(order):
    def tables(mean):
        return sweep.ArcTables([0.1], [0.01], {}, {}, {}, {"rise": (mean, mean / 2, mean * 2), "fall": (mean, mean, mean)}, [])

    arcs = [(AND_OR.arcs[0], tables(2e-15)), (cells.Arc("A", "Z", "positive_unate"), tables(3e-15))][::order]
    rise, fall = writer.pin_capacitance(dict(arcs), "A")
    assert rise == (3e-15, 1.5e-15, 6e-15) and fall == (3e-15,) * 3
    assert writer.pin_capacitance(dict(arcs), "B") == (None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_is_the_mean_over_the_grid(order):
    # Charge from the edge's start to its 50% point over 0.4 of the supply: 1.2 fF, 1.8, 2.4 and 3.0 fF at the
    # four points, so the mean is 2.1 fF, the least 1.2 and the greatest 3.0, in either order over the grid.
    plan = inverter_sweep()
    figures = [1.2e-15, 1.8e-15, 2.4e-15, 3.0e-15][::order]
    values = {}
    for run, farads in zip(plan.runs, figures):
        one = good_values()
        one.update(c1=-farads * 0.4 * 1.2, c2=farads * 0.4 * 1.2)
        values[run.tag] = one
    tables = sweep.reduce(plan, sweep.parse(output_text(plan, values), plan), THRESHOLDS)
    for edge in ("rise", "fall"):
        assert tables.capacitance[edge] == (pytest.approx(2.1e-15), pytest.approx(1.2e-15), pytest.approx(3.0e-15))


def test_standing_current_is_taken_out_of_the_pin_charge():
    plan = inverter_sweep(slews=(0.1,), loads=(0.01,))
    run = plan.runs[0]
    one = good_values()
    width = run.edges[0].centre - run.edges[0].start
    one.update(c1=-3e-15 * 0.4 * 1.2 + 1e-6 * width, ic1=1e-6)
    tables = sweep.reduce(plan, sweep.parse(output_text(plan, {run.tag: one}), plan), THRESHOLDS)
    assert tables.capacitance["rise"][0] == pytest.approx(3e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_takes_the_greater_side_state_at_a_point(order):
    plan = sweep.plan(AND_OR, AND_OR.arcs[0], TYPICAL, [0.1], [0.01], RAMP, THRESHOLDS)
    figures = [2e-15, 4e-15, 3e-15][::order]
    values = {}
    for run, farads in zip(plan.runs, figures):
        one = good_values()
        one.update(b1=0.0, s1=1.2, b2=1.2, s2=0.0, c1=-farads * 0.4 * 1.2, c2=farads * 0.4 * 1.2)
        values[run.tag] = one
    tables = sweep.reduce(plan, sweep.parse(output_text(plan, values), plan), THRESHOLDS)
    assert tables.capacitance["rise"][0] == pytest.approx(4e-15)


# MEASUREMENT
def test_energy_is_the_mean_of_supply_and_ground_less_the_load():
    plan = inverter_sweep(slews=(0.1,), loads=(0.01,))
    found = sweep.parse(output_text(plan), plan)
    tables = sweep.reduce(plan, found, THRESHOLDS)
    # Rise: supply 1.2 V x 20 fC and ground 1.2 V x 1 fC, less half of 10 fF x 1.44 V2.
    assert tables.energy["rise"][0, 0] == pytest.approx((24e-15 + 1.2e-15) / 2 - 7.2e-15)
    assert tables.capacitance == {edge: (pytest.approx(3e-15),) * 3 for edge in ("rise", "fall")}
    assert tables.leakage == [({"A": 0}, pytest.approx(3.72e-11)), ({"A": 1}, pytest.approx(3.72e-11))]


def test_edge_is_scaled_to_its_slew():
    edge = deck.make_edge(RAMP, THRESHOLDS, True, 60e-12, 1e-9, 1.2)
    assert edge.end - edge.start == pytest.approx(100e-12)
    assert edge.centre == pytest.approx(1e-9)
    falling = deck.make_edge([(0, 0), (1, 0.5), (3, 1)], THRESHOLDS, False, 60e-12, 1e-9, 1.2)
    assert falling.levels[0] == pytest.approx(1.2) and falling.levels[-1] == pytest.approx(0.0)


# INPUTS
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="not found"):
        deck.subcircuit_ports(str(tmp_path / "INV_X1.spice"), "INV_X1")


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "INV_X1.spice").write_text(".subckt OTHER A Y VDD VSS\n.ends\n")
    with pytest.raises(deck.DeckError, match="no .subckt INV_X1"):
        deck.subcircuit_ports(str(tmp_path / "INV_X1.spice"), "INV_X1")


@pytest.mark.parametrize("text, ports", [
    (".SUBCKT LATCH GATE Q x1\n+ x2 VDD\n+VSS\nX$1 x1 GATE VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07\n.ENDS\n",
     ["GATE", "Q", "x1", "x2", "VDD", "VSS"]),
    (".subckt OTHER A\n+ B\n.ends\n.subckt LATCH D Q\n+ VDD VSS", ["D", "Q", "VDD", "VSS"]),
])
def test_port_list_goes_on_over_continuation_lines(tmp_path, text, ports):
    (tmp_path / "LATCH.spice").write_text(text)
    assert deck.subcircuit_ports(str(tmp_path / "LATCH.spice"), "LATCH") == ports


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "settings.toml").write_text("[library]\ncells = []\n")
    with pytest.raises(config.ConfigError, match="no \\[models\\] waveform"):
        config.waveform(str(tmp_path / "settings.toml"))


def test_falling_waveform_fails(tmp_path):
    (tmp_path / "settings.toml").write_text("[models]\nwaveform = [[0, 0], [1, 0.6], [2, 0.4], [3, 1]]\n")
    with pytest.raises(config.ConfigError, match="must not fall"):
        config.waveform(str(tmp_path / "settings.toml"))


def test_garbled_settings_fail(tmp_path):
    (tmp_path / "settings.toml").write_text("[models\nwaveform = \n")
    with pytest.raises(config.ConfigError):
        config.waveform(str(tmp_path / "settings.toml"))


def test_unknown_kit_corner_fails():
    with pytest.raises(liberty.LibertyError, match="nokit"):
        config.kit_library(config.Corner("nokit", "tt", 1.2, 25))


def test_kit_cell_area_comes_from_the_kit_lef():
    lef = os.path.join(config.pdk_root(), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    assert characterise.area(lef, "sg13g2_inv_1") == pytest.approx(5.4432)


def test_kit_cells_are_models_but_not_library_cells():
    assert cells.model("sg13g2_buf_2").arcs[0].sense == "positive_unate" and "sg13g2_buf_2" not in cells.CELLS
    with pytest.raises(KeyError, match="nokit_inv_1"):
        cells.model("nokit_inv_1")


def test_empty_start_folder_reaches_the_netlists(tmp_path, capsys):
    # An empty start folder reads no committed Liberty, so the missing extraction is what stops the run.
    from elm_shield.characterise import __main__ as command
    status = command.main(["--start", "", "--corner", "typ_1p20V_25C", "--extracted", str(tmp_path), "--library", "kit_reference",
                           "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "lib"), "sg13g2_inv_1"])
    assert status == 1 and "sg13g2_inv_1.spice: extracted netlist not found" in capsys.readouterr().err


def test_missing_lef_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="LEF not found"):
        characterise.area(str(tmp_path / "INV_X1.lef"), "INV_X1")


def test_pool_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pool.RunError, match="not on PATH"):
        pool.Pool(str(tmp_path / "runs"), 1)


def test_pool_reports_a_failed_run(tmp_path):
    workers = pool.Pool(str(tmp_path / "runs"), 1)
    with pytest.raises(pool.RunError, match="exited"):
        workers.map([("broken", "* broken deck\n.control\nsource nofile.sp\nquit 1\n.endc\n.end\n")])


def test_pool_folders_hold_the_spiceinit(tmp_path):
    pool.Pool(str(tmp_path / "runs"), 2)
    for index in range(2):
        text = (tmp_path / "runs" / f"worker{index}" / ".spiceinit").read_text()
        assert "psp103.osdi" in text and text.rstrip().endswith("set num_threads=1")


# SECOND SIMULATION
def edge_points():
    """The points of [models] waveform as a B-source pwl() list, held flat beyond its ends."""
    points = config.waveform()
    points = [(points[0][0] - 1e3, 0.0)] + points + [(points[-1][0] + 1e3, 1.0)]
    return ", ".join(f"{time:g}, {share:g}" for time, share in points)


def deck_written_apart(folder, case):
    """{name: value} of the result line of a deck in tests/cases, run in folder on the built netlists."""
    shutil.copy(os.path.join(config.pdk_root(), config.SPICEINIT), folder / ".spiceinit")
    text = open(case).read().replace("build/extracted", os.path.abspath("build/extracted")).replace("EDGE_POINTS", edge_points())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=config.pdk_root()))
    words = next(line.split() for line in done.stdout.splitlines() if line.startswith("@@"))
    return dict(zip(words[1::2], map(float, words[2::2])))


def test_fall_delay_against_a_deck_written_apart(tmp_path):
    """The typical cell_fall and cell_rise of INV_X1 at 174 ps and 39 fF against tests/cases/inv_x1_delay.sp."""
    library = liberty.read("build/lib/elm_shield_typ_1p20V_25C.lib")
    timing = liberty.cell(library, "INV_X1").first("pin", "Y").first("timing")
    tabled = {}
    for edge in ("rise", "fall"):
        slews, loads, rows = timing.first(f"cell_{edge}").table()
        tabled[edge] = rows[slews.index(0.174)][loads.index(0.039)]

    found = deck_written_apart(tmp_path, "tests/cases/inv_x1_delay.sp")
    simulated = {"fall": found["fall_delay"] * 1e9, "rise": found["rise_delay"] * 1e9}

    # Rise and fall differ by 11 percent here, so 3 percent catches a swapped edge.
    for edge in ("rise", "fall"):
        assert tabled[edge] == pytest.approx(simulated[edge], rel=0.03)
    assert abs(tabled["fall"] - simulated["rise"]) > 0.03 * simulated["rise"]


def test_capacitance_against_a_deck_written_apart(tmp_path):
    """INV_X1's typical capacitance ranges end at 2.51 ns and 1 fF, against tests/cases/inv_x1_capacitance.sp."""
    pin = liberty.cell(liberty.read("build/lib/elm_shield_typ_1p20V_25C.lib"), "INV_X1").first("pin", "A")
    greatest = {edge: pin.numbers(f"{edge}_capacitance_range")[1] * 1e-12 for edge in ("rise", "fall")}

    found = deck_written_apart(tmp_path, "tests/cases/inv_x1_capacitance.sp")
    simulated = {edge: abs(found[f"charge_{edge}"]) / (0.4 * 1.2) for edge in ("rise", "fall")}

    # Rise and fall differ by 4 percent here, so 1 percent catches a swapped edge as well as a wrong swing.
    for edge in ("rise", "fall"):
        assert greatest[edge] == pytest.approx(simulated[edge], rel=0.01)
    assert abs(greatest["rise"] - simulated["fall"]) > 0.01 * simulated["fall"]


def test_tie_against_a_deck_written_apart(tmp_path):
    """TIEHI's typical leakage in Liberty and its loaded output in the comparison against tests/cases/tiehi_operating.sp."""
    library = liberty.read("build/lib/elm_shield_typ_1p20V_25C.lib")
    tabled = liberty.cell(library, "TIEHI").number("cell_leakage_power") * 1e-12

    simulated = deck_written_apart(tmp_path, "tests/cases/tiehi_operating.sp")

    netlist = "build/extracted/TIEHI.spice"
    ports = deck.subcircuit_ports(netlist, "TIEHI")
    output, = pool.Pool(str(tmp_path / "runs"), 1).map([("tiehi", tie.text(TIEHI, TYPICAL, ports, netlist, currents=(10e-6,)))])
    figures = tie.reduce(TIEHI, TYPICAL, output, currents=(10e-6,))

    assert tabled == pytest.approx(simulated["leakage"], rel=0.02)
    droop = simulated["unloaded"] - simulated["loaded"]
    assert figures.level - figures.held[0] == pytest.approx(droop, rel=0.02)


def test_every_transient_states_its_largest_step():
    plan = inverter_sweep()
    text = sweep.text(plan, ["A", "Y", "VDD", "VSS"], "build/extracted/INV_X1.spice", THRESHOLDS)
    transients = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(transients) == len(plan.runs) == 4
    assert all(len(words) == 5 and float(words[4]) == 10e-12 for words in transients)


def flat(value):
    """A reference table that gives value everywhere."""
    return ([1e-11, 1e-9], [1e-15, 1e-13], [[value, value], [value, value]])


@pytest.mark.parametrize("rise, fall, step", [(100e-12, 100e-12, 10e-12), (20e-12, 100e-12, 5e-12), (100e-12, 20e-12, 5e-12),
                                              (40.4e-12, 100e-12, 10e-12), (39.6e-12, 100e-12, 9.9e-12), (2e-12, 3e-12, 1e-12)])
def test_step_is_a_quarter_of_the_sharpest_reference_edge(rise, fall, step):
    reference = [(flat(1e-10), flat(rise)), (flat(1e-10), flat(fall))]
    assert sweep.largest_step(reference, 1e-10, 1e-14) == pytest.approx(step)


def test_run_states_its_own_step():
    reference = [(flat(1e-10), flat(20e-12)), (flat(1e-10), flat(30e-12))]
    plan = sweep.plan(INV, INV.arcs[0], TYPICAL, [0.1], [0.01], RAMP, THRESHOLDS, reference)
    text = sweep.text(plan, ["A", "Y", "VDD", "VSS"], "build/extracted/INV_X1.spice", THRESHOLDS)
    assert [float(line.split()[4]) for line in text.splitlines() if line.startswith("tran ")] == [5e-12]


def test_points_off_the_grid_come_back_apart():
    plan = sweep.plan(INV, INV.arcs[0], TYPICAL, [0.1, 0.2], [0.01, 0.02], RAMP, THRESHOLDS, between=[("m0_0", 0.15, 0.015)])
    values = {run.tag: good_values() for run in plan.runs}
    values["0_m0_0"] = good_values(delay=70e-12)
    tables = sweep.reduce(plan, sweep.parse(output_text(plan, values), plan), THRESHOLDS)
    assert tables.between["m0_0"]["delay"]["fall"] == pytest.approx(70e-12)
    assert tables.delay["fall"].max() == pytest.approx(50e-12)
    alone = sweep.plan(INV, INV.arcs[0], TYPICAL, [0.1, 0.2], [0.01, 0.02], RAMP, THRESHOLDS, between=[("m0_0", 0.15, 0.015)], grid=False)
    assert [run.tag for run in alone.runs] == ["0_m0_0"]


# TIE CELLS
TIEHI = cells.model("TIEHI")
TIELO = cells.model("TIELO")


@pytest.mark.parametrize("cell, level, holds", [(TIEHI, 1.2 - 0.0119, True), (TIEHI, 1.2 - 0.0121, False),
                                                (TIELO, 0.0119, True), (TIELO, 0.0121, False)])
def test_tie_level_limit(cell, level, holds):
    output = f"@@ tie supply -2.5e-11 level {level:.6e}\n"
    if holds:
        figures = tie.reduce(cell, TYPICAL, output)
        assert figures.leakage == pytest.approx(-2.5e-11 * 1.2)
    else:
        with pytest.raises(sweep.MeasureError, match="not within 1%"):
            tie.reduce(cell, TYPICAL, output)


def test_tie_of_the_other_rail_fails():
    with pytest.raises(sweep.MeasureError, match="L_LO of TIELO"):
        tie.reduce(TIELO, TYPICAL, "@@ tie supply 2e-11 level 1.2\n")


@pytest.mark.parametrize("output, message", [("", "gave no results"), ("@@ tie supply 2e-11 level\n", "garbled"),
                                             ("@@ tie supply 2e-11 volts 1.2\n", "lacks level"),
                                             ("@@ tie supply 2e-11 level 1.2O\n", "not a number"),
                                             ("@@ tie supply 2e-11 level 1.2\nError: no such vector l_hi\n", "no such vector")])
def test_tie_run_missing_or_garbled_fails(output, message):
    with pytest.raises(sweep.MeasureError, match=message):
        tie.reduce(TIEHI, TYPICAL, output)


def test_tie_deck_measures_the_named_output(tmp_path):
    netlist = tmp_path / "TIELO.spice"
    netlist.write_text(".subckt TIELO L_LO VDD VSS\n.ends\n")
    text = tie.text(TIELO, TYPICAL, ["L_LO", "VDD", "VSS"], str(netlist))
    assert "let level = v(l_lo)" in text and "xdut l_lo vdd vss TIELO" in text


def test_tie_liberty_holds_function_and_leakage():
    lines = "\n".join(writer.cell_lines(TIEHI, 4.8384, tie.TieFigures(1.2, 3e-11)))
    assert 'function : "1" ;' in lines and "cell_leakage_power : 30 ;" in lines and "dont_use" not in lines


def test_tie_load_runs_come_back_in_order():
    output = "@@ tie supply 2e-11 level 1.2\n@@ held0 level 1.19\n@@ held1 level 1.1\n"
    assert tie.reduce(TIEHI, TYPICAL, output, currents=(1e-6, 1e-5)).held == (1.19, 1.1)


def test_tie_load_run_missing_fails():
    with pytest.raises(sweep.MeasureError, match="run held1 gave no results"):
        tie.reduce(TIEHI, TYPICAL, "@@ tie supply 2e-11 level 1.2\n@@ held0 level 1.19\n", currents=(1e-6, 1e-5))


@pytest.mark.parametrize("cell, line", [(TIEHI, "iload l_hi 0 0"), (TIELO, "iload 0 l_lo 0")])
def test_tie_load_draws_against_the_output(tmp_path, cell, line):
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(f".subckt {cell.name} {cell.outputs[0]} VDD VSS\n.ends\n")
    text = tie.text(cell, TYPICAL, [cell.outputs[0], "VDD", "VSS"], str(netlist), currents=(1e-5,))
    assert line in text and "alter iload dc = 1.000000e-05" in text


# CONSTRAINTS
LATCH = cells.model("DICE_LATCH_X1")


def constraint_output(table, values, aborts=(0, 0, 0)):
    """A table run's result lines, one a point: (result, runs, confirmed, low, high)."""
    return "".join(f"@@ point{k} result {r:.6e} runs {n} confirmed {c} low {lo} high {hi} aborts {a}\n"
                   for k, ((r, n, c, lo, hi), a) in enumerate(zip(values, aborts)))


def test_constraint_table_holds_three_by_three_points():
    table = constraint.table(LATCH, "setup_falling", "rise", TYPICAL)
    assert len(table.points) == 9 and {point.data_slew for point in table.points} == set(constraint.SLEWS)


def test_pulse_width_table_is_the_rise_constraint_only():
    assert len(constraint.table(LATCH, "min_pulse_width", "rise", TYPICAL).points) == 3
    with pytest.raises(constraint.ConstraintError, match="rise constraint"):
        constraint.table(LATCH, "min_pulse_width", "fall", TYPICAL)


def test_constraint_results_come_back_with_their_counts():
    table = constraint.table(LATCH, "min_pulse_width", "rise", TYPICAL)
    constraint.reduce(table, constraint_output(table, [(60e-12, 12, 0, 0, 1), (2e-10, 3, 1, 0, 1), (3e-10, 14, 0, 0, 1)]))
    assert [point.value for point in table.points] == [60e-12, 2e-10, 3e-10]
    assert [point.runs for point in table.points] == [12, 3, 14] and [point.confirmed for point in table.points] == [False, True, False]


@pytest.mark.parametrize("low, high, message", [(0, 0, "fails even at the passing end"), (1, 1, "works even at the failing end")])
def test_unbracketed_search_fails(low, high, message):
    table = constraint.table(LATCH, "min_pulse_width", "rise", TYPICAL)
    values = [(60e-12, 12, 0, 0, 1), (60e-12, 12, 0, low, high), (60e-12, 12, 0, 0, 1)]
    with pytest.raises(sweep.MeasureError, match=message):
        constraint.reduce(table, constraint_output(table, values))


@pytest.mark.parametrize("text, message", [("", "run point0 gave no results"), ("@@ point0 result 1e-10 runs 3\n", "point0 lacks confirmed"),
                                           ("@@ point0 result 1e-10 runs\n", "garbled"),
                                           ("@@ point0 result 1e-1O runs 3 confirmed 0 low 0 high 1 aborts 0\n", "not a number")])
def test_constraint_output_missing_or_garbled_fails(text, message):
    table = constraint.table(LATCH, "min_pulse_width", "rise", TYPICAL)
    with pytest.raises(sweep.MeasureError, match=message):
        constraint.reduce(table, text)


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 3.6614e-08, timestep = 1.25e-23: trouble with node \"vgate#branch\"\n"


@pytest.mark.parametrize("reported, counted, passes", [(1, 1, True), (2, 1, False), (0, 1, False)])
def test_stopped_transients_must_be_the_ones_counted(reported, counted, passes):
    table = constraint.table(LATCH, "min_pulse_width", "rise", TYPICAL)
    values = [(60e-12, 12, 0, 0, 1)] * 3
    text = (STOPPED + "tran simulation(s) aborted\n") * reported + constraint_output(table, values, aborts=(0, counted, 0))
    if passes:
        assert [point.aborted for point in constraint.reduce(table, text).points] == [0, 1, 0]
    else:
        with pytest.raises(sweep.MeasureError, match=f"stopped {reported} transients short, and the deck counted {counted}"):
            constraint.reduce(table, text)


def test_committed_value_is_confirmed_one_step_either_side():
    table = constraint.table(LATCH, "setup_falling", "rise", TYPICAL, {(0.0186, 0.0186): 1.0e-10})
    text = constraint.text(table, ["D", "GATE", "Q", "VDD", "VSS"], "build/extracted/INV_X1.spice", RAMP, THRESHOLDS)
    point = text.split("* point 0")[1].split("* point 1")[0]
    assert "let t = 9.900000e-11" in point and "let t = 1.010000e-10" in point
    assert "let confirmed = (1 - low) * ok" in point
    # A point with no committed value goes straight to its bisection.
    assert "let confirmed = 0" in text.split("* point 1")[1].split("* point 2")[0]


def test_every_constraint_transient_states_its_largest_step():
    table = constraint.table(LATCH, "hold_falling", "fall", TYPICAL)
    text = constraint.text(table, ["D", "GATE", "Q", "VDD", "VSS"], "build/extracted/INV_X1.spice", RAMP, THRESHOLDS)
    transients = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert transients and all(len(words) == 5 and float(words[4]) == 10e-12 for words in transients)


def test_no_control_line_holds_a_redirection():
    # ngspice reads > and < in a control line as a redirection, so comparisons must be written gt and lt.
    for kind, edge in (("setup_falling", "rise"), ("hold_falling", "rise"), ("min_pulse_width", "rise")):
        table = constraint.table(LATCH, kind, edge, TYPICAL)
        text = constraint.text(table, ["D", "GATE", "Q", "VDD", "VSS"], "build/extracted/INV_X1.spice", RAMP, THRESHOLDS)
        control = text.split(".control")[1]
        assert ">" not in control and "<" not in control


@pytest.mark.parametrize("number, level, held", [(1, 1.2 - 0.0119, True), (1, 1.2 - 0.0121, False),
                                                 (2, 0.0119, True), (2, 0.0121, False)])
def test_latch_leakage_state_must_hold_its_rail(number, level, held):
    output = f"@@ leak{number} supply -1e-10 held {level:.6e}\n"
    if held:
        state, watts = constraint.leakage_reduce(LATCH, TYPICAL, number, output)
        assert watts == pytest.approx(-1.2e-10) and state == dict(zip(("D", "GATE", "Q"), constraint.LEAKAGE_STATES[number]))
    else:
        with pytest.raises(sweep.MeasureError, match="not within 1%"):
            constraint.leakage_reduce(LATCH, TYPICAL, number, output)


@pytest.mark.parametrize("output, message", [("", "gave no result"), ("@@ leak1 supply -1e-10 held\n", "garbled"),
                                             ("@@ leak2 supply -1e-10 held 1.2\n", "unexpected run leak2")])
def test_latch_leakage_missing_or_garbled_fails(output, message):
    with pytest.raises(sweep.MeasureError, match=message):
        constraint.leakage_reduce(LATCH, TYPICAL, 1, output)


def test_internal_nets_leave_out_ports_and_models(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt LATCH Q D GATE VDD VSS\nX0 qint gate_b net9 VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "C1 qint VSS 1.5f\nC2 a_1_2# VSS 0.1f\n.ends LATCH\n")
    assert constraint.internal_nodes(str(netlist), "LATCH") == ["gate_b", "net9", "qint"]


def test_constraint_rows_run_over_data_slews_and_columns_over_enable_slews():
    table = constraint.table(LATCH, "setup_falling", "rise", TYPICAL)
    for point in table.points:
        point.value = (constraint.SLEWS.index(point.data_slew) * 10 + constraint.SLEWS.index(point.enable_slew)) * 1e-12
    text = "\n".join(writer.constraint_lines(LATCH, "D", [table]))
    assert "timing_type : setup_falling ;" in text and 'related_pin : "GATE" ;' in text
    assert '"0, 0.001, 0.002"' in text and '"0.02, 0.021, 0.022"' in text
    assert writer.constraint_lines(LATCH, "GATE", [table]) == []


def test_pulse_width_goes_on_the_enable_pin():
    table = constraint.table(LATCH, "min_pulse_width", "rise", TYPICAL)
    for number, point in enumerate(table.points):
        point.value = (number + 1) * 1e-10
    text = "\n".join(writer.constraint_lines(LATCH, "GATE", [table]))
    assert "timing_type : min_pulse_width ;" in text and 'values ("0.1, 0.2, 0.3") ;' in text
    assert writer.constraint_lines(LATCH, "D", [table]) == []


@pytest.mark.parametrize("end, allowed", [(3.6614e-08, True), (3.6614e-08 + 11e-12, False)])
def test_transient_stopped_at_its_last_step_is_allowed(end, allowed):
    table = constraint.table(LATCH, "min_pulse_width", "rise", TYPICAL)
    for point in table.points:
        point.stop = end
    text = STOPPED + constraint_output(table, [(60e-12, 12, 0, 0, 1)] * 3)
    if allowed:
        constraint.reduce(table, text)
    else:
        with pytest.raises(sweep.MeasureError, match="stopped 1 transients short"):
            constraint.reduce(table, text)


def test_result_line_reported_twice_fails():
    with pytest.raises(sweep.MeasureError, match="run tie is reported twice"):
        sweep.results("@@ tie supply 1 level 1\n@@ tie supply 1 level 1\n", {"tie": ("supply", "level")})
