from elm_shield import template
from elm_shield.draw import CellDrawing
from elm_shield.layers import ElmLayers as L


def draw():
    cell = CellDrawing("INV_X1", sites=3)
    cell.frame()

    # DEVICES
    cell.rect(L.Activ, 0.315, 0.30, 1.125, 1.04)      # NMOS, w = 0.74
    cell.rect(L.Activ, 0.315, 1.94, 1.125, 3.06)      # PMOS, w = 1.12
    cell.rect(L.GatPoly, 0.655, 0.12, 0.785, 3.24)

    # INPUT
    # The gate contact sits left of the gate, under Metal2 track x = 0.24, so
    # the output strip keeps M1.b from the input pad.
    cell.rect(L.GatPoly, 0.09, 1.53, 0.785, 1.83)
    cell.rect(L.Cont, 0.16, 1.60, 0.32, 1.76)
    cell.pin("A", (0.095, 1.545, 0.445, 1.815), at=(0.24, 1.68))

    # SOURCES
    cell.strap(cell.contact_column(0.465, 0.30, 1.04), to_y=0.0)
    # The PMOS source has no contact in its lowest slot, to clear the input pad.
    cell.strap(cell.contact_column(0.465, 2.28, 2.92, count=2), to_y=template.ROW_HEIGHT)

    # OUTPUT
    low = cell.contact_column(0.975, 0.30, 1.04)
    high = cell.contact_column(0.975, 1.94, 3.06)
    bottom = low[0][1] - template.METAL1_ENDCAP
    top = high[-1][3] + template.METAL1_ENDCAP
    cell.pin("Y", (0.895, bottom, 1.055, top), (0.895, 1.575, 1.345, 1.785), at=(1.20, 1.68))
    return cell
