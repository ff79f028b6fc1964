from elm_shield.cells import dice

# DEVICE WIDTHS
CORE_N = 0.32          # MN0 to MN3, the most that a gate contact on lane A allows
CORE_P = 0.35          # MP0 to MP3, the most that a gate contact on lane F allows
CLOCK_N = 0.50         # MN10 to MN13, gated by GATE at the storage node
CLOCK_P = 0.50         # MP10 to MP13, gated by gb0 to gb3 at the storage node
DATA_N = 0.40          # MN30 to MN33, at VSS
DATA_P = 0.50          # MP30 to MP33, at VDD
GATE_INV_N = 0.30      # MN20 to MN23
GATE_INV_P = 0.30      # MP20 to MP23
FIRST_INV_N = 0.30     # MN50, MN52
FIRST_INV_P = 0.50     # MP50, MP52
OUTPUT_N = 0.74        # MN40
OUTPUT_P = 1.12        # MP40

STORAGE = ("x0", "x1", "x2", "x3")
DRIVERS = ("gb0", "gb1", "gb2", "gb3", "db0", "db2", "wn0", "wn1", "wn2", "wn3", "wp0", "wp1", "wp2", "wp3")

SITES = 37
FIRST_COLUMN = 0.46    # P+ Activ starts NW.c from the left side
ROWS = dice.ROWS
COLUMNS = 34

# PLACEMENT
# Each group of columns holds the NMOS half of one storage node (lower) and the
# PMOS half of the next (upper), so that the core NMOS of the lower node and the
# core PMOS of the upper node, which each take the other node as gate, share one
# cut poly column. A node's halves lie in neighbouring groups, and node 1 closes
# the ring from the last group to the first.
# Every writer is a clocked inverter: data device at the rail, clock device at
# the storage node, with the stack node between them (wn, wp) uncontacted by any
# wire. x1 and x3 take D, x0 and x2 an inverter of D of their own (db0, db2),
# each placed after the group that holds the PMOS half of its node.
# Gate contacts sit at strip ends, or where the neighbouring gate's poly stops
# short of the lane: the cut core column on lanes A and F, which needs core
# devices of at most 0.32 um, and the PMOS data gate on lane A, below its
# neighbour's contact on lane C.
# A strip is kind, first column, widths, nets of its contact columns and gate nets.
# A gate contact is column, lane, net, gate column and the part of a cut gate.
def data_input(node):
    return "D" if node in (1, 3) else f"db{node}"


def placement():
    strips = [
        ("n", 0, [OUTPUT_N], ["Q", "VSS"], ["x1"]),
        ("p", 0, [OUTPUT_P], ["Q", "VDD"], ["x1"]),
    ]
    contacts = [(1, "C", "x1", 0.5, "np")]
    first = 2
    for index in range(4):
        lower, upper = (1 + index) % 4, (2 + index) % 4
        low, up, gb = f"x{lower}", f"x{upper}", f"gb{upper}"
        strips += [
            ("n", first, [DATA_N, CLOCK_N, CORE_N], ["VSS", f"wn{lower}", low, "VSS"], [data_input(lower), "GATE", up]),
            ("p", first + 2, [CORE_P, CLOCK_P, DATA_P, GATE_INV_P], ["VDD", up, f"wp{upper}", "VDD", gb],
             [low, gb, data_input(upper), "GATE"]),
            ("n", first + 5, [GATE_INV_N], ["VSS", gb], ["GATE"]),
        ]
        contacts += [(first, "B", data_input(lower), first + 0.5, "n"), (first + 2, "C", "GATE", first + 1.5, "n"),
                     (first + 3, "A", up, first + 2.5, "n"), (first + 2, "F", low, first + 2.5, "p"),
                     (first + 3, "C", gb, first + 3.5, "p"), (first + 4, "A", data_input(upper), first + 4.5, "p"),
                     (first + 6, "E", "GATE", first + 5.5, "np")]
        first += 7
        if upper in (0, 2):
            strips += [("n", first, [FIRST_INV_N], ["VSS", f"db{upper}"], ["D"]),
                       ("p", first, [FIRST_INV_P], ["VDD", f"db{upper}"], ["D"])]
            contacts.append((first, "C", "D", first + 0.5, "np"))
            first += 2
    return strips, contacts


STRIPS, GATE_CONTACTS = placement()
BRIDGES = []

# PINS
# Column and lane of each input pin's Via1 landing, on the Metal2 track nearest
# the column. The routes keep Metal2 off that lane and the lanes beside it there.
PINS = {"GATE": (24, "E"), "D": (9, "C")}
OUTPUT_TRACK = 0

# ROUTES
# This table is the output of the negotiated-congestion router on the grid
# above, elm_shield/cells/dice_routes.py, and tests/test_latch_routes.py
# checks that the router still gives it word for word. Words are a Metal1 run
# along a lane ("C14-20"), a Metal1 run up a column ("20:C-E"), the same on
# Metal2 with a leading M, and a Via1 ("v15B"). The stack nodes have no route.
ROUTES = {
    "D": "A15-16 A31-32 B12-13 B16-18 B28-29 C7-12 C23-28 12:B-C 16:A-B 28:B-C 32:A-B MA3-7 MA18-23 MA30-32 MB2-3 MB15-16 MB29-30 MF13-15 M13:B-F M15:B-F M18:A-B M23:A-C M3:A-B M30:A-B M32:A-B M7:A-C v2B v7C v13B v16B v18B v23C v29B v32B",
    "GATE": "C19-20 E4-33 13:C-E 19:C-E 29:C-E 4:C-E",
    "db0": "A22-27 F26-27 26:N-A 26:F-P 27:A-B M27:B-F v27B v27F",
    "db2": "A6-11 F10-11 10:N-A 10:F-P 11:A-B M11:B-F v11B v11F",
    "gb0": "C21-22 F22-25 24:F-P MN24-25 M22:C-F M25:N-F v22C v22F v24N v25F",
    "gb1": "C30-33 33:N-C M33:C-P v33C v33P",
    "gb2": "C5-6 ME6-8 MP7-8 M6:C-E M7:E-P M8:N-E v6C v8N v8P",
    "gb3": "17:F-P MN14-17 M14:N-C M17:N-F v14C v17F v17N",
    "wn0": "",
    "wn1": "",
    "wn2": "",
    "wn3": "",
    "wp0": "",
    "wp1": "",
    "wp2": "",
    "wp3": "",
    "x0": "B21-26 F28-29 21:A-B 21:F-P MN26-29 M21:B-F M26:N-B M28:N-F v21B v21F v26B v28F v29N",
    "x1": "A3-4 B30-31 C1-3 F2-9 2:C-F 3:A-C 30:A-B 4:N-A MP9-31 M31:B-P M9:F-P v9F v30P v31B",
    "x2": "B5-10 F12-13 5:A-B MA10-13 M10:A-B M12:A-F M13:N-A M5:B-P v5B v5P v10B v12F v13N",
    "x3": "A19-20 B14-15 C15-18 F14-16 F18-20 14:A-B 14:F-P 15:B-C 19:A-B 20:N-A MC18-19 M16:C-F M18:C-F M19:B-C v16C v16F v18C v18F v19B",
}


PLAN = dice.Plan(name="DICE_LATCH_X1", sites=SITES, strips=tuple(STRIPS), gate_contacts=tuple(GATE_CONTACTS),
                 pins=PINS, routes=ROUTES, storage=STORAGE, drivers=DRIVERS, bridges=tuple(BRIDGES),
                 output_track=OUTPUT_TRACK, first_column=FIRST_COLUMN, columns=COLUMNS, pin_clearance="lanes")


def column_x(column):
    return PLAN.column_x(column)


def row_y(row):
    return PLAN.row_y(row)


def draw():
    cell = dice.draw(PLAN)
    return cell
