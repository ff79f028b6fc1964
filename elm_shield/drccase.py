import argparse
import os
import sys

import klayout.db as db

from elm_shield import template
from elm_shield.layers import layer_map

ROW_CELLS = ["TAP", "FILL1", "FILL1", "FILL1", "INV_X1", "FILL1", "FILL1", "FILL1", "TAP"]
VIA_COLUMNS = [2, 6]            # the middle filler of each group of three
WIRE_WIDTH = 0.16
VIA = 0.19
METAL2_WIDTH = 0.20
METAL2_ENDCAP = 0.05


def track_via_rows(gds_folder, out_path):
    """Three abutted rows (mirrored below, upright, mirrored above) with Via1 pads on Metal1 tracks 1 and 7."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TRACK_VIAS")
    masters = {}
    for name in sorted(set(ROW_CELLS)):
        path = os.path.join(gds_folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path}: layout not found")
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        masters[name] = cell

    layers = {key: layout.layer(*value) for key, value in layer_map().items()}
    height = template.ROW_HEIGHT

    def um(value):
        return int(round(value / layout.dbu))

    def box(key, x0, y0, x1, y1):
        top.shapes(layers[key]).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    # Row r sits at y = r * height; odd rows are mirrored, as a placer flips them.
    for row in (-1, 0, 1):
        mirrored = row % 2 != 0
        origin_y = (row + 1) * height if mirrored else row * height
        x = 0.0
        columns = []
        for name in ROW_CELLS:
            trans = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0, um(x), um(origin_y))
            top.insert(db.CellInstArray(masters[name].cell_index(), trans))
            columns.append(x)
            x += masters[name].bbox().width() * layout.dbu if name != "TAP" else template.TAP_SITES * template.SITE_WIDTH

        # TRACK VIAS
        for column in VIA_COLUMNS:
            left = columns[column - 1]
            centre = columns[column] + template.METAL2_OFFSET
            right = columns[column + 1] + template.SITE_WIDTH
            tracks = [template.metal1_track(1), template.metal1_track(7)]
            ys = [origin_y - t if mirrored else origin_y + t for t in tracks]
            for y in ys:
                box("Metal1", left + template.METAL1_SIDE, y - WIRE_WIDTH / 2, right - template.METAL1_SIDE, y + WIRE_WIDTH / 2)
                box("Metal1", centre - template.VIA1_PAD_LONG / 2, y - template.VIA1_PAD_SHORT / 2,
                    centre + template.VIA1_PAD_LONG / 2, y + template.VIA1_PAD_SHORT / 2)
                box("Via1", centre - VIA / 2, y - VIA / 2, centre + VIA / 2, y + VIA / 2)
            low, high = min(ys) - VIA / 2 - METAL2_ENDCAP, max(ys) + VIA / 2 + METAL2_ENDCAP
            box("Metal2", centre - METAL2_WIDTH / 2, low, centre + METAL2_WIDTH / 2, high)

    partial = out_path + ".part.gds"
    layout.write(partial)
    os.replace(partial, out_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the template's DRC test structures.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/drc/track_vias.gds")
    args = parser.parse_args(argv)
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    try:
        track_via_rows(args.gds, args.out)
    except (FileNotFoundError, RuntimeError) as error:
        print(f"drccase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
