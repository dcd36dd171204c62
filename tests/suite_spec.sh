#!/usr/bin/env bash
# suite_spec.sh RUNDIR -- the spec gate and spec/ held against the specification, on fixed cases.
#  A  flow/specgate.tcl on tests/cases/specgate (a case spec table with a binding MIN row b_min (dB),
#     a binding MAX row b_max (A read, mA shown), a design MIN row d_min (deg), a design MAX row d_max
#     (mV) and an unmeasured row u_row; results in sim/VIEW/tb_x-CASE-27/results.tsv): each row
#     exactly at its limit passes, just past it fails, in two views; NaN, Inf, -Inf, a negative
#     current, PM 181 and -1 deg, and faulty results files and spec rows are malformed (exit 2, message
#     checked); a binding limit that differs from the specification's figure (eased either side, or
#     stricter) is malformed; the unmet list: entries for all views, one view and one corner/view cell,
#     kinds miss and unbuilt (an unbuilt row's figures are UNBUILT, never PASS), items, stale entries,
#     overlaps, and the worst figure it reports on unequal inputs in both orders.
#  B  flow/spec_vs_brief.tcl: the real tables pass; the specification found through the reference
#     index (a renamed file still found; a missing index, row or list stops the check); planted spec
#     tables (made here from spec/spec.tsv: a limit eased or tightened by the least step, spec_limit,
#     sense, unit, text), a design record that records a changed limit, corner tables
#     (tests/cases/spec_vs_brief), Makefile copies, unmet lists and deliverable tables missing an item
#     or holding a built one, and a kit library copy with its corner parameters swapped (both built
#     here, under RUNDIR) fail.
# Prints one PASS/FAIL line per check: the case, its side (at/past the limit, or bad input), kind,
# view, what was expected and what the gate did (exit code and the line that decided it).
set -u
cd "$(dirname "$0")/.."
R=${1:?usage: suite_spec.sh RUNDIR}
mkdir -p "$R"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit spec: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT=$PDK_ROOT)"; exit 1; fi
nf=0
say() { if [ "$1" = PASS ]; then shift; echo "PASS $*"; else shift; echo "FAIL $*"; nf=$((nf+1)); fi; }
rcname() { case $1 in 0) echo pass;; 1) echo fail;; 2) echo malformed;; 3) echo nokit;; *) echo "exit $1";; esac; }
squash() { tr -s ' ' | cut -c1-200; }

g=tests/cases/specgate
n=0
# gcase NAME SIDE KIND VIEW RC PATTERN VIEWS CORNERS PENDING SPEC WHAT
#   runs the gate; passes when it exits RC and a line of its output (stdout + stderr) matches PATTERN
gcase() {
    local name=$1 side=$2 kind=$3 view=$4 want=$5 pat=$6 views=$7 corners=$8 pend=$9 spec=${10} what=${11}
    n=$((n+1)); local log=$R/gate-$n-$name.log
    tclsh flow/specgate.tcl $g/sim $g/$spec $g/$pend "$views" "$corners" > "$log" 2>&1; local rc=$?
    local hit; hit=$(grep -E -m1 -- "$pat" "$log" | squash)
    local res="specgate $name [$side, $kind, $view]: expected $(rcname $want), got $(rcname $rc)"
    if [ $rc -eq "$want" ] && [ -n "$hit" ]; then say PASS "$res: $what -- $hit"
    else say FAIL "$res: $what -- no line matching '$pat' or wrong exit (see $log)"; fi
}

echo "== A spec gate (flow/specgate.tcl) on $g"
both="schematic extracted"
# at the limit: one run, every row and view exactly at its limit (margin 0) passes
n=$((n+1)); log=$R/gate-$n-at-limit.log
tclsh flow/specgate.tcl $g/sim $g/spec.tsv $g/unmet_ok.tsv "$both" "lim:27" > "$log" 2>&1; rc=$?
for row in "b_min binding/min" "b_max binding/max" "d_min design/min" "d_max design/max"; do
    set -- $row
    for v in schematic extracted; do
        hit=$(grep -E "^$1 +$v +lim:27 .* 0 +PASS" "$log" | squash)
        res="specgate at_$1_$v [at limit, $2, $v]: expected pass, got $(rcname $rc)"
        if [ $rc -eq 0 ] && [ -n "$hit" ]; then say PASS "$res: exactly at its limit passes -- $hit"
        else say FAIL "$res: no PASS line with margin 0 (see $log)"; fi
    done
done
# just past the limit: the row's line fails (margin printed), the other view of the same case is at its limit
for row in "b_min binding/min 0.01_dB_below" "b_max binding/max 1_uA_above" "d_min design/min 0.01_deg_below" "d_max design/max 0.01_mV_above"; do
    set -- $row
    for v in sch ext; do
        view=$([ $v = sch ] && echo schematic || echo extracted)
        gcase past_$1_$v "past limit" "$2" "$view" 1 "^$1 +$view +p_$1_$v:27 .* FAIL" "$both" "p_$1_$v:27" unmet_ok.tsv spec.tsv \
              "${3//_/ } its limit in $view (the other view at its limit) fails"
    done
done
# impossible figures: malformed, with the file, row and value in the message
gcase nan     "bad input" binding/min schematic 2 "MALFORMED .*tb_x-nan-27/results.tsv:1: row 'b_min' \(a\): value 'NaN': NaN" schematic nan:27 unmet_ok.tsv spec.tsv "a NaN gain is malformed"
gcase inf     "bad input" binding/min schematic 2 "MALFORMED .*tb_x-inf-27/results.tsv:1: row 'b_min' \(a\): value 'Inf': an infinite" schematic inf:27 unmet_ok.tsv spec.tsv "a gain of +Inf is malformed"
gcase ninf    "bad input" binding/min schematic 2 "MALFORMED .*tb_x-ninf-27/results.tsv:1: row 'b_min' \(a\): value '-Inf': an infinite" schematic ninf:27 unmet_ok.tsv spec.tsv "a gain of -Inf is malformed"
gcase negcur  "bad input" binding/max schematic 2 "MALFORMED .*tb_x-negcur-27/results.tsv:2: row 'b_max' \(b\): value -1 mA is impossible \(valid 0:1000 mA\)" schematic negcur:27 unmet_ok.tsv spec.tsv "a negative current is malformed"
gcase pm181   "bad input" design/min schematic 2 "MALFORMED .*tb_x-pm181-27/results.tsv:3: row 'd_min' \(c\): value 181 deg is impossible \(valid 0:180 deg\)" schematic pm181:27 unmet_ok.tsv spec.tsv "a phase margin of 181 deg is malformed"
gcase pmm1    "bad input" design/min schematic 2 "MALFORMED .*tb_x-pmm1-27/results.tsv:3: row 'd_min' \(c\): value -1 deg is impossible \(valid 0:180 deg\)" schematic pmm1:27 unmet_ok.tsv spec.tsv "a phase margin of -1 deg is malformed"
gcase pm180   "at range edge" design/min schematic 0 "^d_min +schematic +pm180:27 .* PASS" schematic pm180:27 unmet_ok.tsv spec.tsv "a phase margin of 180 deg (the range's edge) is a figure and passes"
gcase pm0     "at range edge" design/min schematic 1 "^d_min +schematic +pm0:27 .* -50 +FAIL" schematic pm0:27 unmet_ok.tsv spec.tsv "a phase margin of 0 deg is a figure and misses (fail, not malformed)"
# faulty results files
gcase nokey    "bad input" results schematic 2 "MALFORMED .*tb_x-nokey-27/results.tsv: row 'd_max': key 'd' missing" schematic nokey:27 unmet_ok.tsv spec.tsv "a results file without the row's key is malformed"
gcase nonnum   "bad input" results schematic 2 "MALFORMED .*tb_x-nonnum-27/results.tsv:3: row 'd_min' \(c\): value '5O': not a number" schematic nonnum:27 unmet_ok.tsv spec.tsv "a non-numeric value is malformed"
gcase dupkey   "bad input" results schematic 2 "MALFORMED .*tb_x-dupkey-27/results.tsv:5: key 'a' appears twice" schematic dupkey:27 unmet_ok.tsv spec.tsv "a duplicated key is malformed"
gcase badline  "bad input" results schematic 2 "MALFORMED .*tb_x-badline-27/results.tsv:2: malformed line" schematic badline:27 unmet_ok.tsv spec.tsv "a line of three fields is malformed"
gcase extranan "bad input" results schematic 2 "MALFORMED .*tb_x-extranan-27/results.tsv:5: key 'e': value 'nan'" schematic extranan:27 unmet_ok.tsv spec.tsv "a NaN under a key no row reads is malformed too"
gcase nofile   "missing" results schematic 1 "^b_min +schematic +gone:27 .*FAIL\(no figure" schematic "ok:27 gone:27" unmet_ok.tsv spec.tsv "no results file (the bench did not run) fails"
# malformed spec rows
for c in "fields 7: 10 tab-separated fields" "sense 6: row 'd_min': sense 'mn' is not min or max" "limit 4: row 'b_min': limit '5O' is not a number" \
         "unit 4: row 'b_min': unknown unit 'dBm'" "eased_max 5: row 'b_max': limit 3.001 differs from spec_limit 3" \
         "eased_min 4: row 'b_min': limit 49.99 differs from spec_limit 50" "stricter 5: row 'b_max': limit 2.999 differs from spec_limit 3" \
         "valid 6: row 'd_min': valid '0-180' is not LO:HI" "outside 7: row 'd_max': limit 1300 lies outside its valid range"; do
    k=${c%% *}; m=${c#* }
    gcase spec_$k "bad input" spec-row - 2 "^specgate: MALFORMED $g/bad_spec_$k.tsv:${m//(/\\(}" schematic ok:27 unmet_ok.tsv bad_spec_$k.tsv "a spec row with a bad $k is malformed (one line, exit 2): a binding limit is the specification's figure, never eased or changed"
done
# the unmet list
gcase pend_ok      unmet all schematic+extracted 0 "^u_row +extracted .*UNBUILT \(no bench\)" "$both" "ok:27" unmet_ok.tsv spec.tsv "all measured rows met, the unmeasured row unbuilt: pass"
gcase pend_miss    unmet all schematic 1 "^b_min +schematic +p_b_min_sch:27 .*FAIL" schematic "ok:27 p_b_min_sch:27" unmet_ok.tsv spec.tsv "a miss at one corner of several fails"
gcase pend_stale   unmet all schematic+extracted 1 "^FAIL b_min is on the unmet list as a miss but every figure of its scope \(2\) now passes" "$both" ok:27 unmet_stale.tsv spec.tsv "a miss entry whose scope passes everywhere fails (stale entry)"
gcase pend_unlisted unmet all schematic+extracted 1 "^FAIL u_row: no bench measures it and the unmet list does not hold it as unbuilt for view schematic" "$both" ok:27 unmet_missing_u.tsv spec.tsv "an unmeasured row not on the list fails"
gcase pend_unknown unmet all schematic+extracted 1 "^FAIL unmet entry 'zz'" "$both" ok:27 unmet_unknown.tsv spec.tsv "an entry naming no row fails"
gcase pend_view_ext unmet one-view extracted 0 "^d_max +extracted +p_d_max_ext:27 .* -0.01 +pend-miss" "$both" "ok:27 p_d_max_ext:27" unmet_view.tsv spec.tsv "d_max@extracted: a miss in the extracted view is listed, the gate passes"
gcase pend_view_sch unmet one-view schematic 1 "^d_max +schematic +p_d_max_sch:27 .* FAIL" "$both" "ok:27 p_d_max_sch:27" unmet_view.tsv spec.tsv "d_max@extracted: the schematic view is still gated, its miss fails"
gcase pend_view_stale unmet one-view extracted 1 "^FAIL d_max@extracted is on the unmet list as a miss but every figure" "$both" ok:27 unmet_view.tsv spec.tsv "d_max@extracted passing everywhere in extracted is stale"
gcase pend_view_nobench unmet one-view schematic 1 "^FAIL u_row: no bench measures it and the unmet list does not hold it as unbuilt for view schematic" "$both" ok:27 unmet_u_ext.tsv spec.tsv "an unmeasured row unbuilt in extracted only fails in schematic"
gcase pend_view_both unmet one-view schematic+extracted 0 "^SPEC GATE: PASS" "$both" ok:27 unmet_u_both.tsv spec.tsv "u_row@schematic plus u_row@extracted cover every view"
gcase pend_dup     "bad input" unmet - 2 "^specgate: MALFORMED $g/unmet_dup.tsv:3: 'd_max@extracted' is listed twice" "$both" ok:27 unmet_dup.tsv spec.tsv "a row listed for all views and for one view is malformed"
gcase pend_overlap "bad input" unmet - 2 "^specgate: MALFORMED $g/unmet_cell_overlap.tsv:3: 'd_max@extracted@ok:27' is listed twice" "$both" ok:27 unmet_cell_overlap.tsv spec.tsv "a view entry and a cell of that view overlap: malformed"
gcase pend_noreason "bad input" unmet - 2 "^specgate: MALFORMED $g/unmet_noreason.tsv:2: 2 tab-separated fields" "$both" ok:27 unmet_noreason.tsv spec.tsv "an entry without a reason is malformed"
gcase pend_badkind "bad input" unmet - 2 "^specgate: MALFORMED $g/unmet_badkind.tsv:2: 'd_max': kind 'pending' is not miss or unbuilt" "$both" ok:27 unmet_badkind.tsv spec.tsv "a kind other than miss or unbuilt is malformed"
# unbuilt: the figure is printed, never PASS, whether it meets the limit or not, and never stale
gcase unbuilt_pass unmet unbuilt schematic 0 "^b_max +schematic +ok:27 .* UNBUILT mA" schematic ok:27 unmet_unbuilt_row.tsv spec.tsv "an unbuilt row meeting its limit is UNBUILT, not PASS, and not stale"
gcase unbuilt_miss unmet unbuilt schematic 0 "^b_max +schematic +p_b_max_sch:27 .* UNBUILT mA" schematic p_b_max_sch:27 unmet_unbuilt_row.tsv spec.tsv "an unbuilt row past its limit is UNBUILT (listed), the gate passes"
gcase unbuilt_other unmet unbuilt schematic 1 "^b_min +schematic +p_b_min_sch:27 .* FAIL" schematic p_b_min_sch:27 unmet_unbuilt_row.tsv spec.tsv "another row's miss at the same corner still fails"
# one corner/view cell: its miss is listed, every other cell of the view stays gated
gcase cell_miss   unmet cell extracted 0 "^d_max +extracted +p_d_max_ext:27 .* pend-miss" "$both" "ok:27 p_d_max_ext:27" unmet_cell.tsv spec.tsv "d_max@extracted@p_d_max_ext:27: the listed cell misses, the others pass"
gcase cell_other  unmet cell extracted 1 "^d_max +extracted +p_d_max_ext:27 .* FAIL" "$both" "ok:27 p_d_max_ext:27" unmet_cell_other.tsv spec.tsv "the entry names another cell (ok:27): the miss at p_d_max_ext:27 fails"
gcase cell_stale  unmet cell extracted 1 "^FAIL d_max@extracted@ok:27 is on the unmet list as a miss but every figure of its scope \(1\)" "$both" "ok:27" unmet_cell_other.tsv spec.tsv "a cell entry whose cell passes is stale"
# the worst figure the list reports for an entry: the least margin, whatever the order of the corners
for order in "p_b_min_ext:27 lim:27" "lim:27 p_b_min_ext:27"; do
    gcase worst_min unmet "worst, min row" extracted 0 "^  b_min@extracted \(miss\): .*worst 49.99 at extracted p_b_min_ext:27, margin -0.01" "$both" "$order" unmet_worst_min.tsv spec.tsv "min row, corners '$order': the worst is the lowest (49.99, not 50)"
done
for order in "p_d_max_ext:27 lim:27" "lim:27 p_d_max_ext:27"; do
    gcase worst_max unmet "worst, max row" extracted 0 "^  d_max@extracted \(miss\): .*worst 30.01 at extracted p_d_max_ext:27, margin -0.01" "$both" "$order" unmet_worst_max.tsv spec.tsv "max row, corners '$order': the worst is the highest (30.01, not 30)"
done
# items of the deliverables (block:, layout:, view:, fault:, check:): listed as unbuilt only
gcase item_ok     unmet item - 0 "^  view:lef \(unbuilt\): case" "$both" ok:27 unmet_item.tsv spec.tsv "an item entry is printed on the list"
gcase item_miss   "bad input" unmet - 2 "MALFORMED $g/unmet_item_miss.tsv:2: 'view:lef' is an item: its kind is unbuilt" "$both" ok:27 unmet_item_miss.tsv spec.tsv "an item of kind miss is malformed"
gcase item_bad    "bad input" unmet - 2 "MALFORMED $g/unmet_baditem.tsv:2: 'widget:lef' is not ID" "$both" ok:27 unmet_baditem.tsv spec.tsv "an entry of no known form is malformed"
# usage
n=$((n+1)); tclsh flow/specgate.tcl $g/sim $g/spec.tsv > "$R/gate-$n-usage.log" 2>&1; rc=$?
[ $rc -eq 2 ] && grep -q "^specgate: usage" "$R/gate-$n-usage.log" && say PASS "specgate usage [bad input]: expected malformed, got $(rcname $rc): wrong argument count -- $(head -1 $R/gate-$n-usage.log)" \
    || say FAIL "specgate usage: wrong argument count gave exit $rc"

# a row gated at some corners only (BENCH@NAME:TEMP: the Monte Carlo summary rows, run at tt/27 alone):
# the other gated corners are not read (absent:27 has no results), its own corner is held to the limit
gcase corner_at "at limit" "design/max, one corner" schematic 0 '^r_only +schematic +lim:27 .* PASS' schematic "lim:27 absent:27" unmet_none.tsv spec_corner_lim.tsv "row gated at lim:27 only, exactly at 30 mV; absent:27 not read"
gcase corner_past "past limit" "design/max, one corner" schematic 1 '^r_only +schematic +p_d_max_sch:27 .* FAIL' schematic "p_d_max_sch:27 absent:27" unmet_none.tsv spec_corner_p_d_max_sch.tsv "row gated at one corner, 30.01 mV against 30"
gcase corner_ungated "bad input" "corner restriction" schematic 1 'its corner zzz:27 is not among the gated corners' schematic "lim:27" unmet_none.tsv spec_corner_zzz.tsv "a row restricted to a corner the gate does not run"
gcase corner_malformed "bad input" "corner restriction" schematic 2 "bench 'tb_x@lim' is not a deck name" schematic "lim:27" unmet_none.tsv bad_spec_corner.tsv "a restriction without its temperature"

echo "== B spec/ held against the specification, the kit's corners and the views (flow/spec_vs_brief.tcl)"
d=tests/cases/spec_vs_brief
# bcase NAME SIDE KIND RC PATTERN WHAT -- ARGS...
bcase() {
    local name=$1 side=$2 kind=$3 want=$4 pat=$5 what=$6; shift 7
    n=$((n+1)); local log=$R/svb-$n-$name.log
    tclsh flow/spec_vs_brief.tcl "$@" > "$log" 2>&1; local rc=$?
    local hit; hit=$(grep -E -m1 -- "$pat" "$log" | squash)
    local res="spec_vs_brief $name [$side, $kind]: expected $(rcname $want), got $(rcname $rc)"
    if [ $rc -eq "$want" ] && [ -n "$hit" ]; then say PASS "$res: $what -- $hit"
    else say FAIL "$res: $what -- no line matching '$pat' or wrong exit (see $log)"; fi
}
bcase real "real tables" all 0 "^SPEC VS SPECIFICATION: PASS" "spec/spec.tsv, spec/corners.tsv, spec/unmet.tsv, spec/deliverables.tsv and the Makefile hold against the specification and the kit" --
sed -n '/^specification: /,/^ok /p' "$R/svb-$n-real.log" | grep -E '^  ' | sed 's/^/  spec /'
# the specification found through the reference index, by its title: a copy under another file name
# with an index naming it is read; an index without the row, a missing index, a specification without
# its binding rows, a missing specification file: the check stops (exit 2), it never passes
RI=$(cd .. && pwd)/shared/reference/INDEX.md
X=$R/ref; rm -rf "$X"; mkdir -p "$X/renamed" "$X/norow" "$X/nolist" "$X/nofile"
sfile=$(sed -n 's/^| the specification[^|]*| `\([^`]*\)`.*/\1/p' "$RI")
[ -n "$sfile" ] || say FAIL "spec_vs_brief index: the reference index names no specification file"
cp "$(dirname "$RI")/$sfile" "$X/renamed/the-customer-spec-v2.md"
sed "s/\`$sfile\`/\`the-customer-spec-v2.md\`/" "$RI" > "$X/renamed/INDEX.md"
sed '/^| the specification/d' "$RI" > "$X/norow/INDEX.md"
cp "$X/renamed/INDEX.md" "$X/nolist/INDEX.md"; sed 's/Binding rows:/Rows:/' "$X/renamed/the-customer-spec-v2.md" > "$X/nolist/the-customer-spec-v2.md"
cp "$X/renamed/INDEX.md" "$X/nofile/INDEX.md"
bcase index_renamed "at limit" index 0 "^SPEC VS SPECIFICATION: PASS" "the specification under another file name, named by the index's row 'the specification'" -- -index "$X/renamed/INDEX.md"
bcase index_norow  "bad input" index 2 "no row titled 'the specification'" "an index without the specification's row" -- -index "$X/norow/INDEX.md"
bcase index_none   "bad input" index 2 "ref/none/INDEX.md: cannot read the file" "no index" -- -index "$X/none/INDEX.md"
bcase index_nofile "bad input" index 2 "the-customer-spec-v2.md: cannot read the file" "the index names a file that is not there" -- -index "$X/nofile/INDEX.md"
bcase index_nolist "bad input" index 2 "no '- ' lines after 'Binding rows:'" "a specification without its binding rows" -- -index "$X/nolist/INDEX.md"
# planted spec tables, made here from the real one (each keeps its meaning as the table grows)
P=$R/planted; mkdir -p "$P"
plant() { # NAME ID FIELD VALUE [FIELD VALUE]: a copy of spec/spec.tsv with the row's fields set
    local name=$1 id=$2; shift 2
    awk -F'\t' -v OFS='\t' -v id="$id" -v a="$*" 'BEGIN{ n = split(a, kv, " ") } $1 == id { for (i = 1; i < n; i += 2) $(kv[i]) = kv[i+1] } { print }' spec/spec.tsv > "$P/$name.tsv"
    cmp -s spec/spec.tsv "$P/$name.tsv" && say FAIL "spec_vs_brief $name: the planted copy equals spec/spec.tsv"
}
lim() { awk -F'\t' -v id="$1" '$1 == id { print $5 }' spec/spec.tsv; }
gl=$(lim gain); cl=$(lim current)
plant eased_min gain 5 "$(awk -v l="$gl" 'BEGIN{print l - 0.01}')"
plant eased_max current 5 "$(awk -v l="$cl" 'BEGIN{print l + 0.001}')"
plant stricter_min gain 5 "$(awk -v l="$gl" 'BEGIN{print l + 0.01}')"
plant stricter_max current 5 "$(awk -v l="$cl" 'BEGIN{print l - 0.001}')"
plant both_changed current 4 "$(awk -v l="$cl" 'BEGIN{print l + 0.001}')" 5 "$(awk -v l="$cl" 'BEGIN{print l + 0.001}')"
plant sense gain 6 max
plant unit current 7 uA
plant text gain 3 "OTA_DC_gain_≥_60_dB."; sed -i 's/OTA_DC_gain_≥_60_dB\./OTA DC gain ≥ 60 dB./' "$P/text.tsv"
awk -F'\t' '$1 != "noise"' spec/spec.tsv > "$P/missing_row.tsv"
awk -F'\t' -v OFS='\t' '$1 == "cm_pm" { $3 = "Loop-gain phase margin ≥ 55° at β = 1/3, by a loop probe." } { print }' spec/spec.tsv > "$P/design_text.tsv"
bcase eased_min    "past limit" spec 2 "MALFORMED .*planted/eased_min.tsv:[0-9]+: row 'gain': limit [0-9.]+ differs from spec_limit $gl" "gain (min row) eased by 0.01 dB" -- -spec "$P/eased_min.tsv"
bcase eased_max    "past limit" spec 2 "MALFORMED .*planted/eased_max.tsv:[0-9]+: row 'current': limit [0-9.]+ differs from spec_limit $cl" "current (max row) eased by 0.001 mA" -- -spec "$P/eased_max.tsv"
bcase stricter_min "past limit" spec 2 "row 'gain': limit [0-9.]+ differs from spec_limit" "gain tightened by 0.01 dB: the table is fixed either way" -- -spec "$P/stricter_min.tsv"
bcase stricter_max "past limit" spec 2 "row 'current': limit [0-9.]+ differs from spec_limit" "current tightened by 0.001 mA" -- -spec "$P/stricter_max.tsv"
bcase both_changed "past limit" spec 1 "^FAIL .*row 'current': spec_limit [0-9.]+, the specification says $cl" "current's spec_limit and limit both eased by 0.001 mA" -- -spec "$P/both_changed.tsv"
# a design record that records a changed limit fails, with the table unchanged (no revision after the milestone)
{ printf -- '- `noise` limit 140 -> 141.4 uVrms: eased after the milestone, a planted line\n\n'; cat DESIGN.md; } > "$P/DESIGN.md"
bcase design_reason planted design 1 "^FAIL .*records limit 'noise' changed 140 -> 141.4" "DESIGN.md recording a changed limit" -- -design "$P/DESIGN.md"
bcase missing_row  planted spec 1 "^FAIL binding row 'Input-referred noise .*no row of" "the noise row deleted" -- -spec "$P/missing_row.tsv"
bcase sense        planted spec 1 "^FAIL .*row 'gain': sense max, the specification's line says min" "gain's sense swapped to max" -- -spec "$P/sense.tsv"
bcase unit         planted spec 1 "^FAIL .*row 'current': unit uA, the specification's line says mA" "current's unit changed to uA" -- -spec "$P/unit.tsv"
bcase text         planted spec 1 "^FAIL .*binding row 'gain': spec_row 'OTA DC gain ≥ 60 dB.' is not the text" "gain's spec_row text altered (60 dB)" -- -spec "$P/text.tsv"
bcase design_text  planted spec 1 "^FAIL .*design row 'cm_pm' carries binding row text" "a design row carrying a binding row's text" -- -spec "$P/design_text.tsv"
# corner tables
bcase ss_bcs       planted corners 1 "^FAIL .*corner ss:27: ss is the slow extreme and takes cap_wcs \(largest cap_carea\), not cap_bcs" "ss with cap_bcs" -- -corners $d/corners_ss_bcs.tsv
bcase nosection    planted corners 1 "^FAIL .*corner sf.bcs.xcs:85: 'res_xcs' is not a process-corner section of the kit's cornerRES.lib" "a section the kit lacks (res_xcs)" -- -corners $d/corners_nosection.tsv
bcase mismatch     planted corners 1 "^FAIL .*'cap_typ_mismatch' is not a process-corner section" "a mismatch section used as a corner" -- -corners $d/corners_mismatch.tsv
bcase no_tt        planted corners 1 "^FAIL .*corner tt:27 is missing" "tt deleted" -- -corners $d/corners_no_tt.tsv
bcase no_ss85      planted corners 1 "^FAIL .*corner ss:85 is missing" "ss at 85 C deleted" -- -corners $d/corners_no_ss85.tsv
bcase sweep        "at limit" corners 0 "^ok +corner fs.typ.wcs:125 = mos_fs cap_typ res_wcs" "sweep rows (sf.bcs.bcs 85 'bounds pm (extracted)', ...) and triples at 125 and -40 C accepted" -- -corners $d/corners_sweep.tsv
bcase temp_hot     "past limit" corners 1 "^FAIL .*corner fs.typ.wcs:126: temperature '126' is not a number in -40..125 C" "126 C, 1 C past the hot end" -- -corners $d/corners_temp_hot.tsv
bcase temp_cold    "past limit" corners 1 "^FAIL .*corner sf.wcs.typ:-41: temperature '-41'" "-41 C, 1 C past the cold end" -- -corners $d/corners_temp_cold.tsv
bcase triple       planted corners 1 "^FAIL .*corner sf.bcs.wcs:85: a triple name maps to mos_sf cap_bcs res_wcs" "sf.bcs.wcs mapped to res_bcs" -- -corners $d/corners_triple.tsv
bcase two_sets     planted corners 1 "^FAIL .*corner ff:85: maps to mos_ff cap_bcs res_typ, an earlier row to" "ff mapped to two section sets" -- -corners $d/corners_two_sets.tsv
bcase dup          planted corners 1 "^FAIL .*tt:27 listed twice" "tt:27 twice" -- -corners $d/corners_dup.tsv
bcase badname      planted corners 1 "^FAIL .*corner slow:27: a name is tt, ss, ff or MOS.CAP.RES" "a corner name outside the scheme" -- -corners $d/corners_badname.tsv
bcase tt_ext       planted corners 1 "^FAIL .*corner tt:27: tt takes neither extreme of rsh_rppd, not res_wcs" "tt with the slow resistor" -- -corners $d/corners_tt_ext.tsv
bcase cfields      "bad input" corners 2 "^spec_vs_brief: MALFORMED $d/corners_fields.tsv:7: 5 tab-separated fields" "a corner row of 5 fields" -- -corners $d/corners_fields.tsv
# the kit read, not assumed: a run-time copy of cornerCAP.lib with bcs and wcs swapped makes the real ss/ff wrong
M=$R/models; mkdir -p "$M"; K=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
ln -sf "$K/cornerMOSlv.lib" "$K/cornerRES.lib" "$M/"
sed -e 's/cap_carea = 0.9\*/cap_carea = @W@*/' -e 's/cap_carea = 1.1\*/cap_carea = 0.9*/' -e 's/@W@\*/1.1*/' "$K/cornerCAP.lib" > "$M/cornerCAP.lib"
if cmp -s "$K/cornerCAP.lib" "$M/cornerCAP.lib"; then say FAIL "spec_vs_brief kit_swapped: the sed did not change cornerCAP.lib"; else
bcase kit_swapped  planted kit 1 "^FAIL .*corner ss:27: ss is the slow extreme and takes cap_bcs \(largest cap_carea\), not cap_wcs" "kit copy with cap_bcs/cap_wcs values swapped: ss/ff now wrong" -- -models "$M"; fi
# views: Makefile copies (built here) and an unmet entry for an unread view
sed 's/^GATE_VIEWS := .*/GATE_VIEWS := $(VIEWS)/' Makefile > "$R/Makefile.views"
sed 's/^VIEWS := .*/VIEWS := schematic/' Makefile > "$R/Makefile.views2"
sed 's/^BENCHES := .*/BENCHES := tb_gain tb_loop/' Makefile > "$R/Makefile.benches"
sed 's/^CORNERS := \$(shell.*/CORNERS := tt:27 ss:85 ff:-40/' Makefile > "$R/Makefile.corners"
for m in views views2 benches corners; do cmp -s Makefile "$R/Makefile.$m" && say FAIL "spec_vs_brief views_$m: the sed did not change the Makefile"; done
bcase views_one    planted views 1 "^FAIL .*the gate does not read the extracted view" "GATE_VIEWS without extracted (the acceptance view)" -- -makefile "$R/Makefile.views"
bcase views_ota_rc planted views 1 "^FAIL .*the gate does not read the ota_rc view" "VIEWS := schematic (the OTA's R+C dropped)" -- -makefile "$R/Makefile.views2"
bcase views_bench  planted views 1 "^FAIL row 'ota_current': make sim does not run tb_current in view schematic" "tb_current dropped from BENCHES" -- -makefile "$R/Makefile.benches"
bcase views_corner planted views 1 "^FAIL .*the gate's corners \(tt:27 ss:85 ff:-40\) are not the rows of spec/corners.tsv" "the gate's corners not the corner table's" -- -makefile "$R/Makefile.corners"
# the unmet list and the deliverables against each other and the specification (copies made here)
U=$R/unmet; mkdir -p "$U"
cp spec/unmet.tsv "$U/badview.tsv"; printf 'noise@layout\tunbuilt\tcase: a view the gate does not read\n' >> "$U/badview.tsv"
cp spec/unmet.tsv "$U/badcell.tsv"; printf 'gain@schematic@zz.typ.typ:27\tmiss\tcase: a corner spec/corners.tsv does not gate\n' >> "$U/badcell.tsv"
grep -v '^view:lef	' spec/unmet.tsv > "$U/nolef.tsv"
grep -v '^gain@extracted	' spec/unmet.tsv > "$U/nogainext.tsv"
grep -v '^current	' spec/unmet.tsv > "$U/nocurrent.tsv"
cp spec/unmet.tsv "$U/extraitem.tsv"; printf 'view:gds\tunbuilt\tcase: an item the table lacks\n' >> "$U/extraitem.tsv"
awk -F'\t' -v OFS='\t' '$1 == "view:lef" { $3 = "README.md" } { print }' spec/deliverables.tsv > "$U/lefbuilt.tsv"
awk -F'\t' -v OFS='\t' '$1 == "view:lef" { $3 = "ota/views/ota.lef" } { print }' spec/deliverables.tsv > "$U/lefgone.tsv"
awk -F'\t' -v OFS='\t' '$1 == "view:lef" { $2 = "a LEF view in DEF" } { print }' spec/deliverables.tsv > "$U/lefwords.tsv"
grep -v '^fault:cc_deleted	' spec/deliverables.tsv > "$U/nofault.tsv"
for f in nolef nogainext nocurrent; do cmp -s spec/unmet.tsv "$U/$f.tsv" && say FAIL "spec_vs_brief unmet $f: the copy equals spec/unmet.tsv"; done
bcase unmet_view   planted unmet 1 "^FAIL .*unmet entry 'noise@layout' names a view the gate does not read" "an entry for an ungated view" -- -unmet "$U/badview.tsv"
bcase unmet_cell   planted unmet 1 "^FAIL .*unmet entry 'gain@schematic@zz.typ.typ:27' names a corner that spec/corners.tsv does not gate" "a cell at an ungated corner" -- -unmet "$U/badcell.tsv"
bcase item_unlisted planted deliverables 1 "^FAIL .*'view:lef': not built and not on the unmet list" "the LEF (not built) dropped from the unmet list" -- -unmet "$U/nolef.tsv"
bcase item_built   planted deliverables 1 "^FAIL .*'view:lef': built \(README.md\) but on the unmet list" "an item with its evidence still on the list" -- -deliverables "$U/lefbuilt.tsv"
bcase item_gone    planted deliverables 1 "^FAIL .*'view:lef': its evidence 'ota/views/ota.lef' does not exist" "evidence named but absent" -- -deliverables "$U/lefgone.tsv"
bcase item_words   planted deliverables 1 "^FAIL .*'view:lef': 'a LEF view in DEF' is not words of the specification" "words the specification does not hold" -- -deliverables "$U/lefwords.tsv"
bcase item_extra   planted deliverables 1 "^FAIL .*item 'view:gds' is not in" "an item entry the table lacks" -- -unmet "$U/extraitem.tsv"
bcase item_fault   planted deliverables 1 "^FAIL planted fault 'Deleting Cc breaks settling.' of the specification: no fault: item" "a planted fault of the specification without its item" -- -deliverables "$U/nofault.tsv"
bcase holds_ext    planted deliverables 1 "^FAIL .*'layout:mdac': not built, so row 'gain' in view extracted cannot stand for the specification" "gain@extracted dropped while the block is not laid out" -- -unmet "$U/nogainext.tsv"
bcase holds_cur    planted deliverables 1 "^FAIL .*'block:comparators': not built, so row 'current' in view schematic cannot stand" "the current row gated while the stage has no comparators" -- -unmet "$U/nocurrent.tsv"
# no kit
n=$((n+1)); o=$(PDK_ROOT=$R/no-such-kit tclsh flow/spec_vs_brief.tcl 2>&1); rc=$?
[ $rc -eq 3 ] && echo "$o" | grep -q '^nokit' && say PASS "spec_vs_brief nokit [no kit]: expected nokit, got $(rcname $rc): without \$PDK_ROOT/ihp-sg13g2 it says nokit and fails" \
    || say FAIL "spec_vs_brief nokit: exit $rc: $o"
echo "== C the short form's corners (Makefile CORNERS_SHORT, flow/short_corners.tcl): typical and two extremes"
# the Makefile's own list, read as the test runner reads it, then planted lists: each one change from a
# list that passes at the limit (typical, one slow, one fast extreme)
sc() { local kind=$1 what=$2 pat=$3 list=$4 o rc; n=$((n+1)); o=$(tclsh flow/short_corners.tcl "$list" 2>&1); rc=$?
    if [ "$kind" = pass ]; then [ $rc -eq 0 ] && say PASS "short corners: $what: $(echo "$o" | tail -1)" || say FAIL "short corners: $what: exit $rc: $o"
    else [ $rc -eq 1 ] && echo "$o" | grep -q -- "$pat" && say PASS "short corners: $what: refused: $(echo "$o" | grep -m1 -- "$pat")" || say FAIL "short corners: $what: exit $rc: $o"; fi; }
sc pass "the Makefile's CORNERS_SHORT ($(make -s --no-print-directory print-corners CORNERS_SHORT=1))" "" "$(make -s --no-print-directory print-corners CORNERS_SHORT=1)"
sc pass "at the limit: typical, one slow and one fast extreme" "" "tt:27 ss:85 ff:-40"
sc fail "typical left out" "typical (tt:27" "ss:85 ff:-40 ss.bcs.bcs:85"
sc fail "the fast extreme left out" "no fast extreme" "tt:27 ss:85 ss.bcs.bcs:-40"
sc fail "the slow extreme left out" "no slow extreme" "tt:27 ff:85 ff.wcs.bcs:85"
sc fail "typical at another temperature (tt:85, not gated)" "tt:85 is not a gated corner" "tt:85 ss:85 ff:-40"
sc fail "a corner outside the corner table (ss:100)" "ss:100 is not a gated corner" "tt:27 ss:100 ff:-40"
sc fail "a corner twice instead of the fast extreme" "listed twice" "tt:27 ss:85 ss:85"
# the Makefile's list damaged in a copy: its fast extreme replaced by a second slow one -> the runner's list fails the check
n=$((n+1)); mkdir -p "$R/sc"; sed 's/^CORNERS := tt:27 ss.bcs.bcs:85 ff:85$/CORNERS := tt:27 ss.bcs.bcs:85 ss.bcs.bcs:-40/' Makefile > "$R/sc/Makefile"
if cmp -s Makefile "$R/sc/Makefile"; then say FAIL "short corners: the Makefile's CORNERS_SHORT line was not found to damage"
else l=$(make -s --no-print-directory -f "$R/sc/Makefile" print-corners CORNERS_SHORT=1); o=$(tclsh flow/short_corners.tcl "$l" 2>&1); rc=$?
    [ $rc -eq 1 ] && say PASS "short corners: a Makefile whose CORNERS_SHORT has ss.bcs.bcs:-40 for ff:85 ($l) fails: $(echo "$o" | head -1)" || say FAIL "short corners: the damaged Makefile's list ($l) gave exit $rc"; fi
[ $nf -eq 0 ]
