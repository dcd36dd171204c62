#!/usr/bin/env bash
# suite_spec.sh RUNDIR -- the spec gate and the spec held against the brief, on fixed cases.
#  A  flow/specgate.tcl on tests/cases/specgate (a case spec table with a brief MIN row b_min (dB),
#     a brief MAX row b_max (A read, mA shown), a design MIN row d_min (deg), a design MAX row d_max
#     (mV) and an unmeasured row u_row; results in sim/VIEW/tb_x-CASE-27/results.tsv): each row
#     exactly at its limit passes, just past it fails, in the schematic and the extracted view;
#     NaN, Inf, -Inf, a negative current, PM 181 and -1 deg, and faulty results files and spec rows
#     are malformed (exit 2, message checked); pending entries for all views and for one view.
#  B  flow/spec_vs_brief.tcl: the real tables pass; planted spec tables, corner tables
#     (tests/cases/spec_vs_brief), Makefile copies and a kit library copy with its corner
#     parameters swapped (both built here, under RUNDIR) fail; the at-limit variants pass.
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
tclsh flow/specgate.tcl $g/sim $g/spec.tsv $g/pending_ok.tsv "$both" "lim:27" > "$log" 2>&1; rc=$?
for row in "b_min brief/min" "b_max brief/max" "d_min design/min" "d_max design/max"; do
    set -- $row
    for v in schematic extracted; do
        hit=$(grep -E "^$1 +$v +lim:27 .* 0 +PASS" "$log" | squash)
        res="specgate at_$1_$v [at limit, $2, $v]: expected pass, got $(rcname $rc)"
        if [ $rc -eq 0 ] && [ -n "$hit" ]; then say PASS "$res: exactly at its limit passes -- $hit"
        else say FAIL "$res: no PASS line with margin 0 (see $log)"; fi
    done
done
# just past the limit: the row's line fails (margin printed), the other view of the same case is at its limit
for row in "b_min brief/min 0.01_dB_below" "b_max brief/max 1_uA_above" "d_min design/min 0.01_deg_below" "d_max design/max 0.01_mV_above"; do
    set -- $row
    for v in sch ext; do
        view=$([ $v = sch ] && echo schematic || echo extracted)
        gcase past_$1_$v "past limit" "$2" "$view" 1 "^$1 +$view +p_$1_$v:27 .* FAIL" "$both" "p_$1_$v:27" pending_ok.tsv spec.tsv \
              "${3//_/ } its limit in $view (the other view at its limit) fails"
    done
done
# impossible figures: malformed, with the file, row and value in the message
gcase nan     "bad input" brief/min schematic 2 "MALFORMED .*tb_x-nan-27/results.tsv:1: row 'b_min' \(a\): value 'NaN': NaN" schematic nan:27 pending_ok.tsv spec.tsv "a NaN gain is malformed"
gcase inf     "bad input" brief/min schematic 2 "MALFORMED .*tb_x-inf-27/results.tsv:1: row 'b_min' \(a\): value 'Inf': an infinite" schematic inf:27 pending_ok.tsv spec.tsv "a gain of +Inf is malformed"
gcase ninf    "bad input" brief/min schematic 2 "MALFORMED .*tb_x-ninf-27/results.tsv:1: row 'b_min' \(a\): value '-Inf': an infinite" schematic ninf:27 pending_ok.tsv spec.tsv "a gain of -Inf is malformed"
gcase negcur  "bad input" brief/max schematic 2 "MALFORMED .*tb_x-negcur-27/results.tsv:2: row 'b_max' \(b\): value -1 mA is impossible \(valid 0:1000 mA\)" schematic negcur:27 pending_ok.tsv spec.tsv "a negative current is malformed"
gcase pm181   "bad input" design/min schematic 2 "MALFORMED .*tb_x-pm181-27/results.tsv:3: row 'd_min' \(c\): value 181 deg is impossible \(valid 0:180 deg\)" schematic pm181:27 pending_ok.tsv spec.tsv "a phase margin of 181 deg is malformed"
gcase pmm1    "bad input" design/min schematic 2 "MALFORMED .*tb_x-pmm1-27/results.tsv:3: row 'd_min' \(c\): value -1 deg is impossible \(valid 0:180 deg\)" schematic pmm1:27 pending_ok.tsv spec.tsv "a phase margin of -1 deg is malformed"
gcase pm180   "at range edge" design/min schematic 0 "^d_min +schematic +pm180:27 .* PASS" schematic pm180:27 pending_ok.tsv spec.tsv "a phase margin of 180 deg (the range's edge) is a figure and passes"
gcase pm0     "at range edge" design/min schematic 1 "^d_min +schematic +pm0:27 .* -50 +FAIL" schematic pm0:27 pending_ok.tsv spec.tsv "a phase margin of 0 deg is a figure and misses (fail, not malformed)"
# faulty results files
gcase nokey    "bad input" results schematic 2 "MALFORMED .*tb_x-nokey-27/results.tsv: row 'd_max': key 'd' missing" schematic nokey:27 pending_ok.tsv spec.tsv "a results file without the row's key is malformed"
gcase nonnum   "bad input" results schematic 2 "MALFORMED .*tb_x-nonnum-27/results.tsv:3: row 'd_min' \(c\): value '5O': not a number" schematic nonnum:27 pending_ok.tsv spec.tsv "a non-numeric value is malformed"
gcase dupkey   "bad input" results schematic 2 "MALFORMED .*tb_x-dupkey-27/results.tsv:5: key 'a' appears twice" schematic dupkey:27 pending_ok.tsv spec.tsv "a duplicated key is malformed"
gcase badline  "bad input" results schematic 2 "MALFORMED .*tb_x-badline-27/results.tsv:2: malformed line" schematic badline:27 pending_ok.tsv spec.tsv "a line of three fields is malformed"
gcase extranan "bad input" results schematic 2 "MALFORMED .*tb_x-extranan-27/results.tsv:5: key 'e': value 'nan'" schematic extranan:27 pending_ok.tsv spec.tsv "a NaN under a key no row reads is malformed too"
gcase nofile   "missing" results schematic 1 "^b_min +schematic +gone:27 .*FAIL\(no figure" schematic "ok:27 gone:27" pending_ok.tsv spec.tsv "no results file (the bench did not run) fails"
# malformed spec rows
for c in "fields 7: 10 tab-separated fields" "sense 6: row 'd_min': sense 'mn' is not min or max" "limit 4: row 'b_min': limit '5O' is not a number" \
         "unit 4: row 'b_min': unknown unit 'dBm'" "x2past 5: row 'b_max': limit 6.3 is 2.1x the brief's 3 mA" \
         "db6past 4: row 'b_min': limit 43.9 differs from the brief's 50 dB by 6.1 dB" "valid 6: row 'd_min': valid '0-180' is not LO:HI" \
         "outside 7: row 'd_max': limit 1300 lies outside its valid range"; do
    k=${c%% *}; m=${c#* }
    gcase spec_$k "bad input" spec-row - 2 "^specgate: MALFORMED $g/bad_spec_$k.tsv:${m//(/\\(}" schematic ok:27 pending_ok.tsv bad_spec_$k.tsv "a spec row with a bad $k is malformed (one line, exit 2)"
done
gcase spec_x2_at "at limit" spec-row schematic 0 "^SPEC GATE: PASS" schematic ok:27 pending_ok.tsv spec_x2_at.tsv "limits at exactly 2x (current 6 vs 3 mA) and 6 dB (gain 44 vs 50 dB) from the brief are accepted"
# pending list
gcase pend_ok      pending all schematic+extracted 0 "^u_row +extracted .*pending \(no bench\)" "$both" "ok:27" pending_ok.tsv spec.tsv "all measured rows met, the unmeasured row pending: pass"
gcase pend_miss    pending all schematic 1 "^b_min +schematic +p_b_min_sch:27 .*FAIL" schematic "ok:27 p_b_min_sch:27" pending_ok.tsv spec.tsv "a miss at one corner of several fails"
gcase pend_stale   pending all schematic+extracted 1 "^FAIL b_min is in the pending list but now passes everywhere" "$both" ok:27 pending_stale.tsv spec.tsv "a pending row that passes everywhere fails (stale entry)"
gcase pend_unlisted pending all schematic+extracted 1 "^FAIL u_row: no bench measures it and it is not in the pending list for view schematic" "$both" ok:27 pending_missing_u.tsv spec.tsv "an unmeasured row not pending fails"
gcase pend_unknown pending all schematic+extracted 1 "^FAIL pending entry 'zz'" "$both" ok:27 pending_unknown.tsv spec.tsv "a pending entry naming no row fails"
gcase pend_view_ext pending one-view extracted 0 "^d_max +extracted +p_d_max_ext:27 .* -0.01 +pend-miss" "$both" "ok:27 p_d_max_ext:27" pending_view.tsv spec.tsv "d_max@extracted: a miss in the extracted view is pending, the gate passes"
gcase pend_view_sch pending one-view schematic 1 "^d_max +schematic +p_d_max_sch:27 .* FAIL" "$both" "ok:27 p_d_max_sch:27" pending_view.tsv spec.tsv "d_max@extracted: the schematic view is still gated, its miss fails"
gcase pend_view_stale pending one-view extracted 1 "^FAIL d_max@extracted is in the pending list but now passes everywhere" "$both" ok:27 pending_view.tsv spec.tsv "d_max@extracted passing everywhere in extracted is stale"
gcase pend_view_nobench pending one-view schematic 1 "^FAIL u_row: no bench measures it and it is not in the pending list for view schematic" "$both" ok:27 pending_u_ext.tsv spec.tsv "an unmeasured row pending for extracted only fails in schematic"
gcase pend_view_both pending one-view schematic+extracted 0 "^SPEC GATE: PASS" "$both" ok:27 pending_u_both.tsv spec.tsv "u_row@schematic plus u_row@extracted cover every view (the old and new forms agree)"
gcase pend_dup     "bad input" pending - 2 "^specgate: MALFORMED $g/pending_dup.tsv:3: 'd_max@extracted' is listed twice" "$both" ok:27 pending_dup.tsv spec.tsv "a row listed for all views and for one view is malformed"
gcase pend_noreason "bad input" pending - 2 "^specgate: MALFORMED $g/pending_noreason.tsv:2: 1 tab-separated fields" "$both" ok:27 pending_noreason.tsv spec.tsv "a pending entry without a reason is malformed"
# usage
n=$((n+1)); tclsh flow/specgate.tcl $g/sim $g/spec.tsv > "$R/gate-$n-usage.log" 2>&1; rc=$?
[ $rc -eq 2 ] && grep -q "^specgate: usage" "$R/gate-$n-usage.log" && say PASS "specgate usage [bad input]: expected malformed, got $(rcname $rc): wrong argument count -- $(head -1 $R/gate-$n-usage.log)" \
    || say FAIL "specgate usage: wrong argument count gave exit $rc"

# a row gated at some corners only (BENCH@NAME:TEMP: the Monte Carlo summary rows, run at tt/27 alone):
# the other gated corners are not read (absent:27 has no results), its own corner is held to the limit
gcase corner_at "at limit" "design/max, one corner" schematic 0 '^r_only +schematic +lim:27 .* PASS' schematic "lim:27 absent:27" pending_none.tsv spec_corner_lim.tsv "row gated at lim:27 only, exactly at 30 mV; absent:27 not read"
gcase corner_past "past limit" "design/max, one corner" schematic 1 '^r_only +schematic +p_d_max_sch:27 .* FAIL' schematic "p_d_max_sch:27 absent:27" pending_none.tsv spec_corner_p_d_max_sch.tsv "row gated at one corner, 30.01 mV against 30"
gcase corner_ungated "bad input" "corner restriction" schematic 1 'its corner zzz:27 is not among the gated corners' schematic "lim:27" pending_none.tsv spec_corner_zzz.tsv "a row restricted to a corner the gate does not run"
gcase corner_malformed "bad input" "corner restriction" schematic 2 "bench 'tb_x@lim' is not a deck name" schematic "lim:27" pending_none.tsv bad_spec_corner.tsv "a restriction without its temperature"

echo "== B the spec held against the brief, the kit's corners and the views (flow/spec_vs_brief.tcl)"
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
bcase real "real tables" all 0 "^SPEC VS BRIEF: PASS" "spec/spec.tsv, spec/corners.tsv, spec/pending.tsv and the Makefile hold against the brief and the kit" --
grep -E '^  line ' "$R/svb-$n-real.log" | sed 's/^/  brief /'
# spec tables
bcase missing_row  planted spec 1 "^FAIL binding row 'Input-referred noise .*no row of" "the noise row deleted" -- -spec $d/spec_missing_row.tsv
bcase x2p1         "past limit" spec 2 "MALFORMED $d/spec_x2p1.tsv:17: row 'current': limit 6.3 is 2.1x" "current limit 2.1x the brief's (reason given or not)" -- -spec $d/spec_x2p1.tsv -design $d/design_reasons.md
bcase x2p1_both    "past limit" spec 1 "^FAIL .*row 'current': limit in force 6.3 is 2.1x the brief's 3 mA" "limit and brief_limit both 6.3: 2.1x the brief's own figure" -- -spec $d/spec_x2p1_both.tsv -design $d/design_reasons.md
bcase x2_at        "at limit" spec 0 "^ok +row 'current': limit 6 changed from the brief's 3 mA" "current limit exactly 2x, with its DESIGN.md reason" -- -spec $d/spec_x2_at.tsv -design $d/design_reasons.md
bcase db_past      "past limit" spec 2 "MALFORMED $d/spec_db_past.tsv:13: row 'gain': limit 43.9 differs from the brief's 50 dB by 6.1 dB" "gain limit 6.1 dB below the brief's" -- -spec $d/spec_db_past.tsv -design $d/design_reasons.md
bcase db_at        "at limit" spec 0 "^ok +row 'gain': limit 44 changed from the brief's 50 dB" "gain limit exactly 6 dB below, with its reason" -- -spec $d/spec_db_at.tsv -design $d/design_reasons.md
bcase deg_past     "past limit" spec 2 "MALFORMED $d/spec_deg_past.tsv:14: row 'pm': limit 44.9 differs from the brief's 55 deg by 10.1 deg" "PM limit 10.1 deg below the brief's" -- -spec $d/spec_deg_past.tsv -design $d/design_reasons.md
bcase deg_at       "at limit" spec 0 "^ok +row 'pm': limit 45 changed from the brief's 55 deg" "PM limit exactly 10 deg below, with its reason" -- -spec $d/spec_deg_at.tsv -design $d/design_reasons.md
bcase sense        planted spec 1 "^FAIL .*row 'gain': sense max, the brief's line says min" "gain's sense swapped to max" -- -spec $d/spec_sense.tsv
bcase unit         planted spec 1 "^FAIL .*row 'current': unit uA, the brief's line says mA" "current's unit changed to uA" -- -spec $d/spec_unit.tsv
bcase noreason     planted spec 1 "^FAIL .*row 'current': limit in force 4 differs from the brief's 3 mA with no DESIGN.md reason" "current limit 4 mA (within 2x) with no DESIGN.md reason" -- -spec $d/spec_noreason.tsv
bcase reason       "at limit" spec 0 "^ok +row 'current': limit 4 changed from the brief's 3 mA, reason in" "the same table with its reason line passes" -- -spec $d/spec_noreason.tsv -design $d/design_reasons.md
bcase brieflimit   planted spec 1 "^FAIL .*row 'current': brief_limit 4, the brief says 3" "brief_limit column not the brief's figure" -- -spec $d/spec_brieflimit.tsv
bcase text         planted spec 1 "^FAIL .*brief row 'gain': brief_row 'OTA DC gain ≥ 60 dB.' is not the text" "gain's brief_row text altered (60 dB)" -- -spec $d/spec_text.tsv
bcase design_text  planted spec 1 "^FAIL .*design row 'cm_pm' carries binding row text" "a design row carrying a binding row's text" -- -spec $d/spec_design_text.tsv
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
# views: Makefile copies (built here) and a pending entry for an unread view
sed 's/^VIEWS := .*/VIEWS := schematic/' Makefile > "$R/Makefile.views"
sed 's/^BENCHES := .*/BENCHES := tb_gain tb_loop/' Makefile > "$R/Makefile.benches"
sed 's/^CORNERS := \$(shell.*/CORNERS := tt:27 ss:85 ff:-40/' Makefile > "$R/Makefile.corners"
for m in views benches corners; do cmp -s Makefile "$R/Makefile.$m" && say FAIL "spec_vs_brief views_$m: the sed did not change the Makefile"; done
bcase views_one    planted views 1 "^FAIL .*the gate does not read the extracted view" "VIEWS := schematic" -- -makefile "$R/Makefile.views"
bcase views_bench  planted views 1 "^FAIL row 'ota_current': make sim does not run tb_current in view extracted" "tb_current dropped from BENCHES" -- -makefile "$R/Makefile.benches"
bcase views_corner planted views 1 "^FAIL .*the gate's corners \(tt:27 ss:85 ff:-40\) are not the rows of spec/corners.tsv" "the gate's corners not the corner table's" -- -makefile "$R/Makefile.corners"
bcase pend_view    planted views 1 "^FAIL .*pending entry 'noise@layout' names a view the gate does not read" "a pending entry for an ungated view" -- -pending $d/pending_badview.tsv
# no kit
n=$((n+1)); o=$(PDK_ROOT=$R/no-such-kit tclsh flow/spec_vs_brief.tcl 2>&1); rc=$?
[ $rc -eq 3 ] && echo "$o" | grep -q '^nokit' && say PASS "spec_vs_brief nokit [no kit]: expected nokit, got $(rcname $rc): without \$PDK_ROOT/ihp-sg13g2 it says nokit and fails" \
    || say FAIL "spec_vs_brief nokit: exit $rc: $o"
[ $nf -eq 0 ]
