import re
from dataclasses import dataclass, field

import numpy as np

from elm_shield.characterise import cells, deck

SETTLED = 0.01                 # an output within this share of the swing from its rail has settled
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                        r"unable to open|doAnalyses|singular matrix", re.I)
MEASURES = ("d", "t", "b", "s", "c", "ic", "p", "g", "ip", "ig")
# Pin capacitance as the kit's Liberty gives it: the charge into the pin from the start of its edge to the
# edge's 50% point, over CAPACITANCE_SWING of the supply, and the mean of that over every point of the grid.
CAPACITANCE_SWING = 0.4


class MeasureError(ValueError):
    pass


@dataclass
class Run:
    """One transient: the related input rises, then falls, at one slew and load, under one side state.

    An enable arc of a latch instead opens the latch twice, with data moved while it is closed, and
    gives the inputs' waveforms in pwl.
    """
    tag: str
    state: dict
    slew: float
    load: float
    edges: tuple                   # the related input's measured edges
    windows: tuple                 # (start, end) after each measured edge
    stop: float
    step: float = deck.MAX_STEP    # the largest time step that the transient states
    pwl: dict = None               # {input: PWL points} where the run sets every input's waveform
    directions: tuple = None       # (input rises, output rises) of each measured edge, where set
    closing: tuple = None          # (start, 50% point) of the enable's falling edge, whose charge is measured
    start: tuple = ()              # (storage node, volts) held by .ic while the transient's operating point is found
    charges: tuple = ()            # (input, Edge) of further edges, whose charge into the input is measured


@dataclass
class Sweep:
    cell: cells.CellModel
    arc: cells.Arc
    corner: object
    slews: list
    loads: list
    runs: list = field(default_factory=list)
    leakage_states: list = field(default_factory=list)


def settle_time(reference, slew, load):
    """A generous time for the output to reach its rail, from a reference cell's tables at this corner."""
    if reference is None:
        return 2e-9
    longest = 0.0
    for delay, transition in reference:
        longest = max(longest, lookup(delay, slew, load) + 4 * lookup(transition, slew, load))
    return longest + deck.SETTLE_FLOOR


def crossing_time(reference, slew, load):
    """A time by which the output has passed its last slew threshold, from a reference cell's tables: twice its
    delay and transition, since our flip-flop is up to 1.6 times slower than the kit's at the slowest edges."""
    if reference is None:
        return 2e-9
    longest = max(2 * (lookup(delay, slew, load) + lookup(transition, slew, load)) for delay, transition in reference)
    return longest + deck.SETTLE_FLOOR


def lookup(table, slew, load):
    """Bilinear interpolation in a (slews, loads, rows) table in seconds and farads, held at its edges."""
    slews, loads, rows = table
    slew = min(max(slew, slews[0]), slews[-1])
    load = min(max(load, loads[0]), loads[-1])
    across = [np.interp(load, loads, row) for row in rows]
    return float(np.interp(slew, slews, across))


def largest_step(reference, slew, load):
    """MAX_STEP, or a quarter of the reference cell's sharpest output edge at this point where that is smaller.

    A 10 ps step put the latch's fall slew at 22.9 ps where signoff's ngspice gave 19.8 ps, at the fast
    corner, 174 ps and 1 fF; 5 ps gave 20.4 ps.
    """
    if reference is None:
        return deck.MAX_STEP
    sharpest = min(lookup(transition, slew, load) for _, transition in reference)
    return min(deck.MAX_STEP, max(deck.LEAST_STEP, round(sharpest / deck.EDGE_STEPS, 13)))


def make_run(tag, state, slew, load, corner, waveform, thresholds, reference):
    settle = settle_time(reference, slew, load)
    rise_shape, _ = deck.edge_shape(waveform, thresholds, True, slew)
    fall_shape, _ = deck.edge_shape(waveform, thresholds, False, slew)
    first = deck.make_edge(waveform, thresholds, True, slew, deck.PRE_EDGE - rise_shape[0], corner.vdd)
    second = deck.make_edge(waveform, thresholds, False, slew, first.end + settle - fall_shape[0], corner.vdd)
    windows = ((first.start, first.end + settle), (second.start, second.end + settle))
    step = largest_step(reference, slew, load)
    return Run(tag, state, slew, load, (first, second), windows, windows[1][1] + 2 * step, step=step)


DATA_SLEW = 50e-12             # data edges of an enable arc's run, which move while the latch is closed
CLOSED = 100e-12               # from an enable edge's end to the next data edge


def enable_run(tag, state, slew, load, corner, waveform, thresholds, reference, enable, data):
    """An enable arc's run: the latch holds 0, opens onto 1, closes, takes 0 at its data input, and opens again.

    The closing edge's charge is measured too, at the sharper of the two slews.
    """
    settle = settle_time(reference, slew, load)
    vdd = corner.vdd
    # Only the openings are measured, so the closing edges take the data edges' slew where it is the sharper.
    closing_slew = min(slew, DATA_SLEW)
    rise_shape, _ = deck.edge_shape(waveform, thresholds, True, slew)
    fall_shape, _ = deck.edge_shape(waveform, thresholds, False, closing_slew)
    data_rise, _ = deck.edge_shape(waveform, thresholds, True, DATA_SLEW)
    data_fall, _ = deck.edge_shape(waveform, thresholds, False, DATA_SLEW)

    # first close, data to 1, first measured opening
    close_first = deck.make_edge(waveform, thresholds, False, closing_slew, deck.PRE_EDGE - fall_shape[0], vdd)
    data_up = deck.make_edge(waveform, thresholds, True, DATA_SLEW, close_first.end + CLOSED - data_rise[0], vdd)
    open_first = deck.make_edge(waveform, thresholds, True, slew, data_up.end + CLOSED - rise_shape[0], vdd)
    first_window = (open_first.start, open_first.end + settle)

    # second close, data to 0, second measured opening
    close_second = deck.make_edge(waveform, thresholds, False, closing_slew, first_window[1] - fall_shape[0], vdd)
    closing = (close_second.start, close_second.centre)
    data_down = deck.make_edge(waveform, thresholds, False, DATA_SLEW, close_second.end + CLOSED - data_fall[0], vdd)
    open_second = deck.make_edge(waveform, thresholds, True, slew, data_down.end + CLOSED - rise_shape[0], vdd)
    second_window = (open_second.start, open_second.end + settle)

    pwl = {enable: deck.pwl_points(vdd, (close_first, open_first, close_second, open_second)),
           data: deck.pwl_points(0.0, (data_up, data_down))}
    step = largest_step(reference, slew, load)
    return Run(tag, state, slew, load, (open_first, open_second), (first_window, second_window),
               second_window[1] + 2 * step, step=step, pwl=pwl, directions=((True, True), (True, False)), closing=closing)


def progress(waveform, thresholds, rising, slew, share):
    """The time from an edge's threshold crossing to where it has covered share of its swing, in s."""
    times, shares = deck.edge_shape(waveform, thresholds, rising, slew)
    return float(np.interp(share, shares, times))


SWITCHED = 0.9                 # share of an input edge after which no gate it drives still conducts from rail to rail
QUIET = 100e-12                # from the end of one input edge to the start of the next in a flip-flop's run


def window_end(waveform, thresholds, edge, rising, slew, settle, crossing=None):
    """The end of a flip-flop run's window, once the output has settled and the input edge has covered SWITCHED
    of its swing.

    The edge's slow tail beyond that adds time but no charge worth measuring. A run off the grid gives only
    delay and transition, so its window ends once the output has crossed its thresholds.
    """
    if crossing is not None:
        return edge.centre + crossing
    return max(edge.centre + settle, edge.centre + progress(waveform, thresholds, rising, slew, SWITCHED))


def held_points(vdd, levels):
    """Constant PWL points of the inputs that levels gives, in 0 or 1."""
    return {pin: [(0.0, level * vdd), (1.0, level * vdd)] for pin, level in levels.items()}


def start_volts(levels, vdd):
    return tuple((node, level * vdd) for node, level in levels)


def clock_run(tag, cell, bit, slew, load, corner, waveform, thresholds, reference, charges, between=False):
    """A clock arc's run from a set state: the clock is low, data and the master hold bit and the slave its
    inverse, and the clock rises, so the output moves to bit.

    With charges, the clock then falls and data moves to the other level, for those edges' charge.
    """
    flop, vdd = cell.flop, corner.vdd
    settle = settle_time(reference, slew, load)
    step = largest_step(reference, slew, load)
    rise_shape, _ = deck.edge_shape(waveform, thresholds, True, slew)
    clock = deck.make_edge(waveform, thresholds, True, slew, deck.PRE_EDGE - rise_shape[0], vdd)
    crossing = crossing_time(reference, slew, load) if between else None
    window = (clock.start, window_end(waveform, thresholds, clock, True, slew, settle, crossing))
    clock_edges, data_edges, measured, stop = (clock,), (), (), window[1] + 2 * step
    if charges:
        # The clock falls first, onto a master that already holds data, so nothing switches but the clock's
        # own gates; data moves once the clock's edge has ended, and the open master takes it. Each edge starts
        # QUIET after the last one ended, because the standing current taken out of its charge is read at its
        # start: data started at the clock's end took 4.5% more charge, and at its 90% point 10% more.
        fall_shape, _ = deck.edge_shape(waveform, thresholds, False, slew)
        falling = deck.make_edge(waveform, thresholds, False, slew, max(window[1], clock.end) + QUIET - fall_shape[0], vdd)
        data_shape, _ = deck.edge_shape(waveform, thresholds, not bit, slew)
        data = deck.make_edge(waveform, thresholds, not bit, slew, falling.end + QUIET - data_shape[0], vdd)
        clock_edges, data_edges = (clock, falling), (data,)
        measured = ((flop.clock, falling), (flop.data, data))
        stop = data.centre + 2 * step
    pwl = held_points(vdd, dict(flop.held) | ({flop.clear: 1} if flop.clear else {}))
    pwl |= {flop.clock: deck.pwl_points(0.0, clock_edges), flop.data: deck.pwl_points(bit * vdd, data_edges)}
    return Run(tag, {flop.data: bit}, slew, load, (clock,), (window,), stop, step=step, pwl=pwl,
               directions=((True, bit == 1),), start=start_volts(flop.storage(bit, 1 - bit), vdd), charges=measured)


def clear_run(tag, cell, state, slew, load, corner, waveform, thresholds, reference, charges, between=False):
    """A clear arc's run from a set state: the slave holds 1, the clock and data stay at state's levels, and
    the clear falls, so the output falls. The master holds data where the clock is low and 1 where it is high.

    With charges, the clear is then released, for that edge's charge.
    """
    flop, vdd = cell.flop, corner.vdd
    settle = settle_time(reference, slew, load)
    step = largest_step(reference, slew, load)
    fall_shape, _ = deck.edge_shape(waveform, thresholds, False, slew)
    clear = deck.make_edge(waveform, thresholds, False, slew, deck.PRE_EDGE - fall_shape[0], vdd)
    crossing = crossing_time(reference, slew, load) if between else None
    window = (clear.start, window_end(waveform, thresholds, clear, False, slew, settle, crossing))
    edges, measured, stop = (clear,), (), window[1] + 2 * step
    if charges:
        rise_shape, _ = deck.edge_shape(waveform, thresholds, True, slew)
        release = deck.make_edge(waveform, thresholds, True, slew, max(window[1], clear.end) + QUIET - rise_shape[0], vdd)
        edges, measured, stop = (clear, release), ((flop.clear, release),), release.centre + 2 * step
    pwl = held_points(vdd, dict(flop.held) | state) | {flop.clear: deck.pwl_points(vdd, edges)}
    master = 1 if state[flop.clock] else state[flop.data]
    return Run(tag, dict(state), slew, load, (clear,), (window,), stop, step=step, pwl=pwl,
               directions=((False, False),), start=start_volts(flop.storage(master, 1), vdd), charges=measured)


def clear_states(flop):
    """The clear arc's side state: the clock high, so the open slave's writers fight the clear until the master
    has cleared too. In a sweep of all four clock and data levels this state was the slowest at every point of
    the typical grid, by 50 to 70 ps, and data moved the delay by under 0.01 ps."""
    return [{flop.clock: 1, flop.data: 1}]


def flop_plan(sweep, points, waveform, thresholds, reference):
    cell, arc, corner = sweep.cell, sweep.arc, sweep.corner
    flop = cell.flop
    # Only the grid runs of the first load carry the extra edges, since the load has no bearing on them.
    first = "_0"
    if arc.related == flop.clock:
        for bit in (1, 0):
            for tag, slew, load in points:
                charges = tag[0].isdigit() and tag.endswith(first)
                sweep.runs.append(clock_run(f"{bit}_{tag}", cell, bit, slew * 1e-9, load * 1e-12, corner, waveform, thresholds,
                                            reference, charges, between=not tag[0].isdigit()))
    elif arc.related == flop.clear and arc.kind == "clear":
        for number, state in enumerate(clear_states(flop)):
            for tag, slew, load in points:
                charges = tag[0].isdigit() and tag.endswith(first)
                sweep.runs.append(clear_run(f"{number}_{tag}", cell, state, slew * 1e-9, load * 1e-12, corner, waveform,
                                            thresholds, reference, charges, between=not tag[0].isdigit()))
    else:
        raise deck.DeckError(f"{cell.name}: no flip-flop run for an arc from {arc.related} ({arc.kind})")
    return sweep


def plan(cell, arc, corner, slews, loads, waveform, thresholds, reference=None, leakage=False, between=(), grid=True):
    """Every run of one arc's tables, with the edges placed so each output settles before the next edge.

    slews and loads are the table's index in ns and pF; runs hold them in seconds and farads. between
    holds more points (name, slew, load) off the grid, whose delays and transitions come back apart.
    """
    sweep = Sweep(cell, arc, corner, list(slews), list(loads))
    points = [(f"{row}_{column}", slew, load) for row, slew in enumerate(slews) for column, load in enumerate(loads)] if grid else []
    points += list(between)
    if cell.flop:
        return flop_plan(sweep, points, waveform, thresholds, reference)
    if arc.kind == "rising_edge":
        data, enable = cell.latch
        for tag, slew, load in points:
            sweep.runs.append(enable_run(f"0_{tag}", {}, slew * 1e-9, load * 1e-12, corner, waveform, thresholds, reference, enable, data))
        return sweep
    for number, state in enumerate(cells.side_states(cell, arc)):
        for tag, slew, load in points:
            sweep.runs.append(make_run(f"{number}_{tag}", state, slew * 1e-9, load * 1e-12, corner, waveform, thresholds, reference))
    if leakage:
        for levels in range(2 ** len(cell.inputs)):
            sweep.leakage_states.append({pin: (levels >> bit) & 1 for bit, pin in enumerate(cell.inputs)})
    return sweep


def edge_directions(sweep, run):
    """(input rises, output rises) for each of the run's two edges."""
    if run.directions:
        return run.directions
    function = sweep.cell.arc_function(sweep.arc)
    before = cells.evaluate(function, run.state | {sweep.arc.related: 0})
    after = cells.evaluate(function, run.state | {sweep.arc.related: 1})
    if before == after:
        raise deck.DeckError(f"{sweep.cell.name}: {sweep.arc.related} does not move {sweep.arc.pin} from {run.state}")
    return ((True, after == 1), (False, before == 1))


def input_points(sweep, run, pin):
    """The PWL points of one input in one run."""
    if run.pwl and pin in run.pwl:
        return run.pwl[pin]
    if pin == sweep.arc.related:
        return deck.pwl_points(0.0, run.edges)
    level = run.state[pin] * sweep.corner.vdd
    return [(0.0, level), (1.0, level)]


def groups(sweep):
    """The runs of a sweep split by their set state, each group for one ngspice process; leakage goes with the first."""
    found = {}
    for run in sweep.runs:
        found.setdefault(run.start, []).append(run)
    return list(found.values())


def text(sweep, ports, netlist, thresholds, runs=None):
    cell, arc, corner, vdd = sweep.cell, sweep.arc, sweep.corner, sweep.corner.vdd
    runs = sweep.runs if runs is None else runs
    starts = {run.start for run in runs}
    if len(starts) > 1:
        raise deck.DeckError(f"{cell.name}: one process cannot hold runs from {len(starts)} set states")
    leakage_states = sweep.leakage_states if runs is sweep.runs or runs[0] is sweep.runs[0] else []

    # cell and sources
    lines = deck.header(f"{cell.name} {arc.related} to {arc.pin} at {corner.name}", corner, netlist)
    lines.append(deck.instance(cell, ports))
    lines += [f"vvdd {deck.node('VDD')} 0 {vdd:g}", f"vvss {deck.node('VSS')} 0 0"]
    first = runs[0]
    for pin in cell.inputs:
        lines.append(f"{deck.source(pin)} {deck.node(pin)} 0 pwl({deck.pwl_text(input_points(sweep, first, pin))})")
    for output in cell.outputs:
        lines.append(f"cload_{deck.node(output)} {deck.node(output)} 0 {first.load:.6e}")
    if first.start:
        lines.append(".ic " + " ".join(f"v(xdut.{node})={volts:g}" for node, volts in first.start))
    lines += [".control", "set num_threads=1"]

    # one transient a point
    related, pin = deck.node(arc.related), deck.node(arc.pin)
    related_source = deck.source(arc.related)
    for run in runs:
        for other in cell.inputs:
            lines.append(f"alter @{deck.source(other)}[pwl] = [ {deck.pwl_text(input_points(sweep, run, other))} ]")
        lines.append(f"alter cload_{pin} = {run.load:.6e}")
        lines.append(f"tran 1p {run.stop:.6e} 0 {run.step:.6e}")
        measured = []
        for number, ((input_rises, output_rises), (start, end), edge) in enumerate(zip(edge_directions(sweep, run), run.windows, run.edges), 1):
            out = "rise" if output_rises else "fall"
            middle_in = (thresholds.input_rise if input_rises else thresholds.input_fall) * vdd
            middle_out = (thresholds.output_rise if output_rises else thresholds.output_fall) * vdd
            if output_rises:
                first_level, second_level = thresholds.lower_rise * vdd, thresholds.upper_rise * vdd
            else:
                first_level, second_level = thresholds.upper_fall * vdd, thresholds.lower_fall * vdd
            into = "rise" if input_rises else "fall"
            window = f"from={start:.6e} to={end:.6e}"
            lines += [
                f"meas tran d{number} trig v({related}) val={middle_in:.6g} td={start:.6e} {into}=1 "
                f"targ v({pin}) val={middle_out:.6g} td={start:.6e} {out}=1",
                f"meas tran t{number} trig v({pin}) val={first_level:.6g} td={start:.6e} {out}=1 "
                f"targ v({pin}) val={second_level:.6g} td={start:.6e} {out}=1",
                f"meas tran b{number} find v({pin}) at={start:.6e}",
                f"meas tran s{number} find v({pin}) at={end:.6e}",
                f"meas tran c{number} integ i({related_source}) from={edge.start:.6e} to={edge.centre:.6e}",
                f"meas tran ic{number} find i({related_source}) at={edge.start:.6e}",
                f"meas tran p{number} integ i(vvdd) {window}",
                f"meas tran g{number} integ i(vvss) {window}",
                f"meas tran ip{number} find i(vvdd) at={end:.6e}",
                f"meas tran ig{number} find i(vvss) at={end:.6e}",
            ]
            measured += [f"{name}{number}" for name in MEASURES]
        if run.closing:
            start, centre = run.closing
            lines += [f"meas tran cc integ i({related_source}) from={start:.6e} to={centre:.6e}",
                      f"meas tran icc find i({related_source}) at={start:.6e}"]
            measured += ["cc", "icc"]
        for number, (other, edge) in enumerate(run.charges, 1):
            lines += [f"meas tran q{number} integ i({deck.source(other)}) from={edge.start:.6e} to={edge.centre:.6e}",
                      f"meas tran iq{number} find i({deck.source(other)}) at={edge.start:.6e}"]
            measured += [f"q{number}", f"iq{number}"]
        lines.append(f"echo @@ {run.tag} " + " ".join(f"{name} $&{name}" for name in measured))
        lines.append("destroy all")

    # leakage states
    for number, state in enumerate(leakage_states):
        for other in cell.inputs:
            level = state[other] * vdd
            lines.append(f"alter @{deck.source(other)}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        lines += ["op", "let supply = -vvdd#branch", f"echo @@ leak{number} supply $&supply", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{what} is {word!r}, not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{what} is {word}")
    return value


def results(output, expected, tolerated=None):
    """{tag: {name: value}} of every '@@ tag name value ...' line, checked against {tag: [names]}.

    An ngspice error line, a garbled, repeated or unexpected line, a missing run or a missing name fails.
    tolerated(line) may take a line out of the error check.
    """
    found = {}
    for line in output.splitlines():
        if tolerated is not None and tolerated(line):
            continue
        if ERROR_LINE.search(line):
            raise MeasureError(f"ngspice: {line.strip()[:160]}")
        if not line.startswith("@@"):
            continue
        words = line.split()
        if len(words) < 2 or len(words) % 2:
            raise MeasureError(f"garbled result line: {line.strip()[:160]}")
        tag = words[1]
        if tag in found:
            raise MeasureError(f"run {tag} is reported twice")
        if tag not in expected:
            raise MeasureError(f"unexpected run {tag}")
        found[tag] = {name: number(value, f"{name} of run {tag}") for name, value in zip(words[2::2], words[3::2])}
    for tag, names in expected.items():
        if tag not in found:
            raise MeasureError(f"run {tag} gave no results")
        missing = [name for name in names if name not in found[tag]]
        if missing:
            raise MeasureError(f"run {tag} lacks {', '.join(missing)}")
    return found


def parse(output, sweep, runs=None):
    """{tag: {name: value}} of every run and leakage state; anything missing, garbled or in error fails.

    runs names a group of the sweep's runs, from one process; the leakage states go with the first group.
    """
    runs = sweep.runs if runs is None else runs
    expected = {run.tag: [f"{name}{k}" for k in range(1, len(run.edges) + 1) for name in MEASURES]
                + (["cc", "icc"] if run.closing else []) + [f"{name}{k}" for k in range(1, len(run.charges) + 1) for name in ("q", "iq")]
                for run in runs}
    if runs is sweep.runs or runs[0] is sweep.runs[0]:
        expected |= {f"leak{k}": ["supply"] for k in range(len(sweep.leakage_states))}
    return results(output, expected)


@dataclass
class ArcTables:
    """Tables over slews by loads, keyed by the output edge ('rise' or 'fall'), worst over the side states."""
    slews: list
    loads: list
    delay: dict
    transition: dict
    energy: dict
    capacitance: dict              # {input edge: (mean, least, greatest)} of the pin capacitance over the grid, in F
    leakage: list                  # (state, watts)
    between: dict = None           # {point name: {"delay": {edge: s}, "transition": {edge: s}}} off the grid
    pins: dict = None              # {other input: {input edge: (mean, least, greatest)}} from the runs' further edges


def check_level(volts, rail, vdd, what):
    if abs(volts - rail) > SETTLED * vdd:
        raise MeasureError(f"{what} is at {volts:.4g} V, not within {SETTLED:.0%} of {rail:g} V")


def reduce(sweep, found, thresholds):
    vdd = sweep.corner.vdd
    shape = (len(sweep.slews), len(sweep.loads))
    edges = sweep.arc.edges
    delay = {edge: np.full(shape, -np.inf) for edge in edges}
    transition = {edge: np.full(shape, -np.inf) for edge in edges}
    energy = {edge: np.full(shape, -np.inf) for edge in edges}
    between = {}
    charges = {}                   # {pin: {input edge: {place: F}}}
    swing = CAPACITANCE_SWING * vdd
    on_grid = False

    def keep(pin, rising, place, delivered):
        slot = charges.setdefault(pin, {}).setdefault("rise" if rising else "fall", {})
        slot[place] = max(slot.get(place, -np.inf), abs(delivered) / swing)

    for run in sweep.runs:
        values = found[run.tag]
        name = run.tag.split("_", 1)[1]
        place = tuple(int(part) for part in name.split("_")) if name[0].isdigit() else None
        on_grid |= place is not None
        for number, ((input_rises, output_rises), (start, end), input_edge) in enumerate(zip(edge_directions(sweep, run), run.windows, run.edges), 1):
            edge = "rise" if output_rises else "fall"
            if edge not in edges:
                raise MeasureError(f"{sweep.cell.name} {sweep.arc.related} to {sweep.arc.pin}: a {sweep.arc.kind} arc has no {edge} edge")
            where = f"run {run.tag} of {sweep.cell.name} at {sweep.corner.name}"
            check_level(values[f"b{number}"], 0.0 if output_rises else vdd, vdd, f"{sweep.arc.pin} before edge {number} of {where}")
            # A flip-flop's run off the grid ends once its output has crossed, and only its delay and transition count.
            if place is not None or not sweep.cell.flop:
                check_level(values[f"s{number}"], vdd if output_rises else 0.0, vdd, f"{sweep.arc.pin} at the end of edge {number} of {where}")
            took, slew = values[f"d{number}"], values[f"t{number}"] / thresholds.derate
            if place is None:
                point = between.setdefault(name, {"delay": {}, "transition": {}})
                point["delay"][edge] = max(point["delay"].get(edge, -np.inf), took)
                point["transition"][edge] = max(point["transition"].get(edge, -np.inf), slew)
                continue
            width = end - start
            supplied = -vdd * (values[f"p{number}"] - values[f"ip{number}"] * width)
            returned = vdd * (values[f"g{number}"] - values[f"ig{number}"] * width)
            internal = (supplied + returned) / 2 - run.load * vdd ** 2 / 2
            delay[edge][place] = max(delay[edge][place], took)
            transition[edge][place] = max(transition[edge][place], slew)
            energy[edge][place] = max(energy[edge][place], internal)
            keep(sweep.arc.related, input_rises, place, -(values[f"c{number}"] - values[f"ic{number}"] * (input_edge.centre - input_edge.start)))
        if place is not None and run.closing:
            keep(sweep.arc.related, False, place, -(values["cc"] - values["icc"] * (run.closing[1] - run.closing[0])))
        if place is not None:
            for number, (pin, edge) in enumerate(run.charges, 1):
                keep(pin, edge.levels[-1] > edge.levels[0], place, -(values[f"q{number}"] - values[f"iq{number}"] * (edge.centre - edge.start)))
    if on_grid:
        for table in (*delay.values(), *transition.values(), *energy.values()):
            if not np.isfinite(table).all():
                raise MeasureError(f"{sweep.cell.name} {sweep.arc.related} to {sweep.arc.pin}: a table point has no run")
        for edge in ("rise", "fall"):
            if not charges.get(sweep.arc.related, {}).get(edge):
                raise MeasureError(f"{sweep.cell.name}: no run measured the charge of a {edge} of {sweep.arc.related}")
    leakage = [(state, found[f"leak{k}"]["supply"] * vdd) for k, state in enumerate(sweep.leakage_states)]

    def figures(by_edge):
        return {edge: (float(np.mean(list(places.values()))), float(min(places.values())), float(max(places.values())))
                for edge, places in by_edge.items()}

    capacitance = figures(charges[sweep.arc.related]) if on_grid else None
    pins = {pin: figures(by_edge) for pin, by_edge in charges.items() if pin != sweep.arc.related} if on_grid else {}
    return ArcTables(sweep.slews, sweep.loads, delay, transition, energy, capacitance, leakage, between, pins)
