import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from elm_shield.hardening import width

CDL = "cells/DICE_LATCH_X1.cdl"
CAPACITANCE = {"x0": 1e-15, "x1": 2e-15, "x2": 3e-15, "x3": 4e-15}


def test_schematic_sets_exactly_the_core_widths():
    text = width.schematic(CDL, 0.45, CAPACITANCE)
    core = re.findall(r"^XM[PN][0-3] .*w=([0-9.]+)u", text, re.M)
    others = re.findall(r"^XM[PN][1-5][0-9] .*w=([0-9.]+)u", text, re.M)
    assert core == ["0.450"] * 8
    assert "0.450" not in others and len(others) == 30
    assert "Cwire_x3 x3 VSS 4.000000e-15" in text


def test_schematic_with_a_core_device_missing_fails(tmp_path):
    damaged = tmp_path / "latch.cdl"
    damaged.write_text("\n".join(line for line in open(CDL).read().splitlines() if not line.startswith("MN3 ")))
    with pytest.raises(width.WidthError, match="7 core devices"):
        width.schematic(str(damaged), 0.45, CAPACITANCE)


def test_wiring_sums_every_capacitor_on_a_node(tmp_path):
    netlist = tmp_path / "latch.spice"
    netlist.write_text("* kpex\nCext_1 x0 x1 1f\nCext_2 x0 VSS 0.5f\n+\nCext_3 x1 VDD 2e-15\n")
    found = width.wiring(str(netlist), ("x0", "x1"))
    assert found["x0"] == pytest.approx(1.5e-15) and found["x1"] == pytest.approx(3e-15)


def test_wiring_without_a_node_fails(tmp_path):
    netlist = tmp_path / "latch.spice"
    netlist.write_text("Cext_1 x0 x1 1f\n")
    with pytest.raises(width.WidthError, match="no capacitance on x2"):
        width.wiring(str(netlist), ("x0", "x1", "x2"))


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "latch.spice"
    netlist.write_text("Cext_1 x0 x1 one\n")
    with pytest.raises(Exception, match="not a SPICE number"):
        width.wiring(str(netlist), ("x0",))


@pytest.mark.parametrize("output", ["write_ps = 3.1e+02\n", "failures = 0\n", "write_ps = 3e2\nwrite_ps = 3e2\nfailures = 0\n"])
def test_capture_without_exactly_one_of_each_figure_fails(output):
    with pytest.raises(width.WidthError, match="not one write time"):
        width.capture(lambda name, text: output, "", "latch.spice", 0.3)


def test_capture_reads_both_figures():
    found = width.capture(lambda name, text: "failures = 0.000000e+00\nwrite_ps = 3.104e+02\n", "", "latch.spice", 0.3)
    assert found == {"failures": 0.0, "write_ps": pytest.approx(310.4)}


# FLIP-FLOP SCHEMATIC AND LOADS
FLOP = "cells/DICE_DFFR_X1.cdl"
FLOP_NODES = ("m0", "m1", "m2", "m3", "s0", "s1", "s2", "s3")
STAND_IN = {node: 1e-15 for node in FLOP_NODES}
VDD = 1.08


def test_flop_schematic_sets_exactly_the_core_widths():
    text = width.schematic(FLOP, 0.6, STAND_IN)
    core = re.findall(r"^XM[PN][ms][0-3] .*w=([0-9.]+)u", text, re.M)
    others = re.findall(r"^XM(?![PN][ms][0-3] )\S+ .*w=([0-9.]+)u", text, re.M)
    assert core == ["0.600"] * 16
    assert "0.600" not in others and len(others) == 70
    assert "XMNCm1 mr1 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.50u" in text
    assert "Cwire_s3 s3 VSS 1.000000e-15" in text


def test_flop_schematic_with_a_core_device_missing_fails(tmp_path):
    damaged = tmp_path / "flop.cdl"
    damaged.write_text("\n".join(line for line in open(FLOP).read().splitlines() if not line.startswith("MPs2 ")))
    with pytest.raises(width.WidthError, match="15 core devices found, not 16"):
        width.schematic(str(damaged), 0.45, STAND_IN)


def test_schematic_of_a_cell_outside_the_sweep_fails(tmp_path):
    other = tmp_path / "other.cdl"
    other.write_text(open(CDL).read().replace("DICE_LATCH_X1", "nokit_latch"))
    with pytest.raises(width.WidthError, match="nokit_latch is not a DICE cell"):
        width.schematic(str(other), 0.45, CAPACITANCE)


def test_kpex_netlist_gives_the_loads_when_it_exists(tmp_path):
    netlist = tmp_path / "flop.spice"
    netlist.write_text("".join(f"C{index} {node} VSS {index + 1}f\n" for index, node in enumerate(FLOP_NODES)))
    found, source = width.loads(width.DICE_DFFR, str(netlist), library=[])
    assert source == str(netlist)
    assert found["s3"] == pytest.approx(8e-15) and found["m0"] == pytest.approx(1e-15)


def test_undrawn_cell_without_kpex_gets_the_stand_in(tmp_path):
    found, source = width.loads(width.DICE_DFFR, str(tmp_path / "none.spice"), library=["DICE_LATCH_X1"])
    assert source is None and found == STAND_IN


def test_drawn_cell_without_kpex_fails(tmp_path):
    with pytest.raises(width.WidthError, match="is drawn"):
        width.loads(width.DICE_DFFR, str(tmp_path / "none.spice"), library=["DICE_DFFR_X1"])


# CLOCK PHASES
def level_at(pwl, instant):
    values = [float(word) for word in pwl[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= instant <= end:
            return low + (high - low) * (instant - start) / (end - start)
    return points[-1][1]


@pytest.mark.parametrize("latch, closed", [(width.DICE_DFFR.latches[0], VDD), (width.DICE_DFFR.latches[1], 0.0)])
def test_each_latch_is_struck_while_clk_holds_it_closed(latch, closed):
    pwl = latch.clock(VDD)
    assert level_at(pwl, latch.strike_time) == closed
    assert level_at(pwl, latch.strike_time + 2e-9) == closed
    assert level_at(pwl, 0.0) == 0.0
    assert latch.strike_time >= width.RISE_AT + width.SLEW + width.FOLLOW


def flop_netlist(tmp_path, ports="CLK D RESET_B Q VDD VSS"):
    path = tmp_path / "flop.spice"
    path.write_text(f".SUBCKT DICE_DFFR_X1 {ports}\n.ENDS\n")
    return str(path)


def test_pair_deck_strikes_only_its_latch_with_reset_held_high(tmp_path):
    batch = width.strike.Batch()
    batch.search(("s0", "s3"), 1)
    slave = width.DICE_DFFR.latches[1]
    text = width.pair_text(width.DICE_DFFR, slave, "slow", VDD, "header.spice", flop_netlist(tmp_path), batch)
    assert "vtie0 RESET_B 0 1.08" in text
    assert re.findall(r"^vs\d (\S+) ", text, re.M) == ["xdut.s0", "xdut.s1", "xdut.s2", "xdut.s3"]
    assert f"{slave.strike_time:.6e} 5.000000e-12 {slave.strike_time:.6e}" in text
    assert f"vclk CLK 0 {slave.clock(VDD)}" in text


@pytest.mark.parametrize("ports, message", [("CLK D Q VDD VSS", "lacks RESET_B"), ("CLK D RESET_B SE Q VDD VSS", "has SE more")])
def test_pair_deck_with_a_port_missing_or_extra_fails(tmp_path, ports, message):
    batch = width.strike.Batch()
    batch.search(("m0", "m1"), 1)
    with pytest.raises(width.WidthError, match=message):
        width.pair_text(width.DICE_DFFR, width.DICE_DFFR.latches[0], "slow", VDD, "header.spice",
                        flop_netlist(tmp_path, ports), batch)


# A STAND-IN FOR NGSPICE
# It reads the pair deck and answers as a flip-flop would whose targets upset at the charges
# given. Plain runs upset at `plain` times the threshold, and targets in `unwritten` never get written.
class Stand:
    def __init__(self, thresholds, plain=1.0, unwritten=()):
        self.thresholds = thresholds
        self.plain = plain
        self.unwritten = set(unwritten)
        self.names = []

    def upset(self, nodes, stored, charge, scale=1.0):
        threshold = self.thresholds.get((tuple(nodes), stored))
        return threshold is not None and charge >= threshold * scale

    def __call__(self, name, text):
        self.names.append(name)
        study = width.DFFR_STUDY
        struck = dict(re.findall(r"^vs(\d+) xdut\.(\S+) s\d+ 0$", text, re.M))
        lines = []
        for block in re.split(r"^(?=\* [rb]\d+ )", text, flags=re.M)[1:]:
            head = block.split("\n", 1)[0].split()
            tag, nodes, stored = head[1], tuple(head[3:-2]), int(head[-1])
            if tag.startswith("b"):
                low, high, aborts = 0.0, width.strike.SCREEN, 0
                for _ in range(width.strike.STEPS):
                    middle = (low + high) / 2
                    upset = self.upset(nodes, stored, middle) or (nodes, stored) in self.unwritten
                    aborts += (nodes, stored) in self.unwritten
                    low, high = (low, middle) if upset else (middle, high)
                lines.append(f"@@ {tag} low {low:.6e} high {high:.6e} aborts {aborts} runs {width.strike.STEPS}")
                continue
            if (nodes, stored) in self.unwritten:
                lines.append(f"@@ {tag} aborted 1")
                continue
            charges = {struck[index]: abs(float(value)) for index, value in re.findall(r"alterparam q(\d+) = (\S+)", block)}
            charge = max(charges.values())
            flipped = self.upset(nodes, stored, charge, self.plain if head[2] != "screen" else 1.0)
            values = {node: study.level(node, stored) * VDD for node in study.judged}
            if flipped:
                values = {node: VDD - volts for node, volts in values.items()}
            words = [f"j{index} {values[node]:.6g}" for index, node in enumerate(study.judged)]
            words += [f"c{index} {charge:.6e}" for index, node in struck.items() if node in nodes]
            lines.append(f"@@ {tag} aborted 0 " + " ".join(words))
        return "\n".join(lines) + "\n"


def master_strikes(tmp_path, stand):
    corner = width.config.Corner("slow_1p08V_125C", "ss", VDD, 125)
    return width.strike_latch(width.DICE_DFFR, width.DICE_DFFR.latches[0], corner, "header.spice",
                              flop_netlist(tmp_path), stand, "w0.40")


@pytest.mark.parametrize("first, second, least", [(5e-15, 6e-15, (("m0", "m3"), 1)), (6e-15, 5e-15, (("m0", "m1"), 0))])
def test_least_pair_is_picked_in_either_order(tmp_path, first, second, least):
    stand = Stand({(("m0", "m3"), 1): first, (("m0", "m1"), 0): second, (("m0", "m2"), 1): 9e-15})
    result = master_strikes(tmp_path, stand)
    assert result.target == least
    assert result.charge == pytest.approx(5e-15, abs=0.13e-15) and result.charge >= 5e-15
    assert len(result.sensitive) == 3 and len(result.searches) == 3
    assert width.bracket_text(result, width.DICE_DFFR, VDD) == "held 0.9 Q, upset at 1.1 Q"
    assert result.transients == 12 + 3 * width.strike.STEPS + 4
    assert stand.names == ["w0.40_master_screen", "w0.40_master_search", "w0.40_master_bracket"]


@pytest.mark.parametrize("plain, held", [(0.89, 1), (0.91, 2)])
def test_bracket_just_past_0_9_q_fails(tmp_path, plain, held):
    stand = Stand({(("m0", "m3"), 1): 5e-15, (("m1", "m2"), 1): 8e-15}, plain=plain)
    result = master_strikes(tmp_path, stand)
    assert result.bracketed(width.DICE_DFFR, VDD) == (held == 2)
    expected = "held 0.9 Q, upset at 1.1 Q" if held == 2 else "held 0.9 Q on 1 of 2, upset at 1.1 Q"
    assert width.bracket_text(result, width.DICE_DFFR, VDD) == expected


def test_pairs_that_hold_at_2_pc_are_not_bisected(tmp_path):
    result = master_strikes(tmp_path, Stand({}))
    assert result.sensitive == [] and result.charge is None and result.transients == 12
    row = width.strike_row(0.4, result, width.DICE_DFFR, VDD)
    assert "none up to 2000 fC" in row and "0 of 12" in row


def test_unwritten_targets_are_left_out_and_listed(tmp_path):
    unwritten = [(("m0", "m3"), 1), (("m1", "m2"), 1)]
    stand = Stand({(("m0", "m3"), 1): 3e-15, (("m0", "m1"), 0): 6e-15}, unwritten=unwritten)
    result = master_strikes(tmp_path, stand)
    assert result.unwritten == sorted(unwritten)
    assert result.target == (("m0", "m1"), 0)
    row = width.strike_row(0.74, result, width.DICE_DFFR, VDD)
    assert "of the written targets" in row and "m0 m3 at 1, m1 m2 at 1" in row


def test_damaged_pair_output_fails(tmp_path):
    def stand(name, text):
        return Stand({})(name, text).replace("@@ r11 ", "@@ r99 ")
    with pytest.raises(Exception, match="unexpected run r99"):
        master_strikes(tmp_path, stand)


# FLIP-FLOP CAPTURE DECK
def test_flop_capture_deck_loads_every_node_and_checks_inverted_nodes_against_the_supply():
    text = width.flop_capture(width.DICE_DFFR)
    assert text.startswith("* DICE_DFFR_X1 capture")
    assert [f"c{node} xdut.{node} 0 1f" for node in FLOP_NODES] == re.findall(r"^c\S+ xdut\.\S+ 0 1f$", text, re.M)
    # at 2.45 ns the master holds 1 (m1 low) and the slave 0 (s1 high, Q low)
    assert "find v(xdut.m0) at=2.450000e-09\nlet level_error = abs(level - 1 * supply)" in text
    assert "find v(xdut.m1) at=2.450000e-09\nlet level_error = abs(level - 0 * supply)" in text
    assert "find v(xdut.s1) at=2.450000e-09\nlet level_error = abs(level - 1 * supply)" in text
    assert "find v(q) at=2.450000e-09\nlet level_error = abs(level - 0 * supply)" in text


def test_flop_capture_without_a_reset_fails():
    cell = width.SweepCell("nokit_dff", width.DICE_DFFR.core, width.DFFR_STUDY, latches=width.DICE_DFFR.latches)
    with pytest.raises(width.WidthError, match="only other input is RESET_B"):
        width.flop_capture(cell)


def test_flop_capture_reads_both_figures():
    found = width.capture(lambda name, text: "failures = 2.000000e+00\nwrite_ps = 4.1e+02\n", "", "flop.spice", 0.5,
                          width.DICE_DFFR)
    assert found == {"failures": 2.0, "write_ps": pytest.approx(410.0)}


# DOCUMENT
def test_document_replaces_one_section_and_keeps_the_other_as_it_is():
    latch = "<!-- latch -->\n\n| a | b |\n|---|---|\n| 1 | 2 |\n"
    first = width.document(None, "doc.md", "DICE_LATCH_X1", latch)
    second = width.document(first, "doc.md", "DICE_DFFR_X1", "flop one\n")
    third = width.document(second, "doc.md", "DICE_DFFR_X1", "flop two\n")
    assert third.splitlines()[0] == width.DOCUMENT
    assert width.sections(third, "doc.md") == {"DICE_LATCH_X1": latch, "DICE_DFFR_X1": "flop two\n"}


def test_latch_table_alone_is_read_as_the_latch_section():
    latch = f"<!-- {width.HEADER} -->\n\n| a |\n"
    assert width.sections(latch, "doc.md") == {"DICE_LATCH_X1": latch}


@pytest.mark.parametrize("text, message", [
    ("<!-- Written apart from the sweep -->\n\n## DICE_LATCH_X1\n\nx\n", "first line"),
    (width.DOCUMENT + "\n\n## DICE_LATCH_X1\n\nx\n\n## DICE_LATCH_X1\n\ny\n", "two sections"),
    (width.DOCUMENT + "\nstray\n## DICE_LATCH_X1\n\nx\n", "before the first section")])
def test_damaged_document_fails(text, message):
    with pytest.raises(width.WidthError, match=message):
        width.sections(text, "doc.md")


def test_committed_document_has_the_latch_section_and_a_flop_section():
    found = width.sections(open("doc/core_width.md").read(), "doc/core_width.md")
    assert list(found) == ["DICE_LATCH_X1", "DICE_DFFR_X1"]
    assert found["DICE_LATCH_X1"].startswith(f"<!-- {width.HEADER} -->")


# SECOND SIMULATION
# A deck written apart from the sweep's (its own clock, strike time, step, integration method
# and sources, judged on Q alone) strikes the master pair that the committed table gives at
# 0.40 um, at 0.9 and 1.1 of its charge.
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
STRIKE_DECK = Path("tests/cases/dffr_pair_strike.sp")


def committed_row(core, latch):
    section = width.sections(open("doc/core_width.md").read(), "doc/core_width.md")["DICE_DFFR_X1"]
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == f"{core:.2f} um" and cells[1].startswith(latch):
            return float(cells[2].split()[0]) * 1e-15, cells[3].split()[:2], int(cells[3].split()[-1])
    raise AssertionError(f"no {latch} row at {core:.2f} um")


def hand_strike(tmp_path, charge, nodes, stored):
    shutil.copy(KIT / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copy(STRIKE_DECK, tmp_path / "run.sp")
    (tmp_path / "header.spice").write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_ss\n.temp 125\n")
    (tmp_path / "cell.spice").write_text(width.schematic(FLOP, 0.40, STAND_IN))
    amplitude = charge / (100e-12 - 5e-12)
    lines = [f".param dval={1.08 * stored:g}"]
    for index, node in enumerate(nodes):
        high = stored if int(node[1]) % 2 == 0 else 1 - stored
        ends = f"xdut.{node} 0" if high else f"0 xdut.{node}"
        lines.append(f"i{index} {ends} exp(0 {amplitude:.6e} 2n 5p 2n 100p)")
    (tmp_path / "strikes.spice").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    found = dict(re.findall(r"^(before|after) = (\S+)$", done.stdout, re.M))
    assert sorted(found) == ["after", "before"], done.stdout[-2000:]
    before, after = float(found["before"]), float(found["after"])
    assert abs(before - 1.08 * stored) < 0.05
    return abs(after - before) > 0.54


@pytest.mark.parametrize("factor, upset", [(0.9, False), (1.1, True)])
def test_committed_master_charge_at_0_40_um_holds_a_second_simulation(tmp_path, factor, upset):
    charge, nodes, stored = committed_row(0.40, "master")
    assert hand_strike(tmp_path, factor * charge, nodes, stored) == upset


# At 0.40 um the slowest write of the capture bench is the master's 1 over 0 through D. A deck
# written apart times that write alone, from the operating point rather than after a reset.
WRITE_DECK = Path("tests/cases/dffr_master_write.sp")


def committed_write(core):
    section = width.sections(open("doc/core_width.md").read(), "doc/core_width.md")["DICE_DFFR_X1"]
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == f"{core:.2f} um" and len(cells) == 3:
            return float(cells[1].split()[0])
    raise AssertionError(f"no capture row at {core:.2f} um")


def test_committed_write_time_at_0_40_um_matches_a_second_simulation(tmp_path):
    shutil.copy(KIT / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copy(WRITE_DECK, tmp_path / "run.sp")
    (tmp_path / "header.spice").write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_ss\n.temp 125\n")
    (tmp_path / "cell.spice").write_text(width.schematic(FLOP, 0.40, STAND_IN))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    found = re.findall(r"^write_ps = (\S+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout[-2000:]
    assert float(found[0]) == pytest.approx(committed_write(0.40), rel=0.05)


# HOLD BAND OF THE FLIP-FLOP CAPTURE
# A resistor from Q to VDD lifts Q's low level to either side of 10% of the supply, failing
# the four checks at which Q is low.
@pytest.mark.parametrize("resistance, failures", [("15.5k", 4), ("16k", 0)])
def test_flop_capture_hold_band_limit(tmp_path, resistance, failures):
    corner = width.find_corner()
    netlist = tmp_path / "flop.spice"
    netlist.write_text(width.schematic(FLOP, 0.40, STAND_IN))
    simulate = width.bench.simulator(str(tmp_path))
    found = width.capture(simulate, width.header(corner) + f"rleak q vdd {resistance}\n", str(netlist), 0.40, width.DICE_DFFR)
    assert found["failures"] == failures
    assert 250 < found["write_ps"] < 400
