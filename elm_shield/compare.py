import argparse
import dataclasses
import os
import sys

from elm_shield import liberty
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


def report(pairs, ties, latches, corner_name):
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
    return "\n".join(lines)


@dataclasses.dataclass
class Side:
    cell: cells.CellModel
    results: dict
    area: float
    capacitance: dict = None       # {input: F} from the characterised Liberty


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
        text = report(pairs, ties, latches, CORNER)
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
