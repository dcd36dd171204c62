#!/usr/bin/env bash
# tests/suite_sweep.sh RUNDIR -- the corner sweep's reporter (flow/corner_sweep.tcl) and DESIGN.md's
# generated figures block (issue 5, items 6 and 7; issue 28: the MDAC's rows).
#  1 the Makefile's sweep: one run per view x bench x MOS x CAP x RES x temperature (1620: the OTA's 3
#    benches and the MDAC's 4 in the schematic view, all but tb_settle and tb_trim in ota_rc)
#  2 bounds found on a synthetic sweep (tests/cases/sweep/mkgrid.tcl: planted bounds, small grid)
#  3 the corner check: a bound missing from the corner table fails, naming the combination;
#    at its tolerance (one unit of the last digit) it passes, one unit past it fails (min and max rows)
#  4 bad input: a missing results file, a missing, non-numeric, NaN, Inf or impossible figure, a
#    malformed line: one line naming the file, exit 1, and no bounds.tsv (a stale one is removed)
#  5 the figures block: rewritten from results it passes; a figure one unit off passes, two units
#    off fails (each side; a min and a max row); a wrong bound, a missing block fail
#  6 the MDAC's rows on a synthetic sweep (spec_mdac.tsv): bounds found, an ungated worst figure
#    fails the check, the rounding edges (at tolerance / one unit past) of mV (settling: 0.0001),
#    uVrms, code (exact), % and mA, worst/least in both orders, misses at a bound (at the limit,
#    just past it, listed or not on the unmet list, a passing gated corner next to a missing bound),
#    the Monte Carlo rows left out, benches skipped in a view (-skip), design-gated with -read.
#  7 DESIGN.md against the OTA as it stands: the gated corners of spec/corners.tsv are simulated
#    (make sim: the OTA's benches, schematic and ota_rc) and the block's gated columns of the OTA's
#    rows must match them (the MDAC's rows: names only; their benches take ~3 CPU-minutes per corner
#    in the schematic view and ~13 in ota_rc). CI runs the gated corners only: the full sweep (1620
#    runs, ~10 CPU-hours) runs in `make signoff`, which checks the whole block and the corner table.
set -u
cd "$(dirname "$0")/.."
RUN=${1:?usage: suite_sweep.sh RUNDIR}
rm -rf "$RUN"; mkdir -p "$RUN"
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit sweep: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT=$PDK_ROOT)"; exit 1; fi
J=${JOBS:-$(nproc 2>/dev/null || echo 2)}   # JOBS: the cores given (CI: nproc)
nf=0
ok()  { echo "PASS $*"; }
bad() { echo "FAIL $*"; nf=$((nf+1)); }
C=tests/cases/sweep
G=(-spec $C/spec.tsv -unmet $C/unmet.tsv -views "schematic extracted" -mos "tt ss sf" -cap "typ bcs" -res typ -temps "27 85")
cs() { tclsh flow/corner_sweep.tcl "${G[@]}" "$@"; }

echo "== 1 the Makefile's sweep target"
make -n R="$RUN/mk" sweep-sims 2>/dev/null | grep 'flow/run_bench.tcl' > "$RUN/mk.cmds"
n=$(wc -l < "$RUN/mk.cmds")
nd=$(grep -o "$RUN/mk/sweep/[a-z_]*/[a-z_]*-[a-z]*\.[a-z]*\.[a-z]*--*[0-9]*" "$RUN/mk.cmds" | sort -u | wc -l)
if [ "$n" -eq 1620 ] && [ "$nd" -eq 1620 ]; then ok "make sweep-sims: 1620 runs in 1620 folders (5 MOS x 3 CAP x 3 RES x 3 temperatures x (7 benches schematic + 5 ota_rc))"
else bad "make sweep-sims: $n runs, $nd folders (expected 1620)"; fi
# per view and bench: 135 each, tb_settle and tb_trim in the schematic view only (SWEEP_SKIP)
per=$(grep -o "$RUN/mk/sweep/[a-z_]*/[a-z_]*-[a-z]*\.[a-z]*\.[a-z]*--*[0-9]*" "$RUN/mk.cmds" | sort -u | sed "s|$RUN/mk/sweep/||; s|-.*||" | uniq -c | awk '{printf "%s:%s ", $2, $1}')
want="ota_rc/tb_current:135 ota_rc/tb_gain:135 ota_rc/tb_loop:135 ota_rc/tb_noise:135 ota_rc/tb_stage_current:135 schematic/tb_current:135 schematic/tb_gain:135 schematic/tb_loop:135 schematic/tb_noise:135 schematic/tb_settle:135 schematic/tb_stage_current:135 schematic/tb_trim:135 "
[ "$per" = "$want" ] && ok "make sweep-sims: 135 runs per view and bench, the MDAC's included; no tb_settle or tb_trim in ota_rc" || bad "make sweep-sims per view/bench: '$per'"
# the MDAC benches as at the gated corners: their netlists, no long-sampling transients in tb_trim
t1=$(grep -c "mdac/bench/tb_noise.sp $RUN/mk/netlist/mdac_ota_rc.spice [a-z.]* -*[0-9]* [^ ]*  *>" "$RUN/mk.cmds")
t2=$(grep -c "mdac/bench/tb_trim.sp $RUN/mk/netlist/mdac_schematic.spice [a-z.]* -*[0-9]* [^ ]* LSXC=0  *>" "$RUN/mk.cmds")
t3=$(grep -c "mdac/bench/tb_settle.sp $RUN/mk/netlist/mdac_schematic.spice [a-z.]* -*[0-9]* [^ ]*  *>" "$RUN/mk.cmds")
[ "$t1" -eq 135 ] && [ "$t2" -eq 135 ] && [ "$t3" -eq 135 ] && ok "make sweep-sims: tb_noise on the ota_rc MDAC netlist, tb_trim LSXC=0 and tb_settle with its defaults in the schematic view" \
    || bad "make sweep-sims: tb_noise ota_rc $t1, tb_trim $t2, tb_settle $t3 runs with the expected netlist and parameters (expected 135 each)"

echo "== 2 bounds on a synthetic sweep ($C/mkgrid.tcl)"
S=$RUN/syn; tclsh $C/mkgrid.tcl "$S"
cs -corners $C/corners_full.tsv report "$S" > "$RUN/report.log" 2>&1; rc=$?
b() { awk -F'\t' -v r="$1" -v v="$2" '$1==r && $4==v {print $5"@"$6" "$7}' "$S/bounds.tsv"; }
if [ $rc -eq 0 ] && [ "$(b pm extracted)" = "sf.bcs.typ@85 60.0" ] && [ "$(b current extracted)" = "sf.bcs.typ@85 2.5" ] \
   && [ "$(b crossover schematic)" = "ss.bcs.typ@27 150.0" ] && [ "$(b gain schematic)" = "tt.typ.typ@27 55.5" ] \
   && [ "$(grep -vc '^#' "$S/bounds.tsv")" -eq 12 ]; then
    ok "report: the planted bounds found (pm min and current max extracted at sf.bcs.typ@85, crossover min schematic at ss.bcs.typ@27, gain at tt), 12 rows"
else cat "$RUN/report.log"; bad "report: exit $rc, bounds pm=$(b pm extracted) current=$(b current extracted) crossover=$(b crossover schematic)"; fi

echo "== 3 the corner check (bound of the sweep vs the corners gated by a corner table)"
cs -corners $C/corners_named.tsv check "$S" > "$RUN/check1.log" 2>&1; rc=$?
if [ $rc -eq 1 ] && grep -q "^FAIL corners: pm (extracted) is bounded by sf.bcs.typ@85C" "$RUN/check1.log" \
   && grep -q "^FAIL corners: crossover (schematic) is bounded by ss.bcs.typ@27C" "$RUN/check1.log"; then
    ok "check: named corners only -> fail, caught by the corner check: $(grep -c '^FAIL corners' "$RUN/check1.log") bounds missing (pm 0.50 deg, current 0.100 mA, crossover 50.0 MHz past)"
else cat "$RUN/check1.log"; bad "check: missing bounds not caught (exit $rc)"; fi
cs -corners $C/corners_full.tsv check "$S" > "$RUN/check2.log" 2>&1; rc=$?
[ $rc -eq 0 ] && grep -q "CORNER CHECK: PASS" "$RUN/check2.log" && ok "check: every bound in the table -> pass" || { cat "$RUN/check2.log"; bad "check: full table (exit $rc)"; }
# edges: corners_near gates everything but sf.bcs.typ@85; the named ss@85 is moved next to that bound
E=extracted/tb_loop/ss.typ.typ/85/dm_pm_deg; I=extracted/tb_current/ss.typ.typ/85/idd_total_a
edge() { # name expect(0|1) edits...
    local name=$1 want=$2; shift 2
    rm -rf "$RUN/e"; tclsh $C/mkgrid.tcl "$RUN/e" "$@"
    cs -corners $C/corners_near.tsv check "$RUN/e" > "$RUN/edge-$name.log" 2>&1; local rc=$?
    local f; f=$(grep '^FAIL corners' "$RUN/edge-$name.log" | sed 's/.*is \(.*\) short.*/\1/' | paste -sd, -)
    if [ $rc -eq "$want" ]; then ok "check edge $name: exit $rc${f:+ (caught by the corner check: $f short)}"
    else cat "$RUN/edge-$name.log"; bad "check edge $name: exit $rc, expected $want"; fi
}
edge "pm(min)+current(max) at tolerance (60.01 vs 60.00 deg, 2.499 vs 2.500 mA)" 0 "$E=60.01" "$I=0.002499"
edge "pm(min) one unit past (60.02 vs 60.00 deg, tolerance 0.01)" 1 "$E=60.02" "$I=0.002499"
edge "current(max) one unit past (2.498 vs 2.500 mA, tolerance 0.001)" 1 "$E=60.01" "$I=0.002498"

echo "== 4 bad input: the reporter names the file and the fault, exits 1, writes no bounds.tsv"
badcase() { # name grep-pattern edits...
    local name=$1 pat=$2; shift 2
    rm -rf "$RUN/b"; tclsh $C/mkgrid.tcl "$RUN/b" "$@"
    echo stale > "$RUN/b/bounds.tsv"
    cs -corners $C/corners_full.tsv report "$RUN/b" > "$RUN/bad-$name.out" 2> "$RUN/bad-$name.err"; local rc=$?
    if [ $rc -eq 1 ] && grep -q -- "$pat" "$RUN/bad-$name.err" && [ ! -e "$RUN/b/bounds.tsv" ] && [ ! -e "$RUN/b/bounds.tsv.tmp" ] && [ ! -s "$RUN/bad-$name.out" ]; then
        ok "bad input $name: exit 1, '$(head -1 "$RUN/bad-$name.err" | sed "s|$RUN/||")'"
    else bad "bad input $name: exit $rc, stderr '$(head -2 "$RUN/bad-$name.err")', bounds.tsv $( [ -e "$RUN/b/bounds.tsv" ] && echo left || echo gone)"; fi
}
F=extracted/tb_loop/sf.bcs.typ/85
badcase "missing file" "b/extracted/tb_loop-sf.bcs.typ-85/results.tsv: missing" "$F=MISSING"
badcase "missing figure" "tb_loop-sf.bcs.typ-85/results.tsv: figure dm_pm_deg missing" "$F/dm_pm_deg=DELETE"
badcase "non-numeric" "tb_loop-sf.bcs.typ-85/results.tsv: dm_pm_deg = 'abc': not a number" "$F/dm_pm_deg=abc"
badcase "NaN" "tb_loop-sf.bcs.typ-85/results.tsv: dm_pm_deg = 'nan': NaN" "$F/dm_pm_deg=nan"
badcase "Inf" "tb_loop-sf.bcs.typ-85/results.tsv: dm_crossover_hz = 'Inf'" "$F/dm_crossover_hz=Inf"
badcase "impossible pm 180.5" "dm_pm_deg = 180.5 is impossible" "$F/dm_pm_deg=180.5"
badcase "negative current" "tb_current-tt.typ.typ-27/results.tsv: idd_total_a = -0.002 is impossible" "schematic/tb_current/tt.typ.typ/27/idd_total_a=-0.002"
badcase "zero crossover" "dm_crossover_hz = 0 is impossible" "$F/dm_crossover_hz=0"
badcase "malformed line" "tb_gain-ss.bcs.typ-27/results.tsv:4: malformed line" "schematic/tb_gain/ss.bcs.typ/27=LINE:gain_db 56 dB"
rm -rf "$RUN/b"; tclsh $C/mkgrid.tcl "$RUN/b"
cs -corners $C/corners_full.tsv report "$RUN/b" > /dev/null 2>&1 && [ -s "$RUN/b/bounds.tsv" ] && ok "bad input control: the same grid unbroken -> exit 0 and bounds.tsv" || bad "bad input control: clean grid failed"

echo "== 5 the figures block (synthetic sweep, a copy of $C/design.md)"
D=$RUN/design.md; cp $C/design.md "$D"
cs -corners $C/corners_full.tsv design "$S" "$D" > "$RUN/d0.log" 2>&1; rc0=$?
cs -corners $C/corners_full.tsv design "$S" "$D" -write > "$RUN/d1.log" 2>&1
cs -corners $C/corners_full.tsv design "$S" "$D" > "$RUN/d2.log" 2>&1; rc=$?
if [ $rc0 -eq 1 ] && [ $rc -eq 0 ] && head -3 "$D" | grep -q "^Text before" && tail -1 "$D" | grep -q "^Text after" \
   && grep -q '^| pm (deg) | >= 55 | extracted | 60.00 | 65.00 | 60.00 | 65.00 | sf.bcs.typ@85C | 5.00 |$' "$D"; then
    ok "figures: an empty block fails; rewritten (text around it kept) it passes"
else cat "$RUN/d0.log" "$RUN/d2.log"; bad "figures: write/check (exit $rc0, $rc)"; fi
# cell edits: row prefix, column (1 = row), new value
setcell() { awk -F' [|] ' -v OFS=' | ' -v p="$1" -v c="$2" -v v="$3" 'index($0, p) == 1 { $c = v } { print }' "$D" > "$RUN/dx.md"; }
dcase() { # name expect edits(prefix col value)
    local name=$1 want=$2
    setcell "$3" "$4" "$5"
    if cmp -s "$D" "$RUN/dx.md"; then bad "figures $name: the edit changed nothing"; return; fi
    cs -corners $C/corners_full.tsv design "$S" "$RUN/dx.md" > "$RUN/dcase.log" 2>&1; local rc=$?
    if [ $rc -eq "$want" ]; then ok "figures $name: exit $rc$( [ $rc -eq 1 ] && echo " (caught by the figures check: $(grep -m1 '^FAIL' "$RUN/dcase.log" | sed 's/.*(\(off by [^)]*\)).*/\1/'))")"
    else cat "$RUN/dcase.log"; bad "figures $name: exit $rc, expected $want"; fi
}
dcase "pm gated min +0.01 (one unit, at tolerance)" 0 "| pm (deg) | >= 55 | extracted" 4 60.01
dcase "pm gated min +0.02 (past)" 1 "| pm (deg) | >= 55 | extracted" 4 60.02
dcase "pm gated min -0.01 (at tolerance)" 0 "| pm (deg) | >= 55 | extracted" 4 59.99
dcase "pm gated min -0.02 (past)" 1 "| pm (deg) | >= 55 | extracted" 4 59.98
dcase "current sweep max +0.001 mA (at tolerance)" 0 "| current (mA) | <= 3 | extracted" 7 2.501
dcase "current sweep max +0.002 mA (past)" 1 "| current (mA) | <= 3 | extracted" 7 2.502
dcase "current sweep max -0.001 mA (at tolerance)" 0 "| current (mA) | <= 3 | extracted" 7 2.499
dcase "current sweep max -0.002 mA (past)" 1 "| current (mA) | <= 3 | extracted" 7 2.498
dcase "crossover bound named wrong (tt instead of ss.bcs.typ@27)" 1 "| crossover (MHz) | - (settling row) | schematic" 8 "tt.typ.typ@27C"
dcase "out_cm bound named by a tying combination (ss.bcs.typ@85C, the same 5.00 mV)" 0 "| out_cm (mV) | <= 30 | schematic" 8 "ss.bcs.typ@85C"
dcase "pm margin at bound 5.01 deg (one unit, at tolerance)" 0 "| pm (deg) | >= 55 | extracted" 9 "5.01 |"
dcase "pm margin at bound 5.02 deg (past)" 1 "| pm (deg) | >= 55 | extracted" 9 "5.02 |"
dcase "crossover margin '0.0' where the row has no limit" 1 "| crossover (MHz) | - (settling row) | schematic" 9 "0.0 |"
grep -v 'figures: end' "$D" > "$RUN/dn.md"
cs -corners $C/corners_full.tsv design "$S" "$RUN/dn.md" > "$RUN/dn.log" 2>&1; rc=$?
[ $rc -eq 1 ] && grep -q "no single figures block" "$RUN/dn.log" && ok "figures: a block without its end marker -> fail" || bad "figures: missing marker (exit $rc)"

# design-update (a change that re-ran some benches only): S2 = the sweep with tb_loop's figures changed at a
# gated corner (ss@85, the extracted pm's gated min) and an ungated one (its sweep bound); the block rewritten
# from S2's gated corners (every bench, under the corner names) and tb_loop's grid alone (-read tb_loop) must
# equal the block a whole design -write on S2 gives; the other rows' sweep columns are kept as written
S2=$RUN/syn2; rm -rf "$S2"; cp -r "$S" "$S2"
sed -i 's/^dm_pm_deg\t.*/dm_pm_deg\t59.5/' "$S2/extracted/tb_loop-ss.typ.typ-85/results.tsv"
sed -i 's/^dm_pm_deg\t.*/dm_pm_deg\t58.25/' "$S2/extracted/tb_loop-tt.bcs.typ-27/results.tsv"
GSU=$RUN/gsim-u; rm -rf "$GSU"
awk -F'\t' '!/^#/ && NF==6 {print $1, $2, $3, $4, $5}' $C/corners_full.tsv | while read -r nm m c r t; do
    tr=${m#mos_}.${c#cap_}.${r#res_}
    for d in "$S2"/*/*-"$tr"-"$t"; do v=$(basename "$(dirname "$d")"); b=$(basename "$d"); b=${b%-$tr-$t}; mkdir -p "$GSU/$v/$b-$nm-$t"; cp "$d/results.tsv" "$GSU/$v/$b-$nm-$t/"; done
done
S3=$RUN/syn3; rm -rf "$S3"; mkdir -p "$S3"; for v in "$S2"/*/; do mkdir -p "$S3/$(basename "$v")"; cp -r "$v"/tb_loop-* "$S3/$(basename "$v")/"; done
cp "$D" "$RUN/du-ref.md"; cs -corners $C/corners_full.tsv design "$S2" "$RUN/du-ref.md" -write > /dev/null 2>&1
cp "$D" "$RUN/du.md"; cs -corners $C/corners_full.tsv -read tb_loop design-update "$GSU" "$S3" "$RUN/du.md" > "$RUN/du.log" 2>&1; rc=$?
if [ $rc -eq 0 ] && cmp -s "$RUN/du.md" "$RUN/du-ref.md" && ! cmp -s "$RUN/du.md" "$D" && grep -q '^| pm (deg) | >= 55 | extracted | 59.50 | 65.00 | 58.25 | 65.00 | tt.bcs.typ@27C | 3.25 |$' "$RUN/du.md"; then
    ok "figures design-update: tb_loop re-run (a gated and an ungated pm changed), the other benches' sweep folders absent: the block equals a whole rewrite from the changed sweep"
else diff "$RUN/du.md" "$RUN/du-ref.md" | head -6; cat "$RUN/du.log"; bad "figures design-update: exit $rc, or the block differs from the whole rewrite"; fi
cs -corners $C/corners_full.tsv design-update "$GSU" "$S3" "$RUN/du.md" > "$RUN/du2.log" 2>&1; rc=$?
[ $rc -eq 2 ] && grep -q "\-read LIST" "$RUN/du2.log" && ok "figures design-update without -read (which benches were re-run) -> usage error" || bad "figures design-update without -read: exit $rc"
cs -corners $C/corners_full.tsv -read "tb_loop tb_gain" design-update "$GSU" "$S3" "$RUN/du.md" > "$RUN/du3.log" 2>&1; rc=$?
[ $rc -eq 1 ] && grep -q "tb_gain-.*missing" "$RUN/du3.log" && ok "figures design-update: a -read bench without its sweep folders -> fail, nothing written" || bad "figures design-update with tb_gain unswept: exit $rc"

echo "== 6 the MDAC's rows on a synthetic sweep ($C/spec_mdac.tsv: the table with the MDAC's rows, frozen)"
GM=(-spec $C/spec_mdac.tsv -unmet $C/unmet.tsv -views "schematic extracted" -mos "tt ss sf" -cap "typ bcs" -res typ -temps "27 85")
csm() { tclsh flow/corner_sweep.tcl "${GM[@]}" "$@"; }
M=$RUN/mdac; tclsh $C/mkgrid.tcl "$M"
csm -corners $C/corners_mdac.tsv check "$M" > "$RUN/m-report.log" 2>&1; rc=$?
bm() { awk -F'\t' -v r="$1" -v v="$2" '$1==r && $4==v {print $5"@"$6" "$7" "$16}' "$3/bounds.tsv"; }
if [ $rc -eq 0 ] && [ "$(bm settling schematic "$M")" = "tt.bcs.typ@85 0.45 0.0400" ] && [ "$(bm noise extracted "$M")" = "sf.bcs.typ@85 130.0 10.00" ] \
   && [ "$(bm trim_headroom schematic "$M")" = "ss.bcs.typ@85 30 14" ] && [ "$(bm trim_residual extracted "$M")" = "tt.bcs.typ@85 0.08 0.045" ] \
   && [ "$(bm stage_current schematic "$M")" = "sf.bcs.typ@85 2.85 0.090" ] && [ "$(bm current schematic "$M")" = "sf.bcs.typ@85 2.85 0.150" ] \
   && ! grep -q '^mc_' "$M/bounds.tsv" && [ "$(grep -vc '^#' "$M/bounds.tsv")" -eq 24 ] && grep -q "CORNER CHECK: PASS" "$RUN/m-report.log"; then
    ok "MDAC rows: the planted bounds found with their margins (settling, trim_headroom, stage_current in schematic; noise, trim_residual in extracted), no Monte Carlo row, 24 rows; all gated -> check passes"
else cat "$RUN/m-report.log"; bad "MDAC rows: exit $rc, settling=$(bm settling schematic "$M") noise=$(bm noise extracted "$M") headroom=$(bm trim_headroom schematic "$M") residual=$(bm trim_residual extracted "$M")"; fi
# one MDAC figure at an ungated combination is the worst: found, and the check fails on that row alone
mcheck() { # name corners expect(0|1) want-FAIL-pattern(or -) edits...
    local name=$1 ct=$2 want=$3 pat=$4; shift 4
    rm -rf "$RUN/m"; tclsh $C/mkgrid.tcl "$RUN/m" "$@"
    csm -corners "$ct" check "$RUN/m" > "$RUN/m-$name.log" 2>&1; local rc=$?
    local nfl; nfl=$(grep -c '^FAIL' "$RUN/m-$name.log")
    if [ $rc -eq "$want" ] && { [ "$pat" = - ] && [ "$nfl" -eq 0 ] || { [ "$pat" != - ] && [ "$nfl" -eq 1 ] && grep -q -- "$pat" "$RUN/m-$name.log"; }; }; then
        ok "MDAC check $name: exit $rc$( [ "$nfl" -gt 0 ] && echo " (caught: $(grep -m1 '^FAIL' "$RUN/m-$name.log" | cut -c1-150))")"
    else cat "$RUN/m-$name.log"; bad "MDAC check $name: exit $rc ($nfl FAIL lines), expected $want${pat:+ with '$pat'}"; fi
}
mcheck "noise worst at ungated tt.bcs.typ@27 (schematic 121.00, the rest gated)" $C/corners_mdac.tsv 1 "^FAIL corners: noise (schematic) is bounded by tt.bcs.typ@27C = 121.00 uVrms" schematic/tb_noise/tt.bcs.typ/27/noise_uv=121.00
mcheck "settling worst at ungated sf.typ.typ@27 (schematic 0.4600)" $C/corners_mdac.tsv 1 "^FAIL corners: settling (schematic) is bounded by sf.typ.typ@27C = 0.4600 mV" schematic/tb_settle/sf.typ.typ/27/settle_err_mv=0.4600
mcheck "trim_headroom least at ungated sf.typ.typ@27 (extracted 20)" $C/corners_mdac.tsv 1 "^FAIL corners: trim_headroom (extracted) is bounded by sf.typ.typ@27C = 20 code" extracted/tb_trim/sf.typ.typ/27/trim_headroom=20
# rounding edges: an ungated sf.typ.typ@27 next to the gated bound, at one unit (passes) and two (fails)
S27=sf.typ.typ/27
mcheck "settling at tolerance (0.4501 vs 0.4500 mV, 0.0001)" $C/corners_mdac.tsv 0 - schematic/tb_settle/$S27/settle_err_mv=0.4501
mcheck "settling one unit past (0.4502 vs 0.4500 mV)" $C/corners_mdac.tsv 1 "settling (schematic) is bounded by sf.typ.typ@27C = 0.4502 mV.*0.0002 mV short" schematic/tb_settle/$S27/settle_err_mv=0.4502
mcheck "noise at tolerance (130.01 vs 130.00 uVrms)" $C/corners_mdac.tsv 0 - extracted/tb_noise/$S27/noise_uv=130.01
mcheck "noise one unit past (130.02 vs 130.00 uVrms)" $C/corners_mdac.tsv 1 "noise (extracted) is bounded by sf.typ.typ@27C = 130.02 uVrms" extracted/tb_noise/$S27/noise_uv=130.02
mcheck "trim_headroom tie (30 codes, exact)" $C/corners_mdac.tsv 0 - schematic/tb_trim/$S27/trim_headroom=30
mcheck "trim_headroom one code less (29 vs 30)" $C/corners_mdac.tsv 1 "trim_headroom (schematic) is bounded by sf.typ.typ@27C = 29 code.*1 code short (tolerance 0)" schematic/tb_trim/$S27/trim_headroom=29
mcheck "trim_residual at tolerance (0.081 vs 0.080 %)" $C/corners_mdac.tsv 0 - extracted/tb_trim/$S27/gain_err_trimmed_abs_pct=0.081
mcheck "trim_residual one unit past (0.082 vs 0.080 %)" $C/corners_mdac.tsv 1 "trim_residual (extracted) is bounded by sf.typ.typ@27C = 0.082 %" extracted/tb_trim/$S27/gain_err_trimmed_abs_pct=0.082
mcheck "stage_current at tolerance (2.851 vs 2.850 mA)" $C/corners_mdac.tsv 0 - schematic/tb_stage_current/$S27/idd_total_a=0.002851
# one unit past: both rows read the same figure (current, stage_current): two FAIL lines
rm -rf "$RUN/m"; tclsh $C/mkgrid.tcl "$RUN/m" schematic/tb_stage_current/$S27/idd_total_a=0.002852
csm -corners $C/corners_mdac.tsv check "$RUN/m" > "$RUN/m-sc.log" 2>&1; rc=$?
[ $rc -eq 1 ] && grep -q "^FAIL corners: stage_current (schematic) is bounded by sf.typ.typ@27C = 2.852 mA" "$RUN/m-sc.log" && grep -q "^FAIL corners: current (schematic) is bounded by sf.typ.typ@27C" "$RUN/m-sc.log" \
    && ok "MDAC check stage_current one unit past (2.852 vs 2.850 mA): exit 1, both rows of the figure caught" || { cat "$RUN/m-sc.log"; bad "MDAC check stage_current one unit past (exit $rc)"; }
# worst/least in both orders (report, corners_full: the ungated A against the gated named B)
order() { # name row view A B valA valB key bench want-in-order-1 want-in-order-2
    local name=$1 row=$2 view=$3 a=$4 b=$5 va=$6 vb=$7 key=$8 bench=$9 w1=${10} w2=${11} g1 g2
    rm -rf "$RUN/o"; tclsh $C/mkgrid.tcl "$RUN/o" "$view/$bench/$a/$key=$va" "$view/$bench/$b/$key=$vb"
    csm -corners $C/corners_full.tsv report "$RUN/o" > /dev/null 2>&1; g1=$(bm "$row" "$view" "$RUN/o")
    rm -rf "$RUN/o"; tclsh $C/mkgrid.tcl "$RUN/o" "$view/$bench/$a/$key=$vb" "$view/$bench/$b/$key=$va"
    csm -corners $C/corners_full.tsv report "$RUN/o" > /dev/null 2>&1; g2=$(bm "$row" "$view" "$RUN/o")
    if [ "$g1" = "$w1" ] && [ "$g2" = "$w2" ]; then ok "MDAC order $name: '$g1', swapped '$g2'"
    else bad "MDAC order $name: '$g1' (want '$w1'), swapped '$g2' (want '$w2')"; fi
}
order "settling (max): 0.4500 at tt.bcs.typ@85, 0.4400 at ss@85" settling schematic tt.bcs.typ/85 ss.typ.typ/85 0.4500 0.4400 settle_err_mv tb_settle \
    "tt.bcs.typ@85 0.45 0.0400" "ss.typ.typ@85 0.45 0.0400"
order "trim_headroom (min): 30 at ss.bcs.typ@85, 31 at ss@27" trim_headroom schematic ss.bcs.typ/85 ss.typ.typ/27 30 31 trim_headroom tb_trim \
    "ss.bcs.typ@85 30 14" "ss.typ.typ@27 30 14"
order "noise (max): 130.00 at sf.bcs.typ@85, 125.00 at ss@85" noise extracted sf.bcs.typ/85 ss.typ.typ/85 130.00 125.00 noise_uv tb_noise \
    "sf.bcs.typ@85 130.0 10.00" "ss.typ.typ@85 130.0 10.00"
# misses at a bound: the unmet list ($C/unmet.tsv) holds settling@schematic@ss:85 and noise@extracted
mcheck "settling at its limit (0.4900 at the bound tt.bcs.typ@85: no miss)" $C/corners_mdac.tsv 0 - schematic/tb_settle/tt.bcs.typ/85/settle_err_mv=0.4900
mcheck "settling just past its limit (0.4901 at tt.bcs.typ@85, not listed)" $C/corners_mdac.tsv 1 "^FAIL miss: settling (schematic) misses at its bound tt.bcs.typ@85C = 0.4901 mV (limit 0.49, margin -0.0001); .* holds no entry for settling@schematic@tt.bcs.typ:85" schematic/tb_settle/tt.bcs.typ/85/settle_err_mv=0.4901
mcheck "settling just past its limit at ss@85, listed (settling@schematic@ss:85)" $C/corners_mdac.tsv 0 - schematic/tb_settle/tt.bcs.typ/85/settle_err_mv=0.4400 schematic/tb_settle/ss.typ.typ/85/settle_err_mv=0.4901
grep -q "^miss listed: settling (schematic) at ss.typ.typ@85C (ss) = 0.4901 mV" "$RUN/m-settling just past its limit at ss@85, listed (settling@schematic@ss:85).log" && ok "MDAC miss listed: printed with its unmet entry" || bad "MDAC miss listed: no 'miss listed' line"
mcheck "settling past at ungated sf.typ.typ@27 (0.4901), the gated ss@85 within rounding but passing (0.4900)" $C/corners_mdac.tsv 1 "^FAIL miss: settling (schematic) misses at its bound sf.typ.typ@27C = 0.4901 mV .* ss.typ.typ@85C (ss) = 0.4900 mV, passes" \
    schematic/tb_settle/tt.bcs.typ/85/settle_err_mv=0.4400 schematic/tb_settle/ss.typ.typ/85/settle_err_mv=0.4900 schematic/tb_settle/$S27/settle_err_mv=0.4901
mcheck "trim_headroom at its limit (16 codes at ss.bcs.typ@85: no miss)" $C/corners_mdac.tsv 0 - schematic/tb_trim/ss.bcs.typ/85/trim_headroom=16
mcheck "trim_headroom just past its limit (15 codes, not listed)" $C/corners_mdac.tsv 1 "^FAIL miss: trim_headroom (schematic) misses at its bound ss.bcs.typ@85C = 15 code (limit 16, margin -1)" schematic/tb_trim/ss.bcs.typ/85/trim_headroom=15
mcheck "noise past its limit in extracted, listed for the view (noise@extracted)" $C/corners_mdac.tsv 0 - extracted/tb_noise/sf.bcs.typ/85/noise_uv=140.01
mcheck "noise past its limit in schematic (140.01 at sf.bcs.typ@85), not listed" $C/corners_mdac.tsv 1 "^FAIL miss: noise (schematic) misses .*noise@schematic@sf.bcs.typ:85" schematic/tb_noise/sf.bcs.typ/85/noise_uv=140.01
# benches skipped in a view (-skip): no bound there, the block names them; a bad -skip is a usage error
rm -rf "$RUN/k"; tclsh $C/mkgrid.tcl "$RUN/k" extracted/tb_settle/tt.typ.typ/27=MISSING
csm -corners $C/corners_mdac.tsv -skip tb_settle@extracted check "$RUN/k" > "$RUN/k.log" 2>&1; rc=$?
cp $C/design.md "$RUN/k.md"
csm -corners $C/corners_mdac.tsv -skip tb_settle@extracted design "$RUN/k" "$RUN/k.md" -write > /dev/null 2>&1
csm -corners $C/corners_mdac.tsv -skip tb_settle@extracted design "$RUN/k" "$RUN/k.md" > "$RUN/k2.log" 2>&1; rc2=$?
if [ $rc -eq 0 ] && [ -z "$(bm settling extracted "$RUN/k")" ] && [ -n "$(bm settling schematic "$RUN/k")" ] && grep -q '^not swept: settling (extracted)' "$RUN/k.log" \
   && grep -q '^Not swept (gated corners only, see the text): settling (extracted)\.$' "$RUN/k.md" && ! grep -q '^| settling (mV) | <= 0.49 | extracted' "$RUN/k.md" \
   && grep -q '^| settling (mV) | <= 0.49 | schematic | 0.3000 | 0.4500 | 0.3000 | 0.4500 | tt.bcs.typ@85C | 0.0400 |$' "$RUN/k.md" && [ $rc2 -eq 0 ]; then
    ok "-skip tb_settle@extracted: its results not read (one left out), no bound, named in the report and the block; the block checks"
else cat "$RUN/k.log" "$RUN/k2.log"; bad "-skip: exit $rc/$rc2, settling extracted '$(bm settling extracted "$RUN/k")'"; fi
csm -corners $C/corners_mdac.tsv check "$RUN/k" > "$RUN/k3.log" 2>&1; rc=$?
[ $rc -eq 1 ] && grep -q "extracted/tb_settle-tt.typ.typ-27/results.tsv: missing" "$RUN/k3.log" && ok "without -skip the same grid fails: the missing tb_settle result named" || bad "without -skip: exit $rc"
csm -corners $C/corners_mdac.tsv -skip tb_mc@extracted report "$RUN/k" > "$RUN/k4.log" 2>&1; rc=$?
csm -corners $C/corners_mdac.tsv -skip tb_settle@ota_rc report "$RUN/k" > "$RUN/k5.log" 2>&1; rc5=$?
[ $rc -eq 2 ] && [ $rc5 -eq 2 ] && grep -q "bench tb_mc measures no row" "$RUN/k4.log" && grep -q "view ota_rc is not one of -views" "$RUN/k5.log" \
    && ok "-skip of a bench the sweep does not run, or of a view it does not hold: usage error (exit 2)" || bad "-skip bad values: exit $rc, $rc5"
# the block with the MDAC's rows: edits of their cells at one unit (pass) and two (fail)
D=$RUN/design-m.md; cp $C/design.md "$D"
csm -corners $C/corners_mdac.tsv design "$M" "$D" -write > /dev/null 2>&1
dcasem() { local name=$1 want=$2; setcell "$3" "$4" "$5"; cp "$RUN/dx.md" "$RUN/dxm.md"
    if cmp -s "$D" "$RUN/dxm.md"; then bad "figures $name: the edit changed nothing"; return; fi
    csm -corners $C/corners_mdac.tsv design "$M" "$RUN/dxm.md" > "$RUN/dcase.log" 2>&1; local rc=$?
    if [ $rc -eq "$want" ]; then ok "figures $name: exit $rc$( [ $rc -eq 1 ] && echo " (caught: $(grep -m1 '^FAIL' "$RUN/dcase.log" | sed 's/.*: //'))")"
    else cat "$RUN/dcase.log"; bad "figures $name: exit $rc, expected $want"; fi
}
dcasem "settling gated max 0.4501 (at tolerance)" 0 "| settling (mV) | <= 0.49 | schematic" 5 0.4501
dcasem "settling gated max 0.4502 (past)" 1 "| settling (mV) | <= 0.49 | schematic" 5 0.4502
dcasem "trim_headroom sweep min 31 (codes: exact)" 1 "| trim_headroom (code) | >= 16 | schematic" 6 31
dcasem "noise margin at bound 10.01 (at tolerance)" 0 "| noise (uVrms) | <= 140 | extracted" 9 "10.01 |"
dcasem "noise margin at bound 10.02 (past)" 1 "| noise (uVrms) | <= 140 | extracted" 9 "10.02 |"
# design-gated with -read: the OTA's rows checked from a gated run folder that holds the OTA's benches only
GS=$RUN/gsim
while IFS=$'\t' read -r name mos cap res temp why; do
    case "$name" in \#*|"") continue;; esac
    tr=${mos#mos_}.${cap#cap_}.${res#res_}
    for v in schematic extracted; do for bch in tb_gain tb_current tb_loop; do
        mkdir -p "$GS/$v/$bch-$name-$temp"; cp "$M/$v/$bch-$tr-$temp/results.tsv" "$GS/$v/$bch-$name-$temp/"
    done; done
done < $C/corners_mdac.tsv
csm -corners $C/corners_mdac.tsv -read "tb_gain tb_current tb_loop" design-gated "$GS" "$D" > "$RUN/g1.log" 2>&1; rc1=$?
csm -corners $C/corners_mdac.tsv design-gated "$GS" "$D" > "$RUN/g2.log" 2>&1; rc2=$?
setcell "| pm (deg) | >= 55 | extracted" 4 60.02; cp "$RUN/dx.md" "$RUN/g3.md"
csm -corners $C/corners_mdac.tsv -read "tb_gain tb_current tb_loop" design-gated "$GS" "$RUN/g3.md" > "$RUN/g3.log" 2>&1; rc3=$?
if [ $rc1 -eq 0 ] && [ $rc2 -eq 1 ] && grep -q "tb_settle-ss-27/results.tsv: missing" "$RUN/g2.log" && [ $rc3 -eq 1 ]; then
    ok "design-gated -read (the OTA's benches): passes on their results; without -read the missing MDAC results fail; an OTA figure 0.02 off fails"
else cat "$RUN/g1.log" "$RUN/g2.log" "$RUN/g3.log" | head -20; bad "design-gated -read: exit $rc1, $rc2, $rc3"; fi

echo "== 7 DESIGN.md's figures against the OTA as it stands (gated corners of spec/corners.tsv, make sim)"
# SIGNOFF_R: the sign-off's run folder (the test runner passes it after its section 6): its netlists and
# the short-form corners' results are reused there, the other gated corners are added; alone: a folder of
# its own
X=${SIGNOFF_R:-$RUN/ota}
OTA_BENCHES=$(make -s --no-print-directory print-benches)
SW_BENCHES=$(make -s --no-print-directory print-sweep | sed -n 1p)
SW_SKIP=$(make -s --no-print-directory print-sweep | sed -n 2p)
RG=(-benches "$SW_BENCHES" -skip "$SW_SKIP" -read "$OTA_BENCHES")
if make -s -j"$J" R="$X" sim-schematic sim-ota_rc > "$RUN/sim.log" 2>&1; then
    tclsh flow/corner_sweep.tcl "${RG[@]}" design-gated "$X/sim" DESIGN.md > "$RUN/dreal.log" 2>&1; rc=$?
    sed 's/^/  /' "$RUN/dreal.log" | grep -v '^  FIGURES' | head -20
    [ $rc -eq 0 ] && ok "DESIGN.md: $(tail -1 "$RUN/dreal.log")" || bad "DESIGN.md figures block stale: $(tail -1 "$RUN/dreal.log")"
    # the same check on the real results must fail when a figure is two units off
    v=$(awk -F' [|] ' 'index($0, "| pm (deg) | >= 55 | ota_rc") == 1 {print $4}' DESIGN.md)
    if [ -n "$v" ]; then
        awk -F' [|] ' -v OFS=' | ' -v v="$(awk -v x="$v" 'BEGIN{printf "%.2f", x + 0.02}')" 'index($0, "| pm (deg) | >= 55 | ota_rc") == 1 { $4 = v } { print }' DESIGN.md > "$RUN/DESIGN-off.md"
        tclsh flow/corner_sweep.tcl "${RG[@]}" design-gated "$X/sim" "$RUN/DESIGN-off.md" > "$RUN/doff.log" 2>&1; rc=$?
        [ $rc -eq 1 ] && ok "DESIGN.md with the ota_rc pm gated min 0.02 deg off -> fail ($(grep -m1 '^FAIL' "$RUN/doff.log" | sed 's/.*(\(off by [^)]*\)).*/\1/'))" || bad "DESIGN.md off by 0.02 deg not caught (exit $rc)"
    else bad "DESIGN.md: no ota_rc pm row in the figures block"; fi
else
    tail -20 "$RUN/sim.log"; bad "make sim (gated corners) failed"
fi

[ $nf -eq 0 ]
