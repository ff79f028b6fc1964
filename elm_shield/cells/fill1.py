from elm_shield.draw import CellDrawing


def draw():
    cell = CellDrawing("FILL1", sites=1)
    cell.frame()
    return cell
