import argparse
import os
import sys

from elm_shield import cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's GDS from its source.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("names", nargs="*", default=cells.CELLS)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for name in args.names:
        if name not in cells.CELLS:
            print(f"{name}: not a cell of the library", file=sys.stderr)
            return 1
        path = os.path.join(args.out, f"{name}.gds")
        partial = path + ".part.gds"
        try:
            cells.build(name).write(partial)
        except ValueError as error:
            print(f"elm_shield/cells/{name.lower()}.py: {error}", file=sys.stderr)
            return 1
        os.replace(partial, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
