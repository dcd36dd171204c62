#!/usr/bin/env bash
# suite_drc.sh RUNDIR -- the two-deck DRC gate (flow/drc.sh: the kit's KLayout deck, main + maximal,
# flat; flow/magic_drc.sh: Magic drc(full)) on cases just past and exactly at their limits
# (tests/cases/drc/drccases.tcl: metal3 space narrow and wide, width, via enclosure, MIM via4 space,
# and the shapes the two decks disagree on). A case fails the gate if EITHER deck flags it.
# The cases are drawn in one Magic run and checked in one run of each deck (one cell holding every
# case; KLayout's run costs about a minute whatever the size); each deck's markers are assigned to the
# case whose region holds them. Magic is also run on each case's own GDS and must give the same count.
# Then bad input (missing GDS, GDS without the named cell, no kit) for the wrappers.
# Prints PASS/FAIL per check; exit 1 if any failed; prints nokit and fails without the kit.
set -u
here=$(cd "$(dirname "$0")" && pwd); repo=$(cd "$here/.." && pwd)
run=${1:?usage: suite_drc.sh RUNDIR}
kit=${PDK_ROOT:-}/ihp-sg13g2
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$kit" ]; then echo "nokit drc: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT='${PDK_ROOT:-}')"; exit 1; fi
PYTHON_EXE=${PYTHON_EXE:-$("$repo/flow/setup.sh")}; export PYTHON_EXE
mp=${DRC_MP:-2}
rm -rf "$run"; mkdir -p "$run"
nf=0
pass() { echo "PASS drc $*"; }
fail() { echo "FAIL drc $*"; nf=$((nf+1)); }

# ---- draw the cases
(cd "$run" && FLOW_DIR=$repo/flow magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$repo/tests/cases/drc/drccases.tcl" > draw.log 2>&1 < /dev/null)
ncase=$(awk '/^DRCCASES/{print $2}' "$run/draw.log")
if [ -z "$ncase" ] || [ ! -s "$run/drccases.gds" ] || [ ! -s "$run/cases.tsv" ] || grep -q 'technology "minimum"' "$run/draw.log"; then
    tail -5 "$run/draw.log"; fail "draw: drccases.tcl failed (see $run/draw.log)"; exit 1
fi
pass "draw: $ncase cases (tests/cases/drc/drccases.tcl), one GDS each and all in drccases.gds"

# ---- both decks on all cases
"$repo/flow/drc.sh" --mp="$mp" "$run/drccases.gds" drccases "$run/kl" > "$run/kl.out" 2>&1; krc=$?
"$repo/flow/magic_drc.sh" "$run/drccases.gds" drccases "$run/mg" > "$run/mg.out" 2>&1; mrc=$?
sed 's/^/  /' "$run/kl.out" "$run/mg.out"
if [ $krc -gt 1 ] || [ $mrc -gt 1 ]; then fail "decks: tool failure (KLayout exit $krc, Magic exit $mrc)"; exit 1; fi
"$PYTHON_EXE" "$repo/flow/kl_util.py" items "$run"/kl/*.lyrdb > "$run/kl_items.txt" || { fail "cannot list the KLayout markers"; exit 1; }
# Magic boxes: x1 y1 x2 y2 <tab> text -> RULE x1 y1 x2 y2 (RULE as magic_drc.sh names it)
awk -F'\t' '!/^#/ { t = $2; r = t; if (match(t, /\([^()]*\)[^()]*$/)) { r = substr(t, RSTART+1); sub(/\).*$/, "", r) }
    sub(/^ +/, "", r); sub(/ .*$/, "", r); print r, $1 }' "$run/mg/magic_drc.rpt" > "$run/mg_items.txt"
nkl=$(grep -c . "$run/kl_items.txt"); nmg=$(grep -c . "$run/mg_items.txt")
# the GDS Magic wrote must read back with the count of the session that drew it (cap_cmim included)
ns=$(awk '/^MAGIC_DRC_SESSION/{print $2}' "$run/draw.log"); nr=$(awk '/^MAGIC_DRC_RESULT/{print $4}' "$run/mg/magic_drc.log")
if [ -n "$ns" ] && [ "$ns" = "$nr" ]; then pass "read back: Magic on drccases.gds counts $nr ($nmg boxes listed), the session that drew it $ns"
else fail "read back: Magic on drccases.gds counts '$nr' ($nmg listed), the drawing session '$ns'"; fi
[ "$nkl" -eq "$(sed -n 's/^DRC drccases: \([0-9]*\) violations.*/\1/p' "$run/kl.out")" ] || { fail "KLayout markers listed ($nkl) differ from its report"; exit 1; }
[ "$nmg" -eq "$(sed -n 's/^MAGIC_DRC drccases: [0-9]* violations (\([0-9]*\) boxes.*/\1/p' "$run/mg.out")" ] || { fail "Magic boxes listed ($nmg) differ from its report"; exit 1; }

# count RULE X1 Y1 X2 Y2 lines whose centre lies in region R (x1 y1 x2 y2); prints "N rule,rule"
inreg() { awk -v r="$2" 'BEGIN { split(r, b, " ") }
    { cx = ($2 + $4) / 2; cy = ($3 + $5) / 2
      if (cx >= b[1] && cx <= b[3] && cy >= b[2] && cy <= b[4]) { n++; if (!(($1) in seen)) { seen[$1] = 1; rs = rs (rs == "" ? "" : ",") $1 } } }
    END { print n + 0, (rs == "" ? "-" : rs) }' "$1"; }
skl=0; smg=0
while IFS=$'\t' read -r name cell expect rule shape region; do
    case "$name" in "#"*|"") continue ;; esac
    read -r kn kr <<< "$(inreg "$run/kl_items.txt" "$region")"
    read -r mn mr <<< "$(inreg "$run/mg_items.txt" "$region")"
    skl=$((skl+kn)); smg=$((smg+mn))
    # the case alone through Magic (cheap) must give the same verdict as in the shared cell (the number
    # of boxes may differ: Magic cuts an error into boxes depending on the hierarchy around it)
    "$repo/flow/magic_drc.sh" "$run/$cell.gds" "$cell" "$run/one/$cell" > "$run/one-$cell.out" 2>/dev/null
    m1=$(sed -n "s/^MAGIC_DRC $cell: [0-9]* violations (\([0-9]*\) boxes.*/\1/p" "$run/one-$cell.out")
    said=$(echo "KLayout $kn: $kr, Magic $mn: $mr" | sed 's/: -//g')
    if [ -z "$m1" ] || [ $((m1 > 0)) -ne $((mn > 0)) ]; then fail "$name: Magic on the case alone says '${m1:-$(head -1 "$run/one-$cell.out")}', in the shared cell $mn"; continue; fi
    said="$said; Magic alone $m1"
    if [ "$expect" = fail ]; then
        if [ $((kn+mn)) -gt 0 ] && echo ",$kr,$mr," | grep -q ",$rule,"; then
            by=""; [ "$kn" -gt 0 ] && by="KLayout"; [ "$mn" -gt 0 ] && by="${by:+$by and }Magic"
            pass "$name: caught by $by ($said) -- $shape"
        elif [ $((kn+mn)) -gt 0 ]; then fail "$name: flagged, but not for $rule ($said) -- $shape"
        else fail "$name: NOT caught ($said) -- $shape"; fi
    else
        if [ $((kn+mn)) -eq 0 ]; then pass "$name: clean in both ($said) -- $shape"
        else fail "$name: at the limit but flagged ($said) -- $shape"; fi
    fi
done < "$run/cases.tsv"
if [ "$skl" -eq "$nkl" ] && [ "$smg" -eq "$nmg" ]; then pass "markers: every marker lies in a case region (KLayout $nkl, Magic $nmg)"
else fail "markers outside the case regions: KLayout $skl of $nkl, Magic $smg of $nmg assigned"; fi

# ---- bad input
g=$run/m3a_width_0p200.gds
for w in "flow/magic_drc.sh" "flow/drc.sh"; do
    o=$("$repo/$w" "$g" nosuchcell "$run/bad-cell" 2>&1); rc=$?
    if [ $rc -eq 64 ] && [ "$(echo "$o" | grep -c .)" -eq 1 ] && echo "$o" | grep -q "nosuchcell" && echo "$o" | grep -q "$g" \
       && [ ! -e "$run/bad-cell/magic_drc.rpt" ]; then pass "bad input: $w, GDS without the cell -> exit 64: $o"
    else fail "bad input: $w, GDS without the cell -> exit $rc: $o"; fi
    o=$("$repo/$w" "$run/no-such.gds" m3a_width_0p200 "$run/bad-file" 2>&1); rc=$?
    if [ $rc -eq 64 ] && [ "$(echo "$o" | grep -c .)" -eq 1 ] && echo "$o" | grep -q "no-such.gds"; then pass "bad input: $w, missing GDS -> exit 64: $o"
    else fail "bad input: $w, missing GDS -> exit $rc: $o"; fi
done
o=$(PDK_ROOT=$run/no-kit "$repo/flow/magic_drc.sh" "$g" m3a_width_0p200 "$run/bad-kit" 2>/dev/null); rc=$?
if [ $rc -eq 3 ] && [ "$o" = nokit ]; then pass "no kit: magic_drc.sh prints nokit, exit 3"; else fail "no kit: magic_drc.sh exit $rc: $o"; fi
o=$(PDK_ROOT=$run/no-kit bash "$0" "$run/nokit-suite" 2>&1); rc=$?
if [ $rc -ne 0 ] && echo "$o" | grep -q '^nokit'; then pass "no kit: this suite prints nokit and fails"; else fail "no kit: the suite exit $rc: $o"; fi
[ $nf -eq 0 ]
