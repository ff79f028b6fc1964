import argparse
import os
import sys
import time

from elm_shield import liberty
from elm_shield.cells import CELLS as DRAWN
from elm_shield.characterise import cells, config, deck, pool
from elm_shield.characterise.run import CharacteriseError, characterise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells into one Liberty file a corner.")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef/{cell}.lef", help="LEF of each cell, with {cell} for its name")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--start", default="lib", help="folder of committed Liberty whose table index each sweep starts from; empty: the kit's index")
    parser.add_argument("--library", default="elm_shield", help="library name, and the start of each file's name")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("CHAR_WORKERS", "2")))
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("names", nargs="*", default=[name for name in cells.CELLS if name in DRAWN],
                        help="cells to characterise; default: every drawn cell of the library")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        characterise(args.names, args.corner, args.workers, args.out, args.extracted, args.lef, args.runs, args.start, args.library)
    except (CharacteriseError, config.ConfigError, liberty.LibertyError, deck.DeckError, pool.RunError, KeyError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {time.monotonic() - started:.1f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
