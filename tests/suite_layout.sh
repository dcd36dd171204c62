#!/usr/bin/env bash
# suite_layout.sh RUNDIR -- the OTA layout (ota/layout/ota_layout.tcl) against what a layout engineer
# expects, proved on the GDS, and the checkers on cases just past and at their limits:
#  A  layouts built once each (make R=RUNDIR/lay-VARIANT layout, in parallel): the unchanged OTA and
#     seven planted faults, each a patch applied to a copy of the project (tests/faults/lib.sh; a patch
#     that does not apply fails): fault-layout-no-dummy (an end dummy of the input pair left out),
#     fault-layout-no-ring (the input pair's guard ring left out), fault-layout-ring-gap (a 1 um gap in
#     the outer guard ring); the input pair's unit pattern: fault-layout-pair-aabb (all M1 units, then
#     all M2, in both rows), -abab (single-unit alternation, a checkerboard: centroids still together),
#     -noswap (both rows ABBA..AB: centroids apart in x only), -shift (BBAA../AABB..: rows of unequal
#     counts, centroids apart in y only). A fault is caught only by its own FAIL message on a layout
#     that was built.
#  B  flow/layout_check.py: the good layout passes (rings closed and tied, every device inside the
#     outer ring, the input pair alone in its ring, a dummy at both ends of each of its rows, the pair's
#     centroids together and its rows ABBA../BAAB..); each fault fails with its own message, the pair
#     faults in their own term only; the pair's centroid difference on the good layout and the pair
#     faults against the same figure computed from the unit pattern alone (awk: the netlist's ng, the
#     measured pitch and row positions); bad input (missing GDS, no such cell) exits 2; no kit: nokit.
#  B2 the common-centroid verdict (centroid_verdict) on finger lists of tests/cases/layout/
#     centroid_cases.py: centroid at the tolerance (1 % of the pitch) and just past it, in x and in y,
#     for each side (INP ahead of INN, INN ahead of INP, both directions); a run of 3 units in row 1
#     only and in row 2 only (fails, the other row not named) against runs of 2 units (also at the row
#     ends: passes); single-unit alternation; an odd run; one finger more on either side; one finger's
#     gate 5 nm narrower on either side; no INN finger.
#  C  the layout script stops with a message naming the device and the value on sizes it cannot draw
#     (input pair ng not a multiple of 4, a PMOS finger above 10 um, w/ng off the grid, a twin of
#     another size, a finger below the kit minimum, a cap_cmim just above 30 um on a side (its TopMetal1
#     plate would need slots: no DRC rule is waived), bias strings of unequal length, a dummy block
#     that differs from the dummies drawn); caps of exactly 30 um build.
#     The edited values are derived from the current ota/ota.spice (its finger counts).
#  D  DRC of the good layout: both decks clean (make drc), nothing waived.
#  E  net-pair capacitance (flow/net_caps.tcl) of the good layout's C extraction (flow/extract.sh):
#     x1/x2, z1/z2, OUTP/OUTN, INP/INN, g8p/g8n within 5 %; the same netlist with one twin made 6 %
#     larger fails, 4 % and 5 % pass; bad input (missing file, no C line, a pair's net absent) exits 2.
# Prints PASS/FAIL per check; exit 1 if any failed; prints nokit and fails without the kit.
set -u
cd "$(dirname "$0")/.."
repo=$(pwd)
run=${1:?usage: suite_layout.sh RUNDIR}
mkdir -p "$run"; run=$(cd "$run" && pwd)
export PDK=ihp-sg13g2
kit=${PDK_ROOT:-}/ihp-sg13g2
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$kit" ]; then echo "nokit layout: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT='${PDK_ROOT:-}')"; exit 1; fi
PYTHON_EXE=${PYTHON_EXE:-$(flow/setup.sh)} || { echo "FAIL layout: no Python with the klayout module"; exit 1; }
export PYTHON_EXE
J=${SUITE_J:-$(nproc 2>/dev/null || echo 2)}
MAGIC="magic -dnull -noconsole -rcfile $kit/libs.tech/magic/ihp-sg13g2.magicrc"
nf=0
pass() { echo "PASS layout $*"; }
fail() { echo "FAIL layout $*"; nf=$((nf+1)); }

# ---------------------------------------------------------------- A: layouts
. tests/faults/lib.sh
VARS="base nodummy noring ringgap aabb abab noswap shift"
declare -A FAULT=([nodummy]=fault-layout-no-dummy [noring]=fault-layout-no-ring [ringgap]=fault-layout-ring-gap
    [aabb]=fault-layout-pair-aabb [abab]=fault-layout-pair-abab [noswap]=fault-layout-pair-noswap [shift]=fault-layout-pair-shift)
jobs=$run/build-jobs.txt; : > "$jobs"
for v in $VARS; do
    rm -rf "$run/lay-$v" "$run/lay-$v.log"
    src=$repo
    if [ $v != base ]; then
        src=$run/src-$v
        if ! o=$(fault_copy "${FAULT[$v]}" "$src"); then echo "$o" > "$run/lay-$v.log"; echo "layout $v failed: patch" >> "$run/lay-$v.log"; continue; fi
    fi
    echo "$v $src" >> "$jobs"
done
xargs -P "$J" -L1 bash -c '
    v=$0; src=$1
    make -s -C "$src" R="'"$run"'/lay-$v" layout > "'"$run"'/lay-$v.log" 2>&1 || echo "layout $v failed" >> "'"$run"'/lay-$v.log"' < "$jobs"
for v in $VARS; do
    g=$run/lay-$v/layout/ota.gds
    if [ -s "$g" ] && ! grep -q "failed" "$run/lay-$v.log"; then
        pass "build $v: $(grep -h '^OTA_AREA' "$run/lay-$v/layout/layout.log" | cut -d' ' -f2-6)"
    else fail "build $v: not built (see $run/lay-$v.log)"; tail -3 "$run/lay-$v.log" | sed 's/^/  /'; fi
done
G=$run/lay-base/layout/ota.gds

# ---------------------------------------------------------------- B: layout check
lc() { "$PYTHON_EXE" flow/layout_check.py "$@"; }
# the check on each built layout, once (in parallel): $run/lc-VARIANT.out and .rc
for v in $VARS; do echo "$v"; done | xargs -P "$J" -I{} bash -c \
    '"$0" flow/layout_check.py "$1/lay-$2/layout/ota.gds" ota > "$1/lc-$2.out" 2>&1; echo $? > "$1/lc-$2.rc"' "$PYTHON_EXE" "$run" {}
lco() { cat "$run/lc-$1.out" 2>/dev/null; }
lcrc() { cat "$run/lc-$1.rc" 2>/dev/null || echo none; }
o=$(lco base); rc=$(lcrc base)
echo "$o" | grep -E '^\((a|b|c|d)\)' | sed 's/^/  /'
if [ "$rc" = 0 ] && echo "$o" | grep -q "^LAYOUT_CHECK ota: PASS" && echo "$o" | grep -q "^(a) outer ptap ring .*net VSS; devices inside its hole: \([0-9]*\) of \1 " \
   && [ "$(echo "$o" | grep -c '^(c) row .* at the left end [1-9][0-9]*, at the right end [1-9]')" -ge 2 ] \
   && echo "$o" | grep -q '^(d) input pair: gate-area centroids .* difference INP-INN x [-+]0\.0000 um, y [-+]0\.0000 um' \
   && [ "$(echo "$o" | grep -cE '^\(d\) input pair: row [0-9]+ .*: (ABBA|BAAB)[AB]* \(one letter per 2-finger unit\)')" -ge 2 ]; then
    pass "check good layout: outer ring closed on VSS around every device, input pair in its own VDD ring, dummies at both ends of its rows, the pair's centroids together, rows ABBA../BAAB.."
else fail "check good layout: exit $rc: $(echo "$o" | grep -E '^(FAIL|LAYOUT_CHECK)' | head -3 | tr '\n' ' ')"; fi
while IFS='|' read -r v pat what; do
    o=$(lco $v); rc=$(lcrc $v)
    m=$(echo "$o" | grep -m1 -- "$pat" | cut -c1-170); m=${m:-$(echo "$o" | grep -m1 "^FAIL" | cut -c1-170)}
    if [ "$rc" = 1 ] && echo "$o" | grep -q -- "$pat"; then pass "check fault $v ($what): caught: $m"
    else fail "check fault $v ($what): exit $rc, expected a FAIL matching '$pat': ${m:-$(echo "$o" | tail -1)}"; fi
done <<'EOF'
nodummy|^FAIL (c) row .*DUMMY MISSING at the left end: its outermost finger has gate 'IN[PN]'|the input pair's left end dummy of row IP1 left out
noring|^FAIL (b) input-pair guard ring MISSING|the input pair's ntap ring left out
ringgap|^FAIL (a) outer guard ring OPEN|a 1 um gap in the outer ptap ring
aabb|^FAIL (d) input pair: CENTROID OFF in x|the input pair drawn AA..BB in both rows: its centroids
aabb|^FAIL (d) input pair: ALTERNATION row 1: 22 consecutive fingers (11 units)|the input pair drawn AA..BB in both rows: its units
abab|^FAIL (d) input pair: ALTERNATION row 1: a single unit of INN inside the row|the input pair in single-unit alternation (ABAB../BABA..)
noswap|^FAIL (d) input pair: CENTROID OFF in x|the input pair ABBA.. in both rows (no row swapped)
shift|^FAIL (d) input pair: CENTROID OFF in y|the input pair's pattern shifted by one unit (BBAA../AABB..)
EOF
# each pair fault fails in its own term only: abab's centroids stay together (no CENTROID line), noswap
# and shift keep the ABBA runs (no ALTERNATION line), noswap stays together in y, shift in x
while IFS='|' read -r v pat what; do
    o=$(lco $v)
    if echo "$o" | grep -q "^LAYOUT_CHECK ota: FAIL" && ! echo "$o" | grep -q -- "$pat"; then pass "check fault $v: $what: no '$pat' line"
    else fail "check fault $v: $what: a '$pat' line, or the check did not end in FAIL: $(echo "$o" | grep -m1 -- "$pat")"; fi
done <<'EOF'
abab|^FAIL (d) input pair: CENTROID|its centroids still together
noswap|^FAIL (d) input pair: ALTERNATION|its units alternate as ABBA
noswap|^FAIL (d) input pair: CENTROID OFF in y|its centroids together in y
shift|^FAIL (d) input pair: ALTERNATION|its units alternate as ABBA (runs of 2 units)
shift|^FAIL (d) input pair: CENTROID OFF in x|its centroids together in x
EOF
# the centroid differences the check measures on the real layouts against the same figures computed
# from the unit pattern alone: unit i of a row (ng/4 units of each device per row, 2 fingers each) has
# its fingers at 2i and 2i+1 pitches from the row's first pair finger; the rows at the printed y
ngip=$(awk '$1=="XM1" {for (i=1;i<=NF;i++) if ($i ~ /^ng=/) {sub(/^ng=/,"",$i); print $i}}' ota/ota.spice)
for v in base aabb abab noswap shift; do
    o=$(lco $v)
    read -r mx my p < <(echo "$o" | sed -n 's/^(d) input pair: gate-area centroids .*difference INP-INN x \([-+0-9.]*\) um, y \([-+0-9.]*\) um; .*finger pitch \([0-9.]*\) um.*/\1 \2 \3/p')
    ys=$(echo "$o" | sed -n 's/^(d) input pair: row [0-9]* (y \([-0-9.]*\) um.*/\1/p' | tr '\n' ' ')
    e=$(awk -v v="$v" -v ng="$ngip" -v p="${p:-0}" -v ys="$ys" 'BEGIN {
        u = ng / 4; n = split(ys, y, " "); if (n != 2 || p <= 0 || ng % 4) { print "none"; exit }
        for (r = 0; r < 2; r++) for (i = 0; i < 2 * u; i++) {
            if (v == "aabb") a = (i < u)
            else {
                k = (v == "abab") ? i % 2 : ((v == "shift") ? (i + 1) % 4 : i % 4)
                a = (v == "abab") ? (k == 0) : (k == 0 || k == 3)
                if (r == 1 && v != "noswap") a = !a
            }
            x = (4 * i + 1) * p / 2
            if (a) { sxa += 2 * x; sya += 2 * y[r + 1]; na += 2 } else { sxb += 2 * x; syb += 2 * y[r + 1]; nb += 2 }
        }
        printf "%.4f %.4f", sxa / na - sxb / nb, sya / na - syb / nb }')
    if [ -n "${mx:-}" ] && [ "$e" != none ] && awk -v m="$mx $my" -v e="$e" 'BEGIN { split(m, a, " "); split(e, b, " ");
            exit !((a[1] - b[1])^2 < 0.0002^2 && (a[2] - b[2])^2 < 0.0002^2) }'; then
        pass "check centroid figure $v: measured INP-INN x $mx, y $my um; from the unit pattern $(echo "$e" | awk '{printf "x %+.4f, y %+.4f um", $1, $2}') (pitch $p um)"
    else fail "check centroid figure $v: measured x ${mx:-none}, y ${my:-none} um; from the unit pattern: $e (pitch ${p:-none}, rows y: $ys)"; fi
done
o=$(lc "$run/no-such.gds" ota 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "no-such.gds.*not found"; then pass "check bad input: missing GDS -> exit 2: $o"; else fail "check bad input: missing GDS -> exit $rc: $o"; fi
o=$(lc "$G" nosuchcell 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "cell 'nosuchcell' not in"; then pass "check bad input: no such cell -> exit 2: $(echo "$o" | tail -1 | cut -c1-120)"; else fail "check bad input: no such cell -> exit $rc: $o"; fi
printf 'not a gds\n' > "$run/junk.gds"
o=$(lc "$run/junk.gds" ota 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "cannot read GDS"; then pass "check bad input: unreadable GDS -> exit 2"; else fail "check bad input: unreadable GDS -> exit $rc: $o"; fi
o=$(PDK_ROOT=$run/no-kit lc "$G" ota 2>&1); rc=$?
if [ $rc -eq 3 ] && echo "$o" | grep -q '^nokit'; then pass "check no kit: nokit, exit 3"; else fail "check no kit: exit $rc: $o"; fi

# ---------------------------------------------------------------- B2: the common-centroid verdict
cc=tests/cases/layout/centroid_cases.py
while IFS='|' read -r name want pat nopat what; do
    o=$("$PYTHON_EXE" "$cc" "$name" 2>&1); rc=$?
    d=$(echo "$o" | sed -n 's/^(d) input pair: gate-area centroids .*\(difference .* um\); tolerance \([0-9.]* um\).*/\1, tolerance \2/p')
    m=$(echo "$o" | grep "^FAIL" | grep -m1 -- "${pat:-^FAIL}" | cut -c1-150)
    ok=1
    if [ "$want" = pass ]; then { [ $rc -eq 0 ] && ! echo "$o" | grep -q '^FAIL'; } || ok=0
    else { [ $rc -eq 1 ] && echo "$o" | grep -q -- "$pat"; } || ok=0; fi
    [ -n "$nopat" ] && echo "$o" | grep -q -- "$nopat" && ok=0
    if [ $ok -eq 1 ]; then pass "centroid case $name ($what): exit $rc${d:+; $d}${m:+: $m}"
    else fail "centroid case $name ($what): exit $rc, expected $want${pat:+ with '$pat'}${nopat:+, no '$nopat'}: $(echo "$o" | grep -E '^FAIL|difference' | head -3 | tr '\n' ' ')"; fi
done <<'EOF'
base|pass|||ABBA/BAAB, centroids together
x_a_at|pass|||an INP finger 160 nm right: INP 10 nm ahead in x, at the tolerance
x_a_past|fail|^FAIL (d) input pair: CENTROID OFF in x: INP minus INN = +0.0101 um|CENTROID OFF in y|an INP finger 161 nm right: 10.06 nm, just past
x_b_at|pass|||an INN finger 160 nm right: INN 10 nm ahead in x, at the tolerance
x_b_past|fail|^FAIL (d) input pair: CENTROID OFF in x: INP minus INN = -0.0101 um|CENTROID OFF in y|an INN finger 161 nm right
x_a_back_past|fail|^FAIL (d) input pair: CENTROID OFF in x: INP minus INN = -0.0101 um|CENTROID OFF in y|an INP finger 161 nm left
y_a_at|pass|||an INP finger 160 nm up: at the tolerance in y
y_a_past|fail|^FAIL (d) input pair: CENTROID OFF in y: INP minus INN = +0.0101 um|CENTROID OFF in x|an INP finger 161 nm up
y_b_at|pass|||an INN finger 160 nm up: at the tolerance in y
y_b_past|fail|^FAIL (d) input pair: CENTROID OFF in y: INP minus INN = -0.0101 um|CENTROID OFF in x|an INN finger 161 nm up
y_b_down_past|fail|^FAIL (d) input pair: CENTROID OFF in y: INP minus INN = +0.0101 um|CENTROID OFF in x|an INN finger 161 nm down
run2_ends|pass|||runs of 2 units, also at both row ends (AABBAABB/BBAABBAA)
run3_row1|fail|^FAIL (d) input pair: ALTERNATION row 1: 6 consecutive fingers (3 units) of INN|ALTERNATION row 2|a run of 3 units in row 1 only
run3_row2|fail|^FAIL (d) input pair: ALTERNATION row 2: 6 consecutive fingers (3 units) of INP|ALTERNATION row 1|a run of 3 units in row 2 only
abab|fail|^FAIL (d) input pair: ALTERNATION row 1: a single unit of INN inside the row|CENTROID|single-unit alternation, centroids together
odd_run|fail|^FAIL (d) input pair: ALTERNATION row 1: run 1 is 3 finger(s) of INP: not 2-finger units||a run of 3 fingers
count_a_more|fail|^FAIL (d) input pair: UNEQUAL finger counts: INP 17, INN 16||one INP finger more
count_b_more|fail|^FAIL (d) input pair: UNEQUAL finger counts: INP 16, INN 17||one INN finger more
area_a_less|fail|^FAIL (d) input pair: UNEQUAL gate area: INP 28.799100 um^2, INN 28.800000 um^2|CENTROID|one INP gate 5 nm narrower
area_b_less|fail|^FAIL (d) input pair: UNEQUAL gate area: INP 28.800000 um^2, INN 28.799100 um^2|CENTROID|one INN gate 5 nm narrower
no_b|fail|^FAIL (d) input pair: CENTROID not measurable: INP has 8, INN has 0 fingers||no INN finger
EOF

# ---------------------------------------------------------------- C: sizes the layout cannot draw
mkdir -p "$run/sizes"
# values derived from the current netlist: a PMOS finger of 12 um on XM0, the input pair two fingers
# more than now (not a multiple of 4), XM9 at 0.1 um per finger
ngof() { awk -v d="$1" '$1==d {for (i=1;i<=NF;i++) if ($i ~ /^ng=/) {sub(/^ng=/,"",$i); print $i}}' ota/ota.spice; }
ng0=$(ngof XM0); ng1=$(ngof XM1); ng9=$(ngof XM9)
ngip=$((ng1 + 2)); [ $((ngip % 4)) -eq 0 ] && ngip=$((ng1 + 1))
w0=$((ng0 * 12)); wip=$((ngip * 10)); w9=$(awk -v n="$ng9" 'BEGIN{printf "%g", 0.1*n}')
while IFS='|' read -r name want sedx pat; do
    d=$run/sizes/$name; rm -rf "$d"; mkdir -p "$d"
    sed -e "$sedx" ota/ota.spice > "$d/ota.spice"
    if cmp -s ota/ota.spice "$d/ota.spice"; then fail "size $name: the edit '$sedx' did not change the netlist"; continue; fi
    (cd "$d" && OTA_SPICE=$d/ota.spice OUT_GDS=ota.gds $MAGIC "$repo/ota/layout/ota_layout.tcl" > layout.log 2>&1 < /dev/null); rc=$?
    m=$(grep -m1 "ERROR" "$d/layout.log" | cut -c1-200)
    if [ "$name" = dummies ] && [ ! -s "$d/dummies.spice" ]; then fail "size $name: no dummies.spice (the expected block) in $d"; continue; fi
    if [ "$want" = build ]; then
        if [ $rc -eq 0 ] && [ -s "$d/ota.gds" ] && grep -q "^OTA_AREA" "$d/layout.log"; then pass "size $name: builds ($(grep -h '^OTA_AREA' "$d/layout.log" | cut -d' ' -f2-6))"
        else fail "size $name: exit $rc, expected a layout: ${m:-no GDS}"; fi
        continue
    fi
    if [ $rc -ne 0 ] && [ ! -s "$d/ota.gds" ] && echo "$m" | grep -qE -- "$pat"; then pass "size $name: stopped, exit $rc: $m"
    else fail "size $name: exit $rc, expected an error matching '$pat': ${m:-no ERROR line}"; fi
done <<EOF
ip_ng|stop|/^XM[12] /s/ w=[0-9.]*u \(l=[0-9.]*u\) ng=[0-9]* / w=${wip}u \1 ng=${ngip} /|XM1/XM2 ng=${ngip} cannot be split into the common-centroid pattern
pmos_wide|stop|/^XM0 /s/ w=[0-9.]*u / w=${w0}u /|XM0 PMOS finger width w/ng = 12.0 um is wider than 10 um
offgrid|stop|/^XM6P /s/ w=[0-9.]*u / w=80.01u /|XM6P w/ng = 80.01/[0-9]+ = .* not a multiple of the 0.005 um grid
twin|stop|/^XM8N /s/ l=[0-9.]*u / l=2u /|XM8P and XM8N are a matched pair but differ in l
kitmin|stop|/^XM9 /s/ w=[0-9.]*u / w=${w9}u /|XM9 finger width w/ng = 0.1 um is below the kit minimum 0.15 um
cap_over|stop|/^XCAB[12] /s/w=[0-9.]*u l=[0-9.]*u/w=30.005u l=30.005u/|XCAB1 cap_cmim 30.005 x 30.005 um is above 30 um on a side
cap_at|build|/^XCAB[12] /s/w=[0-9.]*u l=[0-9.]*u/w=30u l=30u/;/^XCC[12][AB] /s/w=[0-9.]*u l=[0-9.]*u/w=30u l=30u/|
string|stop|/^XRAN[0-9]* .* g8n /d|the bias strings differ in length
dummies|stop|/^XMD5 /d|the dummy block does not match the dummies this layout draws \([0-9]+ expected, [0-9]+ in the netlist\)
EOF

# ---------------------------------------------------------------- D: DRC
o=$(make -s R="$run/lay-base" drc DRC_MP="${DRC_MP:-2}" 2>&1); rc=$?
echo "$o" | grep -E "^(DRC|MAGIC_DRC|DRC-GATE|  )" | sed 's/^/  /'
if [ $rc -eq 0 ] && echo "$o" | grep -q "^DRC-GATE ota: clean (KLayout 0, Magic 0)" && ! echo "$o" | grep -qi "waiv"; then pass "drc good layout: both decks clean, nothing waived"
else fail "drc good layout: make drc exit $rc"; fi

# ---------------------------------------------------------------- E: net-pair capacitance
P=$run/pex
if flow/extract.sh "$G" ota "$P" > "$run/extract.out" 2>&1; then
    o=$(tclsh flow/net_caps.tcl "$P/ota_pex.spice"); rc=$?
    echo "$o" | sed 's/^/  /'
    if [ $rc -eq 0 ]; then pass "net caps good layout: $(echo "$o" | tail -1)"; else fail "net caps good layout: exit $rc"; fi
    # planted: x2 made 6 % and 4 % larger than x1 by one extra capacitor to VSS
    c1=$(echo "$o" | awk '$1=="x1"{print $2}'); c2=$(echo "$o" | awk '$1=="x1"{print $4}')
    # the printed C carry 3 decimals (up to 0.0005 fF off): the at-limit case (5 %) is planted 0.001 fF
    # under the limit so that the rounding of x1 cannot push it past (5.00 % shown either way)
    for pc in 6 4 5; do
        add=$(awk -v a="$c1" -v b="$c2" -v p="$pc" 'BEGIN{printf "%.6f", a*(1+p/100) - b - (p == 5 ? 0.001 : 0)}')
        sed "s/^\.ends/Cplant x2 VSS ${add}f\n.ends/" "$P/ota_pex.spice" > "$run/planted_$pc.spice"
        o2=$(tclsh flow/net_caps.tcl "$run/planted_$pc.spice"); rc=$?
        line=$(echo "$o2" | awk '$1=="x1"' | sed 's/  */ /g')
        if { [ "$pc" = 6 ] && [ $rc -eq 1 ]; } || { [ "$pc" != 6 ] && [ $rc -eq 0 ]; }; then pass "net caps planted x2 +$pc %: exit $rc ($line)"
        else fail "net caps planted x2 +$pc %: exit $rc ($line)"; fi
    done
    o=$(tclsh flow/net_caps.tcl "$run/no-such.spice" 2>&1); rc=$?
    [ $rc -eq 2 ] && echo "$o" | grep -q "no-such.spice" && pass "net caps bad input: missing file -> exit 2" || fail "net caps bad input: missing file -> exit $rc: $o"
    grep -v '^C' "$P/ota_pex.spice" > "$run/noc.spice"
    o=$(tclsh flow/net_caps.tcl "$run/noc.spice" 2>&1); rc=$?
    [ $rc -eq 2 ] && echo "$o" | grep -q "no capacitor" && pass "net caps bad input: no C line -> exit 2" || fail "net caps bad input: no C line -> exit $rc: $o"
    o=$(tclsh flow/net_caps.tcl "$P/ota_pex.spice" "x1:nosuchnet" 2>&1); rc=$?
    [ $rc -eq 2 ] && echo "$o" | grep -q "nosuchnet" && pass "net caps bad input: absent net -> exit 2" || fail "net caps bad input: absent net -> exit $rc: $o"
else
    fail "net caps: extraction failed ($(tail -1 "$run/extract.out"))"
fi
o=$(PDK_ROOT=$run/no-kit bash "$0" "$run/nokit-suite" 2>&1); rc=$?
if [ $rc -ne 0 ] && echo "$o" | grep -q '^nokit'; then pass "no kit: this suite prints nokit and fails"; else fail "no kit: the suite exit $rc: $o"; fi
[ $nf -eq 0 ]
