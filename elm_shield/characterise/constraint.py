import math
import re
from dataclasses import dataclass, field

from elm_shield.characterise import cells, deck, sweep

SLEWS = (0.0186, 0.51636, 2.5074)      # ns, the ends and second point of the kit's constraint index
LOAD = 0.005                           # pF on the output in every constraint run
RESOLUTION = 1e-12                     # s, the bracket left by a bisection, and the step of a confirming run
PUSHOUT = 1.1                          # a capture that takes longer than this share of the free-running delay fails
HELD = 0.1                             # share of the supply that a held output may move
SETTLE = 1e-9                          # s, from the last edge that can move the output to its judging
KINDS = ("setup_falling", "hold_falling", "min_pulse_width")
FLOP_KINDS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


class ConstraintError(ValueError):
    pass


@dataclass
class Point:
    """One table entry: the data and enable slews in ns, the committed value in s if any, and the result."""
    data_slew: float
    enable_slew: float
    committed: float = None
    value: float = None
    runs: int = 0
    confirmed: bool = False
    aborted: int = 0                   # transients that stopped short, each taken as a failure
    stop: float = None                 # s, the end of this point's transients
    stops: tuple = ()                  # s, the ends of a flip-flop point's confirming and searching transients


@dataclass
class Table:
    cell: object
    kind: str
    edge: str                          # rise or fall of the constrained pin: data for setup and hold, stored value for width
    corner: object
    points: list = field(default_factory=list)
    pin: str = ""                      # a flip-flop's constrained pin

    @property
    def name(self):
        return f"{self.cell.name}_{self.kind}_{self.pin + '_' if self.pin else ''}{self.edge}_{self.corner.name}"


def flop_tables(cell):
    """(kind, constrained pin, edge) of every constraint table of a flip-flop; a width's edge is that which starts the pulse."""
    flop = cell.flop
    found = [(kind, flop.data, edge) for kind in ("setup_rising", "hold_rising") for edge in ("rise", "fall")]
    if flop.clear:
        found += [("recovery_rising", flop.clear, "rise"), ("removal_rising", flop.clear, "rise")]
    found += [("min_pulse_width", flop.clock, "rise"), ("min_pulse_width", flop.clock, "fall")]
    if flop.clear:
        found.append(("min_pulse_width", flop.clear, "fall"))
    return found


def table(cell, kind, edge, corner, committed=None, pin=""):
    """The points of one constraint table; committed maps (data slew, enable slew) to a value in s."""
    if cell.flop:
        if (kind, pin, edge) not in flop_tables(cell):
            raise ConstraintError(f"{cell.name} has no {kind} {edge} constraint on {pin or 'no pin'}")
        pairs = [(None, slew) for slew in SLEWS] if kind == "min_pulse_width" else [(data, clock) for data in SLEWS for clock in SLEWS]
        return Table(cell, kind, edge, corner, [Point(data, clock, (committed or {}).get((data, clock))) for data, clock in pairs], pin)
    if kind not in KINDS:
        raise ConstraintError(f"unknown constraint {kind}")
    if kind == "min_pulse_width" and edge != "rise":
        raise ConstraintError("a latch's pulse width is that of its high enable pulse, the rise constraint")
    pairs = [(None, slew) for slew in SLEWS] if kind == "min_pulse_width" else [(data, enable) for data in SLEWS for enable in SLEWS]
    return Table(cell, kind, edge, corner, [Point(data, enable, (committed or {}).get((data, enable))) for data, enable in pairs])


def ramp(waveform, thresholds, rising, slew):
    """Offsets in s of the driver waveform's points from its threshold crossing, and their share of the swing."""
    offsets, shares = deck.edge_shape(waveform, thresholds, rising, slew * 1e-9)
    return [float(value) for value in offsets], [float(value) for value in shares]


def span(waveform, thresholds, slew):
    offsets, _ = ramp(waveform, thresholds, True, slew)
    return offsets[-1] - offsets[0]


def bracket(kind, point, waveform, thresholds):
    """(failing, passing) ends of the search, in s."""
    widest = max(span(waveform, thresholds, slew) for slew in (point.data_slew, point.enable_slew) if slew is not None)
    reach = 0.3e-9 + widest
    if kind == "min_pulse_width":
        return 0.0, reach
    return -reach, reach


def steps(low, high):
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION)))


def edge_lines(name, source, start_level, offsets, shares, centre_vector, vdd, rising):
    """Control lines that move one source's waveform to an edge centred at the vector centre_vector."""
    lines = []
    words = ["0", f"{start_level:g}"]
    for number, (offset, share) in enumerate(zip(offsets, shares)):
        lines.append(f"let {name}{number} = {centre_vector} + ({offset:.6e})")
        level = share * vdd if rising else (1 - share) * vdd
        words += [f"$&{name}{number}", f"{level:g}"]
    lines.append(f"alter @{source}[pwl] = [ {' '.join(words)} ]")
    return lines


FAR = 1e4                              # slews
PULSE_NODES = ("pulse_close", "pulse_first", "pulse_second", "pulse_width", "pulse_slew")   # ns, set before each run


def shape_text(offsets, levels):
    """pwl() points of an edge in slews from its threshold crossing; ngspice extends pwl() along its end segments,
    so a flat point far out at each end holds the levels there."""
    points = [(-FAR, levels[0])] + [(offset * 1e9, level) for offset, level in zip(offsets, levels)] + [(FAR, levels[-1])]
    return ", ".join(f"{offset:.6g}, {level:.6g}" for offset, level in points)


def pulse_source(enable, waveform, thresholds, vdd):
    """Lines for an enable that is high at 0, closes, then pulses high twice, each edge shaped by the waveform.

    Each pulse is the lower of its rising and its falling edge, so edges that meet are clipped at their crossing
    and both still cross their thresholds the pulse width apart. A behavioural source takes any edge shape this
    way, with the edges' times and slew set on the nodes of PULSE_NODES before each run.
    """
    rise_offsets, rise_shares = ramp(waveform, thresholds, True, 1.0)
    fall_offsets, fall_shares = ramp(waveform, thresholds, False, 1.0)
    rise = shape_text(rise_offsets, rise_shares)
    fall = shape_text(fall_offsets, [1 - share for share in fall_shares])
    close, first, second, width, slew = (f"v({name})" for name in PULSE_NODES)

    def edge(start, shape):
        return f"pwl((time * 1e9 - {start}) / {slew}, {shape})"

    pulses = [f"min({edge(start, rise)}, {edge(f'{start} - {width}', fall)})" for start in (first, second)]
    lines = [f"v{name} {name} 0 dc 1" for name in PULSE_NODES]
    return lines + [f"b{deck.node(enable)} {deck.node(enable)} 0 v = {vdd:g} * max({edge(close, fall)}, max({pulses[0]}, {pulses[1]}))"]


def pulse_lines(close, slew):
    """Control lines that place the closing edge at close (s), the pulses at the vectors tg and tg2, t wide."""
    values = (f"{close * 1e9:.6g}", "tg * 1e9", "tg2 * 1e9", "t * 1e9", f"{slew:.6g}")
    return [f"alter v{name} dc = {value}" for name, value in zip(PULSE_NODES, values)]


class Bench:
    """The sources, timing and test of one constraint table at one corner.

    Each run starts with the latch open and holding the old value. Setup: data moves to the new value t
    before the enable's falling 50% point, and the new value must be stored. Hold: data moves to the new
    value t after it, and must not get in. Pulse width: the latch closes, data moves to the new value,
    and an enable pulse t wide must store it.
    """

    def __init__(self, constraint, waveform, thresholds):
        self.table, self.waveform, self.thresholds = constraint, waveform, thresholds
        self.data, self.enable = constraint.cell.latch
        self.output = constraint.cell.outputs[0]
        self.vdd = constraint.corner.vdd
        self.rising = constraint.edge == "rise"

    def widest(self, point):
        return max(span(self.waveform, self.thresholds, slew) for slew in (point.data_slew, point.enable_slew) if slew is not None)

    def first_data(self, point):
        """When data moves in a width run: after the latch has closed, in s."""
        return deck.PRE_EDGE + 2 * span(self.waveform, self.thresholds, point.enable_slew) + 0.1e-9

    def period(self, point):
        """From the first pulse of a width run to the second, in s."""
        enable = span(self.waveform, self.thresholds, point.enable_slew)
        _, high = bracket(self.table.kind, point, self.waveform, self.thresholds)
        return high + 2 * enable + SETTLE + span(self.waveform, self.thresholds, SLEWS[0]) + 0.2e-9

    def timing(self, point):
        """(time of the judged enable edge's 50% point, time the output is judged, end of the run) for a point, in s."""
        _, high = bracket(self.table.kind, point, self.waveform, self.thresholds)
        if self.table.kind == "min_pulse_width":
            # The judged time is that of the first pulse; the second pulse repeats its timing one period later.
            enable = span(self.waveform, self.thresholds, point.enable_slew)
            centre = self.first_data(point) + span(self.waveform, self.thresholds, SLEWS[0]) + 0.1e-9 + enable
            judged = centre + high + enable + SETTLE
            return centre, judged, judged + self.period(point) + 2 * deck.MAX_STEP
        widest = self.widest(point)
        centre = deck.PRE_EDGE + high + widest
        judged = centre + high + widest + SETTLE
        return centre, judged, judged + 2 * deck.MAX_STEP

    def test_lines(self, point, reference):
        """Control lines that run one test at the vector t and leave ok at 1 when the latch works.

        The first run of a point measures the free-running delay into the vector dref (reference true).
        """
        kind, vdd, th = self.table.kind, self.vdd, self.thresholds
        data, enable, output = (deck.node(pin) for pin in (self.data, self.enable, self.output))
        data_source, enable_source = deck.source(self.data), deck.source(self.enable)
        centre, judged, stop = self.timing(point)
        old, new = (0.0, vdd) if self.rising else (vdd, 0.0)
        lines = [f"let tg = {centre:.6e}"]

        # SOURCES
        if kind == "min_pulse_width":
            return lines + self.pulse_test(point, reference, centre, judged, stop)
        enable_offsets, enable_shares = ramp(self.waveform, th, False, point.enable_slew)
        data_offsets, data_shares = ramp(self.waveform, th, self.rising, point.data_slew)
        lines += edge_lines("g", enable_source, vdd, enable_offsets, enable_shares, "tg", vdd, False)
        lines.append("let td = tg - t" if kind == "setup_falling" else "let td = tg + t")
        lines += edge_lines("d", data_source, old, data_offsets, data_shares, "td", vdd, self.rising)
        lines.append(f"tran 1p {stop:.6e} 0 {deck.MAX_STEP:.0e}")

        # JUDGEMENT
        into = "rise" if self.rising else "fall"
        middle_out = (th.output_rise if self.rising else th.output_fall) * vdd
        if kind == "hold_falling":
            worst = "max" if self.rising else "min"
            lines += [f"meas tran moved {worst} v({output}) from=0 to={judged:.6e}",
                      f"let ok = abs(moved - {old:g}) lt {HELD * vdd:g}"]
        else:
            # The new value must be stored at the end, and reach the output's threshold within the pushout
            # of the free-running delay, counted from data.
            middle_in = (th.input_rise if self.rising else th.input_fall) * vdd
            if reference:
                lines += [f"meas tran dnow trig v({data}) val={middle_in:.6g} {into}=1 "
                          f"targ v({output}) val={middle_out:.6g} {into}=1", "let dref = dnow"]
            lines += self.capture_lines("", "td", "dref", judged, old, new)
        return lines

    def capture_lines(self, suffix, start, delay, judged, old, new):
        """Judgement of one capture: the output passes its threshold by the pushout of delay after start, and ends at new."""
        vdd, output = self.vdd, deck.node(self.output)
        middle_out = (self.thresholds.output_rise if new > old else self.thresholds.output_fall) * vdd
        return [f"let deadline = {start} + {PUSHOUT} * {delay}",
                f"meas tran early{suffix} find v({output}) at=$&deadline",
                f"meas tran final{suffix} find v({output}) at={judged:.6e}",
                f"let ok{suffix} = (abs(early{suffix} - {old:g}) gt {abs(middle_out - old):.6g}) * (abs(final{suffix} - {new:g}) lt {HELD * vdd:g})"]

    def pulse_test(self, point, reference, centre, judged, stop):
        """Two pulses t wide: the first stores 1 over a stored 0, the second 0 over 1; both must work."""
        vdd, th = self.vdd, self.thresholds
        enable, output = deck.node(self.enable), deck.node(self.output)
        period = self.period(point)
        up_offsets, up_shares = ramp(self.waveform, th, True, SLEWS[0])
        down_offsets, down_shares = ramp(self.waveform, th, False, SLEWS[0])
        lines = [f"let tg2 = tg + {period:.6e}", f"let td = {self.first_data(point):.6e}", f"let td2 = td + {period:.6e}"]
        words = ["0", "0"]
        for name, centre_vector, offsets, shares in (("u", "td", up_offsets, up_shares), ("w", "td2", down_offsets, down_shares)):
            for number, (offset, share) in enumerate(zip(offsets, shares)):
                lines.append(f"let {name}{number} = {centre_vector} + ({offset:.6e})")
                words += [f"$&{name}{number}", f"{share * vdd if name == 'u' else (1 - share) * vdd:g}"]
        lines.append(f"alter @{deck.source(self.data)}[pwl] = [ {' '.join(words)} ]")
        lines += pulse_lines(deck.PRE_EDGE + span(self.waveform, th, point.enable_slew) / 2, point.enable_slew)
        lines.append(f"tran 1p {stop:.6e} 0 {deck.MAX_STEP:.0e}")
        middle_in = th.input_rise * vdd
        if reference:
            for suffix, edge, middle_out, number in (("", "rise", th.output_rise * vdd, 1), ("2", "fall", th.output_fall * vdd, 2)):
                lines += [f"meas tran dnow{suffix} trig v({enable}) val={middle_in:.6g} rise={number} "
                          f"targ v({output}) val={middle_out:.6g} {edge}=1", f"let dref{suffix} = dnow{suffix}"]
        lines += self.capture_lines("1", "tg", "dref", judged, 0.0, vdd)
        lines += self.capture_lines("2", "tg2", "dref2", judged + period, vdd, 0.0)
        lines.append("let ok = ok1 * ok2")
        return lines


# DECK
KEPT = ("t", "ok", "ok1", "ok2", "dref", "dref2", "lo", "hi", "n", "runs", "result", "confirmed", "low", "high", "aborts")
RESULT = ("result", "runs", "confirmed", "low", "high", "aborts")
STOPPED = re.compile(r"timestep too small; time = (\S+),", re.I)
STOP_LINES = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*doAnalyses", re.I)


def guarded(lines, stop):
    """A test whose transient stopped short of its end counts as a failure, and is counted in aborts."""
    at = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    return (lines[:at + 1] + ["let last = time[length(time) - 1]", f"if last ge {stop - deck.MAX_STEP:.6e}"] + lines[at + 1:]
            + ["else", "let ok = 0", "let aborts = aborts + 1", "end"])


def text(constraint, ports, netlist, waveform, thresholds):
    """One ngspice process for a table: each committed value confirmed one step either side, the rest bisected."""
    bench = Bench(constraint, waveform, thresholds)
    cell, corner, vdd = constraint.cell, constraint.corner, constraint.corner.vdd
    lines = deck.header(f"{cell.name} {constraint.kind} {constraint.edge} at {corner.name}", corner, netlist)
    lines.append(deck.instance(cell, ports))
    lines += [f"vvdd {deck.node('VDD')} 0 {vdd:g}", f"vvss {deck.node('VSS')} 0 0"]
    old = 0.0 if bench.rising else vdd
    lines.append(f"{deck.source(bench.data)} {deck.node(bench.data)} 0 pwl(0 {old:g} 1 {old:g})")
    if constraint.kind == "min_pulse_width":
        lines += pulse_source(bench.enable, waveform, thresholds, vdd)
    else:
        lines.append(f"{deck.source(bench.enable)} {deck.node(bench.enable)} 0 pwl(0 {vdd:g} 1 {vdd:g})")
    lines.append(f"cload {deck.node(bench.output)} 0 {LOAD * 1e-12:.6e}")
    # Vectors made before the first transient live in the constant plot, so destroy all keeps them. Comparisons
    # are written gt and lt, because ngspice reads > in a control line as a redirection.
    lines += [".control", "set num_threads=1"] + [f"let {name} = 0" for name in KEPT]

    for number, point in enumerate(constraint.points):
        low, high = bracket(constraint.kind, point, waveform, thresholds)
        stop = point.stop = bench.timing(point)[2]
        run = lambda reference=False: guarded(bench.test_lines(point, reference), stop) + ["let runs = runs + 1", "destroy all"]
        lines += [f"* point {number}", "let runs = 0", "let aborts = 0", f"let lo = {low:.6e}", f"let hi = {high:.6e}", "let t = hi"]
        lines += run(reference=True) + ["let high = ok"]
        if point.committed is not None:
            lines += [f"let t = {point.committed - RESOLUTION:.6e}"] + run() + ["let low = ok"]
            lines += [f"let t = {point.committed + RESOLUTION:.6e}"] + run()
            lines += ["let confirmed = (1 - low) * ok"]
        else:
            lines += ["let confirmed = 0"]
        lines += ["if confirmed lt 0.5", "let t = lo"] + run() + ["let low = ok", "let n = 0",
                  f"while n lt {steps(low, high)}", "let t = (lo + hi) / 2"] + run()
        lines += ["if ok gt 0.5", "let hi = t", "else", "let lo = t", "end", "let n = n + 1", "end", "let result = hi", "else",
                  f"let result = {point.committed if point.committed is not None else 0:.6e}", "end"]
        lines.append(f"echo @@ point{number} " + " ".join(f"{name} $&{name}" for name in RESULT))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reduce(constraint, output):
    """Each point's value, run count and confirmation from a table's run; an unbracketed search fails.

    ngspice's report of a transient that stopped at its last step, with every judged time behind it, is
    allowed; one that stopped sooner is allowed only as often as the deck counted one.
    """
    stopped = 0
    ends = [point.stop for point in constraint.points if point.stop is not None]
    ends += [stop for point in constraint.points for stop in point.stops]

    def tolerated(line):
        nonlocal stopped
        if not STOP_LINES.search(line):
            return False
        for time in STOPPED.findall(line):
            at = sweep.number(time, "the time of a stopped transient")
            stopped += not any(abs(at - end) <= deck.MAX_STEP for end in ends)
        return True

    expected = {f"point{number}": RESULT for number in range(len(constraint.points))}
    try:
        found = sweep.results(output, expected, tolerated)
    except sweep.MeasureError as error:
        raise sweep.MeasureError(f"{constraint.name}: {error}") from None
    for number, point in enumerate(constraint.points):
        values = found[f"point{number}"]
        where = f"{constraint.name} at data slew {point.data_slew} ns, enable slew {point.enable_slew} ns"
        if values["high"] < 0.5:
            raise sweep.MeasureError(f"{where}: the cell fails even at the passing end of the search")
        point.confirmed = values["confirmed"] > 0.5
        if not point.confirmed and values["low"] > 0.5:
            raise sweep.MeasureError(f"{where}: the cell works even at the failing end of the search")
        point.value, point.runs, point.aborted = values["result"], int(values["runs"]), int(values["aborts"])
    counted = sum(point.aborted for point in constraint.points)
    if stopped != counted:
        raise sweep.MeasureError(f"{constraint.name}: ngspice stopped {stopped} transients short, and the deck counted {counted}")
    return constraint


# LEAKAGE
# (data, enable, stored) of every state the latch can rest in
LEAKAGE_STATES = ((0, 1, 0), (1, 1, 1), (0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1))
STORED_RUN = 2e-9              # s, a transient that puts the latch in a state


def internal_nodes(netlist, cell):
    """The nets of a netlist's subcircuit that are not its ports."""
    ports = deck.subcircuit_ports(netlist, cell)
    found, inside = set(), False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == cell
            elif words[0].lower().startswith(".ends"):
                inside = False
            elif inside and words[0][0].upper() in "XMCR":
                terminals = [word for word in words[1:] if "=" not in word]
                found.update(terminals[:-1] if words[0][0].upper() in "XM" else terminals[:2])
    return sorted(node for node in found - set(ports) if node.replace("_", "a").isalnum())


def state_text(cell, corner, ports, netlist):
    """One transient a state, which writes the stored value through the open latch, closes it where the state
    says, and moves data; every net is read at the end, so that an operating point can start from it."""
    data, enable = cell.latch
    vdd = corner.vdd
    nodes = internal_nodes(netlist, cell.name)
    lines = deck.header(f"{cell.name} states at {corner.name}", corner, netlist)
    lines.append(deck.instance(cell, ports))
    lines += [f"vvdd {deck.node('VDD')} 0 {vdd:g}", f"vvss {deck.node('VSS')} 0 0",
              f"{deck.source(data)} {deck.node(data)} 0 pwl(0 0 1 0)", f"{deck.source(enable)} {deck.node(enable)} 0 pwl(0 {vdd:g} 1 {vdd:g})",
              ".control", "set num_threads=1"]
    for number, (level, gate, stored) in enumerate(LEAKAGE_STATES):
        lines += [f"alter @{deck.source(enable)}[pwl] = [ 0 {vdd:g} 0.5e-9 {vdd:g} 0.52e-9 {gate * vdd:g} ]",
                  f"alter @{deck.source(data)}[pwl] = [ 0 {stored * vdd:g} 1e-9 {stored * vdd:g} 1.02e-9 {level * vdd:g} ]",
                  f"tran 1p {STORED_RUN:.6e} 0 {deck.MAX_STEP:.0e}"]
        for index, node in enumerate(nodes):
            lines.append(f"meas tran n{index} find v(xdut.{node}) at={STORED_RUN - 2 * deck.MAX_STEP:.6e}")
        lines.append(f"echo @@ state{number} " + " ".join(f"{node} $&n{index}" for index, node in enumerate(nodes)))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_reduce(cell, corner, netlist, output):
    """[{net: volts}] of every state, from the state transients."""
    nodes = internal_nodes(netlist, cell.name)
    expected = {f"state{number}": nodes for number in range(len(LEAKAGE_STATES))}
    try:
        found = sweep.results(output, expected)
    except sweep.MeasureError as error:
        raise sweep.MeasureError(f"{cell.name} at {corner.name}: {error}") from None
    return [found[f"state{number}"] for number in range(len(LEAKAGE_STATES))]


def leakage_text(cell, corner, ports, netlist, number, voltages):
    """The operating point of one state, started from the nets' voltages at the end of its transient."""
    data, enable = cell.latch
    level, gate, stored = LEAKAGE_STATES[number]
    vdd = corner.vdd
    lines = deck.header(f"{cell.name} leakage in state {number} at {corner.name}", corner, netlist)
    lines.append(deck.instance(cell, ports))
    lines += [f"vvdd {deck.node('VDD')} 0 {vdd:g}", f"vvss {deck.node('VSS')} 0 0",
              f"{deck.source(data)} {deck.node(data)} 0 {level * vdd:g}", f"{deck.source(enable)} {deck.node(enable)} 0 {gate * vdd:g}",
              ".nodeset " + " ".join(f"v(xdut.{node})={volts:.6g}" for node, volts in sorted(voltages.items())),
              f".nodeset v({deck.node(cell.outputs[0])})={stored * vdd:g}",
              ".control", "set num_threads=1", "op", "let supply = -vvdd#branch",
              f"let held = v({deck.node(cell.outputs[0])})", f"echo @@ leak{number} supply $&supply held $&held",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_reduce(cell, corner, number, output):
    """(state, watts) of one state; an output off its stored rail fails."""
    try:
        found = sweep.results(output, {f"leak{number}": ("supply", "held")})[f"leak{number}"]
    except sweep.MeasureError as error:
        raise sweep.MeasureError(f"{cell.name} at {corner.name}: {error}") from None
    data, enable = cell.latch
    state = dict(zip((data, enable, cell.outputs[0]), LEAKAGE_STATES[number]))
    sweep.check_level(found["held"], state[cell.outputs[0]] * corner.vdd, corner.vdd,
                      f"{cell.outputs[0]} of {cell.name} in state {cells.when(state)} at {corner.name}")
    return state, found["supply"] * corner.vdd


def leakage(cell, corner, ports, netlist, workers_pool, label):
    """[(state, watts)] of a latch in every resting state: a transient to reach each, then its operating point."""
    output, = workers_pool.map([(f"{label}_states", state_text(cell, corner, ports, netlist))])
    voltages = state_reduce(cell, corner, netlist, output)
    texts = [(f"{label}_leak{number}", leakage_text(cell, corner, ports, netlist, number, voltages[number]))
             for number in range(len(LEAKAGE_STATES))]
    return [leakage_reduce(cell, corner, number, text) for number, text in enumerate(workers_pool.map(texts))]
