import argparse
import os
import re
import sys

import klayout.db as db

from elm_shield import template
from elm_shield.layers import layer_map

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = {"TAP": "CORE WELLTAP", "FILL1": "CORE SPACER", "TIEHI": "CORE TIEHIGH", "TIELO": "CORE TIELOW"}
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(Exception):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def read_pininfo(path, cell):
    """Pin directions from the *.PININFO line of the cell's subcircuit."""
    if not os.path.isfile(path):
        raise LefError(f"{path}: schematic not found")
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].upper() == ".SUBCKT":
                inside = len(words) > 1 and words[1] == cell
            elif inside and words[0].upper() == "*.PININFO":
                pins = {}
                for item in words[1:]:
                    match = re.fullmatch(r"([^:]+):([IOB])", item)
                    if not match:
                        raise LefError(f"{path}: garbled PININFO item '{item}' of {cell}")
                    pins[match.group(1)] = DIRECTIONS[match.group(2)]
                return pins
    raise LefError(f"{path}: no PININFO line for {cell}")


def rectangles(region, dbu):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"non-rectangular shape at {box}")
            boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(boxes)


def rect_lines(boxes, indent):
    return [f"{indent}RECT {' '.join(number(v) for v in box)} ;" for box in boxes]


def macro_text(gds_path, cdl_path, name):
    if not os.path.isfile(gds_path):
        raise LefError(f"{gds_path}: layout not found")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise LefError(f"{gds_path}: unreadable GDS ({str(error).splitlines()[0]})")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell named {name}")
    layers = layer_map()
    dbu = layout.dbu

    def region(key):
        number_, datatype = layers[key]
        index = layout.find_layer(number_, datatype)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    boundary = region("prBoundary")
    if boundary.is_empty():
        raise LefError(f"{gds_path}: {name} has no prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: {name}'s prBoundary does not start at the origin")
    width, height = box.width() * dbu, box.height() * dbu

    labels = {}
    index = layout.find_layer(*layers["Metal1_text"])
    if index is not None:
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                labels.setdefault(text.string, []).append(db.Point(text.x, text.y))

    directions = read_pininfo(cdl_path, name)
    pins = region("Metal1_pin").merged()
    metal1 = region("Metal1")
    pin_shapes = {}
    for polygon in pins.each():
        owners = [label for label, points in labels.items() if any(polygon.inside(p) for p in points)]
        if len(owners) != 1:
            raise LefError(f"{gds_path}: pin shape at {polygon.bbox()} has labels {owners or 'none'}")
        pin_shapes.setdefault(owners[0], db.Region()).insert(polygon)
    missing = sorted(set(directions) - set(pin_shapes))
    if missing:
        raise LefError(f"{gds_path}: no pin shape for {', '.join(missing)}")
    extra = sorted(set(pin_shapes) - set(directions))
    if extra:
        raise LefError(f"{gds_path}: pin shapes for {', '.join(extra)}, which the schematic lacks")

    lines = [
        f"MACRO {name}",
        f"  CLASS {CLASSES.get(name, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]
    for pin in directions:
        lines += [f"  PIN {pin}", f"    DIRECTION {directions[pin]} ;", f"    USE {SUPPLIES.get(pin, 'SIGNAL')} ;"]
        if pin in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(rectangles(pin_shapes[pin], dbu), "        ")
        lines += ["    END", f"  END {pin}"]

    obstructions = []
    for key, lef_layer in (("Metal1", "Metal1"), ("Via1", "Via1"), ("Metal2", "Metal2")):
        shapes = metal1 - pins if key == "Metal1" else region(key)
        boxes = rectangles(shapes, dbu)
        if boxes:
            obstructions += [f"    LAYER {lef_layer} ;"] + rect_lines(boxes, "      ")
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def site_text():
    return "\n".join([
        f"SITE {template.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {number(template.SITE_WIDTH)} BY {number(template.ROW_HEIGHT)} ;",
        f"END {template.SITE_NAME}",
    ]) + "\n"


def write_atomic(path, text):
    partial = path + ".part"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts from the built GDS.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cdl", default="cells")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--site-only", action="store_true", help="write only the SITE file")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    first = "# Generated by elm_shield/lef.py from {}; do not edit\n"
    if not args.cells and not args.site_only:
        parser.error("name at least one cell, or --site-only")
    try:
        for name in args.cells:
            gds = os.path.join(args.gds, f"{name}.gds")
            body = macro_text(gds, os.path.join(args.cdl, f"{name}.cdl"), name)
            write_atomic(os.path.join(args.out, f"{name}.lef"),
                         first.format(f"{name}.gds and {name}.cdl") + HEADER + "\n" + body + "\nEND LIBRARY\n")
        write_atomic(os.path.join(args.out, f"{template.SITE_NAME}.lef"),
                     first.format("elm_shield/template.py") + HEADER + "\n" + site_text() + "\nEND LIBRARY\n")
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
