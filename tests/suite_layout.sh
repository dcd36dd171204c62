#!/usr/bin/env bash
# suite_layout.sh RUNDIR -- the OTA layout (ota/layout/ota_layout.tcl) against what a layout engineer
# expects, proved on the GDS, and the checkers on cases just past and at their limits:
#  A  layouts built once each (make R=RUNDIR/lay-VARIANT layout, in parallel): the unchanged OTA and
#     three planted faults, each a patch applied to a copy of the project (tests/faults/lib.sh; a patch
#     that does not apply fails): fault-layout-no-dummy (an end dummy of the input pair left out),
#     fault-layout-no-ring (the input pair's guard ring left out), fault-layout-ring-gap (a 1 um gap in
#     the outer guard ring). A fault is caught only by its own FAIL message on a layout that was built.
#  B  flow/layout_check.py: the good layout passes (rings closed and tied, every device inside the
#     outer ring, the input pair alone in its ring, a dummy at both ends of each of its rows); each
#     fault fails with its own message; bad input (missing GDS, no such cell) exits 2; no kit: nokit.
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
VARS="base nodummy noring ringgap"
declare -A FAULT=([nodummy]=fault-layout-no-dummy [noring]=fault-layout-no-ring [ringgap]=fault-layout-ring-gap)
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
o=$(lc "$G" ota 2>&1); rc=$?
echo "$o" | grep -E '^\((a|b|c)\)' | sed 's/^/  /'
if [ $rc -eq 0 ] && echo "$o" | grep -q "^LAYOUT_CHECK ota: PASS" && echo "$o" | grep -q "^(a) outer ptap ring .*net VSS; devices inside its hole: \([0-9]*\) of \1 " \
   && [ "$(echo "$o" | grep -c '^(c) row .* at the left end [1-9][0-9]*, at the right end [1-9]')" -ge 2 ]; then
    pass "check good layout: outer ring closed on VSS around every device, input pair in its own VDD ring, dummies at both ends of its rows"
else fail "check good layout: exit $rc: $(echo "$o" | grep -E '^(FAIL|LAYOUT_CHECK)' | head -3 | tr '\n' ' ')"; fi
while IFS='|' read -r v pat what; do
    o=$(lc "$run/lay-$v/layout/ota.gds" ota 2>&1); rc=$?
    m=$(echo "$o" | grep -m1 "^FAIL" | cut -c1-170)
    if [ $rc -eq 1 ] && echo "$o" | grep -q -- "$pat"; then pass "check fault $v ($what): caught: $m"
    else fail "check fault $v ($what): exit $rc, expected a FAIL matching '$pat': ${m:-$(echo "$o" | tail -1)}"; fi
done <<'EOF'
nodummy|^FAIL (c) row .*DUMMY MISSING at the left end: its outermost finger has gate 'IN[PN]'|the input pair's left end dummy of row IP1 left out
noring|^FAIL (b) input-pair guard ring MISSING|the input pair's ntap ring left out
ringgap|^FAIL (a) outer guard ring OPEN|a 1 um gap in the outer ptap ring
EOF
o=$(lc "$run/no-such.gds" ota 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "no-such.gds.*not found"; then pass "check bad input: missing GDS -> exit 2: $o"; else fail "check bad input: missing GDS -> exit $rc: $o"; fi
o=$(lc "$G" nosuchcell 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "cell 'nosuchcell' not in"; then pass "check bad input: no such cell -> exit 2: $(echo "$o" | tail -1 | cut -c1-120)"; else fail "check bad input: no such cell -> exit $rc: $o"; fi
printf 'not a gds\n' > "$run/junk.gds"
o=$(lc "$run/junk.gds" ota 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "cannot read GDS"; then pass "check bad input: unreadable GDS -> exit 2"; else fail "check bad input: unreadable GDS -> exit $rc: $o"; fi
o=$(PDK_ROOT=$run/no-kit lc "$G" ota 2>&1); rc=$?
if [ $rc -eq 3 ] && echo "$o" | grep -q '^nokit'; then pass "check no kit: nokit, exit 3"; else fail "check no kit: exit $rc: $o"; fi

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
