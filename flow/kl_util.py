#!/usr/bin/env python3
"""Thin KLayout helpers for the flow shell scripts (run with $PYTHON_EXE).

usage: kl_util.py cells GDS TOPCELL      exit 0 if TOPCELL is a cell of GDS, else 4 (lists top cells)
       kl_util.py lyrdb FILE.lyrdb...    print 'TOTAL N' then 'RULE COUNT' lines (every item counts)
       kl_util.py items FILE.lyrdb...    print 'RULE X1 Y1 X2 Y2' per item (bbox of its markers, um)
"""
import sys

import klayout.db as kdb
import klayout.rdb as krdb


def cells(gds, top):
    ly = kdb.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001 - report any reader error
        print(f"ERROR: cannot read GDS {gds}: {e}", file=sys.stderr)
        return 5
    if ly.cell(top) is None:
        tops = [c.name for c in ly.top_cells()]
        print(f"ERROR: cell '{top}' not in {gds}; top cell(s): {' '.join(tops)}", file=sys.stderr)
        return 4
    return 0


def lyrdb(files):
    counts = {}
    total = 0
    for f in files:
        db = krdb.ReportDatabase("")
        db.load(f)
        for item in db.each_item():
            name = db.category_by_id(item.category_id()).path()
            counts[name] = counts.get(name, 0) + 1
            total += 1
    print(f"TOTAL {total}")
    for name in sorted(counts):
        print(f"{name.strip(chr(39))} {counts[name]}")
    return 0


def items(files):
    for f in files:
        db = krdb.ReportDatabase("")
        db.load(f)
        for item in db.each_item():
            name = db.category_by_id(item.category_id()).path().strip(chr(39))
            bb = kdb.DBox()
            for v in item.each_value():
                for kind in ("box", "edge_pair", "polygon", "edge", "path"):
                    if getattr(v, "is_" + kind)():
                        g = getattr(v, kind)()
                        bb += g if kind == "box" else g.bbox()
            if bb.empty():
                print(f"{name} nan nan nan nan")
            else:
                print(f"{name} {bb.left:.3f} {bb.bottom:.3f} {bb.right:.3f} {bb.top:.3f}")
    return 0


def main(argv):
    if len(argv) >= 3 and argv[1] == "cells" and len(argv) == 4:
        return cells(argv[2], argv[3])
    if len(argv) >= 3 and argv[1] == "lyrdb":
        return lyrdb(argv[2:])
    if len(argv) >= 3 and argv[1] == "items":
        return items(argv[2:])
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
