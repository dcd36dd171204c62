#!/usr/bin/env python3
"""Read a KLayout .lvsdb and report the cross-reference status (run with $PYTHON_EXE).

usage: lvsdb_check.py FILE.lvsdb TOPCELL
Prints 'LVS TOPCELL: match' or 'LVS TOPCELL: MISMATCH' plus one line per offending item.
Any circuit/net/device/pin/subcircuit pair whose status is not Match (Mismatch, NoMatch,
MatchWithWarning = parameter mismatch, Skipped) counts as a failure.
Exit: 0 clean match, 1 mismatch, 2 unreadable/empty database, 64 usage.
"""
import sys

import klayout.db as kdb


def name_of(obj):
    if obj is None:  # KLayout objects can be falsy: always test 'is None'
        return "(none)"
    for attr in ("name", "expanded_name"):
        v = getattr(obj, attr, None)  # KLayout Python exposes getters as properties or methods
        if callable(v):
            try:
                v = v()
            except Exception:  # noqa: BLE001
                v = None
        if v:
            return str(v)
    return "(unnamed)"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 64
    path, top = argv[1], argv[2]
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as e:  # noqa: BLE001
        print(f"LVS {top}: ERROR cannot read {path}: {e}")
        return 2
    xref = lvs.xref()
    if xref is None:
        print(f"LVS {top}: ERROR no cross-reference in {path}")
        return 2
    ok_status = kdb.NetlistCrossReference.Match
    bad = []
    ncirc = 0
    top_seen = False
    for cp in xref.each_circuit_pair():
        ncirc += 1
        a, b = cp.first(), cp.second()
        cname = name_of(a if a is not None else b)
        if cname == top:
            top_seen = True
        if cp.status() != ok_status:
            bad.append(f"circuit {name_of(a)} <-> {name_of(b)}: {cp.status()}")
        for kind, it in (("net", xref.each_net_pair(cp)),
                         ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp)),
                         ("subcircuit", xref.each_subcircuit_pair(cp))):
            for p in it:
                if p.status() != ok_status:
                    msg = p.msg() if hasattr(p, "msg") and p.msg() else ""
                    bad.append(f"  {cname}: {kind} layout={name_of(p.first())} "
                               f"reference={name_of(p.second())}: {p.status()}"
                               + (f" ({msg})" if msg else ""))
    if ncirc == 0:
        print(f"LVS {top}: ERROR empty cross-reference (no circuits compared) in {path}")
        return 2
    if not top_seen:
        bad.append(f"top circuit {top} not found in the comparison")
    if bad:
        print(f"LVS {top}: MISMATCH")
        for line in bad:
            print(line)
        return 1
    print(f"LVS {top}: match")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
