from elm_shield import template
from elm_shield.draw import CellDrawing
from elm_shield.layers import ElmLayers as L


def draw():
    cell = CellDrawing("TAP", sites=template.TAP_SITES)
    cell.frame(psd=False)
    inset, side = template.TAP_PSD_INSET, template.TAP_NTIE_SIDE

    # SUBSTRATE TIE
    cell.rect(L.pSD, inset, inset, cell.width - inset, 0.92)
    cell.rect(L.Activ, side, 0.22, cell.width - side, 0.86)
    cell.strap(cell.contact_column(cell.width / 2, 0.22, 0.86), to_y=0.0)

    # NWELL TIE
    cell.rect(L.Activ, side, 2.52, cell.width - side, template.TAP_NTIE_TOP)
    cell.strap(cell.contact_column(cell.width / 2, 2.52, template.TAP_NTIE_TOP), to_y=template.ROW_HEIGHT)
    return cell
