#!/usr/bin/env python3
"""Guard rings, dummies and the input pair's common centroid of an OTA layout, proved from the GDS alone
(run with $PYTHON_EXE).

usage: layout_check.py GDS [TOPCELL]          (TOPCELL default: ota)

Layer numbers are read from the kit's KLayout layer properties
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp: Activ, GatPoly, Cont, pSD, NWell, PolyRes,
MIM, Metal1..Metal5, TopMetal1/2, Via1..Via4, TopVia1/2 and the text purpose of each metal).
Nets come from a klayout.db.LayoutToNetlist extraction of those layers (diffusion split by the gates,
poly without the rppd bodies, contacts and vias up to TopMetal2) named by the GDS text labels.

Checks (each prints what it found):
 (a) outer guard ring: the largest ptap polygon (Activ & pSD outside NWell, not gate) is closed (the
     merged polygon has a hole), the Metal1 over it is closed too, its net is VSS, and every device of
     the cell (MOS gate Activ&GatPoly, MIM, rppd body PolyRes) lies inside its hole;
 (b) input-pair guard ring: the input-pair devices are the PMOS gate fingers whose gate net is INP or
     INN; the smallest closed ntap ring (Activ in NWell, not pSD, not gate) whose hole holds all of
     them exists, its Metal1 is closed, its net is VDD, and it holds nothing but the pair and its
     dummies (PMOS gates on VDD): a ring around more (e.g. the PMOS region's) is not the pair's ring;
 (c) dummies: in every row of PMOS gate fingers inside that ring that holds an input-pair finger (a
     row = the fingers on one diffusion strip), the outermost fingers at both ends have their gate on
     VDD and are not INP/INN fingers; the number of dummy fingers at each end is printed.
 (d) the input pair's common centroid (its rows: the diffusion strips holding INP/INN fingers,
     numbered from the top): INP and INN have equal finger counts and equal gate area (exactly, in
     database units); their gate-area weighted centroids coincide in x and in y within CC_TOL = 1 % of
     the finger pitch (the median spacing of neighbouring pair fingers in a row: 0.56 um in the OTA,
     so 5.6 nm); each row is drawn in 2-finger units in the order ABBA ABBA... / BAAB BAAB...: every
     run of one device is an even number of fingers, at most 2 units (4 fingers), and no run inside the
     row is a single unit (ABAB...). Both centroids, their difference and each row's unit sequence are
     printed. The tolerance: the script draws the pair exact (difference 0); the smallest misplacement
     of whole units, one unit exchanged with its neighbour, parts the centroids by 8 pitches / ng
     (ng fingers per device: 0.18 of the pitch at ng = 44), so 1 % catches it up to ng = 800 and
     still passes rounding to the 5 nm grid (one finger off by 5 nm moves a centroid by 5 nm / ng,
     a whole device off by 5 nm, 5 nm: under 5.6 nm).
     The verdict is centroid_verdict(), which the tests also call on finger lists of their own.
Exit: 0 all pass, 1 a ring missing / open / not tied, a dummy missing, or the input pair not a common
centroid (unequal sides, centroids apart, units not alternating as ABBA) (a FAIL line says which),
2 bad input (GDS unreadable, cell missing, layer table unreadable), 3 no kit (prints nokit).
"""
import os
import re
import sys
from fractions import Fraction
from statistics import median_low

import klayout.db as kdb

LAYERS = ["Activ", "GatPoly", "Cont", "pSD", "NWell", "PolyRes", "MIM",
          "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
          "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def bad(msg, code=2):
    print(f"LAYOUT_CHECK: ERROR {msg}")
    sys.exit(code)


def kit_layers():
    root = os.environ.get("PDK_ROOT", "")
    lyp = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        print("nokit")
        bad(f"$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT='{root}')", 3)
    try:
        txt = open(lyp, encoding="utf-8").read()
    except OSError as e:
        print("nokit")
        bad(f"kit layer table {lyp} unreadable: {e}", 3)
    table = {}
    for m in re.finditer(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", txt):
        table[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    out = {}
    for n in LAYERS:
        if f"{n}.drawing" not in table:
            bad(f"layer {n}.drawing not in {lyp}")
        out[n] = table[f"{n}.drawing"]
    for n in METALS:
        if f"{n}.text" not in table:
            bad(f"layer {n}.text not in {lyp}")
        out[n + ".text"] = table[f"{n}.text"]
    return out, lyp


def fmt_box(b):
    return f"({b.left:.2f}, {b.bottom:.2f}) - ({b.right:.2f}, {b.top:.2f}) um"


# ---- (d) common centroid: a pure verdict on a list of fingers (also called by the tests directly)
# tolerance of the centroid check, as a fraction of the finger pitch (see the docstring, (d))
CC_TOL = Fraction(1, 100)


def runs_of(seq):
    """run-length list [(item, count), ...] of SEQ."""
    out = []
    for s in seq:
        if out and out[-1][0] == s:
            out[-1][1] += 1
        else:
            out.append([s, 1])
    return [(s, n) for s, n in out]


def centroid_verdict(tag, a, b, fingers, dbu, pattern):
    """Common-centroid verdict of the devices A and B (net or device names) from FINGERS, a list of
    (name, x, y, row, area): the gate centre x, y in database units (int or Fraction), the row key (rows
    are reported in sorted key order), the gate area in dbu^2. DBU in um.
    Checks: A and B have equal finger counts and equal gate area; their gate-area weighted centroids
    coincide in x and in y within CC_TOL of the finger pitch (the median_low spacing of neighbouring
    A/B fingers within a row); if PATTERN, each row is drawn in 2-finger units in the order ABBA ABBA...
    (or BAAB...): every run of one device is an even number of fingers, no run is longer than 2 units
    (4 fingers), and no run inside the row (not at its ends) is a single unit (that would be ABAB).
    Returns (lines, fails): what it found, and one FAIL text per violation."""
    lines, fails = [], []
    um = lambda v: float(v) * dbu  # noqa: E731
    fa = [f for f in fingers if f[0] == a]
    fb = [f for f in fingers if f[0] == b]
    na, nb = len(fa), len(fb)
    aa, ab = sum(f[4] for f in fa), sum(f[4] for f in fb)
    lines.append(f"{tag}: {a} {na} fingers, gate area {aa * dbu * dbu:.4f} um^2; {b} {nb} fingers, "
                 f"gate area {ab * dbu * dbu:.4f} um^2")
    if na == 0 or nb == 0:
        fails.append(f"{tag}: CENTROID not measurable: {a} has {na}, {b} has {nb} fingers")
        return lines, fails
    if na != nb:
        fails.append(f"{tag}: UNEQUAL finger counts: {a} {na}, {b} {nb}")
    if aa != ab:
        fails.append(f"{tag}: UNEQUAL gate area: {a} {aa * dbu * dbu:.6f} um^2, {b} {ab * dbu * dbu:.6f} um^2 "
                     f"(difference {(aa - ab) * dbu * dbu:+.6f} um^2)")
    rows = {}
    for f in fa + fb:
        rows.setdefault(f[3], []).append(f)
    gaps = []
    for key in rows:
        xs = sorted(Fraction(f[1]) for f in rows[key])
        gaps += [q - p for p, q in zip(xs, xs[1:])]
    if not gaps or median_low(gaps) <= 0:
        fails.append(f"{tag}: CENTROID not measurable: no two fingers side by side in a row (no finger pitch)")
        return lines, fails
    pitch = median_low(gaps)
    tol = pitch * CC_TOL

    def cen(fs):
        s = sum(f[4] for f in fs)
        return (sum(Fraction(f[1]) * f[4] for f in fs) / s, sum(Fraction(f[2]) * f[4] for f in fs) / s)
    (xa, ya), (xb, yb) = cen(fa), cen(fb)
    dx, dy = xa - xb, ya - yb
    lines.append(f"{tag}: gate-area centroids {a} ({um(xa):.4f}, {um(ya):.4f}) um, {b} ({um(xb):.4f}, "
                 f"{um(yb):.4f}) um; difference {a}-{b} x {um(dx):+.4f} um, y {um(dy):+.4f} um; tolerance "
                 f"{um(tol):.4f} um ({float(CC_TOL) * 100:g} % of the finger pitch {um(pitch):.3f} um)")
    for ax, d in (("x", dx), ("y", dy)):
        if abs(d) > tol:
            fails.append(f"{tag}: CENTROID OFF in {ax}: {a} minus {b} = {um(d):+.4f} um, more than the tolerance "
                         f"{um(tol):.4f} um ({float(CC_TOL) * 100:g} % of the finger pitch {um(pitch):.3f} um)")
    letter = {a: "A", b: "B"}
    for i, key in enumerate(sorted(rows), 1):
        seq = [f[0] for f in sorted(rows[key], key=lambda f: Fraction(f[1]))]
        rl = runs_of(seq)
        even = all(n % 2 == 0 for _, n in rl)
        txt = ("".join(letter[s] * (n // 2) for s, n in rl) + " (one letter per 2-finger unit)" if even
               else " ".join(f"{letter[s]}{n}" for s, n in rl) + " (fingers per run)")
        nra = sum(1 for s in seq if s == a)
        lines.append(f"{tag}: row {i} (y {um(median_low([Fraction(f[2]) for f in rows[key]])):.3f} um, {nra} {a}, "
                     f"{len(seq) - nra} {b}; "
                     f"A = {a}, B = {b}): {txt}")
        if not pattern:
            continue
        odd = [(j, s, n) for j, (s, n) in enumerate(rl) if n % 2]
        long_ = [(j, s, n) for j, (s, n) in enumerate(rl) if n > 4]
        single = [(j, s, n) for j, (s, n) in enumerate(rl) if n == 2 and 0 < j < len(rl) - 1]
        if odd:
            j, s, n = odd[0]
            fails.append(f"{tag}: ALTERNATION row {i}: run {j + 1} is {n} finger(s) of {s}: not 2-finger units "
                         f"({len(odd)} odd run(s) in the row)")
        if long_:
            j, s, n = max(long_, key=lambda t: t[2])
            fails.append(f"{tag}: ALTERNATION row {i}: {n} consecutive fingers ({n / 2:g} units) of {s} (run {j + 1}): "
                         f"more than 2 units (4 fingers) of one device in a row, not ABBA")
        if single:
            j, s, n = single[0]
            fails.append(f"{tag}: ALTERNATION row {i}: a single unit of {s} inside the row (run {j + 1}; "
                         f"{len(single)} such run(s)): ABAB..., not ABBA (inner runs are 2 units)")
    return lines, fails


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    gds = argv[1]
    topname = argv[2] if len(argv) == 3 else "ota"
    lay, lyp = kit_layers()
    if not os.path.isfile(gds):
        bad(f"GDS file '{gds}' not found")
    ly = kdb.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001
        bad(f"cannot read GDS '{gds}': {e}")
    top = ly.cell(topname)
    if top is None:
        bad(f"cell '{topname}' not in {gds} (top cells: {' '.join(c.name for c in ly.top_cells())})")
    dbu = ly.dbu
    print(f"LAYOUT_CHECK {topname}: {gds}; layers from {lyp}")

    # ---- flat geometry
    def flat(name):
        li = ly.find_layer(*lay[name])
        r = kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li))
        r.merge()
        return r
    g = {n: flat(n) for n in LAYERS}
    gate = g["Activ"] & g["GatPoly"]
    pgate = gate & g["pSD"] & g["NWell"]
    ptap = ((g["Activ"] & g["pSD"]) - g["NWell"]) - g["GatPoly"]
    ntap = ((g["Activ"] & g["NWell"]) - g["pSD"]) - g["GatPoly"]
    devices = gate + g["MIM"] + g["PolyRes"]
    if gate.is_empty():
        bad(f"cell '{topname}' has no MOS gate (Activ & GatPoly): not a transistor layout")

    # ---- nets (LayoutToNetlist over the kit's layers, named by the text labels)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lr = {}
    for n in LAYERS:
        li = ly.find_layer(*lay[n])
        if li is None:
            li = ly.layer(*lay[n])
        lr[n] = l2n.make_layer(li, n)
    for n in METALS:
        li = ly.find_layer(*lay[n + ".text"])
        if li is None:
            li = ly.layer(*lay[n + ".text"])
        lr[n + ".text"] = l2n.make_text_layer(li, n + "_text")
    sd = lr["Activ"] - lr["GatPoly"]
    pc = lr["GatPoly"] - lr["PolyRes"]
    l2n.register(sd, "sd")
    l2n.register(pc, "pc")
    stack = [sd, pc] + [lr[n] for n in METALS] + [lr[n] for n in VIAS]
    for r in stack:
        l2n.connect(r)
    l2n.connect(sd, lr["Cont"])
    l2n.connect(pc, lr["Cont"])
    chain = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(lr[a], lr[b])
    for n in METALS:
        l2n.connect(lr[n], lr[n + ".text"])
    l2n.extract_netlist()

    def net_at(layer, poly):
        """name of the net of LAYER at a point inside POLY ("" if none)."""
        parts = kdb.Region(poly).decompose_trapezoids_to_region()
        p = max(parts.each(), key=lambda q: q.area()).bbox().center() if not parts.is_empty() else poly.bbox().center()
        net = l2n.probe_net(layer, kdb.DPoint(p.x * dbu, p.y * dbu))
        return net.expanded_name() if net is not None else ""

    def um_box(b):
        return kdb.DBox(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)

    def holes_of(poly):
        return [kdb.Polygon(list(poly.each_point_hole(i))) for i in range(poly.holes())]

    fails = []

    # ---- (a) outer ptap ring
    rings = [p for p in ptap.each() if p.holes() > 0]
    allp = list(ptap.each())
    if not allp:
        fails.append("(a) outer guard ring MISSING: no ptap (Activ & pSD outside NWell) in the cell")
    else:
        big = max(allp, key=lambda p: p.bbox().area())
        print(f"(a) largest ptap shape: {fmt_box(um_box(big.bbox()))}, {big.holes()} hole(s)")
        if big.holes() == 0:
            fails.append(f"(a) outer guard ring OPEN: the largest ptap shape {fmt_box(um_box(big.bbox()))} "
                         f"has no hole (a gap cuts the ring)")
        else:
            hole = max(holes_of(big), key=lambda h: h.area())
            inside = kdb.Region(hole)
            m1 = kdb.Region(big) & g["Metal1"]
            m1.merge()
            m1closed = any(p.holes() > 0 for p in m1.each())
            out = devices - inside
            net = net_at(sd, big)
            ndev = gate.count() + g["MIM"].count() + g["PolyRes"].count()
            print(f"(a) outer ptap ring {fmt_box(um_box(big.bbox()))}: closed, Metal1 over it "
                  f"{'closed' if m1closed else 'NOT closed'}, net {net or '(unnamed)'}; "
                  f"devices inside its hole: {ndev - out.count()} of {ndev} "
                  f"({gate.count()} MOS gate fingers, {g['MIM'].count()} MIM, {g['PolyRes'].count()} rppd)")
            if not m1closed:
                fails.append("(a) outer guard ring: the Metal1 over it is not a closed ring")
            if net != "VSS":
                fails.append(f"(a) outer guard ring tied to '{net}', not VSS")
            if not out.is_empty():
                fails.append(f"(a) {out.count()} device shape(s) outside the outer ring's hole, "
                             f"e.g. at {fmt_box(um_box(next(out.each()).bbox()))}")
        if len(rings) == 0 and big.holes() == 0:
            pass

    # ---- (b) input-pair ntap ring
    gnet = {}
    ip = []
    for p in pgate.each():
        n = net_at(pc, p)
        gnet[id(p)] = n
        if n in ("INP", "INN"):
            ip.append(p)
    pg = list(pgate.each())
    pnets = {}
    for p in pg:
        pnets.setdefault(net_at(pc, p), []).append(p)
    nip = {n: len(pnets.get(n, [])) for n in ("INP", "INN")}
    print(f"(b) input-pair devices (PMOS gate fingers on INP/INN): INP {nip['INP']}, INN {nip['INN']}")
    ring2 = None
    if not ip:
        fails.append("(b) no input-pair device: no PMOS gate finger on a net named INP or INN")
    else:
        ipr = kdb.Region()
        for p in ip:
            ipr.insert(p)
        ipbox = ipr.bbox()
        cands = []
        for p in ntap.each():
            for h in holes_of(p):
                if (ipr - kdb.Region(h)).is_empty():
                    cands.append((h.area(), p, h))
        if not cands:
            near = [p for p in ntap.each() if p.bbox().enlarged(3000, 3000).overlaps(ipbox)
                    or ipbox.enlarged(3000, 3000).overlaps(p.bbox())]
            what = (f"{len(near)} ntap shape(s) within 3 um of them, none closed around them"
                    if near else "no ntap shape near them")
            fails.append(f"(b) input-pair guard ring MISSING or OPEN: no closed ntap ring holds the "
                         f"{len(ip)} input-pair fingers ({what})")
        else:
            cands.sort(key=lambda c: c[0])
            area, ring2, hole = cands[0]
            inside = kdb.Region(hole)
            ins = [p for p in pg if kdb.Region(p).inside(inside).count() == 1]
            others = [p for p in ins if net_at(pc, p) not in ("INP", "INN", "VDD")]
            nmos_in = (gate - pgate) & inside
            m1 = kdb.Region(ring2) & g["Metal1"]
            m1.merge()
            m1closed = any(q.holes() > 0 for q in m1.each())
            net = net_at(sd, ring2)
            print(f"(b) smallest closed ntap ring around the pair {fmt_box(um_box(ring2.bbox()))}: Metal1 "
                  f"{'closed' if m1closed else 'NOT closed'}, net {net or '(unnamed)'}; inside: "
                  f"{len(ins)} PMOS fingers ({len(ip)} input pair, {len(ins) - len(ip) - len(others)} on VDD, "
                  f"{len(others)} other), {nmos_in.count()} NMOS")
            if others or not nmos_in.is_empty():
                onets = sorted({net_at(pc, p) for p in others})
                fails.append(f"(b) input-pair guard ring MISSING: the smallest closed ntap ring around the pair "
                             f"{fmt_box(um_box(ring2.bbox()))} also holds {len(others)} other PMOS finger(s) "
                             f"(gates {', '.join(onets)}) and {nmos_in.count()} NMOS: it is not the pair's own ring")
            if not m1closed:
                fails.append("(b) input-pair guard ring: the Metal1 over it is not a closed ring")
            if net != "VDD":
                fails.append(f"(b) input-pair guard ring tied to '{net}', not VDD")

            # ---- (c) dummies at the row ends
            rows = {}
            for p in ins:
                b = p.bbox()
                rows.setdefault((b.bottom, b.top), []).append(p)
            nrow = 0
            for (yb, yt), fingers in sorted(rows.items(), key=lambda kv: -kv[0][0]):
                nets = [net_at(pc, p) for p in fingers]
                if not any(n in ("INP", "INN") for n in nets):
                    continue
                nrow += 1
                order = sorted(zip(fingers, nets), key=lambda fn: fn[0].bbox().left)
                act = [a for a in g["Activ"].each()]

                def strip(p):
                    for a in act:
                        if kdb.Region(p).inside(kdb.Region(a)).count() == 1:
                            return a
                    return None
                ends = {}
                for side, seq in (("left", order), ("right", list(reversed(order)))):
                    n = 0
                    s0 = strip(seq[0][0])
                    for p, nn in seq:
                        if nn == "VDD" and strip(p) is not None and strip(p) == s0:
                            n += 1
                        else:
                            break
                    ends[side] = (n, seq[0][1])
                ninp = sum(1 for n in nets if n == "INP"); ninn = sum(1 for n in nets if n == "INN")
                print(f"(c) row {nrow} (y {yb * dbu:.2f}..{yt * dbu:.2f}): {len(fingers)} fingers "
                      f"(INP {ninp}, INN {ninn}); dummies (gate VDD) at the left end {ends['left'][0]}, "
                      f"at the right end {ends['right'][0]}")
                for side in ("left", "right"):
                    n, first = ends[side]
                    if n == 0:
                        fails.append(f"(c) row {nrow} (y {yb * dbu:.2f}..{yt * dbu:.2f}): DUMMY MISSING at the "
                                     f"{side} end: its outermost finger has gate '{first}'")
            if nrow == 0:
                fails.append("(c) no row of the input pair found inside its ring")

    # ---- (d) the input pair's common centroid, from its gate fingers (rows = diffusion strips,
    # numbered from the top as in (c))
    prow = {}
    for p in ip:
        b = p.bbox()
        prow.setdefault((b.bottom, b.top), []).append(p)
    keys = sorted(prow, key=lambda k: -k[0])
    fing = [(net_at(pc, p), Fraction(p.bbox().left + p.bbox().right, 2), Fraction(p.bbox().bottom + p.bbox().top, 2),
             keys.index((p.bbox().bottom, p.bbox().top)), p.area()) for p in ip]
    if ip:
        lines, cf = centroid_verdict("(d) input pair", "INP", "INN", fing, dbu, True)
        for s in lines:
            print(s)
        fails += cf

    if fails:
        for f in fails:
            print(f"FAIL {f}")
        print(f"LAYOUT_CHECK {topname}: FAIL ({len(fails)})")
        return 1
    print(f"LAYOUT_CHECK {topname}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
