import itertools

from elm_shield.characterise import cells, constraint, deck, sweep
from elm_shield.characterise.constraint import LOAD, PUSHOUT, HELD, RESOLUTION, ConstraintError

SETTLE = 0.5e-9                # s, from the last input edge's switching point to the judging of the output
MARGIN = 0.2e-9                # s, after a capture's deadline before the output is judged
# A search bracket reaches this far either side of the kit cell's value, plus a share of the value and of
# the slower slew. Our data path is longer than the kit's: at the slow corner with both edges at 2.51 ns,
# setup and hold of a rising D came to 1.72 and -1.72 ns.
REACH = 0.3e-9
REACH_SHARE = 1.0
REACH_SLEW = 1.0


# WAVEFORMS
def shape(waveform, thresholds, rising):
    offsets, levels = constraint.ramp(waveform, thresholds, rising, 1.0)
    return constraint.shape_text(offsets, levels if rising else [1 - level for level in levels])


def pre(waveform, thresholds, slew):
    """From an edge's start to its threshold crossing, in s, for a slew in ns."""
    offsets, _ = constraint.ramp(waveform, thresholds, True, slew)
    return -offsets[0]


def post(waveform, thresholds, slew):
    """From an edge's threshold crossing to its switching point, in s."""
    return sweep.progress(waveform, thresholds, True, slew * 1e-9, sweep.SWITCHED)


class Source:
    """One input driven by a behavioural source: constant, one edge, or a pulse of two edges clipped where they
    cross, with each edge's centre and the slew on nodes that the control lines set before each run."""

    def __init__(self, pin, start, edges):
        self.pin, self.start, self.edges = pin, start, edges    # start 0 or 1; edges: number of edges (0, 1 or 2)

    @property
    def nodes(self):
        name = deck.node(self.pin)
        return [f"{name}_at{number}" for number in range(1, self.edges + 1)] + ([f"{name}_slew"] if self.edges else [])

    def lines(self, waveform, thresholds, vdd):
        name = deck.node(self.pin)
        if not self.edges:
            return [f"{deck.source(self.pin)} {name} 0 {self.start * vdd:g}"]
        slew = f"v({name}_slew)"

        def edge(node, rising):
            return f"pwl((time * 1e9 - v({node})) / {slew}, {shape(waveform, thresholds, rising)})"

        first = edge(self.nodes[0], not self.start)
        if self.edges == 1:
            level = first
        else:
            second = edge(self.nodes[1], bool(self.start))
            level = f"min({first}, {second})" if not self.start else f"max({first}, {second})"
        return [f"v{node} {node} 0 dc 1" for node in self.nodes] + [f"b{name} {name} 0 v = {vdd:g} * {level}"]


# BENCH
class Bench:
    """The sources, timing and test of one constraint table of a flip-flop at one corner.

    Every run starts from a set state, the latch that is closed at the start being held by .ic while the
    operating point is found. tg is the time of the 50% point of the clock's rising edge, or of the first
    edge of a pulse, and t is the constraint: the constrained edge's 50% point lies t before tg for setup
    and recovery, t after it for hold and removal, and a pulse's second edge t after its first.

    | kind | start | passes when |
    | setup | data old, slave old | the new value is captured |
    | hold | data old, slave new | the old value is captured |
    | recovery | cleared, data 1 | 1 is captured |
    | removal | cleared, data 1 | the output stays 0 |
    | clock high pulse | clock low, data v, slave not v | v is captured, for v of 1 and 0 |
    | clock low pulse | clock high, data v, both latches not v | v is captured at the second edge |
    | clear low pulse | clock low, data 1, both latches 1 | the output is cleared and stays 0 |

    A capture passes when the output crosses its threshold within PUSHOUT of the free-running delay after
    the capturing edge, and ends within HELD of the supply of its rail; the free-running delay is read from
    the cell's own delay tables at the capturing edge's slew and LOAD.
    """

    def __init__(self, table, waveform, thresholds, delays):
        self.table, self.waveform, self.thresholds = table, waveform, thresholds
        self.flop = table.cell.flop
        self.delays = delays                          # delays(related pin, output edge, slew in s) in s
        self.vdd = table.corner.vdd
        self.output = table.cell.outputs[0]
        flop, kind, edge = self.flop, table.kind, table.edge
        rising = edge == "rise"
        held = dict(flop.held)
        if kind in ("setup_rising", "hold_rising"):
            old = 0 if rising else 1
            captured = 1 - old if kind == "setup_rising" else old
            self.copies = [captured]
            self.sources = [Source(flop.clock, 0, 1), Source(flop.data, old, 1)] + ([Source(flop.clear, 1, 0)] if flop.clear else [])
            self.states = [flop.storage(old, 1 - captured)]
            self.capture = (flop.clock, 0)
        elif kind in ("recovery_rising", "removal_rising"):
            self.copies = [1]
            self.sources = [Source(flop.clock, 0, 1), Source(flop.data, 1, 0), Source(flop.clear, 0, 1)]
            self.states = [flop.storage(0, 0)]
            self.capture = (flop.clock, 0) if kind == "recovery_rising" else None
        elif table.pin == flop.clock:
            self.copies = [1, 0]
            high = edge == "rise"
            self.sources = [Source(flop.clock, 0 if high else 1, 2)] + ([Source(flop.clear, 1, 0)] if flop.clear else [])
            self.states = [flop.storage(bit if high else 1 - bit, 1 - bit) for bit in self.copies]
            self.capture = (flop.clock, 0 if high else 1)
        elif table.pin == flop.clear:
            self.copies = [0]
            self.sources = [Source(flop.clock, 0, 0), Source(flop.data, 1, 0), Source(flop.clear, 1, 2)]
            self.states = [flop.storage(1, 1)]
            self.capture = (flop.clear, 0)
        else:
            raise ConstraintError(f"{table.name}: no bench for this table")
        self.sources += [Source(pin, level, 0) for pin, level in held.items()]
        # A table of two copies drives data at each copy's own level.
        self.data_copies = kind == "min_pulse_width" and table.pin == flop.clock

    # timing
    def events(self, point):
        """(offset of a 50% point from tg as a function of t, slew in ns) of every edge of a run."""
        kind = self.table.kind
        if kind in ("setup_rising", "recovery_rising"):
            return [(lambda t: 0.0, point.enable_slew), (lambda t: -t, point.data_slew)]
        if kind in ("hold_rising", "removal_rising"):
            return [(lambda t: 0.0, point.enable_slew), (lambda t: t, point.data_slew)]
        return [(lambda t: 0.0, point.enable_slew), (lambda t: t, point.enable_slew)]

    def reference(self, point, bit):
        return self.delays(self.capture[0], "rise" if bit else "fall", point.enable_slew * 1e-9)

    def timing(self, point, low, high, tg=None):
        """(tg, judged, stop) in s for runs with t from low to high; tg may be given, no sooner than they need."""
        wave, th = self.waveform, self.thresholds
        events = self.events(point)
        earliest = deck.PRE_EDGE + max(pre(wave, th, slew) - offset(t) for offset, slew in events for t in (low, high))
        if tg is not None and tg < earliest:
            raise ConstraintError(f"{self.table.name}: runs from {low:.4g} to {high:.4g} s need tg at {earliest:.4g} s at least")
        tg = earliest if tg is None else tg
        last = max(offset(t) + post(wave, th, slew) for offset, slew in events for t in (low, high))
        judged = tg + last + SETTLE
        if self.capture:
            capture = high if self.capture[1] else 0.0
            latest = capture + max(PUSHOUT * self.reference(point, bit) for bit in self.copies) + MARGIN
            judged = max(judged, tg + latest)
        return tg, judged, judged + 2 * deck.MAX_STEP

    def bracket(self, point, kit):
        """(failing, passing) ends of a search around the kit cell's value at the point, in s."""
        slowest = max(slew for slew in (point.data_slew, point.enable_slew) if slew is not None) * 1e-9
        reach = REACH + REACH_SHARE * abs(kit) + REACH_SLEW * slowest
        if self.table.kind == "min_pulse_width":
            return 0.0, kit + reach
        return kit - reach, kit + reach

    # control lines
    def point_lines(self, point):
        """Slews of the point's sources, set once before its runs."""
        related = self.table.pin if self.table.kind == "min_pulse_width" else self.flop.clock
        return [f"alter v{deck.node(source.pin)}_slew dc = {point.enable_slew if source.pin == related else point.data_slew:.6g}"
                for source in self.sources if source.edges]

    def test_lines(self, point, tg, judged, stop):
        """Control lines that run one test at the vector t and leave ok at 1 when the flip-flop works."""
        kind = self.table.kind
        lines = [f"let tg = {tg:.6e}"]
        for source in self.sources:
            name = deck.node(source.pin)
            if not source.edges:
                continue
            if kind == "min_pulse_width" or source.pin == self.flop.clock:
                lines.append("let at = tg * 1e9")
            elif kind in ("setup_rising", "recovery_rising"):
                lines.append("let at = (tg - t) * 1e9")
            else:
                lines.append("let at = (tg + t) * 1e9")
            lines.append(f"alter v{name}_at1 dc = $&at")
            if source.edges == 2:
                lines += ["let at = (tg + t) * 1e9", f"alter v{name}_at2 dc = $&at"]
        lines.append(f"tran 1p {stop:.6e} 0 {deck.MAX_STEP:.0e}")
        verdicts = []
        for copy, bit in enumerate(self.copies):
            output = f"{deck.node(self.output)}{copy}"
            if self.capture is None:
                lines += [f"meas tran moved{copy} max v({output}) from=0 to={judged:.6e}",
                          f"let ok{copy} = abs(moved{copy}) lt {HELD * self.vdd:g}"]
            else:
                old, new = (1 - bit) * self.vdd, bit * self.vdd
                middle = (self.thresholds.output_rise if bit else self.thresholds.output_fall) * self.vdd
                start = "tg + t" if self.capture[1] else "tg"
                delay = PUSHOUT * self.reference(point, bit)
                lines += [f"let deadline = {start} + {delay:.6e}",
                          f"meas tran early{copy} find v({output}) at=$&deadline",
                          f"meas tran final{copy} find v({output}) at={judged:.6e}",
                          f"let ok{copy} = (abs(early{copy} - {old:g}) gt {abs(middle - old):.6g}) * "
                          f"(abs(final{copy} - {new:g}) lt {HELD * self.vdd:g})"]
            verdicts.append(f"ok{copy}")
        lines.append(f"let ok = {' * '.join(verdicts)}")
        return lines


# DECK
KEPT = ("t", "ok", "lo", "hi", "n", "runs", "result", "confirmed", "low", "high", "aborts")


def instances(cell, ports, copies, shared):
    """One instance a copy; the ports in shared are common, the others get the copy's number."""
    missing = [port for port in list(cell.inputs) + list(cell.outputs) + ["VDD", "VSS"] if port not in ports]
    if missing:
        raise deck.DeckError(f"{cell.name}: the netlist has no port {', '.join(missing)}")
    return [f"xdut{copy} " + " ".join(deck.node(port) if port in shared else f"{deck.node(port)}{copy}" for port in ports)
            + f" {cell.name}" for copy in range(copies)]


def text(table, ports, netlist, waveform, thresholds, delays, kit):
    """One ngspice process for a table: each committed value confirmed one step either side, the rest searched.

    kit(point) gives the kit cell's value at a point, in s, where the search bracket is centred.
    """
    bench = Bench(table, waveform, thresholds, delays)
    cell, corner, vdd = table.cell, table.corner, table.corner.vdd
    flop = cell.flop
    lines = deck.header(f"{cell.name} {table.kind} {table.pin} {table.edge} at {corner.name}", corner, netlist)
    shared = [source.pin for source in bench.sources if not (bench.data_copies and source.pin == flop.data)] + ["VDD", "VSS"]
    lines += instances(cell, ports, len(bench.copies), shared)
    lines += [f"vvdd {deck.node('VDD')} 0 {vdd:g}", f"vvss {deck.node('VSS')} 0 0"]
    for source in bench.sources:
        lines += source.lines(waveform, thresholds, vdd)
    for copy, bit in enumerate(bench.copies):
        if bench.data_copies:
            lines.append(f"{deck.source(flop.data)}{copy} {deck.node(flop.data)}{copy} 0 {bit * vdd:g}")
        lines.append(f"cload{copy} {deck.node(cell.outputs[0])}{copy} 0 {LOAD * 1e-12:.6e}")
    lines.append(".ic " + " ".join(f"v(xdut{copy}.{node})={level * vdd:g}" for copy, state in enumerate(bench.states)
                                   for node, level in state))
    lines += [".control", "set num_threads=1"] + [f"let {name} = 0" for name in KEPT]

    for number, point in enumerate(table.points):
        low, high = bench.bracket(point, kit(point))
        search = bench.timing(point, low, high)
        run = lambda timing: constraint.guarded(bench.test_lines(point, *timing), timing[2]) + ["let runs = runs + 1", "destroy all"]
        lines += [f"* point {number}", "let runs = 0", "let aborts = 0", "let high = 1", "let low = 0"]
        lines += bench.point_lines(point)
        stops = [search[2]]
        if point.committed is not None:
            # The confirming runs keep the search's tg, so their edges fall where the search's did: with edges
            # placed for the two runs alone, one committed value in nine failed to confirm by a step.
            confirm = bench.timing(point, point.committed - RESOLUTION, point.committed + RESOLUTION, search[0])
            stops.append(confirm[2])
            lines += [f"let t = {point.committed - RESOLUTION:.6e}"] + run(confirm) + ["let low = ok"]
            lines += [f"let t = {point.committed + RESOLUTION:.6e}"] + run(confirm)
            lines += ["let confirmed = (1 - low) * ok"]
        else:
            lines += ["let confirmed = 0"]
        point.stops = tuple(stops)
        lines += ["if confirmed lt 0.5", f"let lo = {low:.6e}", f"let hi = {high:.6e}", "let t = hi"] + run(search) + ["let high = ok",
                  "let t = lo"] + run(search) + ["let low = ok", "let n = 0",
                  f"while n lt {constraint.steps(low, high)}", "let t = (lo + hi) / 2"] + run(search)
        lines += ["if ok gt 0.5", "let hi = t", "else", "let lo = t", "end", "let n = n + 1", "end", "let result = hi", "else",
                  f"let result = {point.committed if point.committed is not None else 0:.6e}", "end"]
        lines.append(f"echo @@ point{number} " + " ".join(f"{name} $&{name}" for name in constraint.RESULT))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# LEAKAGE
def leakage_states(cell):
    """(inputs, stored bit) of every state a flip-flop rests in: each clock, data and held level, stored 0 or 1,
    and with the clear asserted, stored 0 only."""
    flop = cell.flop
    found = []
    for clock, data in itertools.product((0, 1), repeat=2):
        levels = {flop.clock: clock, flop.data: data} | dict(flop.held)
        if flop.clear:
            found.append((levels | {flop.clear: 0}, 0))
        for stored in (0, 1):
            found.append((levels | ({flop.clear: 1} if flop.clear else {}), stored))
    return found


def storage_of(flop, levels, stored):
    """The storage nodes' levels in a resting state: the open master follows data, a cleared cell holds 0."""
    if flop.clear and not levels[flop.clear]:
        return flop.storage(0, 0)
    master = levels[flop.data] if not levels[flop.clock] else stored
    return flop.storage(master, stored)


def leakage_text(cell, corner, ports, netlist):
    """One operating point of one copy of the cell a state, each with its own supply, started by .nodeset."""
    flop, vdd = cell.flop, corner.vdd
    states = leakage_states(cell)
    lines = deck.header(f"{cell.name} leakage at {corner.name}", corner, netlist)
    nodesets = []
    for copy, (levels, stored) in enumerate(states):
        lines.append(f"xdut{copy} " + " ".join(f"{deck.node(port)}{copy}" for port in ports) + f" {cell.name}")
        lines += [f"vvdd{copy} {deck.node('VDD')}{copy} 0 {vdd:g}", f"vvss{copy} {deck.node('VSS')}{copy} 0 0"]
        lines += [f"{deck.source(pin)}{copy} {deck.node(pin)}{copy} 0 {level * vdd:g}" for pin, level in levels.items()]
        nodesets += [f"v(xdut{copy}.{node})={level * vdd:g}" for node, level in storage_of(flop, levels, stored)]
        nodesets.append(f"v({deck.node(cell.outputs[0])}{copy})={stored * vdd:g}")
    lines += [".nodeset " + " ".join(nodesets), ".control", "set num_threads=1", "op"]
    for copy in range(len(states)):
        lines += [f"let supply{copy} = -vvdd{copy}#branch", f"let held{copy} = v({deck.node(cell.outputs[0])}{copy})",
                  f"echo @@ leak{copy} supply $&supply{copy} held $&held{copy}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_reduce(cell, corner, output):
    """[(state, watts)] of every resting state; an output off its stored rail fails."""
    states = leakage_states(cell)
    try:
        found = sweep.results(output, {f"leak{copy}": ("supply", "held") for copy in range(len(states))})
    except sweep.MeasureError as error:
        raise sweep.MeasureError(f"{cell.name} at {corner.name}: {error}") from None
    figures = []
    for copy, (levels, stored) in enumerate(states):
        state = dict(levels) | {cell.outputs[0]: stored}
        values = found[f"leak{copy}"]
        sweep.check_level(values["held"], stored * corner.vdd, corner.vdd,
                          f"{cell.outputs[0]} of {cell.name} in state {cells.when(state)} at {corner.name}")
        figures.append((state, values["supply"] * corner.vdd))
    return figures
