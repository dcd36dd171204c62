#!/usr/bin/env bash
# tests/suite_sweep.sh RUNDIR -- the corner sweep's reporter (flow/corner_sweep.tcl) and DESIGN.md's
# generated figures block (issue 5, items 6 and 7).
#  1 the Makefile's sweep: one run per view x bench x MOS x CAP x RES x temperature (810)
#  2 bounds found on a synthetic sweep (tests/cases/sweep/mkgrid.tcl: planted bounds, small grid)
#  3 the corner check: a bound missing from the corner table fails, naming the combination;
#    at its tolerance (one unit of the last digit) it passes, one unit past it fails (min and max rows)
#  4 bad input: a missing results file, a missing, non-numeric, NaN, Inf or impossible figure, a
#    malformed line: one line naming the file, exit 1, and no bounds.tsv (a stale one is removed)
#  5 the figures block: rewritten from results it passes; a figure one unit off passes, two units
#    off fails (each side; a min and a max row); a wrong bound, a missing block fail
#  6 DESIGN.md against the OTA as it stands: the gated corners of spec/corners.tsv are simulated
#    (make sim: schematic and extracted) and the block's gated columns must match them.
#    CI runs the gated corners only: the full sweep (810 runs, ~12 CPU-minutes, ~6 minutes on
#    2 cores) runs in `make signoff`, which checks the whole block and the corner table.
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
G=(-spec $C/spec.tsv -mos "tt ss sf" -cap "typ bcs" -res typ -temps "27 85")
cs() { tclsh flow/corner_sweep.tcl "${G[@]}" "$@"; }

echo "== 1 the Makefile's sweep target"
n=$(make -n R="$RUN/mk" sweep-sims 2>/dev/null | grep -c 'flow/run_bench.tcl')
nd=$(make -n R="$RUN/mk" sweep-sims 2>/dev/null | grep -o "$RUN/mk/sweep/[a-z]*/[a-z_]*-[a-z]*\.[a-z]*\.[a-z]*--*[0-9]*" | sort -u | wc -l)
if [ "$n" -eq 810 ] && [ "$nd" -eq 810 ]; then ok "make sweep-sims: 810 runs in 810 folders (2 views x 3 benches x 5 MOS x 3 CAP x 3 RES x 3 temperatures)"
else bad "make sweep-sims: $n runs, $nd folders (expected 810)"; fi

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
   && grep -q '^| pm (deg) | >= 55 | extracted | 60.00 | 65.00 | 60.00 | 65.00 | sf.bcs.typ@85C |$' "$D"; then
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
dcase "crossover bound named wrong (tt instead of ss.bcs.typ@27)" 1 "| crossover (MHz) | - (settling row) | schematic" 8 "tt.typ.typ@27C |"
dcase "out_cm bound named by a tying combination (ss.bcs.typ@85C, the same 5.00 mV)" 0 "| out_cm (mV) | <= 30 | schematic" 8 "ss.bcs.typ@85C |"
grep -v 'figures: end' "$D" > "$RUN/dn.md"
cs -corners $C/corners_full.tsv design "$S" "$RUN/dn.md" > "$RUN/dn.log" 2>&1; rc=$?
[ $rc -eq 1 ] && grep -q "no single figures block" "$RUN/dn.log" && ok "figures: a block without its end marker -> fail" || bad "figures: missing marker (exit $rc)"

echo "== 6 DESIGN.md's figures against the OTA as it stands (gated corners of spec/corners.tsv, make sim)"
X=$RUN/ota
OTA_BENCHES=$(make -s --no-print-directory print-benches)
if make -s -j"$J" R="$X" sim-schematic sim-extracted > "$RUN/sim.log" 2>&1; then
    tclsh flow/corner_sweep.tcl -benches "$OTA_BENCHES" design-gated "$X/sim" DESIGN.md > "$RUN/dreal.log" 2>&1; rc=$?
    sed 's/^/  /' "$RUN/dreal.log" | grep -v '^  FIGURES' | head -20
    [ $rc -eq 0 ] && ok "DESIGN.md: $(tail -1 "$RUN/dreal.log")" || bad "DESIGN.md figures block stale: $(tail -1 "$RUN/dreal.log")"
    # the same check on the real results must fail when a figure is two units off
    v=$(awk -F' [|] ' 'index($0, "| pm (deg) | >= 55 | extracted") == 1 {print $4}' DESIGN.md)
    if [ -n "$v" ]; then
        awk -F' [|] ' -v OFS=' | ' -v v="$(awk -v x="$v" 'BEGIN{printf "%.2f", x + 0.02}')" 'index($0, "| pm (deg) | >= 55 | extracted") == 1 { $4 = v } { print }' DESIGN.md > "$RUN/DESIGN-off.md"
        tclsh flow/corner_sweep.tcl -benches "$OTA_BENCHES" design-gated "$X/sim" "$RUN/DESIGN-off.md" > "$RUN/doff.log" 2>&1; rc=$?
        [ $rc -eq 1 ] && ok "DESIGN.md with the extracted pm gated min 0.02 deg off -> fail ($(grep -m1 '^FAIL' "$RUN/doff.log" | sed 's/.*(\(off by [^)]*\)).*/\1/'))" || bad "DESIGN.md off by 0.02 deg not caught (exit $rc)"
    else bad "DESIGN.md: no extracted pm row in the figures block"; fi
else
    tail -20 "$RUN/sim.log"; bad "make sim (gated corners) failed"
fi

[ $nf -eq 0 ]
