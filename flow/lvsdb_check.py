#!/usr/bin/env python3
"""Read a KLayout .lvsdb (and run_lvs.py's log) and give the LVS verdict (run with $PYTHON_EXE).

usage: lvsdb_check.py FILE.lvsdb TOPCELL [RUN_LOG]
Prints 'LVS TOPCELL: match' or 'LVS TOPCELL: MISMATCH' plus one line per offending item.
Three sources, each must be clean (recipes.md 7: a pin swap leaves every xref pair at Match):
 1. the cross-reference: any circuit/net/device/pin/subcircuit pair whose status is not Match
    (Mismatch, NoMatch, MatchWithWarning = parameter mismatch, Skipped) fails;
 2. the database's log entries: the comparer's per-circuit log (e.g. "Port mismatch 'INN' vs.
    'INP'") and the extraction log (LayoutVsSchematic.each_log_entry): any error or warning
    entry fails (info entries are listed, not counted);
 3. RUN_LOG (run_lvs.py's output), if given: its summary line "| Status | PASS |" must be
    present and say PASS.
Exit: 0 clean match, 1 mismatch, 2 unreadable/empty database or log, 64 usage.
"""
import re
import sys

import klayout.db as kdb

# per-circuit comparer log inside the lvsdb text (short keys M/B, long keys message/description);
# the Python API (0.30) gives no access to these entries through xref(), so they are read as text
LOG_RE = re.compile(r"^\s*(?:M|message)\(\s*(\w+)\b(.*)$")
SEV = {"E": "error", "error": "error", "W": "warning", "warning": "warning",
       "I": "info", "info": "info"}
STATUS_RE = re.compile(r"\|\s*Status\s*\|\s*(\S+)\s*\|")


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


def log_entries_text(path):
    """(severity, message) of every comparer log entry written in the lvsdb file."""
    out = []
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = LOG_RE.match(line)
            if not m:
                continue
            sev = SEV.get(m.group(1), f"unknown severity '{m.group(1)}'")
            msg = re.search(r"(?:B|description)\('((?:[^'\\]|\\.)*)'\)", m.group(2))
            text = msg.group(1).replace("\\'", "'") if msg else m.group(2).strip()
            out.append((sev, text))
    return out


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 64
    path, top = argv[1], argv[2]
    runlog = argv[3] if len(argv) == 4 else None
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
    # log entries: comparer (text of the database) and extractor (API)
    infos = []
    entries = log_entries_text(path)
    for e in lvs.each_log_entry():
        sev = {kdb.LogEntryData.Error: "error", kdb.LogEntryData.Warning: "warning"}.get(
            e.severity, "info")
        entries.append((sev, f"extraction: {e.message}"))
    for sev, text in entries:
        if sev == "info":
            infos.append(f"  info: {text}")
        else:
            bad.append(f"  log {sev}: {text}")
    if runlog is not None:
        try:
            with open(runlog, encoding="utf-8", errors="replace") as fh:
                st = [m.group(1) for m in map(STATUS_RE.search, fh) if m]
        except OSError as e:
            print(f"LVS {top}: ERROR cannot read run log {runlog}: {e}")
            return 2
        if not st:
            print(f"LVS {top}: ERROR no 'Status' line in run log {runlog}")
            return 2
        if st[-1] != "PASS":
            bad.append(f"  run_lvs.py Status: {st[-1]} ({runlog})")
    if bad:
        print(f"LVS {top}: MISMATCH")
        for line in bad + infos:
            print(line)
        return 1
    print(f"LVS {top}: match")
    for line in infos:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
