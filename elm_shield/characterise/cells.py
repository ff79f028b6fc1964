import itertools
import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    kind: str = "combinational"    # Liberty timing_type
    state: tuple = ()              # (pin, level) pairs held through every run
    follows: str = ""              # the output's function in that state, where the cell's own is a stored value

    @property
    def edges(self):
        """The output edges the arc has: a clear only falls, a preset only rises."""
        return {"clear": ("fall",), "preset": ("rise",)}.get(self.kind, ("rise", "fall"))


@dataclass(frozen=True)
class Flop:
    """A rising-edge flip-flop built of two DICE latches.

    Each latch stores a bit as its nodes 0 and 2 at the bit and 1 and 3 at its inverse, and the output
    follows the slave. The master is open while the clock is low.
    """
    data: str
    clock: str
    clear: str = ""                # active-low asynchronous clear
    master: tuple = ()             # storage nodes 0 to 3
    slave: tuple = ()
    held: tuple = ()               # (pin, level) of every other input, held through every run

    def levels(self, nodes, bit):
        return tuple((node, bit if number % 2 == 0 else 1 - bit) for number, node in enumerate(nodes))

    def storage(self, master, slave):
        """(node, 0 or 1) of every storage node, with the master holding one bit and the slave another."""
        return self.levels(self.master, master) + self.levels(self.slave, slave)


@dataclass(frozen=True)
class CellModel:
    name: str
    role: str                      # logic, tie, tap or filler
    kit: str = ""                  # kit cell whose index ranges and settling times we start from
    inputs: tuple = ()
    functions: tuple = ()          # (output, Liberty function) pairs
    arcs: tuple = ()
    footprint: str = ""
    latch: tuple = ()              # (data, enable) of a latch that is open while enable is high
    flop: Flop = None

    @property
    def outputs(self):
        return tuple(output for output, _ in self.functions)

    def function(self, output):
        return dict(self.functions)[output]

    def arc_function(self, arc):
        return arc.follows or self.function(arc.pin)


# LIBRARY
CELLS = {
    "INV_X1": CellModel("INV_X1", "logic", kit="sg13g2_inv_1", inputs=("A",), functions=(("Y", "!A"),),
                        arcs=(Arc("A", "Y", "negative_unate"),), footprint="inv"),
    "BUF_X2": CellModel("BUF_X2", "logic", kit="sg13g2_buf_2", inputs=("A",), functions=(("X", "A"),),
                        arcs=(Arc("A", "X", "positive_unate"),), footprint="buf"),
    "DICE_LATCH_X1": CellModel("DICE_LATCH_X1", "latch", kit="sg13g2_dlhq_1", inputs=("D", "GATE"), functions=(("Q", "IQ"),),
                               arcs=(Arc("D", "Q", "positive_unate", state=(("GATE", 1),), follows="D"),
                                     Arc("GATE", "Q", "non_unate", kind="rising_edge")),
                               footprint="dice_latch", latch=("D", "GATE")),
    "DICE_DFFR_X1": CellModel("DICE_DFFR_X1", "flop", kit="sg13g2_dfrbpq_1", inputs=("CLK", "D", "RESET_B"),
                              functions=(("Q", "IQ"),),
                              arcs=(Arc("CLK", "Q", "non_unate", kind="rising_edge"),
                                    Arc("RESET_B", "Q", "positive_unate", kind="clear")),
                              footprint="dice_dffr",
                              flop=Flop("D", "CLK", "RESET_B", ("m0", "m1", "m2", "m3"), ("s0", "s1", "s2", "s3"))),
    "TIEHI": CellModel("TIEHI", "tie", kit="sg13g2_tiehi", functions=(("L_HI", "1"),), footprint="tiehi"),
    "TIELO": CellModel("TIELO", "tie", kit="sg13g2_tielo", functions=(("L_LO", "0"),), footprint="tielo"),
    "TAP": CellModel("TAP", "tap"),
    "FILL1": CellModel("FILL1", "filler"),
}

# KIT CELLS
# Characterised like our own, for signoff's reference check of the characteriser against the kit's Liberty.
KIT_CELLS = {
    "sg13g2_inv_1": CellModel("sg13g2_inv_1", "logic", kit="sg13g2_inv_1", inputs=("A",), functions=(("Y", "!A"),),
                              arcs=(Arc("A", "Y", "negative_unate"),)),
    "sg13g2_buf_2": CellModel("sg13g2_buf_2", "logic", kit="sg13g2_buf_2", inputs=("A",), functions=(("X", "A"),),
                              arcs=(Arc("A", "X", "positive_unate"),)),
}


def model(name):
    found = CELLS.get(name) or KIT_CELLS.get(name)
    if found is None:
        raise KeyError(f"{name} is not a cell of the library or a kit cell we characterise")
    return found


# FUNCTIONS
OPERATORS = [(r"!", " not "), (r"&", " and "), (r"\*", " and "), (r"\|", " or "), (r"\+", " or "), (r"\^", " ^ ")]


def evaluate(function, levels):
    """The value (0 or 1) of a Liberty function for {pin: 0 or 1}."""
    text = function
    for pattern, replacement in OPERATORS:
        text = re.sub(pattern, replacement, text)
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"not", "and", "or"}
    unknown = names - set(levels)
    if unknown:
        raise ValueError(f"{function} names {', '.join(sorted(unknown))}, which have no level")
    scope = {name: bool(levels[name]) for name in names}
    return int(bool(eval(text, {"__builtins__": {}}, scope)))


def side_states(cell, arc):
    """Every level of the other inputs under which a rise of arc.related moves arc.pin as arc.sense says."""
    if arc.state:
        return [dict(arc.state)]
    others = [pin for pin in cell.inputs if pin != arc.related]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = evaluate(cell.arc_function(arc), state | {arc.related: 0})
        high = evaluate(cell.arc_function(arc), state | {arc.related: 1})
        if (low, high) == ((0, 1) if arc.sense == "positive_unate" else (1, 0)):
            found.append(state)
    if not found:
        raise ValueError(f"{cell.name}: no state lets {arc.related} move {arc.pin} as {arc.sense}")
    return found


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())
