import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import combinations

from elm_shield.characterise import deck, sweep

# STRIKE
# I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)), which ngspice's exp source gives
# exactly when both its delays are the strike time.
RISE = 5e-12
FALL = 100e-12
PEAK = RISE * FALL / (FALL - RISE) * math.log(FALL / RISE)
GATE_FALL = (100e-12, 120e-12)  # an open latch closes here, before the strike
STRIKE = 300e-12
JUDGED = STRIKE + PEAK + 1e-9
STOP = JUDGED + 20e-12
MAX_STEP = 10e-12

# STRIKES ACROSS THE CLOSING EDGE
# The latch is open from the start and GATE falls with its 50% point at the strike
# time less the offset, so a negative offset strikes the open latch.
OFFSETS = (-800e-12, -600e-12, -400e-12, -200e-12, -100e-12, 0.0, 50e-12)
SETTLED = 1e-9                  # a timed strike is judged no sooner than this after the edge

# RECOVERY
# A single-node strike on a closed latch runs on until the node has long come back, and its
# recovery ends at the last crossing into the band of 10% of the supply around its rail.
BAND = 0.1
RECOVERY_STOP = STRIKE + 3e-9

# TWO HITS
# The least delay after a 2 pC strike on a node at which a small strike on its least pair
# partner no longer upsets the latch, by bisection of the delay.
SECOND = 20e-15
WINDOW_TOP = 2.4e-9
WINDOW_STEPS = 8                # leaves a bracket of 9.4 ps

# The strike rises in less than one 10 ps step, and a quiet cell took steps across
# it: the kit latch's delivered charge was 1.9% short at the fast corner. A source
# with corners at these times makes the simulator land on them.
MARKS = [STRIKE + k * 1e-12 for k in range(11)] + [STRIKE + 10e-12 + k * 2.5e-12 for k in range(1, 9)]

# SEARCH
SCREENING_CORNER = "slow_1p08V_125C"   # charge is least of the three corners
SCREEN = 2e-12                  # screening charge and the top of every bisection
STEPS = 14                      # leaves a bracket of 0.12 fC
BELOW, ABOVE = 0.9, 1.1
UPSET = 0.5                     # share of the supply past which a judged node has changed
STOP_LINES = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*doAnalyses", re.I)


class StrikeError(ValueError):
    pass


@dataclass(frozen=True)
class StudyCell:
    """A storage cell as the study sees it: its nodes and the level each holds, given D and GATE."""
    name: str
    storage: tuple
    levels: dict                # node: "D", "!D" or "!GATE"
    drivers: tuple = ()         # other nodes with a diffusion, struck alone
    chains: tuple = ()          # data-chain nodes, struck with the latch open too
    order: int = 2              # nodes that one upset needs
    closing: bool = False       # storage and driver nodes are struck across the falling GATE edge

    @property
    def judged(self):
        return self.storage + ("Q",)

    def level(self, node, stored, open_gate=False):
        rule = self.levels[node]
        if rule == "D":
            return stored
        if rule == "!D":
            return 1 - stored
        if rule == "!GATE":
            return 0 if open_gate else 1
        raise StrikeError(f"{self.name}: no level rule {rule!r} for {node}")

    def targets(self):
        """Every set of storage nodes that one upset can need, in both stored states."""
        return [(nodes, stored) for nodes in combinations(self.storage, self.order) for stored in (1, 0)]


# The stack nodes of a clocked-inverter writer follow their storage node: the data device
# holds them at its rail when the node is written to that rail, and they float near the
# node otherwise, so a strike toward the other rail is the one that can reach the node.
DICE_LATCH = StudyCell(
    "DICE_LATCH_X1", ("x0", "x1", "x2", "x3"),
    {"x0": "D", "x1": "!D", "x2": "D", "x3": "!D", "db0": "!D", "db2": "!D",
     "wn0": "D", "wn1": "!D", "wn2": "D", "wn3": "!D", "wp0": "D", "wp1": "!D", "wp2": "D", "wp3": "!D",
     "gb0": "!GATE", "gb1": "!GATE", "gb2": "!GATE", "gb3": "!GATE", "Q": "D"},
    drivers=("gb0", "gb1", "gb2", "gb3", "db0", "db2", "wn0", "wn1", "wn2", "wn3", "wp0", "wp1", "wp2", "wp3", "Q"),
    chains=("db0", "db2", "wn0", "wn1", "wn2", "wn3", "wp0", "wp1", "wp2", "wp3"), closing=True)

KIT_LATCH = StudyCell("sg13g2_dlhq_1", ("qint", "qint_b"), {"qint": "D", "qint_b": "!D", "Q": "D"}, order=1)

CELLS = {cell.name: cell for cell in (DICE_LATCH, KIT_LATCH)}


def target_name(nodes, stored):
    return f"{' '.join(nodes)} at {stored}"


# RUNS
@dataclass
class Run:
    """One transient: the latch stores `stored`, then `nodes` take `charge` each, each toward its other rail.

    A run with an offset is open from the start and closes across the strike, GATE's 50% point
    falling at STRIKE - offset.
    """
    tag: str
    kind: str                   # screen, single, driver, chain, timed, below, above
    nodes: tuple
    stored: int
    charge: float
    open_gate: bool = False
    offset: float = None
    values: dict = None
    aborted: bool = False

    def upset(self, cell, vdd):
        return worst_error(cell, self, vdd) > UPSET * vdd

    @property
    def edge(self):
        """The 50% point of the falling GATE edge."""
        return sum(GATE_FALL) / 2 if self.offset is None else STRIKE - self.offset

    @property
    def judged(self):
        return JUDGED if self.offset is None else max(JUDGED, self.edge + SETTLED)

    @property
    def struck_open(self):
        """GATE is high when the strike starts."""
        return self.open_gate or (self.offset is not None and self.offset < 0)


@dataclass
class Search:
    """A bisection of the charge on `nodes` between 0 and SCREEN, in one ngspice process."""
    tag: str
    nodes: tuple
    stored: int
    low: float = None
    high: float = None
    aborts: int = 0
    runs: int = 0


@dataclass
class Window:
    """A bisection of the delay of a SECOND strike on `partner` after a SCREEN strike on `node`."""
    tag: str
    node: str
    partner: str
    stored: int
    low: float = None
    high: float = None
    aborts: int = 0
    runs: int = 0


@dataclass
class Batch:
    runs: list = field(default_factory=list)
    searches: list = field(default_factory=list)
    windows: list = field(default_factory=list)

    def run(self, kind, nodes, stored, charge, open_gate=False, offset=None):
        item = Run(f"r{len(self.runs)}", kind, tuple(nodes), stored, charge, open_gate, offset)
        self.runs.append(item)
        return item

    def search(self, nodes, stored):
        item = Search(f"b{len(self.searches)}", tuple(nodes), stored)
        self.searches.append(item)
        return item

    def window(self, node, partner, stored):
        item = Window(f"w{len(self.windows)}", node, partner, stored)
        self.windows.append(item)
        return item

    def __len__(self):
        return len(self.runs) + len(self.searches) + len(self.windows)

    def split(self, count):
        """At most `count` batches of about equal simulated time, each item keeping its tag."""
        parts = [Batch() for _ in range(max(1, count))]
        loads = [0.0] * len(parts)
        items = ([(run_stop(run), run) for run in self.runs] + [(STEPS * JUDGED, search) for search in self.searches]
                 + [(WINDOW_STEPS * (STRIKE + WINDOW_TOP / 2 + JUDGED), window) for window in self.windows])
        for load, item in sorted(items, key=lambda pair: -pair[0]):
            index = loads.index(min(loads))
            loads[index] += load
            lists = {Run: parts[index].runs, Search: parts[index].searches, Window: parts[index].windows}
            lists[type(item)].append(item)
        for part in parts:
            for items in (part.runs, part.searches, part.windows):
                items.sort(key=lambda item: int(item.tag[1:]))
        return [part for part in parts if len(part)]


def run_stop(run):
    """The end of a run's transient: its judging instant, or later where a recovery is measured."""
    return RECOVERY_STOP if run.kind == "single" else run.judged + STOP - JUDGED


def expected_levels(cell, run, vdd):
    return {node: cell.level(node, run.stored, run.open_gate) * vdd for node in cell.judged}


def worst_error(cell, run, vdd):
    """The largest distance of a judged node from the level it should hold, in volts."""
    if run.aborted or run.values is None:
        raise StrikeError(f"run {run.tag} has no result")
    return max(abs(run.values[node] - level) for node, level in expected_levels(cell, run, vdd).items())


# DECK
def subcircuit_ports(netlist, name):
    try:
        return deck.subcircuit_ports(netlist, name)
    except deck.DeckError as error:
        raise StrikeError(str(error)) from None


def net(node, ports):
    """A top-level net for a port, or the flattened name of an inner net."""
    return node if node in ports else f"xdut.{node}"


def signed(cell, node, stored, open_gate, charge):
    """Charge drawn from a node at 1 is positive, charge driven into a node at 0 negative."""
    return charge if cell.level(node, stored, open_gate) else -charge


def parameter_lines(struck, values):
    return [f"alterparam q{index} = {values.get(node, 0.0):.6e}" for index, node in enumerate(struck)]


def judge_lines(cell, ports, names, instant=JUDGED):
    return [f"meas tran {names[node]} find v({net(node, ports)}) at={instant:.6e}" for node in cell.judged]


def worst_lines(cell, names, expected):
    """Control lines that leave in worst the greatest distance of a judged node from its expected level."""
    first, *rest = cell.judged
    lines = [f"let worst = abs({names[first]} - {expected[first]:g})"]
    for node in rest:
        lines += [f"let gap = abs({names[node]} - {expected[node]:g})", "if gap gt worst", "let worst = gap", "end"]
    return lines


def text(cell, corner_name, vdd, header, netlist, batch):
    """One ngspice process for a batch of plain runs and bisections."""
    ports = subcircuit_ports(netlist, cell.name)
    for port in ("D", "GATE", "Q", "VDD", "VSS"):
        if port not in ports:
            raise StrikeError(f"{netlist}: {cell.name} has no port {port}")
    struck = sorted({node for item in batch.runs + batch.searches for node in item.nodes}
                    | {window.node for window in batch.windows}, key=list(cell.levels).index)
    partners = sorted({window.partner for window in batch.windows}, key=list(cell.levels).index)
    names = {node: f"j{index}" for index, node in enumerate(cell.judged)}
    slope = GATE_FALL[1] - GATE_FALL[0]
    lines = [f"* {cell.name} strikes at {corner_name}", f'.include "{header}"', f'.include "{netlist}"',
             ".option method=gear reltol=1e-4",
             f".param dval=0 glevel=0 tfall={GATE_FALL[0]:.6e} tsecond={STRIKE:.6e} "
             + " ".join([f"q{index}=0" for index in range(len(struck))] + [f"p{index}=0" for index in range(len(partners))]),
             f"xdut {' '.join(ports)} {cell.name}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", "vd D 0 {dval}",
             f"vgate GATE 0 pwl(0 {vdd:g} {{tfall}} {vdd:g} {{tfall + {slope:.6e}}} {{glevel}})",
             "vmarks marks 0 pwl(0 0 " + " ".join(f"{mark:.6e} {index % 2}" for index, mark in enumerate(MARKS)) + ")",
             "rmarks marks 0 1k"]
    for index, node in enumerate(struck):
        lines += [f"vs{index} {net(node, ports)} s{index} 0",
                  f"is{index} s{index} 0 exp(0 {{q{index}/{FALL - RISE:.6e}}} {STRIKE:.6e} {RISE:.6e} {STRIKE:.6e} {FALL:.6e})"]
    if batch.windows:
        for index, node in enumerate(partners):
            lines += [f"vt{index} {net(node, ports)} t{index} 0",
                      f"it{index} t{index} 0 exp(0 {{p{index}/{FALL - RISE:.6e}}} {{tsecond}} {RISE:.6e} {{tsecond}} {FALL:.6e})"]
        lines += ["vmarks2 marks2 0 pwl(0 0 " + " ".join(f"{{tsecond + {mark - STRIKE:.6e}}} {index % 2}"
                                                       for index, mark in enumerate(MARKS)) + ")", "rmarks2 marks2 0 1k"]

    # Vectors made before the first transient live in the constant plot, which destroy all keeps.
    lines += [".control", "set num_threads=1", "let lo = 0", "let hi = 0", "let q = 0", "let step = 0", "let aborts = 0",
              "let runs = 0", "let upset = 0", "let worst = 0", "let gap = 0", "let delay = 0", "let later = 0",
              "let judge = 0", "let stop = 0"]
    transient = [f"tran 1p {STOP:.6e} 0 {MAX_STEP:.0e}", "let last = time[length(time) - 1]"]
    for run in batch.runs:
        charges = {node: signed(cell, node, run.stored, run.struck_open, run.charge) for node in run.nodes}
        judged = run.judged
        lines += [f"* {run.tag} {run.kind} {target_name(run.nodes, run.stored)}"]
        if run.offset is not None:
            lines += [f"* GATE falls {run.offset * -1e12:+.0f} ps from the strike, judged at {judged * 1e12:.0f} ps"]
        lines += parameter_lines(struck, charges)
        lines += [f"alterparam dval = {run.stored * vdd:g}", f"alterparam glevel = {vdd if run.open_gate else 0:g}",
                  f"alterparam tfall = {run.edge - slope / 2:.6e}", "reset"]
        stop = run_stop(run)
        lines += [f"tran 1p {stop:.6e} 0 {MAX_STEP:.0e}", "let last = time[length(time) - 1]"]
        lines += [f"if last ge {stop - (STOP - JUDGED):.6e}"] + judge_lines(cell, ports, names, judged)
        delivered = [f"c{struck.index(node)}" for node in run.nodes]
        lines += [f"meas tran {name} integ i(vs{name[1:]}) from={STRIKE:.6e} to={judged:.6e}" for name in delivered]
        extra = []
        if run.open_gate:
            expected = cell.level("Q", run.stored, True) * vdd
            lines += [f"meas tran qhigh max v(Q) from={STRIKE:.6e} to={judged:.6e}",
                      f"meas tran qlow min v(Q) from={STRIKE:.6e} to={judged:.6e}",
                      f"let wrong = abs(v(Q) - {expected:g}) gt {UPSET * vdd:g}",
                      f"meas tran qwrong integ wrong from={STRIKE:.6e} to={judged:.6e}"]
            extra = ["qhigh", "qlow", "qwrong"]
        if run.kind == "single":
            node, = run.nodes
            rail = cell.level(node, run.stored)
            edge = (1 - BAND if rail else BAND) * vdd
            lines += [f"meas tran back when v({net(node, ports)})={edge:.6g} cross=last",
                      f"meas tran final find v({net(node, ports)}) at={stop - (STOP - JUDGED):.6e}"]
            extra = ["back", "final"]
        shown = [names[node] for node in cell.judged] + delivered + extra
        lines += [f"echo @@ {run.tag} aborted 0 " + " ".join(f"{name} $&{name}" for name in shown), "else",
                  f"echo @@ {run.tag} aborted 1", "end", "destroy all"]

    for search in batch.searches:
        signs = {node: signed(cell, node, search.stored, False, 1.0) for node in search.nodes}
        expected = {node: cell.level(node, search.stored) * vdd for node in cell.judged}
        lines += [f"* {search.tag} bisection {target_name(search.nodes, search.stored)}",
                  "let lo = 0", f"let hi = {SCREEN:.6e}", "let step = 0", "let aborts = 0", "let runs = 0",
                  f"alterparam dval = {search.stored * vdd:g}", "alterparam glevel = 0",
                  f"alterparam tfall = {GATE_FALL[0]:.6e}",
                  f"while step lt {STEPS}", "let q = (lo + hi) / 2"]
        for index, node in enumerate(struck):
            if node in signs:
                lines += [f"let gap = q * {signs[node]:g}", f"alterparam q{index} = $&gap"]
            else:
                lines.append(f"alterparam q{index} = 0")
        lines += ["reset"] + transient + ["let upset = 1", f"if last ge {JUDGED:.6e}"] + judge_lines(cell, ports, names)
        lines += worst_lines(cell, names, expected)
        lines += [f"if worst lt {UPSET * vdd:g}", "let upset = 0", "end", "else", "let aborts = aborts + 1", "end",
                  "destroy all", "if upset gt 0.5", "let hi = q", "else", "let lo = q", "end",
                  "let step = step + 1", "let runs = runs + 1", "end",
                  f"echo @@ {search.tag} low $&lo high $&hi aborts $&aborts runs $&runs"]
    for window in batch.windows:
        first = struck.index(window.node)
        second = partners.index(window.partner)
        expected = {node: cell.level(node, window.stored) * vdd for node in cell.judged}
        lines += [f"* {window.tag} window {window.node} then {window.partner} at {window.stored}"]
        lines += parameter_lines(struck, {window.node: signed(cell, window.node, window.stored, False, SCREEN)})
        lines += [f"alterparam p{index} = 0" for index in range(len(partners)) if index != second]
        lines += [f"alterparam p{second} = {signed(cell, window.partner, window.stored, False, SECOND):.6e}",
                  f"alterparam dval = {window.stored * vdd:g}", "alterparam glevel = 0", f"alterparam tfall = {GATE_FALL[0]:.6e}",
                  "let lo = 0", f"let hi = {WINDOW_TOP:.6e}", "let step = 0", "let aborts = 0", "let runs = 0",
                  f"while step lt {WINDOW_STEPS}", "let delay = (lo + hi) / 2", f"let later = {STRIKE:.6e} + delay",
                  "alterparam tsecond = $&later", "reset", f"let judge = later + {PEAK + SETTLED:.6e}",
                  f"let stop = judge + {STOP - JUDGED:.6e}", f"tran 1p $&stop 0 {MAX_STEP:.0e}",
                  "let last = time[length(time) - 1]", "let upset = 1", "if last ge judge"]
        lines += [f"meas tran {names[node]} find v({net(node, ports)}) at=$&judge" for node in cell.judged]
        lines += worst_lines(cell, names, expected)
        lines += [f"if worst lt {UPSET * vdd:g}", "let upset = 0", "end", "else", "let aborts = aborts + 1", "end",
                  "destroy all", "if upset gt 0.5", "let lo = delay", "else", "let hi = delay", "end",
                  "let step = step + 1", "let runs = runs + 1", "end",
                  f"echo @@ {window.tag} low $&lo high $&hi aborts $&aborts runs $&runs"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(cell, batch, output):
    """Fill a batch's runs and searches from ngspice's output; a garbled, missing or failed result fails."""
    expected = {run.tag: ["aborted"] for run in batch.runs} | {item.tag: ["low", "high", "aborts", "runs"]
                                                                for item in batch.searches + batch.windows}
    found = sweep.results(output, expected, tolerated=lambda line: bool(STOP_LINES.search(line)))
    for run in batch.runs:
        values = found[run.tag]
        run.aborted = values.pop("aborted") > 0.5
        if run.aborted:
            continue
        needed = [f"j{index}" for index in range(len(cell.judged))]
        missing = [name for name in needed if name not in values]
        if missing or sum(name.startswith("c") for name in values) != len(run.nodes):
            raise StrikeError(f"run {run.tag} of {cell.name} lacks {', '.join(missing) or 'a delivered charge'}")
        run.values = {node: values[f"j{index}"] for index, node in enumerate(cell.judged)}
        run.values["delivered"] = [abs(value) for name, value in sorted(values.items()) if name.startswith("c")]
        for name in ("qhigh", "qlow", "qwrong"):
            if run.open_gate:
                if name not in values:
                    raise StrikeError(f"run {run.tag} of {cell.name} lacks {name}")
                run.values[name] = values[name]
        if run.kind == "single":
            if "back" not in values or "final" not in values:
                raise StrikeError(f"run {run.tag} of {cell.name} lacks the recovery of {run.nodes[0]}")
            run.values["recovery"] = values["back"] - STRIKE
            run.values["final"] = values["final"]
    for search in batch.searches:
        values = found[search.tag]
        search.low, search.high = values["low"], values["high"]
        search.aborts, search.runs = int(values["aborts"]), int(values["runs"])
        if not 0 <= search.low < search.high <= SCREEN:
            raise StrikeError(f"bisection {search.tag} of {cell.name} left the bracket {search.low:.4g} to {search.high:.4g} C")
    for window in batch.windows:
        values = found[window.tag]
        window.low, window.high = values["low"], values["high"]
        window.aborts, window.runs = int(values["aborts"]), int(values["runs"])
        if not 0 <= window.low < window.high <= WINDOW_TOP:
            raise StrikeError(f"delay bisection {window.tag} of {cell.name} left the bracket {window.low:.4g} to {window.high:.4g} s")
    return batch


# STUDY
@dataclass
class Committed:
    """A node's committed critical charge at one corner, and the target that gave it."""
    charge: float
    nodes: tuple
    stored: int


@dataclass
class NodeResult:
    node: str
    charge: float = None        # least upsetting charge, C
    target: tuple = None        # (nodes, stored) that gave it
    confirmed: bool = False     # the committed value passed its 0.9 and 1.1 runs
    bracketed: bool = False     # the value's own 0.9 and 1.1 runs passed
    below: list = field(default_factory=list)
    above: Run = None


@dataclass
class Study:
    cell: StudyCell
    corner: str
    vdd: float
    screened: bool = False
    sensitive: list = None      # [(nodes, stored)]
    committed_sensitive: list = None
    nodes: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)
    searches: list = field(default_factory=list)
    windows: dict = field(default_factory=dict)     # node: Window
    processes: int = 0
    seconds: float = 0.0

    def plain(self, kind):
        return [run for run in self.runs if run.kind == kind]

    @property
    def transients(self):
        return len(self.runs) + sum(item.runs for item in self.searches + list(self.windows.values()))


def least(results):
    """The least charge over (charge, key) pairs; ties go to the first, so the order given decides only ties."""
    best = None
    for charge, key in results:
        if best is None or charge < best[0]:
            best = (charge, key)
    if best is None:
        raise StrikeError("no charge to pick the least of")
    return best


def screening(batch, cell):
    for nodes, stored in cell.targets():
        batch.run("screen", nodes, stored, SCREEN)
    if cell.order > 1:
        for node in cell.storage:
            for stored in (1, 0):
                batch.run("single", (node,), stored, SCREEN)
    for node in cell.drivers:
        for stored in (1, 0):
            batch.run("driver", (node,), stored, SCREEN)
    for node in cell.chains:
        for stored in (1, 0):
            batch.run("chain", (node,), stored, SCREEN, open_gate=True)
    if cell.closing:
        for node in closing_nodes(cell):
            for stored in (1, 0):
                for offset in OFFSETS:
                    batch.run("timed", (node,), stored, SCREEN, offset=offset)


def closing_nodes(cell):
    """Every storage and driver node, each once, in the order the cell gives them."""
    return tuple(dict.fromkeys(cell.storage + cell.drivers))


def bracket_runs(batch, cell, node, charge, target, sensitive):
    """Every sensitive target of the node at 0.9 of its charge must hold, and the least at 1.1 must upset."""
    below = [batch.run("below", nodes, stored, BELOW * charge) for nodes, stored in sensitive if node in nodes]
    above = batch.run("above", target[0], target[1], ABOVE * charge)
    return below, above


def bracket_holds(cell, vdd, below, above):
    if above.aborted or any(run.aborted for run in below):
        return False
    return above.upset(cell, vdd) and not any(run.upset(cell, vdd) for run in below)


def run_study(cell, corner, vdd, header, netlist, simulate, committed=None, screen=False, workers=1):
    """Screen where asked or where nothing is committed, confirm committed charges, and bisect the rest.

    committed is {"sensitive": [(nodes, stored)], "charges": {node: Committed}} for this cell and corner.
    simulate(name, text) runs one ngspice process and returns its output; each batch is split over
    up to `workers` processes at once.
    """
    committed = committed or {}
    study = Study(cell, corner, vdd, committed_sensitive=committed.get("sensitive"))
    charges = committed.get("charges", {})
    screen = screen or not study.committed_sensitive

    def execute(batch, label):
        if not len(batch):
            return batch
        parts = batch.split(workers)
        started = time.monotonic()

        def one(numbered):
            index, part = numbered
            name = f"{cell.name}_{corner}_{label}" + (f"_{index}" if len(parts) > 1 else "")
            return simulate(name, text(cell, corner, vdd, header, netlist, part))

        with ThreadPoolExecutor(max_workers=len(parts)) as executor:
            outputs = list(executor.map(one, enumerate(parts)))
        study.seconds += time.monotonic() - started
        study.processes += len(parts)
        for part, output in zip(parts, outputs):
            read(cell, part, output)
        study.runs += batch.runs
        study.searches += batch.searches
        return batch

    # SCREENING AND CONFIRMATION
    first = Batch()
    if screen:
        screening(first, cell)
    planned = {}
    if study.committed_sensitive:
        for node in cell.storage:
            if node in charges:
                value = charges[node]
                planned[node] = (value, *bracket_runs(first, cell, node, value.charge, (value.nodes, value.stored),
                                                      study.committed_sensitive))
    execute(first, "screen")
    if screen:
        study.screened = True
        study.sensitive = [(run.nodes, run.stored) for run in study.plain("screen") if not run.aborted and run.upset(cell, vdd)]
        aborted = [run for run in study.plain("screen") if run.aborted]
        if aborted:
            raise StrikeError(f"{cell.name} at {corner}: screening run {aborted[0].tag} stopped short")
    else:
        study.sensitive = list(study.committed_sensitive)
    unchanged = study.committed_sensitive is not None and sorted(study.sensitive) == sorted(study.committed_sensitive)

    for node in cell.storage:
        result = study.nodes[node] = NodeResult(node)
        if node in planned and unchanged:
            value, below, above = planned[node]
            if bracket_holds(cell, vdd, below, above):
                result.charge, result.target = value.charge, (value.nodes, value.stored)
                result.confirmed = result.bracketed = True
                result.below, result.above = below, above

    # BISECTION
    open_nodes = [node for node in cell.storage if not study.nodes[node].confirmed]
    targets = [target for target in study.sensitive if any(node in target[0] for node in open_nodes)]
    second = Batch()
    searches = {target: second.search(*target) for target in targets}
    execute(second, "search")
    third = Batch()
    pending = {}
    for node in open_nodes:
        found = [(search.high, target) for target, search in searches.items() if node in target[0] and not search.aborts]
        if not found:
            continue
        charge, target = least(found)
        charge = round(charge, 18)
        result = study.nodes[node]
        result.charge, result.target = charge, target
        pending[node] = bracket_runs(third, cell, node, charge, target, study.sensitive)
    execute(third, "bracket")
    for node, (below, above) in pending.items():
        result = study.nodes[node]
        result.below, result.above = below, above
        result.bracketed = bracket_holds(cell, vdd, below, above)

    # TWO HITS
    if study.screened and cell.order > 1:
        fourth = Batch()
        for node in cell.storage:
            result = study.nodes[node]
            if result.target is not None:
                partner, = (other for other in result.target[0] if other != node)
                study.windows[node] = fourth.window(node, partner, result.target[1])
        execute(fourth, "window")
    return study


# FIGURES
def delivered_error(study):
    """The worst distance of delivered from asked charge over every judged strike, in percent."""
    worst = 0.0
    for run in study.runs:
        if run.aborted or run.charge == 0:
            continue
        for delivered in run.values["delivered"]:
            worst = max(worst, abs(delivered - run.charge) / run.charge * 100)
    return worst


HOLDING = ("single", "driver", "chain")


def hold_error(study):
    """The worst distance of a judged node from its level over the runs that must hold, in percent of the supply.

    Runs near a critical charge are left out: they are judged at the midpoint, and one at 0.9 Q may
    still be on its way back 1 ns after the peak.
    """
    held = [worst_error(study.cell, run, study.vdd) for run in study.runs
            if run.kind in HOLDING and not run.aborted and not run.upset(study.cell, study.vdd)]
    return max(held, default=0.0) / study.vdd * 100


def upsets(study, kind):
    return sum(1 for run in study.plain(kind) if run.aborted or run.upset(study.cell, study.vdd))


def chain_figures(study):
    """Failures to follow D again, and Q's worst excursion and time on the wrong side, of open-latch chain strikes."""
    runs = study.plain("chain")
    failures = sum(1 for run in runs if run.aborted or run.upset(study.cell, study.vdd))
    excursion, wrong = 0.0, 0.0
    for run in runs:
        if run.aborted:
            continue
        level = study.cell.level("Q", run.stored, True) * study.vdd
        excursion = max(excursion, abs(run.values["qhigh"] - level), abs(run.values["qlow"] - level))
        wrong = max(wrong, run.values["qwrong"])
    return failures, excursion / study.vdd * 100, wrong


def worst_timed(study):
    """The timed run that ended furthest from its stored state, and that distance in volts; ties go to the first."""
    worst = None
    for run in study.plain("timed"):
        if run.aborted:
            continue
        error = worst_error(study.cell, run, study.vdd)
        if worst is None or error > worst[1]:
            worst = (run, error)
    if worst is None:
        raise StrikeError(f"{study.cell.name} at {study.corner}: no timed strike ran to its judging time")
    return worst


def recovery(study):
    """{node: worst recovery time in s} over the single-node strikes.

    A node that is not back within its band at the end of the run, upset or not, is given the
    whole run, which the recovery's stretch row then shows as a miss.
    """
    found = {}
    for run in study.plain("single"):
        node, = run.nodes
        if run.aborted:
            raise StrikeError(f"{study.cell.name}: the recovery run {run.tag} on {node} stopped short")
        rail = study.cell.level(node, run.stored) * study.vdd
        seconds = run.values["recovery"]
        if abs(run.values["final"] - rail) > BAND * study.vdd:
            seconds = RECOVERY_STOP - STRIKE
        found[node] = max(found.get(node, 0.0), seconds)
    return found


def figures(study, prefix=""):
    """name: value of a study, charges in fC."""
    found = {f"{prefix}delivered_error_pct": delivered_error(study),
             f"{prefix}aborted_runs": sum(run.aborted for run in study.runs) + sum(s.aborts for s in study.searches)}
    charges = []
    failures = 0
    for node, result in study.nodes.items():
        if result.charge is None:
            failures += 1
            continue
        found[f"{prefix}qcrit_{node}_fc"] = result.charge * 1e15
        charges.append((result.charge, node))
        failures += not result.bracketed
    found[f"{prefix}bracket_failures"] = failures
    found[f"{prefix}uncommitted_values"] = sum(not result.confirmed for result in study.nodes.values())
    if charges:
        found[f"{prefix}least_fc"] = least(charges)[0] * 1e15
    if study.screened:
        if study.cell.order > 1 or study.cell.drivers:
            found[f"{prefix}hold_error_pct"] = hold_error(study)
        found[f"{prefix}sensitive_targets"] = len(study.sensitive)
        found[f"{prefix}targets_changed"] = int(study.committed_sensitive is None
                                                or sorted(study.sensitive) != sorted(study.committed_sensitive))
        if study.cell.order > 1:
            found[f"{prefix}single_node_upsets"] = upsets(study, "single")
            for node, seconds in recovery(study).items():
                found[f"{prefix}recovery_{node}_ps"] = seconds * 1e12
            for node, window in study.windows.items():
                if window.aborts:
                    raise StrikeError(f"{study.cell.name}: the delay bisection of {node} stopped short {window.aborts} times")
                found[f"{prefix}two_hit_{node}_ps"] = window.high * 1e12
        if study.cell.drivers:
            found[f"{prefix}driver_node_upsets"] = upsets(study, "driver")
        if study.cell.closing:
            run, error = worst_timed(study)
            found[f"{prefix}closing_edge_upsets"] = upsets(study, "timed")
            found[f"{prefix}closing_edge_worst_offset_ps"] = run.offset * 1e12
            found[f"{prefix}closing_edge_worst_error_pct"] = error / study.vdd * 100
        if study.cell.chains:
            failures, excursion, wrong = chain_figures(study)
            found[f"{prefix}open_chain_failures"] = failures
            found[f"{prefix}open_chain_q_excursion_pct"] = excursion
            found[f"{prefix}open_chain_q_wrong_ps"] = wrong * 1e12
    return found


def report(study):
    """Readable lines of every node's charge and its bracket runs."""
    lines = [f"{study.cell.name} at {study.corner}: {study.transients} transients in {study.processes} ngspice processes, "
             f"{study.seconds:.1f} s"]
    if study.screened:
        lines.append("sensitive: " + ", ".join(target_name(*target) for target in study.sensitive))
        failed = [run for run in study.plain("timed") if run.aborted or run.upset(study.cell, study.vdd)]
        if study.cell.closing:
            lines.append(f"across the closing edge: {len(failed)} of {len(study.plain('timed'))} timed strikes upset"
                         + "".join(f"; {target_name(run.nodes, run.stored)} at {run.offset * 1e12:+.0f} ps"
                                   + " (stopped short)" * run.aborted for run in failed))
    for node, window in study.windows.items():
        lines.append(f"{node} then {window.partner} at {window.stored}: {SECOND * 1e15:g} fC upsets up to "
                     f"{window.low * 1e12:.0f} ps after {SCREEN * 1e12:g} pC, and holds from {window.high * 1e12:.0f} ps")
    for node, result in study.nodes.items():
        if result.charge is None:
            lines.append(f"{node}: no sensitive target upset at {SCREEN * 1e15:.0f} fC")
            continue
        held = sum(not run.aborted and not run.upset(study.cell, study.vdd) for run in result.below)
        upset = result.above is not None and not result.above.aborted and result.above.upset(study.cell, study.vdd)
        how = "confirmed" if result.confirmed else "bisected"
        lines.append(f"{node}: {result.charge * 1e15:.3f} fC on {target_name(*result.target)}, {how}; "
                     f"0.9 Q held on {held} of {len(result.below)}, 1.1 Q {'upset' if upset else 'did not upset'}")
    return lines
