import argparse
import glob
import os
import sys

import klayout.rdb as rdb


class ReportError(Exception):
    pass


def count_markers(folder):
    """Markers per rule over every KLayout report database in a DRC run folder."""
    if not os.path.isdir(folder):
        raise ReportError(f"{folder}: no DRC run folder")
    paths = sorted(glob.glob(os.path.join(folder, "*.lyrdb")))
    if not paths:
        raise ReportError(f"{folder}: the DRC run left no report database")
    counts = {}
    for path in paths:
        database = rdb.ReportDatabase("")
        try:
            database.load(path)
        except RuntimeError as error:
            raise ReportError(f"{path}: unreadable report ({str(error).splitlines()[0]})")
        for category in database.each_category():
            if category.num_items():
                counts[category.name()] = counts.get(category.name(), 0) + category.num_items()
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail on any marker of a KLayout DRC run.")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        counts = count_markers(args.folder)
    except ReportError as error:
        print(f"drcreport: {error}", file=sys.stderr)
        return 1
    if counts:
        for rule, count in sorted(counts.items()):
            print(f"drcreport: {args.folder}: {count} markers of {rule}")
        return 1
    print(f"drcreport: {args.folder}: no markers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
