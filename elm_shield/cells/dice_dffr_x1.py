from elm_shield.cells import dice

# DEVICE WIDTHS
CORE_N = 0.50          # MNm0 to MNs3
CORE_P = 0.50          # MPm0 to MPs3
CLOCK_N = 0.50         # MNWC, MNSC
CLOCK_P = 0.50         # MPWC, MPSC
DATA_N = 0.40          # MNWD0, MNWD2, MNSD
DATA_P = 0.50          # MPWD, MPSD, MPWR
NAND_SERIES_N = 0.60   # MNWD1, MNWR1, MNWD3, MNWR3
NAND_N = 0.40          # MNND, MNNR
NAND_P = 0.30          # MPND, MPNR
CUT_N = 0.50           # MNCm1, MNCm3, MNCs1, MNCs3
FORCE_P = 0.30         # MPFm1, MPFm3, MPFs1, MPFs3
CLOCK_INV_N = 0.30     # MNIM0 to MNIS3
CLOCK_INV_P = 0.40     # MPIM0 to MPIS3
OUTPUT_N = 0.74        # MNQ
OUTPUT_P = 1.12        # MPQ

STORAGE = ("m0", "m1", "m2", "m3", "s0", "s1", "s2", "s3")
DRIVERS = ("cm0", "cm1", "cm2", "cm3", "cs0", "cs1", "cs2", "cs3", "nd0", "nd2")

SITES = 87
COLUMNS = 81

# PLACEMENT
# Each storage node has a block of columns of its own, with its NMOS below and
# its PMOS above, so its drains share columns and every other node's drains lie
# at least four columns (1.66 um) away along the row. A block starts with the
# CLK inverter of its writer (cm for a master node, cs for a slave node), whose
# gate is contacted on its supply column. Gates with one net on both halves run
# through as one poly. The core and clock gates are cut, their NMOS part
# contacted on lane B and their PMOS part on lane E. A poly contact on its gate
# owns one column beside it, and the column on its other side is too close to
# its Metal1 for another net. Each storage node, CLK inverter output and NAND
# output joins its NMOS and PMOS drains through a poly jumper in an empty column
# after its strip, so that neither metal is blocked there.
SLAVE_SOURCE = {0: "m1", 1: "m0", 2: "m3", 3: "m2"}
SPACING = 0            # empty columns after each slave block, for wires only
MASTER_SPACING = 0     # and after each master block
ORDER = (("s", 0), ("s", 2), ("s", 1), ("s", 3), ("m", 0), ("m", 1), ("m", 3), ("m", 2))


def on_gate(column, lane, net, gate, part):
    return dice.GateContact(column, lane, net, gate, part, on_gate=True)


def side(column, lane, net, gate, part):
    return dice.GateContact(column, lane, net, gate, part)


def clock_inverter(b, output):
    strips = [("n", b, [CLOCK_INV_N], ["VSS", output], ["CLK"]), ("p", b, [CLOCK_INV_P], ["VDD", output], ["CLK"])]
    return strips, [side(b, "C", "CLK", b + 0.5, "np")], [(b + 2, output)]


def slave_block(b, node):
    s, up, down, source = f"s{node}", f"s{(node - 1) % 4}", f"s{(node + 1) % 4}", SLAVE_SOURCE[node]
    clock = f"cs{node}"
    strips, contacts, jumpers = clock_inverter(b, clock)
    contacts += [side(b + 3, "B", source, b + 3.5, "np"),
                 on_gate(b + 4, "B", "CLK", b + 4.5, "n"), on_gate(b + 4, "E", clock, b + 4.5, "p")]
    if node in (1, 3):
        strips += [("n", b + 3, [DATA_N, CLOCK_N, CORE_N, CUT_N], ["VSS", f"swn{node}", s, f"sr{node}", "VSS"],
                    [source, "CLK", down, "RESET_B"], (1, 3)),
                   ("p", b + 3, [DATA_P, CLOCK_P, CORE_P, FORCE_P], ["VDD", f"swp{node}", s, "VDD", s],
                    [source, clock, up, "RESET_B"], (1,))]
        contacts += [on_gate(b + 6, "B", down, b + 5.5, "n"), on_gate(b + 6, "E", up, b + 5.5, "p"),
                     side(b + 7, "E", "RESET_B", b + 6.5, "np")]
        return strips, contacts, jumpers + [(b + 8, s)], 9
    strips += [("n", b + 3, [DATA_N, CLOCK_N, CORE_N], ["VSS", f"swn{node}", s, "VSS"], [source, "CLK", down], (1,)),
               ("p", b + 3, [DATA_P, CLOCK_P, CORE_P], ["VDD", f"swp{node}", s, "VDD"], [source, clock, up], (1,))]
    contacts += [side(b + 6, "B", down, b + 5.5, "n"), side(b + 6, "E", up, b + 5.5, "p")]
    return strips, contacts, jumpers + [(b + 7, s)], 8


def master_block(b, node):
    m, up, down = f"m{node}", f"m{(node - 1) % 4}", f"m{(node + 1) % 4}"
    clock = f"cm{node}"
    strips, contacts, jumpers = clock_inverter(b, clock)
    if node in (0, 2):
        nd = f"nd{node}"
        f = b + 3
        w = f + 4
        strips += [("n", f, [NAND_N, NAND_N], [nd, f"ndn{node}", "VSS"], ["RESET_B", "D"], (1,)),
                   ("p", f, [NAND_P, NAND_P], ["VDD", nd, "VDD"], ["RESET_B", "D"]),
                   ("n", w, [DATA_N, CLOCK_N, CORE_N], ["VSS", f"mwn{node}", m, "VSS"], [nd, clock, down], (1,)),
                   ("p", w, [DATA_P, CLOCK_P, CORE_P], ["VDD", f"mwp{node}", m, "VDD"], [nd, "CLK", up], (1,))]
        contacts += [side(f, "E", "RESET_B", f + 0.5, "np"), side(f + 2, "B", "D", f + 1.5, "np"),
                     side(w, "E", nd, w + 0.5, "np"),
                     on_gate(w + 1, "B", clock, w + 1.5, "n"), on_gate(w + 1, "E", "CLK", w + 1.5, "p"),
                     side(w + 3, "B", down, w + 2.5, "n"), side(w + 3, "E", up, w + 2.5, "p")]
        return strips, contacts, jumpers + [(f + 3, nd), (w + 4, m)], 12
    mwp = f"mwp{node}"
    f = b + 3
    # D drives the data devices at the rails, so that its contact sits at the
    # strip's end; RESET_B's inner gate takes lane C.
    strips += [("n", f, [NAND_SERIES_N, NAND_SERIES_N, CLOCK_N, CORE_N, CUT_N],
                ["VSS", f"mwr{node}", f"mwn{node}", m, f"mr{node}", "VSS"], ["D", "RESET_B", clock, down, "RESET_B"], (1, 2, 4)),
               ("p", f, [DATA_P, DATA_P, CLOCK_P, CORE_P, FORCE_P], [mwp, "VDD", mwp, m, "VDD", m],
                ["D", "RESET_B", "CLK", up, "RESET_B"], ())]
    contacts += [side(f, "B", "D", f + 0.5, "np"), on_gate(f + 2, "C", "RESET_B", f + 1.5, "np"),
                 on_gate(f + 2, "B", clock, f + 2.5, "n"), on_gate(f + 2, "E", "CLK", f + 2.5, "p"),
                 on_gate(f + 4, "B", down, f + 3.5, "n"), on_gate(f + 4, "E", up, f + 3.5, "p"),
                 side(f + 5, "E", "RESET_B", f + 4.5, "np")]
    return strips, contacts, jumpers + [(f + 6, m)], 10


def placement():
    strips = [("n", 0, [OUTPUT_N], ["Q", "VSS"], ["s1"]),
              ("p", 0, [OUTPUT_P], ["Q", "VDD"], ["s1"])]
    contacts = [side(1, "C", "s1", 0.5, "np")]
    jumpers = []
    first = 2
    for latch, node in ORDER:
        more, touches, links, width = (slave_block if latch == "s" else master_block)(first, node)
        strips += more
        contacts += touches
        jumpers += links
        first += width + (SPACING if latch == "s" else MASTER_SPACING)
    return strips, contacts, jumpers


STRIPS, GATE_CONTACTS, JUMPERS = placement()

# ROUTING GRID
# The NMOS drain row sits 20 nm below the drain contacts' centres, 0.41 um
# from lane A, so that Metal2 of two nets may run on both.
ROWS = dict(dice.ROWS, N=0.43)

# PINS
# Column and lane of each input pin's Via1 landing, where a column lies within
# 0.1 um of a Metal2 track.
PINS = {"CLK": (9, "C"), "D": (73, "B"), "RESET_B": (71, "E")}

# ROUTES
# None yet: on this placement the router still leaves grid points shared after
# its rounds (doc/cells.md), so the cell is not in the library.
ROUTES = {}

PLAN = dice.Plan(name="DICE_DFFR_X1", sites=SITES, strips=tuple(STRIPS), gate_contacts=tuple(GATE_CONTACTS),
                 pins=PINS, routes=ROUTES, storage=STORAGE, drivers=DRIVERS, jumpers=tuple(JUMPERS), columns=COLUMNS,
                 pin_clearance="track", rows=ROWS)


def draw():
    return dice.draw(PLAN)
