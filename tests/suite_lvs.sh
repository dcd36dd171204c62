#!/usr/bin/env bash
# suite_lvs.sh RUNDIR -- LVS with two tools (flow/lvs.sh = the kit's KLayout deck in flat and deep mode,
# flow/lvs_netgen.sh = netgen with the kit's setup on Magic's extraction, and the pin-order check), on
# the OTA and planted faults just past the limit.
#  A  layouts built once each (make R=RUNDIR/lay-VARIANT layout, in parallel): the unchanged OTA and
#     planted faults, each a patch applied to a copy of the project (tests/faults/lib.sh; a patch that
#     does not apply fails): open (fault-lvs-open-x1: x1 trunk cut), swap_in / swap_out
#     (fault-lvs-swap-inputs / -outputs: INP/INN, OUTP/OUTN pin labels swapped), short
#     (fault-lvs-short-x1-tail: 0.2 um metal3 strip x1-tail straps), flatlabels
#     (fault-lvs-flat-generator-labels: the generator labels kept in the leaf cells: the deck's flat
#     mode fails, deep mode passes), pinorder (fault-lvs-layout-pin-order: INN before INP in the
#     layout's port order).
#  B  reference faults: a modified copy of ota/ota.spice per case (sed, written here), converted by
#     flow/spice2cdl.tcl for KLayout, used as is for netgen, against the unchanged GDS: a finger short
#     (ng -1, W per finger kept), a finger short with the total W kept, W +2 %, L +2 %, cap_cmim
#     area +2 % (both units of the Miller cap), rppd length +2 %; and tolerance probes (inside netgen's
#     1 % tolerance, exact in KLayout): W +0.5 % and +0.01 %, cap area +1.0 % (netgen's limit), one rppd
#     unit of a 4-unit series chain +2.1 % (0.52 % of the chain netgen merges); INP/INN and OUTP/OUTN
#     swapped in the .subckt line only (device lines unchanged: every user of the OTA connects by
#     position; the pin-order check catches it, both tools alone match pins by name); and an equivalent
#     rewrite (the tail device split in two parallel parts) that both tools must pass. The edited values are
#     read from the current ota/ota.spice (awk), so each case keeps its meaning when sizes change.
#  C  bad input: GDS without the named top cell, X-form netlist to KLayout, M/C/R netlist to netgen,
#     missing netlist: one-line error naming the file, exit 64, no result left in the run folder
#     (each run folder first holds a copy of a passing run's results); no kit: nokit, exit 3.
# Each case: which tool caught it (KLayout / netgen exit 1 = mismatch) and by how much.
# Expected per tool: 1 = must catch, 0 = must pass, x = may miss (tolerance; reported, the combined
# gate must still fail). Every fault must fail the combined gate (either tool); unchanged and
# equivalent netlists must pass both.
set -u
cd "$(dirname "$0")/.."
repo=$(pwd)
R=${1:?usage: suite_lvs.sh RUNDIR}
mkdir -p "$R"; R=$(cd "$R" && pwd)
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit lvs: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT=$PDK_ROOT)"; exit 1; fi
PYTHON_EXE=$(flow/setup.sh) || { echo "FAIL lvs: no Python with the klayout module"; exit 1; }
export PYTHON_EXE
J=$(nproc 2>/dev/null || echo 2)
nf=0
say() { if [ "$1" = PASS ]; then shift; echo "PASS $*"; else shift; echo "FAIL $*"; nf=$((nf+1)); fi; }

# ---------------------------------------------------------------- A: layouts
echo "== A layouts (the OTA and the planted layout faults, tests/faults/*.patch on copies, built in parallel)"
. tests/faults/lib.sh
LAYS="base open swap_in swap_out short flatlabels pinorder"
declare -A FAULT=([open]=fault-lvs-open-x1 [swap_in]=fault-lvs-swap-inputs [swap_out]=fault-lvs-swap-outputs
                  [short]=fault-lvs-short-x1-tail [flatlabels]=fault-lvs-flat-generator-labels [pinorder]=fault-lvs-layout-pin-order)
bjobs=$R/build-jobs.txt; : > "$bjobs"
for v in $LAYS; do
    rm -rf "$R/lay-$v" "$R/lay-$v.log"
    src=$repo
    if [ $v != base ]; then
        src=$R/src-$v
        if ! o=$(fault_copy "${FAULT[$v]}" "$src"); then echo "$o" > "$R/lay-$v.log"; echo "layout $v failed: patch" >> "$R/lay-$v.log"; continue; fi
    fi
    echo "$v $src" >> "$bjobs"
done
xargs -P "$J" -L1 bash -c '
    v=$0; src=$1
    make -s -C "$src" R="'"$R"'/lay-$v" layout > "'"$R"'/lay-$v.log" 2>&1 || echo "layout $v failed" >> "'"$R"'/lay-$v.log"' < "$bjobs"
for v in $LAYS; do
    if [ -s "$R/lay-$v/layout/ota.gds" ] && ! grep -q "failed" "$R/lay-$v.log"; then :; else
        say FAIL "lvs layout $v: not built (see $R/lay-$v.log)"; tail -3 "$R/lay-$v.log" | sed 's/^/  /'; fi
done
GDS=$R/lay-base/layout/ota.gds

# ---------------------------------------------------------------- B: reference variants
mkdir -p "$R/ref"
# case table: NAME KIND KL NG SED DESCRIPTION   (KIND layout: SED names the layout variant)
# the edited values come from the current ota/ota.spice (awk on each device line), so the cases keep
# their meaning when the sizes are retuned: PAR DEV -> the value of PAR (microns for w/l, without the u)
par() { awk -v d="$2" -v p="$1" '$1==d {for (i=1;i<=NF;i++) if (index($i, p"=")==1) {v=substr($i, length(p)+2); sub(/u$/,"",v); print v}}' ota/ota.spice; }
mul() { awk -v a="$1" -v f="$2" 'BEGIN{printf "%.10g", a*f}'; }
w1=$(par w XM1); l1=$(par l XM1); ng1=$(par ng XM1)
l6=$(par l XM6P); wcc=$(par w XCC1A); lrz=$(par l XRZ1); lrb=$(par l XRB1)
w0=$(par w XM0); l0=$(par l XM0); ng0=$(par ng XM0)
for v in w1 l1 ng1 l6 wcc lrz lrb w0 l0 ng0; do
    [ -n "${!v}" ] || { say FAIL "lvs: cannot read $v from ota/ota.spice (device line missing or changed form)"; exit 1; }
done
ng1m=$((ng1 - 1))
w1f=$(awk -v w="$w1" -v a="$ng1m" -v b="$ng1" 'BEGIN{printf "%.10g", w*a/b}')
ng0a=$(( (ng0 + 1) / 2 )); ng0b=$((ng0 - ng0a))
w0a=$(awk -v w="$w0" -v a="$ng0a" -v n="$ng0" 'BEGIN{printf "%.10g", w*a/n}'); w0b=$(awk -v w="$w0" -v b="$ng0b" -v n="$ng0" 'BEGIN{printf "%.10g", w*b/n}')
pct() { awk -v a="$1" -v b="$2" 'BEGIN{printf "%+.2f %%", 100*(b/a-1)}'; }
cases=$(cat <<EOF
base|layout|0|0|base|unchanged layout and schematic
open|layout|1|1|open|one net opened: the x1 trunk (metal4) cut (1 um gap)
swap_in|layout|1|1|swap_in|input pins swapped: INP/INN labels on each other's tracks
swap_out|layout|1|1|swap_out|output pins swapped: OUTP/OUTN labels on each other's tracks
short|layout|1|1|short|two nets shorted: 0.2 um metal3 strip between the adjacent x1 and tail straps of the input pair
flatlabels|layout|1|0|flatlabels|the generator labels kept in the leaf cells (C1/C2, R1/R2): the kit deck's flat mode joins them to the top nets' names
pinorder|layout|0|1|pinorder|layout port order INN before INP (labels on their own shapes): the pin-order check
finger|ref|1|1|/^XM1 /s/w=${w1}u l=${l1}u ng=${ng1} /w=${w1f}u l=${l1}u ng=${ng1m} /|M1 a finger short (ng ${ng1} -> ${ng1m}, W ${w1} -> ${w1f} um)
finger_w|ref|x|1|/^XM1 /s/ng=${ng1} /ng=${ng1m} /|M1 a finger short, total W kept (ng ${ng1} -> ${ng1m}, W ${w1} um)
w2|ref|1|1|/^XM1 /s/w=${w1}u/w=$(mul "$w1" 1.02)u/|M1 W $(pct "$w1" "$(mul "$w1" 1.02)") (${w1} -> $(mul "$w1" 1.02) um)
l2|ref|1|1|/^XM6P /s/l=${l6}u/l=$(mul "$l6" 1.02)u/|M6P L $(pct "$l6" "$(mul "$l6" 1.02)") (${l6} -> $(mul "$l6" 1.02) um)
cap2|ref|1|1|/^XCC1[AB] /s/w=${wcc}u/w=$(mul "$wcc" 1.02)u/|CC1A and CC1B (the Miller cap's two units) cap_cmim w +2.0 % (area +2.0 %: ${wcc} -> $(mul "$wcc" 1.02) um)
rz2|ref|1|1|/^XRZ1 /s/l=${lrz}u/l=$(mul "$lrz" 1.02)u/|RZ1 rppd l +2.0 % (${lrz} -> $(mul "$lrz" 1.02) um)
w05|ref|1|x|/^XM1 /s/w=${w1}u/w=$(mul "$w1" 1.005)u/|M1 W +0.5 % (inside netgen's 1 % tolerance)
w001|ref|1|x|/^XM1 /s/w=${w1}u/w=$(mul "$w1" 1.0001)u/|M1 W +0.01 % (KLayout's compare is exact)
cap1|ref|1|x|/^XCC1[AB] /s/w=${wcc}u/w=$(mul "$wcc" 1.01)u/|CC1A and CC1B cap_cmim w +1.0 % (area +1.0 %: at netgen's 1 % limit)
rb_unit|ref|1|x|/^XRB1 /s/l=${lrb}u/l=$(mul "$lrb" 1.021)u/|RB1 rppd l +2.1 % (one unit of the 4-unit chain: +0.52 % of the chain)
hdr_in|ref|0|1|/^\.subckt ota /s/ INP INN / INN INP /|INP/INN swapped in the schematic's .subckt line only (device lines unchanged)
hdr_out|ref|0|1|/^\.subckt ota /s/ OUTP OUTN / OUTN OUTP /|OUTP/OUTN swapped in the schematic's .subckt line only (device lines unchanged)
split|ref|0|0|s/^XM0 tail vbp VDD VDD sg13_lv_pmos w=${w0}u l=${l0}u ng=${ng0} m=1\$/XM0A tail vbp VDD VDD sg13_lv_pmos w=${w0a}u l=${l0}u ng=${ng0a} m=1\nXM0B VDD vbp tail VDD sg13_lv_pmos w=${w0b}u l=${l0}u ng=${ng0b} m=1/|equivalent: M0 as two parallel parts (ng ${ng0a} + ${ng0b}, S/D swapped on one)
EOF
)
tclsh flow/spice2cdl.tcl ota/ota.spice "$R/ref/base.cdl" || say FAIL "lvs: spice2cdl failed on ota/ota.spice"
jobs=$R/jobs.txt; : > "$jobs"
while IFS='|' read -r name kind kl ng sedx what; do
    if [ "$kind" = layout ]; then
        gds=$R/lay-$sedx/layout/ota.gds; sp=$repo/ota/ota.spice; cdl=$R/ref/base.cdl
    else
        gds=$GDS; sp=$R/ref/$name.spice; cdl=$R/ref/$name.cdl
        sed -e "$sedx" ota/ota.spice > "$sp"
        if cmp -s ota/ota.spice "$sp"; then say FAIL "lvs $name: the edit '$sedx' did not change the netlist"; continue; fi
        tclsh flow/spice2cdl.tcl "$sp" "$cdl" || { say FAIL "lvs $name: spice2cdl failed"; continue; }
    fi
    [ -f "$gds" ] || continue
    echo "kl $name flow/lvs.sh $gds $cdl ota $R/$name/kl" >> "$jobs"
    echo "ng $name flow/lvs_netgen.sh $gds $sp ota $R/$name/ng" >> "$jobs"
done <<< "$cases"
echo "== B LVS runs: $(wc -l < "$jobs") tool runs, $J in parallel"
# each job: TOOL NAME CMD... -> RUNDIR/NAME/TOOL.out, TOOL.rc
xargs -P "$J" -L1 bash -c 'mkdir -p "'"$R"'/$1"; t=$0; n=$1; shift; "$@" > "'"$R"'/$n/$t.out" 2>&1; echo $? > "'"$R"'/$n/$t.rc"' < "$jobs"

verdict() { case $1 in 0) echo match;; 1) echo MISMATCH;; 3) echo nokit;; 64) echo "bad input";; *) echo "tool failure (exit $1)";; esac; }
# how much: KLayout's first reason, netgen's property delta or first reason
kl_why() { grep -m1 -E "log error|device layout|net layout|Status|fingers" "$1" | sed 's/^ *//' | cut -c1-110; }
ng_why() { local l; l=$(grep -m1 -E "delta=" "$1" | sed 's/^ *//; s/  */ /g')
           [ -z "$l" ] && l=$(grep -m1 -E "^  (fingers|netgen|pin order)" "$1" | sed 's/^ *//; s/  */ /g'); echo "$l" | cut -c1-110; }
printf '  %-9s %-6s %-10s %-10s %s\n' case kind KLayout netgen "result"
table=$R/cases.tsv; printf 'case\tkind\tklayout\tnetgen\tresult\n' > "$table"
while IFS='|' read -r name kind kl ng sedx what; do
    [ -f "$R/$name/kl.rc" ] && [ -f "$R/$name/ng.rc" ] || { say FAIL "lvs $name: not run"; continue; }
    k=$(cat "$R/$name/kl.rc"); g=$(cat "$R/$name/ng.rc")
    ok=1; notes=""
    for t in kl ng; do
        rc=$k; want=$kl; tool=KLayout; [ $t = ng ] && { rc=$g; want=$ng; tool=netgen; }
        case $rc in 0|1) ;; *) ok=0; notes="$notes; $tool $(verdict $rc): $(tail -1 "$R/$name/$t.out")";; esac
        [ "$want" = x ] && continue
        [ "$rc" = "$want" ] || { ok=0; notes="$notes; $tool expected $(verdict $want)"; }
    done
    if [ "$kl$ng" = 00 ]; then
        side="must pass"; [ $k -eq 0 ] && [ $g -eq 0 ] || ok=0
    else
        side="must fail"; [ $k -eq 1 ] || [ $g -eq 1 ] || { ok=0; notes="$notes; NOT CAUGHT by either tool"; }
    fi
    by=""; [ $k -eq 1 ] && by="KLayout"; [ $g -eq 1 ] && by="${by:+$by + }netgen"
    res=$([ $ok -eq 1 ] && echo PASS || echo FAIL)
    printf '  %-9s %-6s %-10s %-10s %s\n' "$name" "$kind" "$(verdict $k)" "$(verdict $g)" "$res"
    printf '%s\t%s\t%s\t%s\t%s\n' "$name" "$kind" "$(verdict $k)" "$(verdict $g)" "$res" >> "$table"
    msg="lvs $name [$kind, $side]: $what: KLayout $(verdict $k), netgen $(verdict $g)"
    [ -n "$by" ] && msg="$msg; caught by $by"
    [ "$kl" = x ] && [ $k -eq 0 ] && msg="$msg; KLayout blind to it (fingers combined into one device, ng not compared)"
    [ "$ng" = x ] && [ $g -eq 0 ] && msg="$msg; netgen blind to it (kit setup tolerance 1 %)"
    [ "$ng" = x ] && [ $g -eq 1 ] && msg="$msg; NOTE netgen now catches a change inside its documented tolerance (update DESIGN.md)"
    say $res "$msg${notes}"
    [ $k -eq 1 ] && echo "    KLayout: $(kl_why "$R/$name/kl.out")"
    [ $g -eq 1 ] && echo "    netgen:  $(ng_why "$R/$name/ng.out")"
done <<< "$cases"
# the pin swap: with a circuit symmetric under the swap every xref pair says Match and only the
# database's log ('Port mismatch') tells; the OTA's P/N halves differ (CN1 x2-INP vs CN2 x1-INN, the
# error amplifier's e1/e2), so the swap shows as device mismatches as well. Either source must be there.
if grep -q "log error: Port mismatch" "$R/swap_in/kl.out" 2>/dev/null; then
    say PASS "lvs swap_in: KLayout verdict from the lvsdb log entries ('Port mismatch' errors) and run_lvs.py's Status"
elif grep -qE "device layout=.* reference=.*: Mismatch|net layout=.* reference=.*: Mismatch" "$R/swap_in/kl.out" 2>/dev/null && grep -q "^LVS ota: MISMATCH" "$R/swap_in/kl.out"; then
    say PASS "lvs swap_in: KLayout verdict from the cross-reference (device mismatches: $(grep -cE 'reference=.*: Mismatch' "$R/swap_in/kl.out")) and run_lvs.py's Status"
else say FAIL "lvs swap_in: neither a 'Port mismatch' log entry nor a cross-reference mismatch reported by flow/lvsdb_check.py (see $R/swap_in/kl.out)"; fi
# the kit deck in both modes: the unchanged layout matches in each; the layout that keeps the generator
# labels fails in flat mode alone (deep mode matches), and that one mode's mismatch fails flow/lvs.sh
if grep -q "^LVS ota (flat): match" "$R/base/kl.out" 2>/dev/null && grep -q "^LVS ota (deep): match" "$R/base/kl.out" \
   && grep -q "^LVS ota: match (flat and deep)" "$R/base/kl.out"; then say PASS "lvs base: the kit deck matches in flat mode (its default) and in deep mode"
else say FAIL "lvs base: the kit deck does not match in both modes: $(grep '^LVS' "$R/base/kl.out" 2>/dev/null | tr '\n' ' ')"; fi
if grep -q "^LVS ota (flat): MISMATCH" "$R/flatlabels/kl.out" 2>/dev/null && grep -q "^LVS ota (deep): match" "$R/flatlabels/kl.out" \
   && grep -q "^LVS ota: MISMATCH (flat: mismatch, deep: match)" "$R/flatlabels/kl.out" && [ "$(cat "$R/flatlabels/kl.rc")" = 1 ]; then
    say PASS "lvs flatlabels: a mismatch in flat mode alone (deep matches) fails flow/lvs.sh (exit 1): $(grep -m1 -E 'net layout=.*(C[12]|R[12]),' "$R/flatlabels/kl.out" | sed 's/^ *//' | cut -c1-90)"
else say FAIL "lvs flatlabels: expected flat MISMATCH, deep match, exit 1: $(grep '^LVS' "$R/flatlabels/kl.out" 2>/dev/null | tr '\n' ' ')"; fi
# the pin order: both orders printed, the differing positions named
for c in pinorder:INN:INP hdr_in:INN:INP hdr_out:OUTN:OUTP; do
    IFS=: read -r n a b <<< "$c"
    if grep -q "pin order differs" "$R/$n/ng.out" 2>/dev/null && grep -q "layout: *\.subckt ota " "$R/$n/ng.out" && grep -q "schematic: *\.subckt ota " "$R/$n/ng.out" \
       && grep -q "layout '\($a\|$b\)', schematic '\($a\|$b\)'" "$R/$n/ng.out"; then
        say PASS "lvs $n: the pin-order check names the swapped positions: $(grep -m1 'pin order differs' "$R/$n/ng.out" | sed 's/^ *//')"
    else say FAIL "lvs $n: no pin-order report naming $a/$b (see $R/$n/ng.out)"; fi
done
if grep -q "pin order VDD VSS INP INN OUTP OUTN IBIAS RST in both" "$R/base/ng.out" 2>/dev/null; then say PASS "lvs base: pin order agrees ($(grep -o 'pin order .* in both' "$R/base/ng.out"))"
else say FAIL "lvs base: the pin-order check did not report agreement (see $R/base/ng.out)"; fi

# ---------------------------------------------------------------- C: bad input, nokit
echo "== C bad input and no kit"
sed 's/\bota\b/ota_x/' ota/ota.spice > "$R/ref/ota_x.spice"
tclsh flow/spice2cdl.tcl "$R/ref/ota_x.spice" "$R/ref/ota_x.cdl"
# bad NAME TOOL PATTERN CMD...: exit 64, exactly one line of output matching PATTERN (names the
# file), and the run folder (seeded with a passing run's results) holds no result afterwards
bad() {
    local name=$1 tool=$2 pat=$3; shift 3
    local d=$R/bad-$name
    rm -rf "$d"; cp -r "$R/base/$tool" "$d"
    "$@" "$d" > "$d.out" 2>&1; local rc=$?
    local n; n=$(grep -c . "$d.out")
    local left; left=$(cd "$d" && ls *.lvsdb lvs.log lvs_run_*.log flat/*.lvsdb flat/lvs.log deep/*.lvsdb deep/lvs.log netgen.out netgen.json *_lay.spice 2>/dev/null | tr '\n' ' ')
    if [ $rc -eq 64 ] && [ "$n" -eq 1 ] && grep -qE -- "$pat" "$d.out" && [ -z "$left" ]; then
        say PASS "lvs bad input $name [$tool]: exit 64, one line: $(head -1 "$d.out" | cut -c1-150)"
    else
        say FAIL "lvs bad input $name [$tool]: exit $rc, $n line(s), left in run folder: '${left}' (see $d.out)"
    fi
}
bad notop_kl kl "ota_x.*not in .*ota\.gds" flow/lvs.sh "$GDS" "$R/ref/ota_x.cdl" ota_x
bad notop_ng ng "cell 'ota_x' not in .*ota\.gds" flow/lvs_netgen.sh "$GDS" "$R/ref/ota_x.spice" ota_x
bad xform_kl kl "ota\.spice.*X instances" flow/lvs.sh "$GDS" ota/ota.spice ota
bad mcr_ng ng "base\.cdl.*M/C/R lines" flow/lvs_netgen.sh "$GDS" "$R/ref/base.cdl" ota
bad nonet_kl kl "no_such\.cdl.*not found" flow/lvs.sh "$GDS" "$R/no_such.cdl" ota
bad nonet_ng ng "no_such\.spice.*not found" flow/lvs_netgen.sh "$GDS" "$R/no_such.spice" ota
bad nogds_ng ng "no_such\.gds.*not found" flow/lvs_netgen.sh "$R/no_such.gds" ota/ota.spice ota
for w in "flow/lvs.sh $GDS $R/ref/base.cdl ota $R/nokit-kl" "flow/lvs_netgen.sh $GDS ota/ota.spice ota $R/nokit-ng"; do
    o=$(PDK_ROOT=$R/no-such-kit $w 2>&1); rc=$?
    if [ $rc -eq 3 ] && echo "$o" | grep -q '^nokit'; then say PASS "lvs nokit: '${w%% *}' without the kit says nokit, exit 3"
    else say FAIL "lvs nokit: '${w%% *}' without the kit: exit $rc: $o"; fi
done

[ $nf -eq 0 ]
