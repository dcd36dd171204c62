#!/usr/bin/env python3
"""Cases for the layout check's common-centroid verdict (flow/layout_check.py centroid_verdict), fed
finger lists written here (run with $PYTHON_EXE: the check imports klayout.db).

usage: centroid_cases.py CASE     prints the verdict's lines and FAIL lines; exit 0 pass, 1 fail, 2 no case
       centroid_cases.py --list   the case names

Every case is two rows of fingers on a 1 um pitch (1 nm database unit: the tolerance is 1 % of the
pitch, 10 nm, exactly), each finger 0.18 x 10 um, rows 11.5 um apart (as the OTA's), INP = A, INN = B,
written as one letter per finger. The base is the OTA's pattern, 2-finger units ABBA ABBA / BAAB BAAB
(8 units per row, 16 fingers of each device): both centroids at the same point.
A finger moved by 160 nm moves its device's centroid by 160/16 = 10 nm (at the tolerance, passes);
by 161 nm, 10.06 nm (just past, fails).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "flow"))
from layout_check import centroid_verdict  # noqa: E402

DBU = 0.001
PITCH = 1000
W, L = 10000, 180
ROWY = (11500, 0)          # row 1 on top
BASE = ("AABBBBAAAABBBBAA", "BBAAAABBBBAAAABB")


def fingers(rows=BASE, moves=(), areas=()):
    """fingers of ROWS (letters per finger); MOVES: (row, index, dx, dy) in nm; AREAS: (row, index, area)."""
    out = []
    for r, s in enumerate(rows):
        for k, c in enumerate(s):
            x, y, a = k * PITCH, ROWY[r], W * L
            for (mr, mk, dx, dy) in moves:
                if (mr, mk) == (r, k):
                    x += dx; y += dy
            for (ar, ak, aa) in areas:
                if (ar, ak) == (r, k):
                    a = aa
            out.append(({"A": "INP", "B": "INN"}[c], x, y, r, a))
    return out


# first A finger of row 1 is index 0, first B finger of row 1 is index 2
CASES = {
    "base": fingers(),
    # centroid in x, each side: A (INP) ahead of B, B ahead of A; at the tolerance and just past it
    "x_a_at": fingers(moves=[(0, 0, 160, 0)]),
    "x_a_past": fingers(moves=[(0, 0, 161, 0)]),
    "x_b_at": fingers(moves=[(0, 2, 160, 0)]),
    "x_b_past": fingers(moves=[(0, 2, 161, 0)]),
    "x_a_back_past": fingers(moves=[(0, 0, -161, 0)]),
    # centroid in y, each side
    "y_a_at": fingers(moves=[(1, 2, 0, 160)]),
    "y_a_past": fingers(moves=[(1, 2, 0, 161)]),
    "y_b_at": fingers(moves=[(1, 0, 0, 160)]),
    "y_b_past": fingers(moves=[(1, 0, 0, 161)]),
    "y_b_down_past": fingers(moves=[(1, 0, 0, -161)]),
    # alternation: runs of 2 units pass (also at the row ends), 3 units fail; in row 1 only, in row 2 only
    "run2_ends": fingers(rows=("AAAABBBBAAAABBBB", "BBBBAAAABBBBAAAA")),
    "run3_row1": fingers(rows=("AABBBBBBAAAAAABB", "BBAAAABBBBAAAABB")),
    "run3_row2": fingers(rows=("AABBBBAAAABBBBAA", "BBAAAAAABBBBBBAA")),
    # single-unit alternation (ABAB / BABA: its centroids coincide): fails; a run of 3 fingers fails
    "abab": fingers(rows=("AABBAABBAABBAABB", "BBAABBAABBAABBAA")),
    "odd_run": fingers(rows=("AAABBBAAAABBBBAA", "BBAAAABBBBAAABBB")),
    # equal finger counts and gate area
    "count_a_more": fingers(rows=("AABBBBAAAABBBBAAA", "BBAAAABBBBAAAABB")),
    "count_b_more": fingers(rows=("AABBBBAAAABBBBAA", "BBAAAABBBBAAAABBB")),
    "area_a_less": fingers(areas=[(0, 0, W * L - 5 * L)]),
    "area_b_less": fingers(areas=[(0, 2, W * L - 5 * L)]),
    # no device B at all
    "no_b": fingers(rows=("AAAA", "AAAA")),
}


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    if argv[1] == "--list":
        print(" ".join(CASES))
        return 0
    if argv[1] not in CASES:
        print(f"centroid_cases: no case '{argv[1]}'", file=sys.stderr)
        return 2
    lines, fails = centroid_verdict("(d) input pair", "INP", "INN", CASES[argv[1]], DBU, True)
    for s in lines:
        print(s)
    for f in fails:
        print(f"FAIL {f}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
