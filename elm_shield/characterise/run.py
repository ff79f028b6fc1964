import os
import re

from elm_shield import liberty
from elm_shield.characterise import cells, config, constraint, deck, flop, grid, pool, sweep, tie, writer

SWEEPS = 5                     # the starting grid, then at most four refined ones


class CharacteriseError(RuntimeError):
    pass


def size(lef_path, name):
    """(width, height) from the SIZE inside the cell's own MACRO block."""
    try:
        with open(lef_path) as handle:
            text = handle.read()
    except OSError:
        raise CharacteriseError(f"{lef_path}: LEF not found (run make views)") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.S | re.M)
    match = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not match:
        raise CharacteriseError(f"{lef_path}: no SIZE for {name}")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise CharacteriseError(f"{lef_path}: SIZE {match.group(1)} BY {match.group(2)} is not two numbers") from None


def area(lef_path, name):
    width, height = size(lef_path, name)
    return round(width * height, 6)


def seconds(table):
    slews, loads, rows = table.table()
    return [value * 1e-9 for value in slews], [value * 1e-12 for value in loads], [[value * 1e-9 for value in row] for row in rows]


def kit_arc(kit, cell, arc):
    """The kit cell's timing group of the same arc: its index and its tables, which set our windows."""
    timing = liberty.timing(liberty.cell(kit, cell.kit), arc.pin, arc.related)
    if timing is None:
        raise CharacteriseError(f"{cell.kit} has no arc from {arc.related} to {arc.pin}")
    slews, loads, _ = timing.first(f"cell_{arc.edges[0]}").table()
    try:
        reference = [(seconds(timing.first(f"cell_{edge}")), seconds(timing.first(f"{edge}_transition"))) for edge in arc.edges]
    except AttributeError:
        raise CharacteriseError(f"{cell.kit}'s arc from {arc.related} to {arc.pin} lacks a {' or '.join(arc.edges)} table") from None
    return slews, loads, reference


class Job:
    """One arc of one cell at one corner: its current sweep and, once run, its tables."""

    def __init__(self, cell, arc, corner, netlist, ports, slews, loads, reference, leakage):
        self.cell, self.arc, self.corner, self.netlist, self.ports = cell, arc, corner, netlist, ports
        self.reference, self.leakage = reference, leakage
        self.slews, self.loads = slews, loads
        self.tables = None
        self.seconds = 0.0
        self.runs = 0
        self.worst = None

    @property
    def name(self):
        return f"{self.cell.name}_{self.arc.related}_{self.arc.pin}_{self.corner.name}"


def sweep_until_flat(jobs, run):
    """Sweep every job's grid with the centre of each grid cell, and refine the grid wherever a centre misses.

    run(jobs, label, grid, between) sweeps each job, over its grid or not, and over the points that
    between gives it, and returns their ArcTables in order. The sides of each missed cell are swept
    too, and its grid gets a midpoint along the axis where it bends more.
    """
    waiting = list(jobs)
    for attempt in range(SWEEPS):
        results = run(waiting, f"pass{attempt}", True, {job: grid.centres(job.slews, job.loads) for job in waiting})
        misses = {}
        for job, tables in zip(waiting, results):
            job.tables = tables
            shares = grid.centre_shares(tables, tables.between, job.slews, job.loads)
            job.worst = max(shares.values())
            cells = grid.missed(shares)
            if cells:
                misses[job] = cells
        if not misses:
            return
        waiting = list(misses)
        if attempt == SWEEPS - 1:
            break
        sides = run(waiting, f"sides{attempt}", False, {job: grid.sides(misses[job], job.slews, job.loads) for job in waiting})
        for job, side_tables in zip(waiting, sides):
            axes = [grid.axis(job.tables, side_tables.between, row, column) for row, column in misses[job]]
            try:
                job.slews, job.loads = grid.refine(job.slews, job.loads, misses[job], axes)
            except ValueError as error:
                raise CharacteriseError(f"{job.name}: {error}") from None
    raise CharacteriseError(f"{', '.join(job.name for job in waiting)}: interpolation still misses after {SWEEPS} sweeps")


def tie_figures(ties, corners, extracted, workers_pool, folder):
    """{(cell, corner): TieFigures} from one operating point of each tie cell at each corner."""
    texts, keys = [], []
    for cell in ties:
        netlist = os.path.join(extracted, f"{cell.name}.spice")
        ports = deck.subcircuit_ports(netlist, cell.name)
        for corner in corners:
            texts.append((f"{cell.name}_{corner.name}", tie.text(cell, corner, ports, netlist)))
            keys.append((cell, corner))
    found = {}
    for (cell, corner), output in zip(keys, workers_pool.map(texts)):
        try:
            found[(cell.name, corner.name)] = tie.reduce(cell, corner, output)
        except sweep.MeasureError as error:
            raise CharacteriseError(f"{cell.name} at {corner.name}: {error} (deck and log in {folder})") from None
    return found


def constraint_group(cell_group, pin, kind, edge):
    """The rise or fall constraint table of a pin's timing group of one kind, or None."""
    found = cell_group.first("pin", pin)
    group = next((timing for timing in (found.all("timing") if found else []) if timing.get("timing_type") == kind), None)
    return group.first(f"{edge}_constraint") if group else None


def committed_constraints(committed, cell, kind, edge, pin=None):
    """{(data slew, enable slew): seconds} of a constraint table in the committed Liberty, where its index is ours.

    pin is a flip-flop's constrained pin; a latch's is its data or, for a width, its enable.
    """
    found = committed.first("cell", cell.name) if committed else None
    if found is None:
        return {}
    if pin is None:
        data, enable = cell.latch
        pin = enable if kind == "min_pulse_width" else data
    table = constraint_group(found, pin, kind, edge)
    if table is None:
        return {}
    if kind == "min_pulse_width":
        slews, values = table.numbers("index_1"), table.numbers("values")
        if slews != list(constraint.SLEWS):
            return {}
        return {(None, slew): value * 1e-9 for slew, value in zip(slews, values)}
    data_slews, enable_slews, rows = table.table()
    if data_slews != list(constraint.SLEWS) or enable_slews != list(constraint.SLEWS):
        return {}
    return {(d, e): rows[i][j] * 1e-9 for i, d in enumerate(data_slews) for j, e in enumerate(enable_slews)}


def latch_figures(latches, corners, extracted, workers_pool, folder, committed_libraries, waveform, thresholds):
    """{(cell, corner): {"constraints": [Table], "leakage": [(state, watts)], "counts": [text]}} of each latch."""
    texts, keys = [], []
    for cell in latches:
        netlist = os.path.join(extracted, f"{cell.name}.spice")
        ports = deck.subcircuit_ports(netlist, cell.name)
        for corner in corners:
            committed = committed_libraries[corner.name]
            for kind, edge in (("setup_falling", "rise"), ("setup_falling", "fall"), ("hold_falling", "rise"),
                               ("hold_falling", "fall"), ("min_pulse_width", "rise")):
                table = constraint.table(cell, kind, edge, corner, committed_constraints(committed, cell, kind, edge))
                texts.append((table.name, constraint.text(table, ports, netlist, waveform, thresholds[corner.name])))
                keys.append((cell, corner, table))
            texts.append((f"{cell.name}_states_{corner.name}", constraint.state_text(cell, corner, ports, netlist)))
            keys.append((cell, corner, None))
    found, states = {}, []
    for (cell, corner, table), output, (name, _) in zip(keys, workers_pool.map(texts), texts):
        entry = found.setdefault((cell.name, corner.name), {"constraints": [], "leakage": [], "counts": []})
        netlist = os.path.join(extracted, f"{cell.name}.spice")
        try:
            if table is None:
                states.append((cell, corner, netlist, constraint.state_reduce(cell, corner, netlist, output)))
                continue
            constraint.reduce(table, output)
        except (sweep.MeasureError, constraint.ConstraintError) as error:
            raise CharacteriseError(f"{name}: {error} (deck and log in {folder})") from None
        entry["constraints"].append(table)
        confirmed = sum(point.confirmed for point in table.points)
        entry["counts"].append(f"{cell.name} {table.kind} {table.edge}: {sum(point.runs for point in table.points)} runs, "
                               f"{confirmed} of {len(table.points)} committed values confirmed, "
                               f"{sum(point.aborted for point in table.points)} stopped short and taken as failures, "
                               f"{workers_pool.seconds[name]:.1f} s")

    # LEAKAGE
    texts, keys = [], []
    for cell, corner, netlist, voltages in states:
        ports = deck.subcircuit_ports(netlist, cell.name)
        for number, levels in enumerate(voltages):
            texts.append((f"{cell.name}_leak{number}_{corner.name}", constraint.leakage_text(cell, corner, ports, netlist, number, levels)))
            keys.append((cell, corner, number))
    for (cell, corner, number), output, (name, _) in zip(keys, workers_pool.map(texts), texts):
        try:
            found[(cell.name, corner.name)]["leakage"].append(constraint.leakage_reduce(cell, corner, number, output))
        except sweep.MeasureError as error:
            raise CharacteriseError(f"{name}: {error} (deck and log in {folder})") from None
    return found


def kit_constraints(kit, cell, table):
    """point -> the kit cell's value in s at the point's slews, from its table of the same kind, pin and edge."""
    found = constraint_group(liberty.cell(kit, cell.kit), table.pin, table.kind, table.edge)
    if found is None:
        raise CharacteriseError(f"{cell.kit} has no {table.kind} {table.edge} constraint on {table.pin}")

    def value(point):
        if table.kind == "min_pulse_width":
            slews, values = found.numbers("index_1"), found.numbers("values")
            where = point.enable_slew
            if where not in slews:
                raise CharacteriseError(f"{cell.kit}'s {table.kind} table has no slew {where}")
            return values[slews.index(where)] * 1e-9
        constrained, related, rows = found.table()
        if point.data_slew not in constrained or point.enable_slew not in related:
            raise CharacteriseError(f"{cell.kit}'s {table.kind} table has no point {point.data_slew}, {point.enable_slew}")
        return rows[constrained.index(point.data_slew)][related.index(point.enable_slew)] * 1e-9

    return value


def table_delay(arcs):
    """(related pin, output edge, slew in s) -> delay in s at the constraint runs' load, from a cell's own tables."""
    def delay(related, edge, slew):
        tables = next((tables for arc, tables in arcs.items() if arc.related == related), None)
        if tables is None or edge not in tables.delay:
            raise CharacteriseError(f"no {edge} delay table from {related} for a constraint's free-running delay")
        return sweep.lookup(([value * 1e-9 for value in tables.slews], [value * 1e-12 for value in tables.loads], tables.delay[edge]),
                            slew, constraint.LOAD * 1e-12)

    return delay


def flop_figures(flops, corners, extracted, workers_pool, folder, committed_libraries, waveform, thresholds, kits, jobs):
    """{(cell, corner): {"constraints": [Table], "leakage": [(state, watts)], "counts": [text]}} of each flip-flop."""
    texts, keys = [], []
    for cell in flops:
        netlist = os.path.join(extracted, f"{cell.name}.spice")
        ports = deck.subcircuit_ports(netlist, cell.name)
        for corner in corners:
            committed = committed_libraries[corner.name]
            arcs = {job.arc: job.tables for job in jobs if job.cell is cell and job.corner is corner}
            for kind, pin, edge in constraint.flop_tables(cell):
                table = constraint.table(cell, kind, edge, corner, committed_constraints(committed, cell, kind, edge, pin), pin)
                kit = kit_constraints(kits[corner.name], cell, table)
                texts.append((table.name, flop.text(table, ports, netlist, waveform, thresholds[corner.name], table_delay(arcs), kit)))
                keys.append((cell, corner, table))
            texts.append((f"{cell.name}_leakage_{corner.name}", flop.leakage_text(cell, corner, ports, netlist)))
            keys.append((cell, corner, None))
    found = {}
    for (cell, corner, table), output, (name, _) in zip(keys, workers_pool.map(texts), texts):
        entry = found.setdefault((cell.name, corner.name), {"constraints": [], "leakage": [], "counts": [], "runs": 0, "seconds": 0.0})
        entry["seconds"] += workers_pool.seconds[name]
        try:
            if table is None:
                entry["leakage"] = flop.leakage_reduce(cell, corner, output)
                continue
            constraint.reduce(table, output)
        except (sweep.MeasureError, constraint.ConstraintError) as error:
            raise CharacteriseError(f"{name}: {error} (deck and log in {folder})") from None
        entry["constraints"].append(table)
        runs = sum(point.runs for point in table.points)
        entry["runs"] += runs
        confirmed = sum(point.confirmed for point in table.points)
        entry["counts"].append(f"{cell.name} {table.kind} {table.pin} {table.edge}: {runs} runs, "
                               f"{confirmed} of {len(table.points)} committed values confirmed, "
                               f"{sum(point.aborted for point in table.points)} stopped short and taken as failures, "
                               f"{workers_pool.seconds[name]:.1f} s")
    return found


def committed_library(path):
    """The committed Liberty of a corner, or None before it exists."""
    return liberty.read(path) if os.path.isfile(path) else None


def start_index(committed, cell, arc):
    """The index of the arc's tables in the committed Liberty, or None where it has no such arc yet."""
    found = committed.first("cell", cell.name) if committed else None
    timing = liberty.timing(found, arc.pin, arc.related) if found else None
    if timing is None:
        return None
    table = timing.first(f"cell_{arc.edges[0]}")
    return table.table()[:2] if table else None


def characterise(names, corner_names, workers, out, extracted, lef, folder, start, library="elm_shield"):
    """Liberty a corner, named library_CORNER.lib; lef is a path with {cell} in it."""
    corners = [corner for corner in config.corners() if not corner_names or corner.name in corner_names]
    if corner_names and len(corners) != len(corner_names):
        raise CharacteriseError(f"unknown corner among {', '.join(corner_names)}")
    waveform = config.waveform()
    models = [cells.model(name) for name in names]
    kits = {corner.name: config.kit_library(corner) for corner in corners}
    thresholds = {corner.name: config.thresholds(kits[corner.name]) for corner in corners}
    committed_libraries = {corner.name: committed_library(os.path.join(start, f"{library}_{corner.name}.lib")) if start else None
                           for corner in corners}

    jobs = []
    for cell in models:
        if cell.role not in ("logic", "latch", "flop"):
            continue
        netlist = os.path.join(extracted, f"{cell.name}.spice")
        ports = deck.subcircuit_ports(netlist, cell.name)
        for corner in corners:
            committed = committed_libraries[corner.name]
            for number, arc in enumerate(cell.arcs):
                slews, loads, reference = kit_arc(kits[corner.name], cell, arc)
                slews, loads = start_index(committed, cell, arc) or (slews, loads)
                jobs.append(Job(cell, arc, corner, netlist, ports, slews, loads, reference, leakage=number == 0 and cell.role == "logic"))

    workers_pool = pool.Pool(folder, workers)

    def run(waiting, label, on_grid, between):
        plans = [sweep.plan(job.cell, job.arc, job.corner, job.slews, job.loads, waveform, thresholds[job.corner.name],
                            job.reference, job.leakage and on_grid, between[job], on_grid) for job in waiting]
        # A flip-flop's runs start from set states, one ngspice process for each.
        texts, keys = [], []
        for job, plan in zip(waiting, plans):
            groups = sweep.groups(plan)
            for number, runs in enumerate(groups):
                suffix = f"_{number}" if len(groups) > 1 else ""
                texts.append((f"{job.name}_{label}{suffix}", sweep.text(plan, job.ports, job.netlist, thresholds[job.corner.name], runs)))
                keys.append((job, plan, runs))
        found = {}
        for (job, plan, runs), output, (name, _) in zip(keys, workers_pool.map(texts), texts):
            job.seconds += workers_pool.seconds[name]
            job.runs += len(runs)
            try:
                found.setdefault(job, {}).update(sweep.parse(output, plan, runs))
            except sweep.MeasureError as error:
                raise CharacteriseError(f"{name}: {error} (deck and log in {folder})") from None
        results = []
        for job, plan in zip(waiting, plans):
            try:
                results.append(sweep.reduce(plan, found[job], thresholds[job.corner.name]))
            except (sweep.MeasureError, deck.DeckError) as error:
                raise CharacteriseError(f"{job.name}: {error} (deck and log in {folder})") from None
        return results

    sweep_until_flat(jobs, run)
    ties = tie_figures([cell for cell in models if cell.role == "tie"], corners, extracted, workers_pool, folder)
    latches = latch_figures([cell for cell in models if cell.role == "latch"], corners, extracted, workers_pool, folder,
                            committed_libraries, waveform, thresholds)
    flops = flop_figures([cell for cell in models if cell.role == "flop"], corners, extracted, workers_pool, folder,
                         committed_libraries, waveform, thresholds, kits, jobs)

    os.makedirs(out, exist_ok=True)
    for corner in corners:
        entries = []
        for cell in models:
            if cell.role == "tie":
                results = ties[(cell.name, corner.name)]
            elif cell.role in ("latch", "flop"):
                results = (latches if cell.role == "latch" else flops)[(cell.name, corner.name)]
                results["arcs"] = {job.arc: job.tables for job in jobs if job.cell is cell and job.corner is corner}
            else:
                results = {job.arc: job.tables for job in jobs if job.cell is cell and job.corner is corner}
            entries.append((cell, area(lef.format(cell=cell.name), cell.name), results))
        name = f"{library}_{corner.name}"
        text = writer.library_text(name, corner, thresholds[corner.name], entries, "elm_shield/characterise")
        path = os.path.join(out, f"{name}.lib")
        with open(path + ".part", "w") as handle:
            handle.write(text)
        os.replace(path + ".part", path)
        runs = sum(job.runs for job in jobs if job.corner is corner)
        spent = sum(job.seconds for job in jobs if job.corner is corner)
        grids = ", ".join(f"{job.cell.name} {len(job.slews)}x{len(job.loads)}, worst centre {job.worst:.0%} of the limit"
                          for job in jobs if job.corner is corner)
        print(f"{corner.name}: {runs} transients in {spent:.1f} s of ngspice time ({grids}) -> {path}")
        for cell in models:
            if cell.role == "latch":
                for line in latches[(cell.name, corner.name)]["counts"]:
                    print(f"{corner.name}: {line}")
            if cell.role == "flop":
                entry = flops[(cell.name, corner.name)]
                for line in entry["counts"]:
                    print(f"{corner.name}: {line}")
                delay_runs = sum(job.runs for job in jobs if job.cell is cell and job.corner is corner)
                delay_seconds = sum(job.seconds for job in jobs if job.cell is cell and job.corner is corner)
                print(f"{corner.name}: {cell.name}: {delay_runs} delay transients in {delay_seconds:.1f} s and "
                      f"{entry['runs']} constraint transients, leakage included, in {entry['seconds']:.1f} s of ngspice time")
