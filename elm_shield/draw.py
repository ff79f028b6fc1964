import math

import gdsfactory as gf
from gdsfactory.technology import LayerMap

from elm_shield import template
from elm_shield.layers import ElmLayers, layer_map

_ACTIVE = False


def activate():
    """Make our own layer map the active gdsfactory PDK."""
    # The machine's PDK variable names another kit, which gdsfactory would
    # otherwise try to import as its active PDK.
    global _ACTIVE
    if not _ACTIVE:
        layers = type("ElmLayerMap", (LayerMap,), layer_map())
        gf.Pdk(name="elm_shield", layers=layers).activate()
        _ACTIVE = True


def on_grid(value):
    steps = value / template.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value} um is off the {template.GRID} um grid")
    return round(round(steps) * template.GRID, 4)


class CellDrawing:
    """A flat cell: rectangles, pins and labels on our layer map."""

    def __init__(self, name, sites):
        activate()
        self.name = name
        self.width = on_grid(sites * template.SITE_WIDTH)
        self.component = gf.Component(name=name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (on_grid(v) for v in (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty rectangle {x0} {y0} {x1} {y1} on {layer}")
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def label(self, text, x, y):
        self.component.add_label(text, position=(on_grid(x), on_grid(y)), layer=ElmLayers.Metal1_text)

    def pin(self, name, *boxes, at=None):
        """Metal1 drawing and pin shapes, with the name on Metal1 text at the first box or at `at`."""
        for box in boxes:
            self.rect(ElmLayers.Metal1, *box)
            self.rect(ElmLayers.Metal1_pin, *box)
        x0, y0, x1, y1 = boxes[0]
        self.label(name, *(at or ((x0 + x1) / 2, (y0 + y1) / 2)))

    # ROW FURNITURE
    def frame(self, nwell=True, psd=True):
        """Boundary, rails with their pins, and the NWell and pSD of the PMOS half."""
        width, height, half = self.width, template.ROW_HEIGHT, template.RAIL_WIDTH / 2
        self.rect(ElmLayers.prBoundary, 0, 0, width, height)
        self.pin("VSS", (0, -half, width, half))
        self.pin("VDD", (0, height - half, width, height + half))
        if nwell:
            self.rect(ElmLayers.NWell, 0, template.NWELL_BOTTOM, width, template.NWELL_TOP)
        if psd:
            self.rect(ElmLayers.pSD, 0, template.PSD_BOTTOM, width, template.PSD_TOP)

    # CONTACTS
    def contact_column(self, x_centre, y0, y1, count=None):
        """Contacts centred on x_centre, spread over y0..y1 at the least pitch."""
        pitch = template.CONT + template.CONT_SPACE
        room = y1 - y0
        fits = int(math.floor((room - template.CONT) / pitch + 1e-9)) + 1
        count = fits if count is None else count
        if count < 1 or count > fits:
            raise ValueError(f"{self.name}: {count} contacts do not fit in {y0}..{y1}")
        used = template.CONT + (count - 1) * pitch
        start = on_grid(round((y0 + (room - used) / 2) / template.GRID) * template.GRID)
        half = template.CONT / 2
        boxes = []
        for index in range(count):
            bottom = start + index * pitch
            self.rect(ElmLayers.Cont, x_centre - half, bottom, x_centre + half, bottom + template.CONT)
            boxes.append((x_centre - half, bottom, x_centre + half, bottom + template.CONT))
        return boxes

    def strap(self, boxes, to_y=None):
        """Metal1 over a contact column with end caps, run on to to_y (a rail) if given."""
        x0 = min(b[0] for b in boxes)
        x1 = max(b[2] for b in boxes)
        y0 = min(b[1] for b in boxes) - template.METAL1_ENDCAP
        y1 = max(b[3] for b in boxes) + template.METAL1_ENDCAP
        if to_y is not None:
            y0, y1 = min(y0, to_y), max(y1, to_y)
        self.rect(ElmLayers.Metal1, x0, y0, x1, y1)
        return (x0, y0, x1, y1)

    def write(self, path):
        self.component.write_gds(path)
        return path


# DEVICE STRIPS
GATE_PITCH = template.CONT + 2 * template.CONT_GATE_SPACE + template.GATE_LENGTH   # 0.51, contacted
COLUMN_INSET = template.CONT_ACTIV_ENCLOSURE + template.CONT / 2
LEAST_WIDTH = round(template.CONT + 2 * template.CONT_ACTIV_ENCLOSURE, 3)   # a contact with its Cnt.c enclosure


class Strip:
    """Devices of the given widths in one diffusion from `left`, gates on the contacted pitch.

    NMOS sit on the lowest NMOS Activ edge and PMOS hang from the highest PMOS
    edge. Each contact column gets up to `contacts` contacts from the rail side,
    except the columns in `bare`, inner nodes of a series stack.
    """

    def __init__(self, cell, kind, left, widths, contacts=1, bare=()):
        if kind not in ("n", "p"):
            raise ValueError(f"{cell.name}: strip kind {kind!r} is neither n nor p")
        if not widths or min(widths) < LEAST_WIDTH:
            raise ValueError(f"{cell.name}: a strip needs devices of at least {LEAST_WIDTH} um, not {widths}")
        self.kind = kind
        self.columns = [on_grid(left + COLUMN_INSET + k * GATE_PITCH) for k in range(len(widths) + 1)]
        self.gates = [on_grid(column + GATE_PITCH / 2) for column in self.columns[:-1]]
        self.right = on_grid(self.columns[-1] + COLUMN_INSET)
        half_cont, half_gate = template.CONT / 2, template.GATE_LENGTH / 2

        # DIFFUSION
        # Each device's Activ runs over both its contact columns, so where
        # neighbours differ in width the step lies on the narrow gate's side.
        for index, width in enumerate(widths):
            x0 = left if index == 0 else self.columns[index] - half_cont
            x1 = self.right if index == len(widths) - 1 else self.columns[index + 1] + half_cont
            y0, y1 = self.span(width)
            cell.rect(ElmLayers.Activ, x0, y0, x1, y1)
            cell.rect(ElmLayers.GatPoly, self.gates[index] - half_gate, y0 - template.POLY_ENDCAP,
                      self.gates[index] + half_gate, y1 + template.POLY_ENDCAP)

        # CONTACTS
        self.contacts = []
        for index, column in enumerate(self.columns):
            if index in bare:
                self.contacts.append([])
                continue
            beside = widths[max(index - 1, 0):index + 1]
            y0, y1 = self.span(min(beside))
            inner = (y0 + template.CONT_ACTIV_ENCLOSURE, y1 - template.CONT_ACTIV_ENCLOSURE)
            pitch = template.CONT + template.CONT_SPACE
            fits = int(math.floor((inner[1] - inner[0] - template.CONT) / pitch + 1e-9)) + 1
            boxes = []
            if fits < 1:
                raise ValueError(f"{cell.name}: no contact fits the {min(beside)} um device at x = {column}")
            for step in range(min(contacts, fits)):
                if kind == "n":
                    bottom = inner[0] + step * pitch
                else:
                    bottom = inner[1] - template.CONT - step * pitch
                boxes.append((column - half_cont, bottom, column + half_cont, bottom + template.CONT))
                cell.rect(ElmLayers.Cont, *boxes[-1])
            self.contacts.append(sorted(boxes, key=lambda box: box[1]))

    def span(self, width):
        if self.kind == "n":
            return template.NMOS_ACTIV_BOTTOM, on_grid(template.NMOS_ACTIV_BOTTOM + width)
        return on_grid(template.PMOS_ACTIV_TOP - width), template.PMOS_ACTIV_TOP
