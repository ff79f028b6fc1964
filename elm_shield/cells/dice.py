import math
from dataclasses import dataclass, field

from elm_shield import template
from elm_shield.draw import COLUMN_INSET, GATE_PITCH, CellDrawing, Strip
from elm_shield.layers import ElmLayers as L

# VIAS AND METAL
VIA = 0.19
VIA_PAD_LONG = 0.29    # Via1 landing with end caps on one axis
VIA_PAD_SHORT = 0.21
METAL1_SPACE = 0.18
METAL2_WIDTH = 0.20
METAL2_SPACE = 0.21
LANDING = 0.31         # a Via1 landing with no wire, 0.096 um2
LONE_AREA = 0.092      # M1.d, 0.09 um2, with some margin

# ROUTING GRID
# Wires run on lanes between contact columns: Metal1 mostly across, Metal2
# mostly up, with Via1 and gate contacts only where a column meets a lane.
# Rows N and P are the drain contacts.
ROWS = {"N": 0.45, "A": 0.84, "B": 1.26, "C": 1.68, "E": 2.10, "F": 2.52, "P": 2.94}
CONTACT_ROWS = ("N", "P")
SUPPLIES = ("VSS", "VDD")


@dataclass(frozen=True)
class GateContact:
    """A poly contact on a lane, joined to the gate between two columns.

    A side contact sits on its column, where the neighbouring gate's poly stops
    short of the lane. A contact on the gate sits over the gate itself, clear of
    both neighbours, with a Metal1 bar to its column.
    """
    column: int
    lane: str
    net: str
    gate: float
    part: str              # n, p or np: the strips whose gate it contacts
    on_gate: bool = False


@dataclass(frozen=True)
class Plan:
    """Placement and routing of a DICE cell on the lane grid.

    A strip is kind, first column, device widths, nets of its contact columns,
    gate nets, and the columns (counted from the strip's first) left without a
    contact, where a series stack has no other connection. The output strip
    stands at column 0 with two contacts a column.
    """
    name: str
    sites: int
    strips: tuple
    gate_contacts: tuple
    pins: dict             # input pin: (column, lane) of its Via1 landing
    routes: dict
    storage: tuple
    drivers: tuple
    bridges: tuple = ()
    jumpers: tuple = ()    # (column, net): a poly wire from lane A to lane F in an empty column
    output: str = "Q"
    output_track: int = 0
    first_column: float = 0.46     # P+ Activ starts NW.c from the left side
    columns: int = 0
    # Metal2 kept off each pin's landing: "lanes" keeps it off the landing's column
    # and the lanes beside it; "track" keeps the pin's Metal2 track clear for a
    # track pitch above and below the landing.
    pin_clearance: str = "lanes"
    rows: dict = field(default_factory=lambda: dict(ROWS))
    seed: int = 15         # of the router's net order; another seed gives another table

    def column_x(self, column):
        return round(self.first_column + column * GATE_PITCH, 3)

    def row_y(self, row):
        return self.rows[row]

    def drain_row_close(self):
        """True where Metal2 on the NMOS drain row and on lane A would be too close for two nets."""
        return self.rows["A"] - self.rows["N"] < METAL2_WIDTH + METAL2_SPACE - 1e-9

    def contacts(self):
        return [contact if isinstance(contact, GateContact) else GateContact(*contact) for contact in self.gate_contacts]

    def pin_track(self, net):
        column, row = self.pins[net]
        return min((template.metal2_track(k) for k in range(2 * self.sites)), key=lambda t: abs(t - self.column_x(column)))

    def pin_windows(self):
        """{pin: (x0, y0, x1, y1)} that the cell's own Metal2 must not enter, for pin_clearance "track"."""
        windows = {}
        for net, (column, row) in self.pins.items():
            track, y = self.pin_track(net), self.row_y(row)
            half = METAL2_WIDTH / 2 + METAL2_SPACE
            windows[net] = (track - half, y - template.METAL2_PITCH, track + half, y + template.METAL2_PITCH)
        return windows


def strip_parts(strip):
    kind, first, widths, nets, gates = strip[:5]
    bare = tuple(strip[5]) if len(strip) > 5 else ()
    return kind, first, widths, nets, gates, bare


def parse(word):
    """Layer, start and end grid points of a route word, or the point of a via."""
    if word.startswith("v"):
        return "via", (int(word[1:-1]), word[-1]), None
    layer = L.Metal2 if word.startswith("M") else L.Metal1
    body = word[1:] if layer == L.Metal2 else word
    if ":" in body:
        column, rows = body.split(":")
        first, last = rows.split("-")
        return layer, (int(column), first), (int(column), last)
    first, last = body[1:].split("-")
    return layer, (int(first), body[0]), (int(last), body[0])


def on_grid_up(value):
    return round(math.ceil(value / template.GRID - 1e-6) * template.GRID, 4)


def grid_points(plan, start, end):
    """Every grid point on a straight run."""
    if start[0] == end[0]:
        rows = list(plan.rows)
        first, last = sorted((rows.index(start[1]), rows.index(end[1])))
        return {(start[0], row) for row in rows[first:last + 1]}
    first, last = sorted((start[0], end[0]))
    return {(column, start[1]) for column in range(first, last + 1)}


def draw(plan):
    cell = CellDrawing(plan.name, sites=plan.sites)
    cell.frame()
    column_x, row_y = plan.column_x, plan.row_y
    half_cont = template.CONT / 2
    half_gate = template.GATE_LENGTH / 2
    pad = half_cont + template.CONT_POLY_ENCLOSURE

    # DEVICES
    strips, drain_contacts = {}, {}
    for strip in plan.strips:
        kind, first, widths, nets, gates, bare = strip_parts(strip)
        contacts = 2 if nets[0] == plan.output else 1
        drawn = Strip(cell, kind, column_x(first) - COLUMN_INSET, widths, contacts=contacts, bare=bare)
        strips[(kind, first)] = drawn
        for index, net in enumerate(nets):
            if index in bare:
                continue
            boxes = drawn.contacts[index]
            drain_contacts.setdefault(net, boxes[0])
            if net in SUPPLIES:
                cell.strap(boxes, to_y=0.0 if net == "VSS" else template.ROW_HEIGHT)
            elif net != plan.output:
                # Drain pads take their end caps across the column, which keeps
                # them M1.b clear of the rail.
                for box in boxes:
                    cell.rect(L.Metal1, box[0] - template.METAL1_ENDCAP, box[1], box[2] + template.METAL1_ENDCAP, box[3])

    # GATES
    for contact in plan.contacts():
        x, y, gate_x = column_x(contact.column), row_y(contact.lane), column_x(contact.gate)
        low = template.NMOS_ACTIV_BOTTOM if "n" in contact.part else y - pad
        high = template.PMOS_ACTIV_TOP if "p" in contact.part else y + pad
        cell.rect(L.GatPoly, gate_x - half_gate, min(low, y - pad), gate_x + half_gate, max(high, y + pad))
        if contact.on_gate:
            cell.rect(L.GatPoly, gate_x - pad, y - pad, gate_x + pad, y + pad)
            cell.rect(L.Cont, gate_x - half_cont, y - half_cont, gate_x + half_cont, y + half_cont)
            if x < gate_x:
                cell.rect(L.Metal1, x - half_cont, y - half_cont, gate_x + half_cont + template.METAL1_ENDCAP, y + half_cont)
            else:
                cell.rect(L.Metal1, gate_x - half_cont - template.METAL1_ENDCAP, y - half_cont, x + half_cont, y + half_cont)
            continue
        cell.rect(L.GatPoly, min(x - pad, gate_x - half_gate), y - pad, max(x + pad, gate_x + half_gate), y + pad)
        cell.rect(L.Cont, x - half_cont, y - half_cont, x + half_cont, y + half_cont)
        cell.rect(L.Metal1, x - half_cont - template.METAL1_ENDCAP, y - half_cont,
                  x + half_cont + template.METAL1_ENDCAP, y + half_cont)

    # BRIDGES
    for first, last, row in plan.bridges:
        cell.rect(L.Metal1, column_x(first) - half_cont, row_y(row) - half_cont,
                  column_x(last) + half_cont, row_y(row) + half_cont)

    # JUMPERS
    # A node that joins its NMOS and PMOS drains crosses the lanes in poly, so
    # that both metals stay free for the wires that pass it.
    for column, net in plan.jumpers:
        x, low, high = column_x(column), row_y("A"), row_y("F")
        cell.rect(L.GatPoly, x - half_gate, low, x + half_gate, high)
        for y in (low, high):
            cell.rect(L.GatPoly, x - pad, y - pad, x + pad, y + pad)
            cell.rect(L.Cont, x - half_cont, y - half_cont, x + half_cont, y + half_cont)
            cell.rect(L.Metal1, x - half_cont - template.METAL1_ENDCAP, y - half_cont,
                      x + half_cont + template.METAL1_ENDCAP, y + half_cont)

    # WIRING
    taken = {(contact.column, contact.lane) for contact in plan.contacts()}
    taken |= {(column, lane) for column, net in plan.jumpers for lane in ("A", "F")}
    vias, lone = set(), set()
    for words in plan.routes.values():
        for word in words.split():
            layer, start, end = parse(word)
            if layer == L.Metal1:
                taken |= grid_points(plan, start, end)
            elif layer == "via":
                vias.add(start)

    # Metal2 columns are as wide as a via landing, so a landing never leaves a
    # notch beside a wire. A via whose Metal1 carries no wire gets a landing
    # large enough for M1.d.
    for net, words in plan.routes.items():
        wired = set()
        for word in words.split():
            layer, start, end = parse(word)
            if layer == L.Metal1:
                wired |= grid_points(plan, start, end)
        wired |= {(column, row) for first, last, row in plan.bridges for column in (first, last)}
        wired |= {(contact.column, contact.lane) for contact in plan.contacts() if contact.on_gate}
        wired |= {(column, lane) for column, other in plan.jumpers if other == net for lane in ("A", "F")}
        metal2 = set()
        for word in words.split():
            layer, start, end = parse(word)
            if layer == "via":
                x, y = column_x(start[0]), row_y(start[1])
                cell.rect(L.Via1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                cell.rect(L.Metal2, x - VIA_PAD_LONG / 2, y - METAL2_WIDTH / 2, x + VIA_PAD_LONG / 2, y + METAL2_WIDTH / 2)
                if start in wired:
                    cell.rect(L.Metal1, x - VIA_PAD_LONG / 2, y - VIA_PAD_SHORT / 2, x + VIA_PAD_LONG / 2, y + VIA_PAD_SHORT / 2)
                elif start[1] in CONTACT_ROWS:
                    lone.add(start)
                elif start[1] in ("A", "F"):
                    # Next to a contact row the landing grows toward the middle
                    # of the cell, over a lane that is empty in this column.
                    inward = 1 if start[1] == "A" else -1
                    lane = list(plan.rows)[list(plan.rows).index(start[1]) + inward]
                    if (start[0], lane) in taken:
                        raise ValueError(f"{net}: no room for the Via1 landing at {start[0]} {start[1]}")
                    edge = y - inward * VIA_PAD_SHORT / 2
                    cell.rect(L.Metal1, x - VIA_PAD_LONG / 2, min(edge, edge + inward * LANDING),
                              x + VIA_PAD_LONG / 2, max(edge, edge + inward * LANDING))
                else:
                    cell.rect(L.Metal1, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
                continue
            if layer == L.Metal2:
                metal2 |= grid_points(plan, start, end)
            x0, x1 = sorted((column_x(start[0]), column_x(end[0])))
            y0, y1 = sorted((row_y(start[1]), row_y(end[1])))
            if layer == L.Metal1:
                cell.rect(layer, x0 - half_cont, y0 - half_cont, x1 + half_cont, y1 + half_cont)
            elif x0 == x1:
                cell.rect(layer, x0 - VIA_PAD_LONG / 2, y0 - METAL2_WIDTH / 2, x1 + VIA_PAD_LONG / 2, y1 + METAL2_WIDTH / 2)
            else:
                cell.rect(layer, x0 - METAL2_WIDTH / 2, y0 - METAL2_WIDTH / 2, x1 + METAL2_WIDTH / 2, y1 + METAL2_WIDTH / 2)
        # Metal2 of one net on rows N and A of a column closes the 0.19 um gap between them.
        for column, row in metal2:
            if plan.drain_row_close() and row == "N" and (column, "A") in metal2:
                x = column_x(column)
                cell.rect(L.Metal2, x - VIA_PAD_LONG / 2, row_y("N"), x + VIA_PAD_LONG / 2, row_y("A"))

    # LONE DRAIN LANDINGS
    # A Via1 on a drain contact with no Metal1 wire needs M1.d's area, and so does
    # the contact of a stack node, which has no route at all. Its landing runs up
    # the column when the lane beside the contact row is empty there, and
    # otherwise widens, leaning away from its neighbours.
    drains = {}
    for strip in plan.strips:
        kind, first, widths, nets, gates, bare = strip_parts(strip)
        for index, net in enumerate(nets):
            if index not in bare:
                drains[(first + index, "N" if kind == "n" else "P")] = net
    lone |= {point for point, net in drains.items() if net in plan.routes and not plan.routes[net]}
    for column, row in sorted(lone):
        x = column_x(column)
        lane, inward = ("A", 1) if row == "N" else ("F", -1)
        rail = template.RAIL_WIDTH / 2 + METAL1_SPACE
        rail = rail if row == "N" else template.ROW_HEIGHT - rail
        if (column, lane) not in taken:
            inner, left, right = row_y(lane) + inward * half_cont, x - VIA_PAD_LONG / 2, x + VIA_PAD_LONG / 2
        else:
            half = VIA_PAD_SHORT / 2 if (column, lane) in vias else half_cont
            inner = row_y(lane) - inward * (half + METAL1_SPACE)
            area_width = 2 * on_grid_up(LONE_AREA / abs(inner - rail) / 2)
            rooms = []
            for step in (-1, 1):
                beside = (column + step, row)
                if beside in lone:
                    rooms.append((GATE_PITCH - METAL1_SPACE) / 2)
                    continue
                net = drains.get(beside)
                if net is None:
                    half = 0.0
                elif beside in vias:
                    half = VIA_PAD_LONG / 2
                else:
                    half = half_cont if net in SUPPLIES else half_cont + template.METAL1_ENDCAP
                rooms.append(GATE_PITCH - METAL1_SPACE - half)
            if area_width > sum(rooms):
                raise ValueError(f"no room for the Via1 landing on the drain at {column} {row}")
            left = x - min(rooms[0], max(area_width / 2, area_width - rooms[1]))
            right = left + area_width
        cell.rect(L.Metal1, left, min(rail, inner), right, max(rail, inner))

    # OUTPUT
    bottom = strips[("n", 0)].contacts[0][0][1] - template.METAL1_ENDCAP
    top = strips[("p", 0)].contacts[0][-1][3]
    x, y = column_x(0), row_y("C")
    cap = half_cont + template.METAL1_ENDCAP
    cell.pin(plan.output, (x - half_cont, bottom, x + half_cont, top), (x - cap, top - template.CONT, x + cap, top),
             (0.095, y - VIA_PAD_SHORT / 2, x + half_cont, y + VIA_PAD_SHORT / 2), at=(template.metal2_track(plan.output_track), y))

    # INPUTS
    for net, (column, row) in plan.pins.items():
        track, y = plan.pin_track(net), row_y(row)
        cell.pin(net, (track - VIA_PAD_LONG / 2, y - VIA_PAD_SHORT / 2, track + VIA_PAD_LONG / 2, y + VIA_PAD_SHORT / 2),
                 at=(track, y))

    # STORAGE NODES
    # Each storage net is named by a text on its first Metal1 run, with no pin shape.
    for net in plan.storage:
        layer, start, end = next(parse(word) for word in plan.routes[net].split() if parse(word)[0] == L.Metal1)
        cell.label(net, column_x(start[0]), row_y(start[1]))

    # DRIVER NODES
    # Drivers are named the same way on their first drain contact, so that the
    # hardening study can strike them.
    for net in plan.drivers:
        x0, y0, x1, y1 = drain_contacts[net]
        cell.label(net, (x0 + x1) / 2, (y0 + y1) / 2)
    return cell
