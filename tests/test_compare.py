import os

import numpy
import pytest

from elm_shield import compare, liberty
from elm_shield.characterise import cells, config, pool, sweep


def kit_inverter():
    corner = next(corner for corner in config.corners() if corner.name == compare.CORNER)
    return liberty.cell(config.kit_library(corner), "sg13g2_inv_1")


def test_kit_table_at_an_index_point():
    arc = cells.model("INV_X1").arcs[0]
    # sg13g2_inv_1, typical cell_fall at 0.0966 ns and 0.0234 pF
    assert compare.kit_table(kit_inverter(), arc, "delay", "fall", 0.0966, 0.0234) == pytest.approx(0.11785e-9)


def test_kit_table_off_its_index_fails():
    arc = cells.model("INV_X1").arcs[0]
    with pytest.raises(compare.CompareError, match="no point"):
        compare.kit_table(kit_inverter(), arc, "delay", "fall", 0.1, 0.0234)


LIBRARY = "build/lib/elm_shield_typ_1p20V_25C.lib"


def test_missing_kit_netlist_fails(tmp_path, capsys):
    # Any characterised Liberty serves as the kit reference here, since the run stops at the missing netlist.
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "INV_X1.spice").write_text(open("build/extracted/INV_X1.spice").read())
    assert compare.main(["--out", str(tmp_path / "compare.md"), "--extracted", str(tmp_path / "extracted"),
                         "--runs", str(tmp_path / "runs"), "--lib", LIBRARY, "--reference", LIBRARY]) == 1
    assert "sg13g2_inv_1.spice: extracted netlist not found" in capsys.readouterr().err
    assert not (tmp_path / "compare.md").exists()


def test_missing_kit_reference_liberty_fails(tmp_path, capsys):
    assert compare.main(["--out", str(tmp_path / "compare.md"), "--runs", str(tmp_path / "runs"), "--lib", LIBRARY,
                         "--reference", str(tmp_path / "kit_reference_typ_1p20V_25C.lib")]) == 1
    assert "kit_reference_typ_1p20V_25C.lib: No such file or directory" in capsys.readouterr().err
    assert not (tmp_path / "compare.md").exists()


def test_kit_cell_missing_from_the_reference_liberty_fails():
    with pytest.raises(liberty.LibertyError, match="has no cell sg13g2_buf_2"):
        compare.capacitances(liberty.read(LIBRARY), cells.KIT_CELLS["sg13g2_buf_2"])


# FLIP-FLOP BENCH
KIT_FLOP = "build/extracted/sg13g2_dfrbp_1.spice"
KIT_FLOP_NAME = "sg13g2_dfrbp_1"
VDD = 1.2


def typical():
    return next(corner for corner in config.corners() if corner.name == compare.CORNER)


def flop_bench(netlist, folder, name=KIT_FLOP_NAME):
    corner = typical()
    kit = config.kit_library(corner)
    return compare.FlopBench(name, str(netlist), corner, config.waveform(), config.thresholds(kit), pool.Pool(str(folder), 1))


@pytest.fixture(scope="module")
def kit_flop(tmp_path_factory):
    return flop_bench(KIT_FLOP, tmp_path_factory.mktemp("flop_runs"))


def ramps(start, changes, ramp=31e-12):
    """PWL text of straight ramps from level start (0 or 1): changes is [(50% time, new level)]."""
    points, level = [(0.0, start)], start
    for time, new in sorted(changes):
        points += [(time - ramp / 2, level), (time + ramp / 2, new)]
        level = new
    return " ".join(f"{time:.6e} {value * VDD:g}" for time, value in points)


def shaped(start, changes, slew):
    """PWL text of edges shaped like [models] waveform, stretched so that 20 to 80% takes slew and centred on their 50% point."""
    points = config.waveform()
    times, shares = [time for time, _ in points], [share for _, share in points]
    lower, middle, upper = numpy.interp([0.2, 0.5, 0.8], shares, times)
    scale = slew / (upper - lower)
    text = [(0.0, start)]
    for centre, new in sorted(changes):
        text += [(centre + (time - middle) * scale, share if new else 1 - share) for time, share in points]
    return " ".join(f"{time:.6e} {value * VDD:g}" for time, value in text)


def second_simulation(tmp_path, tag, reset, clock, data, measures, stop, load=0.0):
    """The values that the hand deck of tests/cases prints in one '@@ tag' line; stop None runs an operating point."""
    analysis = "op" if stop is None else f"tran 1p {stop:.6e} 0 10p"
    text = open("tests/cases/dfrbp_capture.sp").read().format(
        models=f"{config.pdk_root()}/{config.MODELS}", netlist=os.path.abspath(KIT_FLOP), reset=reset, clock=clock, data=data,
        load=f"{load:.6e}", analysis=analysis, measures="\n".join(measures))
    output, = pool.Pool(str(tmp_path / "second"), 1).map([(tag, text)])
    return sweep.results(output, {tag: measures[-1].split()[3::2]})[tag]


def test_clock_to_q_against_a_second_simulation(kit_flop, tmp_path):
    ours = kit_flop.clock_to_q(0.0966e-9, 0.0234e-12)
    clock = shaped(0, [(2e-9, 1), (4e-9, 0), (6e-9, 1)], 0.0966e-9)
    measures = ["meas tran rise trig v(clk) val=0.6 td=1.5n rise=1 targ v(q) val=0.6 td=1.5n rise=1",
                "meas tran fall trig v(clk) val=0.6 td=5.5n rise=1 targ v(q) val=0.6 td=5.5n fall=1",
                "echo @@ delay rise $&rise fall $&fall"]
    second = second_simulation(tmp_path, "delay", ramps(0, [(0.2e-9, 1)]), clock, ramps(0, [(1e-9, 1), (5e-9, 0)]), measures,
                               8e-9, load=0.0234e-12)
    # rise and fall lie 4% apart here, so a swapped edge fails too
    assert ours["rise"] == pytest.approx(second["rise"], rel=0.01)
    assert ours["fall"] == pytest.approx(second["fall"], rel=0.01)


JUDGED = 3e-9                  # s, the judged CLK edge of the hand deck
MARGIN = 8e-12                 # s, either side of the bench's constraint


def capture(tmp_path, kind, edge, offset, deadline=None):
    """(Q at the deadline, Q at the end, Q's furthest excursion) of the hand deck, or the CLK to Q delay without a deadline."""
    rising = edge == "rise"
    clock = ramps(0, [(0.5e-9, 1), (1.0e-9, 0), (JUDGED, 1)])
    if kind == "setup_rising":
        old = 0 if rising else 1
        reset, data = ramps(0, [(0.2e-9, 1)]), ramps(old, [(JUDGED - offset, 1 - old)])
    elif kind == "hold_rising":
        old = 1 if rising else 0
        reset, data = ramps(0, [(0.2e-9, 1)]), ramps(old, [(1.5e-9, 1 - old), (JUDGED + offset, old)])
    else:
        old = 1
        moved = JUDGED - offset if kind == "recovery_rising" else JUDGED + offset
        reset, data = ramps(0, [(moved, 1)]), ramps(1, [])
    stop = JUDGED + 2.5e-9
    if deadline is None:
        measures = [f"meas tran took trig v(clk) val=0.6 td={JUDGED - 0.1e-9:.6e} rise=1 targ v(q) val=0.6 td={JUDGED - 0.1e-9:.6e} cross=1",
                    "echo @@ capture took $&took"]
        return second_simulation(tmp_path, "capture", reset, clock, data, measures, stop)["took"]
    measures = [f"meas tran early find v(q) at={JUDGED + deadline:.6e}", f"meas tran final find v(q) at={stop - 20e-12:.6e}",
                f"meas tran high max v(q) from={JUDGED - 0.1e-9:.6e} to={stop - 20e-12:.6e}",
                "echo @@ capture early $&early final $&final high $&high"]
    return second_simulation(tmp_path, "capture", reset, clock, data, measures, stop)


def works(tmp_path, kind, edge, offset):
    """The flip-flop's behaviour in the hand deck by the comparison's rules, judged here afresh."""
    if kind == "removal_rising":
        return capture(tmp_path, kind, edge, offset, deadline=0.0)["high"] < 0.1 * VDD
    stored = 1 if kind == "recovery_rising" or (edge == "rise") == (kind == "setup_rising") else 0
    reference = capture(tmp_path, kind, edge, 0.36e-9)
    found = capture(tmp_path, kind, edge, offset, deadline=1.1 * reference)
    return abs(found["early"] - (1 - stored) * VDD) > 0.5 * VDD and abs(found["final"] - stored * VDD) < 0.1 * VDD


@pytest.mark.parametrize("kind, edge", [("setup_rising", "rise"), ("hold_rising", "fall"), ("hold_rising", "rise"),
                                        ("recovery_rising", "rise"), ("removal_rising", "rise")])
def test_constraint_against_a_second_simulation(kit_flop, tmp_path, kind, edge):
    found = kit_flop.search(kind, edge)
    assert works(tmp_path, kind, edge, found + MARGIN)
    assert not works(tmp_path, kind, edge, found - MARGIN)


def test_capacitance_by_hand(tmp_path):
    # Plain capacitors on the inputs: the charge to the 50% point is C VDD / 2, over 0.4 VDD.
    netlist = tmp_path / "capacitors.spice"
    netlist.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\nc1 CLK VSS 5f\nc2 D VSS 2f\nc3 RESET_B VSS 8f\n"
                       "r1 Q VSS 1k\nr2 Q_N VSS 1k\n.ends\n")
    bench = flop_bench(netlist, tmp_path / "runs")
    for pin, farads in (("CLK", 5e-15), ("D", 2e-15), ("RESET_B", 8e-15)):
        found = bench.capacitance(pin)
        for edge in ("rise", "fall"):
            assert found[edge] == pytest.approx(farads * 0.5 / sweep.CAPACITANCE_SWING, rel=0.01), (pin, edge)


def test_energy_by_hand(kit_flop, tmp_path):
    # A resistor across the supply adds VDD^2 / R over each period, half of it to each edge.
    resistance = 1e6
    text = open(KIT_FLOP).read()
    at = text.lower().index(".ends")
    netlist = tmp_path / "resistor.spice"
    netlist.write_text(text[:at] + f"rextra VDD VSS {resistance:g}\n" + text[at:])
    steady, toggling = kit_flop.energy()
    loaded_steady, loaded_toggling = flop_bench(netlist, tmp_path / "runs").energy()
    added = VDD ** 2 / resistance * compare.PERIOD / 2
    assert loaded_steady - steady == pytest.approx(added, rel=0.01)
    assert loaded_toggling - toggling == pytest.approx(added, rel=0.01)
    assert toggling > 2 * steady


def test_leakage_against_a_second_simulation(kit_flop, tmp_path):
    # With RESET_B low the flip-flop has a single operating point, which a plain op finds unaided.
    found = dict(kit_flop.leakage())
    measures = ["let supply = -vvdd#branch", "echo @@ leak supply $&supply"]
    low = ramps(0, [])
    second = second_simulation(tmp_path, "leak", low, low, low, measures, None)
    assert found[(0, 0, 0, 0)] == pytest.approx(second["supply"] * VDD, rel=0.01)
    assert len(found) == 12


# DENSITY
def test_metal2_obstruction_by_hand():
    # The three OBS rectangles of SHAPES overlap by 0.2 by 0.2 um: 0.2 + 0.4 - 0.04 + 0.08. Its pin's Metal2 and
    # the other macro's are not counted.
    assert compare.metal2_obstruction("tests/cases/obstruction.lef", "SHAPES") == pytest.approx(0.64, abs=1e-9)
    assert compare.sites("tests/cases/obstruction.lef", "SHAPES") == 5


def test_metal2_polygon_fails(tmp_path):
    lef = tmp_path / "polygon.lef"
    lef.write_text(open("tests/cases/obstruction.lef").read().replace("RECT 2.0 1.0 2.2 1.4 ;", "POLYGON 2.0 1.0 2.2 1.0 2.2 1.4 ;"))
    with pytest.raises(compare.CompareError, match="unread Metal2 obstruction line"):
        compare.metal2_obstruction(str(lef), "SHAPES")


def test_garbled_rectangle_fails(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text(open("tests/cases/obstruction.lef").read().replace("RECT 2.0 1.0 2.2 1.4 ;", "RECT 2.0 1.0 2.2 l.4 ;"))
    with pytest.raises(compare.CompareError, match="not four numbers"):
        compare.metal2_obstruction(str(lef), "SHAPES")


def test_width_off_the_site_grid_fails(tmp_path):
    lef = tmp_path / "narrow.lef"
    lef.write_text(open("tests/cases/obstruction.lef").read().replace("SIZE 2.4 BY", "SIZE 2.5 BY"))
    with pytest.raises(compare.CompareError, match="not a whole number"):
        compare.sites(str(lef), "SHAPES")


def test_missing_macro_fails():
    with pytest.raises(compare.CompareError, match="no MACRO DICE_DFFR_X1"):
        compare.metal2_obstruction("tests/cases/obstruction.lef", "DICE_DFFR_X1")


def test_devices_counted_in_their_own_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* two cells\n.subckt OTHER A VSS\nX0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                       ".subckt CELL A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       "C0 Y VSS 1f\nX2 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    assert compare.devices(str(netlist), "CELL") == 3
    assert compare.devices(str(netlist), "OTHER") == 1


def test_cell_without_devices_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt CELL A Y VDD VSS\nC0 Y VSS 1f\n.ends\n")
    with pytest.raises(compare.CompareError, match="holds no device"):
        compare.devices(str(netlist), "CELL")


def test_missing_flip_flop_netlist_fails(tmp_path):
    with pytest.raises(compare.deck.DeckError, match="DICE_DFFR_X1.spice: extracted netlist not found"):
        flop_bench(tmp_path / "DICE_DFFR_X1.spice", tmp_path / "runs", name="DICE_DFFR_X1")


def test_flip_flop_without_a_clear_fails(tmp_path):
    netlist = tmp_path / "latch.spice"
    netlist.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D VDD VSS\nr1 Q VSS 1k\n.ends\n")
    with pytest.raises(compare.deck.DeckError, match="has no port RESET_B"):
        flop_bench(netlist, tmp_path / "runs")


def test_flip_flop_that_never_stores_fails(tmp_path):
    # Q tied low: the delay run finds no edge at Q, which ngspice reports as a failed measurement.
    netlist = tmp_path / "stuck.spice"
    netlist.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\nr1 Q VSS 1k\nr2 Q_N VSS 1k\n.ends\n")
    with pytest.raises(compare.CompareError, match="sg13g2_dfrbp_1, run delay"):
        flop_bench(netlist, tmp_path / "runs").clock_to_q(0.0966e-9, 0.0234e-12)


def test_flop_report_rows():
    kit_cell = liberty.cell(config.kit_library(typical()), KIT_FLOP_NAME)
    points = [(0.0966, 0.0234)]

    def side(name, scale):
        results = {"delay": {points[0]: {"rise": 250e-12 * scale, "fall": 240e-12 * scale}},
                   "constraints": {key: 100e-12 * scale for key in compare.CONSTRAINTS},
                   "capacitance": {pin: {"rise": 2e-15 * scale, "fall": 4e-15 * scale} for pin in compare.FLOP_INPUTS},
                   "energy": (5e-15 * scale, 20e-15 * scale),
                   "leakage": [((0, 0, 0, 0), 400e-12 * scale), ((1, 1, 1, 1), 600e-12 * scale)]}
        return compare.Side(cells.CellModel(name, "flop"), results, 50.0 * scale, density=compare.Density(30, 34, 1.5 * scale))

    lines = compare.flop_report([(side("DICE_DFFR_X1", 2), side(KIT_FLOP_NAME, 1), kit_cell, points)])
    # sg13g2_dfrbp_1, typical hold_rising fall_constraint at 18.6 ps on both pins, and its CLK to Q cell_fall
    assert "| hold, D fall (ps) | 200.0 | 100.0 | -31.8 | -3.146 |" in lines
    assert "| CLK to Q | 96.6 | 23.4 | Q fall | 480.0 | 240.0 | 261.6 | 0.918 |" in lines
    assert "| input capacitance of D (fF) | 6.00 | 3.00 | 1.55 | 1.936 |" in lines
    assert "| energy per CLK edge, D toggling (fJ) | 40.00 | 20.00 | | |" in lines
    assert "| leakage, mean of the twelve states (pW) | 1000.0 | 500.0 | 567.0 | 0.882 |" in lines
    assert "| Metal2 obstruction (um2) | 3.000 | 1.500 | | |" in lines


# CELLS NOT DRAWN
def test_undrawn_cell_is_named_and_has_no_row():
    text = "\n".join(compare.undrawn_report(["DICE_DFFR_X1"]))
    assert "DICE_DFFR_X1" in text and "no layout" in text
    assert compare.undrawn_report([]) == []


def test_flop_pairs_follow_the_drawn_cells():
    drawn = {name for name, *_ in compare.FLOPS + compare.DENSITY if name in compare.DRAWN}
    assert "DICE_LATCH_X1" in drawn
    assert ("DICE_DFFR_X1" in drawn) == ("DICE_DFFR_X1" in compare.DRAWN)
