import argparse
import dataclasses
import os
import re
import sys

import klayout.db as kdb

from elm_shield import liberty
from elm_shield.cells import CELLS as DRAWN
from elm_shield.characterise import run as characterise
from elm_shield.characterise import cells, config, constraint, deck, pool, sweep, tie

CORNER = "typ_1p20V_25C"
# Each pair's points lie on the kit cell's own table index, in ns and pF.
PAIRS = [("INV_X1", "sg13g2_inv_1", [(0.0966, 0.0234), (0.3294, 0.0648), (1.263, 0.18)]),
         ("BUF_X2", "sg13g2_buf_2", [(0.0966, 0.0468), (0.3294, 0.1296), (1.263, 0.36)])]
TIES = [("TIEHI", "sg13g2_tiehi"), ("TIELO", "sg13g2_tielo")]
LATCHES = [("DICE_LATCH_X1", "sg13g2_dlhq_1", [(0.0966, 0.0234), (0.3294, 0.0648)])]
CONSTRAINT_POINT = (0.0186, 0.0186)    # data and enable slews in ns, a point of our constraint index and the kit's
TIE_CURRENT = 10e-6            # A, drawn from a tie's output against its rail
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
FLOPS = [("DICE_DFFR_X1", "sg13g2_dfrbp_1", [(0.0966, 0.0234), (0.3294, 0.0648)])]
DENSITY = [("DICE_LATCH_X1", "sg13g2_dlhq_1"), ("DICE_DFFR_X1", "sg13g2_dfrbp_1")]


class CompareError(RuntimeError):
    pass


def kit_model(ours, kit_name):
    return dataclasses.replace(ours, name=kit_name, kit=kit_name)


def measure(cell, netlist, corner, waveform, thresholds, kit, workers_pool, points, leakage=True):
    """{arc: ArcTables} over the comparison points, from the characteriser's own bench."""
    slews = sorted({slew for slew, _ in points})
    loads = sorted({load for _, load in points})
    ports = deck.subcircuit_ports(netlist, cell.name)
    results = {}
    for number, arc in enumerate(cell.arcs):
        _, _, reference = characterise.kit_arc(kit, cell, arc)
        plan = sweep.plan(cell, arc, corner, slews, loads, waveform, thresholds, reference, leakage=leakage and number == 0)
        output, = workers_pool.map([(f"compare_{cell.name}_{arc.related}_{arc.pin}", sweep.text(plan, ports, netlist, thresholds))])
        try:
            results[arc] = sweep.reduce(plan, sweep.parse(output, plan), thresholds)
        except sweep.MeasureError as error:
            raise CompareError(f"{cell.name}: {error}") from None
    return results


def measure_tie(cell, netlist, corner, workers_pool):
    """TieFigures of a tie cell, unloaded and with TIE_CURRENT drawn, from the characteriser's own bench."""
    ports = deck.subcircuit_ports(netlist, cell.name)
    text = tie.text(cell, corner, ports, netlist, currents=(TIE_CURRENT,))
    output, = workers_pool.map([(f"compare_{cell.name}", text)])
    try:
        return tie.reduce(cell, corner, output, currents=(TIE_CURRENT,))
    except sweep.MeasureError as error:
        raise CompareError(f"{cell.name}: {error}") from None


def measure_latch(cell, netlist, corner, waveform, thresholds, workers_pool):
    """Setup and hold at CONSTRAINT_POINT, by bisection, and leakage in every state, from the characteriser's own benches."""
    ports = deck.subcircuit_ports(netlist, cell.name)
    tables, texts = [], []
    for kind in ("setup_falling", "hold_falling"):
        for edge in ("rise", "fall"):
            table = constraint.table(cell, kind, edge, corner)
            table.points = [point for point in table.points if (point.data_slew, point.enable_slew) == CONSTRAINT_POINT]
            tables.append(table)
            texts.append((f"compare_{table.name}", constraint.text(table, ports, netlist, waveform, thresholds)))
    outputs = workers_pool.map(texts)
    try:
        for table, output in zip(tables, outputs):
            constraint.reduce(table, output)
        leakage = constraint.leakage(cell, corner, ports, netlist, workers_pool, f"compare_{cell.name}")
    except (sweep.MeasureError, constraint.ConstraintError) as error:
        raise CompareError(f"{cell.name}: {error}") from None
    found = {(table.kind, table.edge): table.points[0].value for table in tables}
    return found, leakage


def liberty_constraint(cell_group, kind, edge):
    """A constraint of a Liberty cell at CONSTRAINT_POINT, in s."""
    for pin in cell_group.all("pin"):
        for timing in pin.all("timing"):
            if timing.get("timing_type") == kind:
                data_slews, enable_slews, rows = timing.first(f"{edge}_constraint").table()
                data, enable = CONSTRAINT_POINT
                if data not in data_slews or enable not in enable_slews:
                    raise CompareError(f"{cell_group.name}: {CONSTRAINT_POINT} is no point of its {kind} table")
                return rows[data_slews.index(data)][enable_slews.index(enable)] * 1e-9
    raise CompareError(f"{cell_group.name} has no {kind} group")


def kit_leakage(kit_cell):
    value = kit_cell.get("cell_leakage_power")
    if value is None:
        raise CompareError(f"{kit_cell.name} has no cell_leakage_power")
    return float(value) * 1e-12


def kit_capacitance(kit_cell, pin):
    """An input's capacitance in a Liberty cell, in F."""
    found = kit_cell.first("pin", pin)
    value = found.get("capacitance") if found else None
    if value is None:
        raise CompareError(f"{kit_cell.name} has no capacitance on {pin}")
    return float(value) * 1e-12


def capacitances(library, cell):
    """{pin: F} of a cell's inputs in a Liberty file that our characteriser wrote."""
    found = liberty.cell(library, cell.name)
    return {pin: kit_capacitance(found, pin) for pin in cell.inputs}


def at(tables, kind, edge, slew, load):
    return getattr(tables, kind)[edge][tables.slews.index(slew)][tables.loads.index(load)]


def kit_table(kit_cell, arc, kind, edge, slew, load):
    """The kit's own Liberty at a point of its index, in seconds."""
    timing = liberty.timing(kit_cell, arc.pin, arc.related)
    if timing is None:
        raise CompareError(f"{kit_cell.name} has no arc from {arc.related} to {arc.pin}")
    name = f"cell_{edge}" if kind == "delay" else f"{edge}_transition"
    slews, loads, rows = timing.first(name).table()
    if slew not in slews or load not in loads:
        raise CompareError(f"{kit_cell.name}: {slew} ns, {load} pF is no point of the kit's {name} table")
    return rows[slews.index(slew)][loads.index(load)] * 1e-9


def ps(value):
    return f"{value * 1e12:.1f}"


def tie_report(ties):
    ours_names = ", ".join(ours.cell.name for ours, _, _ in ties)
    lines = [f"## {ours_names} and the kit's ties", "",
             f"Each tie is measured at its operating point, first with nothing on its output and then with {TIE_CURRENT * 1e6:g} uA "
             "drawn from the output against its rail. The droop over that current gives the output's resistance.", "",
             "| figure | " + " | ".join(f"{ours.cell.name} | {kit.cell.name}" for ours, kit, _ in ties) + " |",
             "|---|" + "---|---|" * len(ties)]
    rows = [("output, unloaded (V)", lambda side, _: f"{side.results.level:.4f}"),
            (f"output with {TIE_CURRENT * 1e6:g} uA drawn (V)", lambda side, _: f"{side.results.held[0]:.4f}"),
            ("output resistance (kohm)", lambda side, _: f"{abs(side.results.level - side.results.held[0]) / TIE_CURRENT / 1e3:.2f}"),
            ("leakage (pW)", lambda side, _: f"{side.results.leakage * 1e12:.1f}"),
            ("kit Liberty leakage (pW)", lambda side, kit_cell: f"{kit_leakage(kit_cell) * 1e12:.1f}" if side.cell.name == kit_cell.name else "-"),
            ("area (um2)", lambda side, _: f"{side.area:.4f}")]
    for label, value in rows:
        lines.append(f"| {label} | " + " | ".join(f"{value(ours, kit_cell)} | {value(kit, kit_cell)}" for ours, kit, kit_cell in ties) + " |")
    lines.append("")
    return lines


def latch_report(latches):
    lines = []
    for ours, kit, kit_cell, points in latches:
        lines += [f"## {ours.cell.name} and {kit.cell.name}", "", f"Ratio is our bench on {kit.cell.name} over the kit's Liberty.", "",
                  "| arc | input slew (ps) | load (fF) | edge | " + f"{ours.cell.name} delay (ps) | {kit.cell.name} delay (ps) | kit Liberty delay (ps) | ratio |",
                  "|---|---|---|---|---|---|---|---|"]
        for arc in ours.cell.arcs:
            for slew, load in points:
                for edge in ("rise", "fall"):
                    bench, published = at(kit.results['arcs'][arc], 'delay', edge, slew, load), kit_table(kit_cell, arc, 'delay', edge, slew, load)
                    lines.append(f"| {arc.related} to {arc.pin} | {slew * 1000:g} | {load * 1000:g} | {arc.pin} {edge} | "
                                 f"{ps(at(ours.results['arcs'][arc], 'delay', edge, slew, load))} | {ps(bench)} | {ps(published)} | "
                                 f"{bench / published:.3f} |")
        data, enable = CONSTRAINT_POINT
        lines += ["", f"Setup and hold are those of D to the falling GATE, with {data * 1000:g} ps edges on both, found by the "
                  "characteriser's bisection on both cells. A rise constraint is that of a rising D. The kit latch's input "
                  "capacitance is not characterised by our bench, because it is a mean over the whole table.", "",
                  f"| figure | {ours.cell.name} | {kit.cell.name} | kit Liberty | ratio |", "|---|---|---|---|---|"]
        for kind, label in (("setup_falling", "setup"), ("hold_falling", "hold")):
            for edge in ("rise", "fall"):
                bench, published = kit.results['constraints'][(kind, edge)], liberty_constraint(kit_cell, kind, edge)
                lines.append(f"| {label}, D {edge} (ps) | {ps(ours.results['constraints'][(kind, edge)])} | {ps(bench)} | {ps(published)} | "
                             f"{bench / published:.3f} |")
        for pin in ours.cell.inputs:
            lines.append(f"| input capacitance of {pin} (fF) | {ours.capacitance[pin] * 1e15:.2f} | not run | "
                         f"{kit_capacitance(kit_cell, pin) * 1e15:.2f} | |")
        mean = [sum(watts for _, watts in side.results["leakage"]) / len(side.results["leakage"]) for side in (ours, kit)]
        published = kit_leakage(kit_cell)
        lines.append(f"| leakage, mean of the six states (pW) | {mean[0] * 1e12:.1f} | {mean[1] * 1e12:.1f} | {published * 1e12:.1f} | "
                     f"{mean[1] / published:.3f} |")
        lines.append(f"| area (um2) | {ours.area:.4f} | {kit.area:.4f} | | |")
        lines.append("")
    return lines


# FLIP-FLOPS
FLOP_INPUTS = ("CLK", "D", "RESET_B")
SIDE_SLEW = 0.0186e-9          # s, every edge of an input that is not the one measured
CAPACITANCE_SLEW = 0.0966e-9   # s, the edges whose charge gives a pin's capacitance
ENERGY_POINT = (0.0966e-9, 0.0)    # CLK slew in s and Q load in F of the energy run
PERIOD = 4e-9                  # s, of CLK in the energy run
SETTLE = 2e-9                  # s, from the end of an edge to the next edge or judgement
# (CLK, D, RESET_B, Q) of every state a flip-flop with a clear can rest in, as the kit's Liberty lists them
FLOP_STATES = tuple((clock, data, 1, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)) + \
    tuple((clock, data, 0, 0) for clock in (0, 1) for data in (0, 1))
# (Liberty timing_type, edge of the constrained input)
CONSTRAINTS = (("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"), ("hold_rising", "fall"),
               ("recovery_rising", "rise"), ("removal_rising", "rise"))


class FlopBench:
    """The benches of a rising-edge flip-flop with an active-low clear, run alike on our cell and the kit's.

    Every transient starts with RESET_B low, so Q starts at 0 whatever operating point ngspice finds.
    """

    def __init__(self, name, netlist, corner, waveform, thresholds, workers_pool):
        self.name, self.netlist, self.corner = name, netlist, corner
        self.waveform, self.thresholds, self.pool = waveform, thresholds, workers_pool
        self.vdd = corner.vdd
        self.model = cells.CellModel(name, "flop", inputs=FLOP_INPUTS, functions=(("Q", "IQ"),))
        self.ports = deck.subcircuit_ports(netlist, name)
        self.instance = deck.instance(self.model, self.ports)
        self.runs = 0

    def edge(self, rising, slew, start):
        """An input edge that begins at start."""
        offsets, _ = deck.edge_shape(self.waveform, self.thresholds, rising, slew)
        return deck.make_edge(self.waveform, self.thresholds, rising, slew, start - float(offsets[0]), self.vdd)

    def centred(self, rising, slew, centre):
        return deck.make_edge(self.waveform, self.thresholds, rising, slew, centre, self.vdd)

    def deck(self, title, inputs, load, control, nodeset=()):
        """A deck of the cell with {input: (starting level, [edges])} or {input: level}, and control lines."""
        lines = deck.header(f"{self.name} {title} at {self.corner.name}", self.corner, self.netlist)
        lines += [self.instance, f"vvdd {deck.node('VDD')} 0 {self.vdd:g}", f"vvss {deck.node('VSS')} 0 0"]
        for pin in FLOP_INPUTS:
            wave = inputs[pin]
            if isinstance(wave, tuple):
                level, edges = wave
                points = deck.pwl_points(level * self.vdd, sorted(edges, key=lambda edge: edge.centre))
                lines.append(f"{deck.source(pin)} {deck.node(pin)} 0 pwl({deck.pwl_text(points)})")
            else:
                lines.append(f"{deck.source(pin)} {deck.node(pin)} 0 {wave * self.vdd:g}")
        lines.append(f"cload {deck.node('Q')} 0 {load:.6e}")
        lines += list(nodeset)
        return "\n".join(lines + [".control", "set num_threads=1"] + control + ["quit", ".endc", ".end"]) + "\n"

    def simulate(self, tag, text, names):
        self.runs += 1
        output, = self.pool.map([(f"compare_{self.name}_{tag}", text)])
        try:
            return sweep.results(output, {tag: names})[tag]
        except sweep.MeasureError as error:
            raise CompareError(f"{self.name}, run {tag}: {error}") from None

    def level(self, volts, stored, what):
        try:
            sweep.check_level(volts, stored * self.vdd, self.vdd, f"Q of {self.name} {what}")
        except sweep.MeasureError as error:
            raise CompareError(str(error)) from None

    # CLK TO Q
    def clock_to_q(self, slew, load):
        """{Q edge: s} from the 50% point of a rising CLK: Q rises at the first edge and falls at the second."""
        th, vdd = self.thresholds, self.vdd
        release = self.edge(True, SIDE_SLEW, deck.PRE_EDGE)
        data_up = self.edge(True, SIDE_SLEW, release.end + 0.2e-9)
        first = self.edge(True, slew, data_up.end + 0.2e-9)
        back = self.edge(False, slew, first.end + SETTLE)
        data_down = self.edge(False, SIDE_SLEW, back.end + 0.2e-9)
        second = self.edge(True, slew, data_down.end + 0.2e-9)
        stop = second.end + SETTLE
        inputs = {"RESET_B": (0, [release]), "D": (0, [data_up, data_down]), "CLK": (0, [first, back, second])}
        clock, q = deck.node("CLK"), deck.node("Q")
        control = [f"tran 1p {stop:.6e} 0 {deck.MAX_STEP:.0e}",
                   f"meas tran rise trig v({clock}) val={th.input_rise * vdd:.6g} td={first.start:.6e} rise=1 "
                   f"targ v({q}) val={th.output_rise * vdd:.6g} td={first.start:.6e} rise=1",
                   f"meas tran fall trig v({clock}) val={th.input_rise * vdd:.6g} td={second.start:.6e} rise=1 "
                   f"targ v({q}) val={th.output_fall * vdd:.6g} td={second.start:.6e} fall=1",
                   f"meas tran before find v({q}) at={first.start:.6e}",
                   f"meas tran between find v({q}) at={back.start:.6e}",
                   f"meas tran after find v({q}) at={stop - 2 * deck.MAX_STEP:.6e}",
                   "echo @@ delay rise $&rise fall $&fall before $&before between $&between after $&after"]
        found = self.simulate("delay", self.deck(f"CLK to Q at {slew * 1e9:g} ns and {load * 1e12:g} pF", inputs, load, control),
                              ("rise", "fall", "before", "between", "after"))
        for name, stored in (("before", 0), ("between", 1), ("after", 0)):
            self.level(found[name], stored, f"{name} the CLK edges of the delay run")
        return {"rise": found["rise"], "fall": found["fall"]}

    # CONSTRAINTS
    def reach(self):
        """Half the span of a constraint search, in s: as the characteriser's, from its widest edge."""
        return 0.3e-9 + max(constraint.span(self.waveform, self.thresholds, SIDE_SLEW * 1e9), 0.0)

    def constraint_run(self, kind, edge, offset, reference=None):
        """One run with the constrained edge offset (s) from the judged CLK edge, and whether the flip-flop worked.

        Setup and recovery move D or RESET_B offset before the edge, to the value that the edge must store. Hold
        moves D offset after the edge, away from the value that the edge must store. In these three Q must pass
        its 50% point within PUSHOUT of the reference delay and end at the stored value. Removal releases RESET_B
        offset after the edge, with D high, and Q must stay low. reference None is the run that measures the
        reference delay, with the edge at the passing end of the search.
        """
        th, vdd, reach = self.thresholds, self.vdd, self.reach()
        rising = edge == "rise"
        clock_pin, q = deck.node("CLK"), deck.node("Q")
        release = self.edge(True, SIDE_SLEW, deck.PRE_EDGE)
        if kind in ("setup_rising", "hold_rising"):
            # A first CLK pulse stores old, the level D starts at.
            old = 0 if rising == (kind == "setup_rising") else 1
            new = 1 - old
            prime = self.edge(True, SIDE_SLEW, release.end + 0.2e-9)
            unprime = self.edge(False, SIDE_SLEW, prime.end + 0.5e-9)
            data = []
            if kind == "hold_rising":
                data.append(self.edge(bool(new), SIDE_SLEW, unprime.end + 0.2e-9))
            clock = self.centred(True, SIDE_SLEW, unprime.end + 0.6e-9 + 2 * reach)
            if kind == "setup_rising":
                data.append(self.centred(bool(new), SIDE_SLEW, clock.centre - offset))
            else:
                data.append(self.centred(bool(old), SIDE_SLEW, clock.centre + offset))
            inputs = {"RESET_B": (0, [release]), "D": (old, data), "CLK": (0, [prime, unprime, clock])}
        else:
            old, new = 0, 1
            clock = self.centred(True, SIDE_SLEW, deck.PRE_EDGE + 0.3e-9 + 2 * reach)
            moved = self.centred(True, SIDE_SLEW, clock.centre - offset if kind == "recovery_rising" else clock.centre + offset)
            inputs = {"RESET_B": (0, [moved]), "D": 1, "CLK": (0, [clock])}
        judged_at = clock.centre + reach + SETTLE
        stop = judged_at + 2 * deck.MAX_STEP
        control = [f"tran 1p {stop:.6e} 0 {deck.MAX_STEP:.0e}"]
        if kind == "removal_rising":
            control += [f"meas tran moved max v({q}) from={clock.start:.6e} to={judged_at:.6e}", "echo @@ run moved $&moved"]
            found = self.simulate("run", self.deck(f"{kind} {edge}", inputs, 0.0, control), ("moved",))
            return abs(found["moved"] - old * vdd) < constraint.HELD * vdd, None
        into = "rise" if new else "fall"
        middle = (th.output_rise if new else th.output_fall) * vdd
        if reference is None:
            control.append(f"meas tran took trig v({clock_pin}) val={th.input_rise * vdd:.6g} td={clock.start:.6e} rise=1 "
                           f"targ v({q}) val={middle:.6g} td={clock.start:.6e} {into}=1")
            deadline = clock.centre
        else:
            control.append("let took = 0")
            deadline = clock.centre + constraint.PUSHOUT * reference
        control += [f"meas tran early find v({q}) at={deadline:.6e}", f"meas tran final find v({q}) at={judged_at:.6e}",
                    "echo @@ run took $&took early $&early final $&final"]
        found = self.simulate("run", self.deck(f"{kind} {edge}", inputs, 0.0, control), ("took", "early", "final"))
        stored = abs(found["final"] - new * vdd) < constraint.HELD * vdd
        if reference is None:
            return stored, found["took"]
        return stored and abs(found["early"] - old * vdd) > abs(middle - old * vdd), None

    def search(self, kind, edge):
        """The least offset, in s, at which the flip-flop works, bisected to constraint.RESOLUTION."""
        reach = self.reach()
        low, high = -reach, reach
        works, reference = self.constraint_run(kind, edge, high)
        if not works:
            raise CompareError(f"{self.name} {kind} {edge}: the flip-flop fails even at the passing end of the search")
        if reference is not None and not reference > 0:
            raise CompareError(f"{self.name} {kind} {edge}: no CLK to Q delay in the reference run")
        if self.constraint_run(kind, edge, low, reference)[0]:
            raise CompareError(f"{self.name} {kind} {edge}: the flip-flop works even at the failing end of the search")
        for _ in range(constraint.steps(low, high)):
            middle = (low + high) / 2
            if self.constraint_run(kind, edge, middle, reference)[0]:
                high = middle
            else:
                low = middle
        return high

    # CAPACITANCE
    def capacitance(self, pin):
        """{input edge: F} of a pin as the characteriser measures it: the charge from the start of the edge to its
        50% point, less the source's standing current, over sweep.CAPACITANCE_SWING of the supply."""
        release = self.edge(True, SIDE_SLEW, deck.PRE_EDGE)
        rising = self.edge(True, CAPACITANCE_SLEW, release.end + 0.5e-9)
        falling = self.edge(False, CAPACITANCE_SLEW, rising.end + SETTLE)
        stop = falling.end + 0.5e-9
        if pin == "RESET_B":
            inputs = {"RESET_B": (0, [rising, falling]), "D": 0, "CLK": 0}
        else:
            inputs = {"RESET_B": (0, [release]), "D": 0, "CLK": 0} | {pin: (0, [rising, falling])}
        source = deck.source(pin)
        control = [f"tran 1p {stop:.6e} 0 1p"]
        for name, edge in (("rise", rising), ("fall", falling)):
            control += [f"meas tran c{name} integ i({source}) from={edge.start:.6e} to={edge.centre:.6e}",
                        f"meas tran i{name} find i({source}) at={edge.start:.6e}"]
        control += [f"meas tran after find v({deck.node('Q')}) at={stop - 2e-12:.6e}",
                    "echo @@ charge crise $&crise irise $&irise cfall $&cfall ifall $&ifall after $&after"]
        found = self.simulate("charge", self.deck(f"capacitance of {pin}", inputs, 0.0, control),
                              ("crise", "irise", "cfall", "ifall", "after"))
        self.level(found["after"], 0, f"after the capacitance run of {pin}")
        swing = sweep.CAPACITANCE_SWING * self.vdd
        return {name: float(abs(found[f"c{name}"] - found[f"i{name}"] * (edge.centre - edge.start))) / swing
                for name, edge in (("rise", rising), ("fall", falling))}

    # ENERGY
    def energy_windows(self):
        """The CLK and D edges of the energy run and its windows, one CLK period each, from P/4 before a rising edge.

        D is low in window 1 and high in window 4 with Q steady, and moves in windows 6 and 7, so Q changes at
        their rising edges. D moves a quarter period after a rising edge, while CLK is high.
        """
        slew, _ = ENERGY_POINT
        first = 1.5e-9
        clock, data = [], []
        for period in range(8):
            rise = first + period * PERIOD
            clock += [self.centred(True, slew, rise), self.centred(False, slew, rise + PERIOD / 2)]
        level = 0
        for period in (2, 5, 6, 7):
            level = 1 - level
            data.append(self.centred(bool(level), SIDE_SLEW, first + period * PERIOD + PERIOD / 4))
        windows = [(first + period * PERIOD - PERIOD / 4, first + (period + 1) * PERIOD - PERIOD / 4) for period in range(8)]
        return clock, data, windows

    def energy(self):
        """(D steady, D toggling) energy per CLK edge in J, drawn from VDD over a whole period and halved."""
        _, load = ENERGY_POINT
        clock, data, windows = self.energy_windows()
        release = self.edge(True, SIDE_SLEW, deck.PRE_EDGE)
        stop = windows[7][1] + 2 * deck.MAX_STEP
        inputs = {"RESET_B": (0, [release]), "D": (0, data), "CLK": (0, clock)}
        control = [f"tran 1p {stop:.6e} 0 {deck.MAX_STEP:.0e}"]
        names = []
        for number in (1, 4, 6, 7):
            start, end = windows[number]
            control += [f"meas tran e{number} integ i(vvdd) from={start:.6e} to={end:.6e}",
                        f"meas tran q{number} find v({deck.node('Q')}) at={end:.6e}"]
            names += [f"e{number}", f"q{number}"]
        control.append("echo @@ energy " + " ".join(f"{name} $&{name}" for name in names))
        found = self.simulate("energy", self.deck("energy per CLK edge", inputs, load, control), names)
        for number, stored in ((1, 0), (4, 1), (6, 0), (7, 1)):
            self.level(found[f"q{number}"], stored, f"at the end of window {number} of the energy run")
        per_edge = {number: -self.vdd * found[f"e{number}"] / 2 for number in (1, 4, 6, 7)}
        return (per_edge[1] + per_edge[4]) / 2, (per_edge[6] + per_edge[7]) / 2

    # LEAKAGE
    def state_inputs(self, state):
        """Sources that bring the flip-flop to a state: store Q through a CLK edge, then set CLK, D and RESET_B."""
        clock_level, data, reset, stored = state
        release = self.edge(True, SIDE_SLEW, deck.PRE_EDGE)
        capture = self.edge(True, SIDE_SLEW, release.end + 0.5e-9)
        clock_edges = [capture] + ([self.edge(False, SIDE_SLEW, capture.end + 0.5e-9)] if not clock_level else [])
        data_edges = [self.edge(bool(data), SIDE_SLEW, capture.end + 1.5e-9)] if data != stored else []
        reset_edges = [release] + ([self.edge(False, SIDE_SLEW, capture.end + 2.5e-9)] if not reset else [])
        stop = capture.end + 2.5e-9 + SETTLE
        return {"RESET_B": (0, reset_edges), "D": (stored, data_edges), "CLK": (0, clock_edges)}, stop

    def leakage(self):
        """[(state, W)] of every state of FLOP_STATES: a transient to reach it, then its operating point."""
        nodes = constraint.internal_nodes(self.netlist, self.name)
        found = []
        for number, state in enumerate(FLOP_STATES):
            inputs, stop = self.state_inputs(state)
            control = [f"tran 1p {stop:.6e} 0 {deck.MAX_STEP:.0e}"]
            control += [f"meas tran n{index} find v(xdut.{node}) at={stop - 2 * deck.MAX_STEP:.6e}" for index, node in enumerate(nodes)]
            control.append(f"echo @@ state " + " ".join(f"n{index} $&n{index}" for index in range(len(nodes))))
            voltages = self.simulate("state", self.deck(f"state {number}", inputs, 0.0, control), [f"n{index}" for index in range(len(nodes))])
            clock_level, data, reset, stored = state
            nodeset = [".nodeset " + " ".join(f"v(xdut.{node})={voltages[f'n{index}']:.6g}" for index, node in enumerate(nodes)),
                       f".nodeset v({deck.node('Q')})={stored * self.vdd:g}"]
            control = ["op", "let supply = -vvdd#branch", f"let held = v({deck.node('Q')})", "echo @@ leak supply $&supply held $&held"]
            levels = {"CLK": clock_level, "D": data, "RESET_B": reset}
            operating = self.simulate("leak", self.deck(f"leakage in state {number}", levels, 0.0, control, nodeset=nodeset),
                                      ("supply", "held"))
            self.level(operating["held"], stored, f"in leakage state {cells.when(dict(zip(('CLK', 'D', 'RESET_B', 'Q'), state)))}")
            found.append((state, operating["supply"] * self.vdd))
        return found


def measure_flop(name, netlist, corner, waveform, thresholds, workers_pool, points):
    bench = FlopBench(name, netlist, corner, waveform, thresholds, workers_pool)
    return {"delay": {point: bench.clock_to_q(point[0] * 1e-9, point[1] * 1e-12) for point in points},
            "constraints": {(kind, edge): bench.search(kind, edge) for kind, edge in CONSTRAINTS},
            "capacitance": {pin: bench.capacitance(pin) for pin in FLOP_INPUTS},
            "energy": bench.energy(),
            "leakage": bench.leakage()}


def flop_report(flops):
    lines = []
    for ours, kit, kit_cell, points in flops:
        arc = cells.Arc("CLK", "Q", "non_unate", kind="rising_edge")
        lines += [f"## {ours.cell.name} and {kit.cell.name}", "",
                  f"Both flip-flops are measured by the same benches of `elm_shield/compare.py`, with the characteriser's input edge. "
                  f"Ratio is our bench on {kit.cell.name} over the kit's Liberty.", "",
                  f"| arc | input slew (ps) | load (fF) | edge | {ours.cell.name} delay (ps) | {kit.cell.name} delay (ps) | kit Liberty delay (ps) | ratio |",
                  "|---|---|---|---|---|---|---|---|"]
        for slew, load in points:
            for edge in ("rise", "fall"):
                bench, published = kit.results["delay"][(slew, load)][edge], kit_table(kit_cell, arc, "delay", edge, slew, load)
                lines.append(f"| CLK to Q | {slew * 1000:g} | {load * 1000:g} | Q {edge} | {ps(ours.results['delay'][(slew, load)][edge])} | "
                             f"{ps(bench)} | {ps(published)} | {bench / published:.3f} |")
        data, _ = CONSTRAINT_POINT
        energy_slew, _ = ENERGY_POINT
        lines += ["", f"Setup and hold are those of D, recovery and removal those of RESET_B, all to the rising CLK, with {data * 1000:g} ps "
                  f"edges on both, bisected to {constraint.RESOLUTION * 1e12:g} ps. In setup, hold and recovery runs the CLK edge "
                  f"must move Q to the value it stores within {constraint.PUSHOUT:g} times the CLK to Q delay of a run with "
                  "the input far from the edge, and Q must stay there. Hold runs move D away from that value after the edge. "
                  f"Removal runs release RESET_B after the edge with D high, and Q must stay within {constraint.HELD:.0%} of the "
                  "supply of 0. A rise constraint is that of a rising D or RESET_B. "
                  f"Capacitance is the charge from the start of a {CAPACITANCE_SLEW * 1e12:g} ps edge to its 50% point over "
                  f"{sweep.CAPACITANCE_SWING:g} of the supply, the mean of rise and fall, as the characteriser measures it. Energy is drawn "
                  f"from VDD over a whole CLK period of {PERIOD * 1e9:g} ns with {energy_slew * 1e12:g} ps CLK edges and Q unloaded, and "
                  "halved. With D toggling, D moves once a period while CLK is high, so Q changes at every rising edge. It includes the "
                  "leakage over the period. Leakage is the mean over the twelve states that the kit's Liberty lists.", "",
                  f"| figure | {ours.cell.name} | {kit.cell.name} | kit Liberty | ratio |", "|---|---|---|---|---|"]
        for kind, edge in CONSTRAINTS:
            pin = "RESET_B" if kind.startswith(("recovery", "removal")) else "D"
            bench, published = kit.results["constraints"][(kind, edge)], liberty_constraint(kit_cell, kind, edge)
            lines.append(f"| {kind.split('_')[0]}, {pin} {edge} (ps) | {ps(ours.results['constraints'][(kind, edge)])} | {ps(bench)} | "
                         f"{ps(published)} | {bench / published:.3f} |")
        for pin in FLOP_INPUTS:
            mean = [sum(side.results["capacitance"][pin].values()) / 2 for side in (ours, kit)]
            published = kit_capacitance(kit_cell, pin)
            lines.append(f"| input capacitance of {pin} (fF) | {mean[0] * 1e15:.2f} | {mean[1] * 1e15:.2f} | {published * 1e15:.2f} | "
                         f"{mean[1] / published:.3f} |")
        for number, label in enumerate(("D steady", "D toggling")):
            lines.append(f"| energy per CLK edge, {label} (fJ) | {ours.results['energy'][number] * 1e15:.2f} | "
                         f"{kit.results['energy'][number] * 1e15:.2f} | | |")
        mean = [sum(watts for _, watts in side.results["leakage"]) / len(side.results["leakage"]) for side in (ours, kit)]
        published = kit_leakage(kit_cell)
        lines.append(f"| leakage, mean of the twelve states (pW) | {mean[0] * 1e12:.1f} | {mean[1] * 1e12:.1f} | {published * 1e12:.1f} | "
                     f"{mean[1] / published:.3f} |")
        lines.append(f"| area (um2) | {ours.area:.4f} | {kit.area:.4f} | | |")
        lines.append(f"| Metal2 obstruction (um2) | {ours.density.metal2:.3f} | {kit.density.metal2:.3f} | | |")
        lines.append("")
    return lines


# DENSITY
SITE_WIDTH = 0.48              # um, of ElmSite and of the kit's CoreSite
LEF_UNITS = 1000               # database units an um, for the union of obstruction rectangles


@dataclasses.dataclass(frozen=True)
class Density:
    sites: int
    devices: int
    metal2: float              # um2 of the union of the cell's Metal2 obstructions


def sites(lef_path, name):
    width, _ = characterise.size(lef_path, name)
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > 1e-6:
        raise CompareError(f"{lef_path}: {name} is {width} um wide, not a whole number of {SITE_WIDTH} um sites")
    return count


def devices(netlist, name):
    """The number of device instances (x and m lines) in a cell's subcircuit."""
    deck.subcircuit_ports(netlist, name)
    count, inside = 0, False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == name
            elif words[0].lower().startswith(".ends"):
                inside = False
            elif inside and words[0][0].upper() in "XM":
                count += 1
    if not count:
        raise CompareError(f"{netlist}: {name} holds no device")
    return count


RECT = re.compile(r"^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$")


def metal2_obstruction(lef_path, name):
    """The area in um2 of the union of the Metal2 rectangles in a cell's OBS; any other shape statement fails."""
    try:
        with open(lef_path) as handle:
            text = handle.read()
    except OSError:
        raise CompareError(f"{lef_path}: LEF not found") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.S | re.M)
    if not macro:
        raise CompareError(f"{lef_path}: no MACRO {name}")
    region, layer, inside = kdb.Region(), None, False
    for line in (line.strip() for line in macro.group(1).splitlines()):
        if line == "OBS":
            inside = True
        elif inside and line == "END":
            inside = False
        elif inside and line.startswith("LAYER"):
            layer = line.split()[1]
        elif inside and layer == "Metal2":
            match = RECT.match(line)
            if not match:
                raise CompareError(f"{lef_path}: {name} has an unread Metal2 obstruction line {line!r}")
            try:
                left, bottom, right, top = (round(float(value) * LEF_UNITS) for value in match.groups())
            except ValueError:
                raise CompareError(f"{lef_path}: {name} has a Metal2 rectangle that is not four numbers: {line!r}") from None
            region.insert(kdb.Box(left, bottom, right, top))
    return region.merged().area() / LEF_UNITS ** 2


def density(lef_path, netlist, name):
    return Density(sites(lef_path, name), devices(netlist, name), metal2_obstruction(lef_path, name))


def density_report(rows):
    lines = ["## Density of the DICE cells", "",
             "Width is read from the LEF, devices are counted in the netlist of `signoff extract`, and the Metal2 obstruction "
             "is the union of the cell's Metal2 OBS rectangles in its LEF, which the block's router cannot use.", "",
             "| cell | width (sites) | devices | sites a device | Metal2 obstruction (um2) | kit cell | width (sites) | devices | "
             "sites a device | Metal2 obstruction (um2) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for ours_name, ours, kit_name, kit in rows:
        lines.append(f"| {ours_name} | {ours.sites} | {ours.devices} | {ours.sites / ours.devices:.2f} | {ours.metal2:.3f} | "
                     f"{kit_name} | {kit.sites} | {kit.devices} | {kit.sites / kit.devices:.2f} | {kit.metal2:.3f} |")
    lines.append("")
    return lines


def undrawn_report(names):
    """A line for each DICE cell that the library does not draw yet, which therefore has no comparison."""
    if not names:
        return []
    return ["## Not drawn yet", "",
            "These DICE cells have a schematic but no layout, so they have no extracted netlist and no row above: "
            + ", ".join(names) + ". `signoff/pending` lists them.", ""]


def report(pairs, ties, latches, corner_name, flops=(), density_rows=(), undrawn=()):
    lines = ["<!-- Generated by elm_shield/compare.py (make compare); do not edit. -->",
             "# Against the kit", "",
             f"Each of our cells is set beside the kit's cell of the same function and drive at the typical corner "
             f"({corner_name}). Both are measured by the same bench, the characteriser's own sweep with the input edge "
             "that `[models] waveform` states, on the netlists that `signoff extract` writes "
             f"(`build/extracted/CELL.spice`). The kit's own Liberty value stands beside ours for the kit's cell. Input "
             "capacitance is read from the Liberty that our characteriser writes, for our cells and for the kit's inverter "
             "and buffer (`signoff/kit_reference.toml`), because it is a mean over the whole table.", ""]
    for ours, kit, kit_cell, points in pairs:
        arc = ours.cell.arcs[0]
        lines += [f"## {ours.cell.name} and {kit.cell.name}", "",
                  f"Ratio is our bench on {kit.cell.name} over the kit's Liberty.", "",
                  "| input slew (ps) | load (fF) | edge | " + f"{ours.cell.name} delay (ps) | {kit.cell.name} delay (ps) | kit Liberty delay (ps) | ratio | "
                  f"{ours.cell.name} transition (ps) | {kit.cell.name} transition (ps) | kit Liberty transition (ps) | ratio |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for slew, load in points:
            for edge in ("rise", "fall"):
                row = [f"{slew * 1000:g}", f"{load * 1000:g}", f"{arc.pin} {edge}"]
                for kind in ("delay", "transition"):
                    bench, published = at(kit.results[arc], kind, edge, slew, load), kit_table(kit_cell, arc, kind, edge, slew, load)
                    row += [ps(at(ours.results[arc], kind, edge, slew, load)), ps(bench), ps(published), f"{bench / published:.3f}"]
                lines.append("| " + " | ".join(row) + " |")
        lines.append("")
        lines += [f"| figure | {ours.cell.name} | {kit.cell.name} | kit Liberty | ratio |", "|---|---|---|---|---|"]
        for pin in ours.cell.inputs:
            published = kit_capacitance(kit_cell, pin)
            lines.append(f"| input capacitance of {pin} (fF) | {ours.capacitance[pin] * 1e15:.2f} | {kit.capacitance[pin] * 1e15:.2f} | "
                         f"{published * 1e15:.2f} | {kit.capacitance[pin] / published:.3f} |")
        leakages = [next(iter(side.results.values())).leakage for side in (ours, kit)]
        mean = [sum(watts for _, watts in leakage) / len(leakage) for leakage in leakages]
        published = kit_leakage(kit_cell)
        lines.append(f"| leakage, mean of input states (pW) | {mean[0] * 1e12:.1f} | {mean[1] * 1e12:.1f} | {published * 1e12:.1f} | "
                     f"{mean[1] / published:.3f} |")
        lines.append(f"| area (um2) | {ours.area:.4f} | {kit.area:.4f} | | |")
        lines.append("")
    lines += tie_report(ties)
    lines += latch_report(latches)
    lines += flop_report(flops)
    lines += density_report(density_rows) if density_rows else []
    lines += undrawn_report(undrawn)
    return "\n".join(lines)


@dataclasses.dataclass
class Side:
    cell: cells.CellModel
    results: dict
    area: float
    capacitance: dict = None       # {input: F} from the characterised Liberty
    density: Density = None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Set our cells beside the kit's at the typical corner.")
    parser.add_argument("--out", default="build/doc/compare.md")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--lib", default=f"build/lib/elm_shield_{CORNER}.lib", help="our characterised Liberty")
    parser.add_argument("--reference", default=f"build/kit_reference/lib/kit_reference_{CORNER}.lib",
                        help="the kit cells' Liberty from our characteriser")
    parser.add_argument("--runs", default="build/char/compare")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("CHAR_WORKERS", "2")))
    args = parser.parse_args(argv)
    try:
        corner = next(corner for corner in config.corners() if corner.name == CORNER)
        kit = config.kit_library(corner)
        thresholds, waveform = config.thresholds(kit), config.waveform()
        ours_library, reference_library = liberty.read(args.lib), liberty.read(args.reference)
        workers_pool = pool.Pool(args.runs, args.workers)
        kit_lef = os.path.join(config.pdk_root(), KIT_LEF)
        pairs = []
        for ours_name, kit_name, points in PAIRS:
            ours_cell = cells.model(ours_name)
            kit_cell_model = kit_model(ours_cell, kit_name)
            ours = Side(ours_cell, measure(ours_cell, os.path.join(args.extracted, f"{ours_name}.spice"), corner, waveform, thresholds, kit, workers_pool, points),
                        characterise.area(os.path.join(args.lef, f"{ours_name}.lef"), ours_name), capacitances(ours_library, ours_cell))
            theirs = Side(kit_cell_model, measure(kit_cell_model, os.path.join(args.extracted, f"{kit_name}.spice"), corner, waveform, thresholds, kit, workers_pool, points),
                          characterise.area(kit_lef, kit_name), capacitances(reference_library, kit_cell_model))
            pairs.append((ours, theirs, liberty.cell(kit, kit_name), points))
        ties = []
        for ours_name, kit_name in TIES:
            ours_cell = cells.model(ours_name)
            kit_cell_model = kit_model(ours_cell, kit_name)
            ours = Side(ours_cell, measure_tie(ours_cell, os.path.join(args.extracted, f"{ours_name}.spice"), corner, workers_pool),
                        characterise.area(os.path.join(args.lef, f"{ours_name}.lef"), ours_name))
            theirs = Side(kit_cell_model, measure_tie(kit_cell_model, os.path.join(args.extracted, f"{kit_name}.spice"), corner, workers_pool),
                          characterise.area(kit_lef, kit_name))
            ties.append((ours, theirs, liberty.cell(kit, kit_name)))
        latches = []
        for ours_name, kit_name, points in LATCHES:
            ours_cell = cells.model(ours_name)
            kit_cell_model = kit_model(ours_cell, kit_name)
            sides = []
            for cell, lef, name in ((ours_cell, os.path.join(args.lef, f"{ours_name}.lef"), ours_name), (kit_cell_model, kit_lef, kit_name)):
                netlist = os.path.join(args.extracted, f"{name}.spice")
                arcs = measure(cell, netlist, corner, waveform, thresholds, kit, workers_pool, points, leakage=False)
                constraints, leakage = measure_latch(cell, netlist, corner, waveform, thresholds, workers_pool)
                sides.append(Side(cell, {"arcs": arcs, "constraints": constraints, "leakage": leakage}, characterise.area(lef, name),
                                  capacitances(ours_library, cell) if cell is ours_cell else None))
            latches.append((sides[0], sides[1], liberty.cell(kit, kit_name), points))
        undrawn = sorted({name for name, *_ in FLOPS + DENSITY if name not in DRAWN})
        flops = []
        for ours_name, kit_name, points in (flop for flop in FLOPS if flop[0] in DRAWN):
            sides = []
            for name, lef in ((ours_name, os.path.join(args.lef, f"{ours_name}.lef")), (kit_name, kit_lef)):
                netlist = os.path.join(args.extracted, f"{name}.spice")
                sides.append(Side(cells.CellModel(name, "flop"), measure_flop(name, netlist, corner, waveform, thresholds, workers_pool, points),
                                  characterise.area(lef, name), density=density(lef, netlist, name)))
            flops.append((sides[0], sides[1], liberty.cell(kit, kit_name), points))
        density_rows = [(ours_name, density(os.path.join(args.lef, f"{ours_name}.lef"), os.path.join(args.extracted, f"{ours_name}.spice"), ours_name),
                         kit_name, density(kit_lef, os.path.join(args.extracted, f"{kit_name}.spice"), kit_name))
                        for ours_name, kit_name in DENSITY if ours_name in DRAWN]
        text = report(pairs, ties, latches, CORNER, flops, density_rows, undrawn)
    except (CompareError, characterise.CharacteriseError, config.ConfigError, liberty.LibertyError, deck.DeckError,
            constraint.ConstraintError, pool.RunError, KeyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out + ".part", "w") as handle:
        handle.write(text)
    os.replace(args.out + ".part", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
