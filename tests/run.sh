#!/usr/bin/env bash
# tests/run.sh -- the project's tests (README: `make test`).
#  1 kit and tools present                 6 the OTA's and MDAC's sign-off, short form (make
#  2 flow scripts on a tiny cell             signoff-short): DRC, LVS, extraction, benches at the
#  3 loop-probe arithmetic vs closed form    short-form corners x 2 views, Monte Carlo, spec gate,
#  4 probe_split / spice2cdl on the OTA      cross-checks
#                                          7 planted fault: second stage halved -> PM gate red
#  5 spec gate: tests/suite_spec.sh (11)   7b planted fault: Cc deleted (MDAC)   -> settling gate red
#                                          8 planted fault: M3.e space - 5 nm   -> DRC red
#                                          9 planted fault: one net opened      -> LVS red
#    Planted faults are patches (tests/faults/*.patch, applied to a copy by tests/faults/lib.sh; a patch
#    that does not apply fails); a fault is caught only by a measured figure past its limit (or the
#    check's own mismatch report): a bench, deck or tool that gives no figure fails the fault test.
# 10 no kit: every tool wrapper says nokit and fails
# 10b shared cases: every ../shared/cases/CASE/run.sh (beside the repository), exit 0 = PASS
# 11 the suites tests/suite_*.sh, in name order: each is called as `bash SUITE RUNDIR`, prints one
#    "PASS ..." or "FAIL ..." line per check (counted here) and exits non-zero if any failed.
# Scheduling (issue 33: CI ends within 60 minutes on 2 cores): section 6 runs as one make graph on all
# cores; beside it, one queue runs sections 2-4, 7-10b and the suites that do not read the sign-off's
# folder, one job after another; after section 6, the suites that read its folder (xcheck, sweep) run.
# Each job writes its own log ($R/job-NAME.log) and tally; the logs are printed in section order when
# all have ended, each with its wall time. Every check runs; nothing is skipped for time.
# Ends with "N passed, N failed"; exit 0 only if none failed.
# `tests/run.sh SUITE...` (e.g. `tests/run.sh drc_cases`) runs only those suites (a quick loop).
set -u
cd "$(dirname "$0")/.."
repo=$(pwd)
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON_EXE=$(flow/setup.sh) || { echo "FAIL setup: no Python with the klayout module"; echo "0 passed, 1 failed"; exit 1; }
export PYTHON_EXE
J=$(nproc 2>/dev/null || echo 2)
# the gated corners (spec/corners.tsv), as the Makefile reads them
CORNERS=$(make -s --no-print-directory print-corners)
R=${TESTS_RUN:-$repo/run/tests}
rm -rf "$R"; mkdir -p "$R"
T0=$(date +%s)
# every section header carries the runner's elapsed wall time (printed only: speed is measured, not asserted)
hdr() { echo "== $* [$(( $(date +%s) - T0 )) s]"; }
# ok/bad print a verdict and count it in the tally of the job that runs them (a file: jobs are subshells)
TALLY=$R/tally-main
ok()  { echo "PASS $*"; echo P >> "$TALLY"; }
bad() { echo "FAIL $*"; echo F >> "$TALLY"; }
# the short form's corners (Makefile CORNERS_SHORT) and Monte Carlo seeds (MC_N_SHORT)
CORNERS_SHORT=$(make -s --no-print-directory print-corners CORNERS_SHORT=1)
MC_N_SHORT=$(make -s --no-print-directory print-mc-short)
CCW=$(awk '/^CC_W :=/{print $3}' Makefile)


suites=()
if [ $# -gt 0 ]; then for a in "$@"; do suites+=("tests/suite_$a.sh"); done
else for f in tests/suite_*.sh; do [ -f "$f" ] && suites+=("$f"); done; fi
# one suite: its PASS/FAIL lines counted into the tally; XC_R / SIGNOFF_R: the sign-off's folder, for the
# suites that compare in it (xcheck, sweep), when the sign-off ran
run_suite() {
    local s=$1 n rc np nf
    n=$(basename "$s" .sh); n=${n#suite_}
    hdr "suite $n ($s)"
    if [ ! -f "$s" ]; then bad "suite $n: $s not found"; return; fi
    XC_R=${XC_R:-} SIGNOFF_R=${SIGNOFF_R:-} bash "$s" "$R/suite-$n" > "$R/suite-$n.log" 2>&1; rc=$?
    grep -E '^(PASS|FAIL|nokit|  )' "$R/suite-$n.log"
    np=$(grep -c '^PASS' "$R/suite-$n.log"); nf=$(grep -cE '^(FAIL|nokit)' "$R/suite-$n.log")
    for ((i = 0; i < np; i++)); do echo P; done >> "$TALLY"; for ((i = 0; i < nf; i++)); do echo F; done >> "$TALLY"
    if [ $rc -ne 0 ] && [ $nf -eq 0 ]; then bad "suite $n: exit $rc with no FAIL line (see $R/suite-$n.log)"; tail -5 "$R/suite-$n.log"; fi
    if [ $rc -eq 0 ] && [ $nf -gt 0 ]; then bad "suite $n: FAIL lines but exit 0"; fi
    if [ $np -eq 0 ] && [ $nf -eq 0 ]; then bad "suite $n: no check ran"; fi
}
# count the tallies: "P F"
tally() { cat "$R"/tally-* 2>/dev/null | awk '$1=="P"{p++} $1=="F"{f++} END{print p+0, f+0}'; }

if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    fail=0
    for s in "${suites[@]}"; do n=$(basename "$s" .sh); echo "nokit suite ${n#suite_}: \$PDK_ROOT/ihp-sg13g2 not found"; fail=$((fail+1)); done
    [ $# -gt 0 ] && { echo "0 passed, $fail failed" | tee "$R/summary.txt"; exit 1; }
    for t in kit flowcell tian probe_split signoff fault-pm fault-drc fault-lvs; do
        echo "nokit $t: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT=$PDK_ROOT)"; fail=$((fail+1))
    done
    echo "0 passed, $fail failed" | tee "$R/summary.txt"; exit 1
fi

if [ $# -gt 0 ]; then
    for s in "${suites[@]}"; do run_suite "$s"; done
    read -r pass fail <<< "$(tally)"
    echo "$pass passed, $fail failed" | tee "$R/summary.txt"
    [ $fail -eq 0 ]; exit
fi

hdr "1 kit and tools"
if tclsh flow/kitcheck.tcl; then ok "kit: $PDK_ROOT/ihp-sg13g2, ngspice, magic, klayout module"; else bad "kit check"; fi


sec_flowcell() {
    hdr "2 flow scripts on the test cell (tests/cases/flowcell)"
    if bash tests/cases/flowcell/run.sh "$R/flowcell" > "$R/flowcell.log" 2>&1; then
        ok "flowcell: $(tail -1 $R/flowcell.log)"
    else
        sed 's/^/   /' "$R/flowcell.log" | tail -30; bad "flowcell: $(tail -1 $R/flowcell.log)"
    fi

}

sec_tian() {
    hdr "3 loop-probe arithmetic (tb_loop.sp formula vs a loop known in closed form)"
    mkdir -p "$R/tian"
    dm=$(grep -E '^let (tvd|iwd|tid|tdm) ' ota/bench/tb_loop.sp)
    if [ "$(echo "$dm" | wc -l)" -ne 4 ]; then bad "tian: tb_loop.sp formula lines not found"; else
        awk -v r="$dm" '{ if ($0 == "@TIAN_DM@") print r; else print }' tests/cases/tian/tian_check.sp > "$R/tian/deck.sp"
        (cd "$R/tian" && ngspice -b deck.sp > ngspice.log 2>&1)
        t0=$(awk '/^RESULT t0_db/{print $3}' "$R/tian/ngspice.log"); er=$(awk '/^RESULT max_rel_err/{print $3}' "$R/tian/ngspice.log")
        if [ -n "$t0" ] && [ -n "$er" ] && awk -v a="$t0" -v e="$er" 'BEGIN{exit !((a-47.9588)^2 < 1e-4 && e < 1e-6)}'; then
            ok "tian: T0 = $t0 dB (closed form 47.96), max relative error $er over 1 Hz-1 GHz"
        else bad "tian: T0 = '$t0', max relative error '$er'"; fi
    fi

}

sec_net() {
    hdr "4 netlist tools on the OTA"
    mkdir -p "$R/net"
    CCW=$(awk '/^CC_W :=/{print $3}' Makefile)
    # the terminals on OUTP per side: inside the break every MOS drain there (M6, M7, M8 and any dummy on it) and
    # the Cc units; moved outside, to the pin, the other devices on it (the CM sense: rppd and cap_cmim)
    nterm=$(awk -v w="w=${CCW}u" '/^X/ && $2=="OUTP" && / sg13_lv_[np]mos /{n++} /^X/ && / cap_cmim / && ($2=="OUTP" || $3=="OUTP") && index($0, " " w " "){n++} END{print n}' ota/ota.spice)
    nout=$(awk -v w="w=${CCW}u" '/^X/ && (/ rppd / || (/ cap_cmim / && !index($0, " " w " "))) && ($2=="OUTP" || $3=="OUTP"){n++} END{print n+0}' ota/ota.spice)
    out=$(tclsh flow/probe_split.tcl ota/ota.spice "$R/net/p.spice" ota "$CCW" OUTP=DP OUTN=DN 2>&1)
    if echo "$out" | grep -q "outp: $nterm terminal(s) inside on DP, $nout terminal(s) moved outside to OUTP" \
       && echo "$out" | grep -q "outn: $nterm terminal(s) inside on DN, $nout terminal(s) moved outside to OUTN" \
       && grep -q '^\.subckt ota .* DP DN' "$R/net/p.spice"; then ok "probe_split: the break at the output pins, per side $nterm terminals inside (drains, Cc), $nout outside (CM sense)"
    else bad "probe_split: $out (expected per side $nterm terminals inside, $nout outside)"; fi
    if tclsh flow/probe_split.tcl ota/ota.spice "$R/net/q.spice" ota "$CCW" NOSUCH=X > /dev/null 2>&1; then bad "probe_split accepted a net with nothing on it"
    else ok "probe_split: a net with nothing to move is an error"; fi
    # one M/C/R line per X device line of the schematic, by model
    em=$(grep -cE '^X.* sg13_lv_[np]mos ' ota/ota.spice); ec=$(grep -cE '^X.* cap_cmim ' ota/ota.spice); er=$(grep -cE '^X.* rppd ' ota/ota.spice)
    tclsh flow/spice2cdl.tcl ota/ota.spice "$R/net/ota.cdl" && nm=$(grep -c '^M' "$R/net/ota.cdl") && nc=$(grep -c '^C' "$R/net/ota.cdl") && nr=$(grep -c '^R' "$R/net/ota.cdl")
    if [ "${nm:-0}" -eq "$em" ] && [ "${nc:-0}" -eq "$ec" ] && [ "${nr:-0}" -eq "$er" ] && ! grep -q '^X' "$R/net/ota.cdl"; then ok "spice2cdl: $nm M, $nc C, $nr R lines (one per schematic device), no X"
    else bad "spice2cdl: M=$nm C=$nc R=$nr against the schematic's $em MOS, $ec cap_cmim, $er rppd"; fi
    printf '.subckt bad a b\nXQ1 a b 0 sg13_hv_nmos w=1u l=1u\n.ends\n' > "$R/net/bad.spice"
    if tclsh flow/spice2cdl.tcl "$R/net/bad.spice" "$R/net/bad.cdl" 2>/dev/null; then bad "spice2cdl accepted a device outside the kit list"
    else ok "spice2cdl: a device outside the allowed list is an error"; fi

    # 5 spec gate logic: tests/suite_spec.sh (section 11), with spec/ held against the specification

}

sec_signoff() {
    hdr "6 sign-off of the OTA and the MDAC network, short form (make signoff-short CORNERS_SHORT=1 MC_N=$MC_N_SHORT EXT_STEPS_SHORT=1)"
    # short form: typical and the bounding corners (Makefile CORNERS_SHORT), both views, the Monte Carlo's
    # first MC_N_SHORT seeds of the sign-off's 40 (same seeds, same numbers); the full `make signoff` is the main job
    CORNERS=$CORNERS_SHORT
    # what the short form must keep (issue 33): typical and two extremes (flow/short_corners.tcl), the Monte Carlo
    if o=$(tclsh flow/short_corners.tcl "$CORNERS_SHORT" 2>&1); then ok "short form's corners: $(echo "$o" | tail -1)"; else echo "$o"; bad "short form's corners ($CORNERS_SHORT)"; fi
    if [ "$MC_N_SHORT" -ge 2 ] 2>/dev/null; then ok "short form's Monte Carlo: seeds 1..$MC_N_SHORT in both views"; else bad "short form's Monte Carlo: MC_N_SHORT = '$MC_N_SHORT' (at least 2 seeds)"; fi
    if make -s -j"$J" signoff-short CORNERS_SHORT=1 MC_N=$MC_N_SHORT EXT_STEPS_SHORT=1 > "$R/signoff.log" 2>&1; then
        grep -E "^(DRC|DRC-GATE|MAGIC_DRC|LVS|LVS-netgen|LAYOUT_CHECK|NET_CAPS|RC_REDUCE|extract|SPEC|XCHECK|Monte Carlo|MC FIGURES)[ :]" "$R/signoff.log"
        sed -n '/^row /,/^SPEC GATE/p' "$R/signoff.log"
        ok "signoff (short): DRC clean (KLayout, Magic), LVS match (KLayout, netgen), layout check, twin-net C, R+C extracted, spec gate pass (OTA and MDAC in the schematic and ota_rc views, the extracted view unbuilt on the unmet list; $(echo $CORNERS | wc -w) corners: $CORNERS; Monte Carlo $MC_N_SHORT seeds, its table in DESIGN.md), cross-checks"
    else
        tail -60 "$R/signoff.log"; bad "signoff"
    fi

}

. tests/faults/lib.sh
# judge LOG ROW "CORNERS": the gate's line for ROW at each corner (schematic view) must hold a measured
# figure; prints "CORNER VALUE past|within" (past = beyond the row's limit in spec/spec.tsv, and the
# gate must say FAIL exactly there); exit 1 if a corner has no figure or the gate disagrees
judge() {
    local log=$1 row=$2 lim sense c line v st p rc=0
    read -r lim sense <<< "$(awk -F'\t' -v r="$row" '$1==r {print $5, $6}' spec/spec.tsv)"
    for c in $3; do
        line=$(awk -v r="$row" -v c="$c" '$1==r && $2=="schematic" && $3==c' "$log")
        v=$(echo "$line" | awk '{print $4}'); st=$(echo "$line" | awk '{print $8}')
        if [ "$(echo "$line" | grep -c .)" -ne 1 ] || ! [[ $v =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
            echo "$c no-figure"; rc=1; continue; fi
        p=$(awk -v v="$v" -v l="$lim" -v s="$sense" 'BEGIN { print ((s == "min" ? v < l : v > l) ? "past" : "within") }')
        if { [ "$p" = past ] && [ "$st" != FAIL ]; } || { [ "$p" = within ] && [ "$st" != PASS ]; }; then echo "$c $v gate-says-$st"; rc=1; continue; fi
        echo "$c $v $p"
    done
    return $rc
}

# the patch helper itself: on a copy of the sources where one line that a patch edits changed (L of XM6P), the
# patch must not apply (no fuzz), and it must apply on the unchanged copy

sec_faultlib() {
    t=$R/fault-lib; rm -rf "$t"; mkdir -p "$t/ok/tests" "$t/moved/tests"
    for d in ok moved; do cp -r tests/faults "$t/$d/tests/"; cp -r ota "$t/$d/"; done
    sed -i '/^XM6P /s/ l=\([0-9.]*\)u / l=\11u /' "$t/moved/ota/ota.spice"
    (fault_repo=$t/ok; fault_copy fault-pm-second-stage-half "$t/ok-copy" ota) > "$t/ok.out" 2>&1; r1=$?
    (fault_repo=$t/moved; fault_copy fault-pm-second-stage-half "$t/moved-copy" ota) > "$t/moved.out" 2>&1; r2=$?
    if [ $r1 -eq 0 ] && [ $r2 -ne 0 ] && grep -q "does not apply" "$t/moved.out" && ! cmp -s "$t/moved/ota/ota.spice" "$t/ok/ota/ota.spice"; then
        ok "fault patches: applied to the sources as they are; refused (the test fails) when a line it edits changed: $(cut -c1-120 "$t/moved.out")"
    else bad "fault patches: on the unchanged copy exit $r1, on the changed copy exit $r2: $(cat "$t/ok.out" "$t/moved.out" | tr '\n' ' ' | cut -c1-200)"; fi

}

sec_fault_pm() {
    CORNERS=$CORNERS_SHORT
    hdr "7 planted fault: OTA second stage (M6, M7, M8) at half width -> phase-margin gate (tests/faults/fault-pm-second-stage-half.patch)"
    F=$R/fault-pm; mkdir -p "$F/sim/schematic"
    if ! o=$(fault_copy fault-pm-second-stage-half "$F/src"); then bad "fault-pm: $o"
    elif nh=$(diff ota/ota.spice "$F/src/ota/ota.spice" | grep -c '^> XM[678][PN] '); [ "$nh" -ne 6 ]; then bad "fault-pm: the patch changed $nh second-stage devices, not 6"
    else
        (cd "$F/src" && tclsh flow/probe_split.tcl ota/ota.spice "$F/ota_probe.spice" ota "$CCW" OUTP=DP OUTN=DN > /dev/null)
        for c in $CORNERS; do
            echo "cd $F/src && tclsh flow/run_bench.tcl ota/bench/tb_loop.sp $F/ota_probe.spice ${c%:*} ${c#*:} $F/sim/schematic/tb_loop-${c%:*}-${c#*:} > /dev/null"
        done | xargs -P "$J" -I{} sh -c "{}"
        { sed -n '1,/^# id/p' spec/spec.tsv; grep -P '^pm\t' spec/spec.tsv; } > "$F/spec.tsv"
        : > "$F/pending.tsv"
        tclsh flow/specgate.tcl "$F/sim" "$F/spec.tsv" "$F/pending.tsv" schematic "$CORNERS" > "$F/gate.log" 2>&1; rc=$?
        grep -E "^pm " "$F/gate.log"
        # caught only by a measured phase margin below the limit, with a figure at every corner
        j=$(judge "$F/gate.log" pm "$CORNERS"); jrc=$?
        caught=$(echo "$j" | awk '$3=="past"{printf "%s%s (%s deg)", sep, $1, $2; sep=", "}')
        if [ $jrc -ne 0 ]; then bad "fault-pm: a corner gave no phase-margin figure (or the gate disagrees): $(echo $j) (gate exit $rc): a fault without figures proves nothing"
        elif [ $rc -eq 1 ] && [ -n "$caught" ]; then ok "fault-pm caught by the phase-margin gate (>= 55 deg) on measured figures at $caught"
        else bad "fault-pm NOT caught (gate exit $rc; figures: $(echo $j))"; fi
        # the judge itself: the same gate with one corner more, whose bench never ran (no results), must
        # not count as caught although the other corners are past the limit; nor the gate on no results
        xc=ff:-40; case " $CORNERS " in *" $xc "*) xc=tt:85;; esac
        tclsh flow/specgate.tcl "$F/sim" "$F/spec.tsv" "$F/pending.tsv" schematic "$CORNERS $xc" > "$F/gate-extra.log" 2>&1
        mkdir -p "$F/empty/sim/schematic"
        tclsh flow/specgate.tcl "$F/empty/sim" "$F/spec.tsv" "$F/pending.tsv" schematic "$CORNERS" > "$F/gate-empty.log" 2>&1
        j1=$(judge "$F/gate-extra.log" pm "$CORNERS $xc"); r1=$?; j2=$(judge "$F/gate-empty.log" pm "$CORNERS"); r2=$?
        if [ $r1 -ne 0 ] && echo "$j1" | grep -q "^$xc no-figure$" && [ $r2 -ne 0 ] && [ "$(echo "$j2" | grep -c ' no-figure$')" -eq "$(echo $CORNERS | wc -w)" ]; then
            ok "fault judge: a corner without a figure ($xc, bench not run) fails the fault test though the others are past the limit; a gate on no results at all fails it"
        else bad "fault judge: a corner without a figure was not refused: '$(echo $j1)' (exit $r1); no results: '$(echo $j2)' (exit $r2)"; fi
    fi

}

sec_fault_cc() {
    hdr "7b planted fault: Cc (the Miller caps XCC1A/B, XCC2A/B) deleted -> settling gate, in the MDAC (tests/faults/fault-settling-cc-deleted.patch)"
    # The gate is run here on the settling row alone with an empty pending list (the schematic view, where the
    # row is gated), on the nominal +-0.5 V residue steps. The intact OTA must pass there (so the check can
    # fail), the OTA without Cc must fail it, each on a measured figure at every corner. Without Cc the output
    # still moves at the end of the bench's long hold, which fails the bench's own drift check (20 uV);
    # DRIFT=1000 lets both runs print their figure, so the gate fails the fault on its value.
    F=$R/fault-cc; mkdir -p "$F/ok/sim/schematic" "$F/cut/sim/schematic"
    CC_CORNERS="tt:27 ss:85 ff:-40"
    ncc=$(grep -cE '^XCC[12][AB]* ' ota/ota.spice)
    if ! o=$(fault_copy fault-settling-cc-deleted "$F/src"); then bad "fault-cc: $o"
    elif [ "$ncc" -lt 2 ] || grep -qE '^XCC[12][AB]* ' "$F/src/ota/ota.spice"; then bad "fault-cc: the patch did not remove the Miller caps ($ncc in the source)"
    else
        cat "$F/src/ota/ota.spice" "$F/src/mdac/mdac.spice" > "$F/cut/mdac.spice"; cat ota/ota.spice mdac/mdac.spice > "$F/ok/mdac.spice"
        for v in ok cut; do for c in $CC_CORNERS; do
            echo "tclsh flow/run_bench.tcl mdac/bench/tb_settle.sp $F/$v/mdac.spice ${c%:*} ${c#*:} $F/$v/sim/schematic/tb_settle-${c%:*}-${c#*:} RESID=0.5,-0.5 SEGS=1,2 DRIFT=1000 > /dev/null"
        done; done | xargs -P "$J" -I{} sh -c "{}"
        { sed -n '1,/^# id/p' spec/spec.tsv; grep -P '^settling\t' spec/spec.tsv; } > "$F/spec.tsv"
        : > "$F/pending.tsv"
        for v in ok cut; do
            tclsh flow/specgate.tcl "$F/$v/sim" "$F/spec.tsv" "$F/pending.tsv" schematic "$CC_CORNERS" > "$F/$v/gate.log" 2>&1; echo $? > "$F/$v/rc"
            grep -E "^settling " "$F/$v/gate.log" | sed "s/^/   $v: /"
        done
        jo=$(judge "$F/ok/gate.log" settling "$CC_CORNERS"); jorc=$?
        jc=$(judge "$F/cut/gate.log" settling "$CC_CORNERS"); jcrc=$?
        caught=$(echo "$jc" | awk '$3=="past"{printf "%s%s (%s mV)", sep, $1, $2; sep=", "}')
        nc=$(echo $CC_CORNERS | wc -w)
        if [ $jorc -ne 0 ] || [ $jcrc -ne 0 ]; then bad "fault-cc: a run gave no settling figure (or the gate disagrees): intact $(echo $jo); Cc deleted $(echo $jc): a fault without figures proves nothing"
        elif [ "$(cat $F/ok/rc)" -ne 0 ] || [ "$(echo "$jo" | grep -c ' within$')" -ne "$nc" ]; then bad "fault-cc: the intact MDAC does not pass the settling gate on the nominal steps (exit $(cat $F/ok/rc); $(echo $jo)): the check cannot tell"
        elif [ "$(cat $F/cut/rc)" -eq 1 ] && [ "$(echo "$jc" | grep -c ' past$')" -eq "$nc" ]; then ok "fault-cc (Cc deleted) caught by the settling gate (<= 0.49 mV, nominal +-0.5 V steps) on measured figures at $caught; intact: pass ($(echo "$jo" | awk '{printf "%s%s %s mV", sep, $1, $2; sep=", "}'))"
        else bad "fault-cc NOT caught at every corner (gate exit $(cat $F/cut/rc); figures: $(echo $jc))"; fi
    fi

}

sec_fault_drc() {
    hdr "8 planted fault: a wide metal3 wire 0.235 um from its neighbour (M3.e 0.24, rule - 5 nm) -> make drc (KLayout and Magic)"
    # tests/faults/fault-drc-m3e-space.patch widens e2's channel wire to 0.465 um at 0.235 um from e1 (below
    # the NWell), in a copy of the project where make drc runs. The gate must fail on a deck's M3.e report
    # and both decks' reports must be printed (DESIGN.md "DRC: two decks"); a deck that gives no report
    # fails the test. The other DRC cases are in tests/suite_drc.sh.
    F=$R/fault-drc
    if ! o=$(fault_copy fault-drc-m3e-space "$F-src"); then bad "fault-drc: $o"; else
    make -s -C "$F-src" R="$F" drc > "$F.out" 2>&1; rc=$?; grep -E "^(DRC|MAGIC_DRC|  )" "$F.out"
    kn=$(sed -n 's/^DRC ota: \([0-9]*\) violations.*/\1/p' "$F.out"); mn=$(sed -n 's/^MAGIC_DRC ota: \([0-9]*\) violations.*/\1/p' "$F.out")
    if [ -z "$kn" ] || [ -z "$mn" ]; then tail -5 "$F.out"; bad "fault-drc: a deck's report is missing (KLayout '${kn}', Magic '${mn}', make drc exit $rc)"
    elif ke=$(awk '/^DRC ota:/{s=1;next} /^MAGIC_DRC/{s=0} s && /^  M3\.e:/{print $2}' "$F.out"); \
         me=$(awk '/^MAGIC_DRC ota:/{s=1;next} /^DRC-GATE/{s=0} s && /^  M3\.e:/{print $2}' "$F.out"); \
         [ $rc -ne 0 ] && grep -q "^DRC-GATE ota: FAILED" "$F.out" && [ $(( ${ke:-0} + ${me:-0} )) -gt 0 ]; then
        ok "fault-drc (M3.e space 0.235 um, 5 nm under 0.24) caught by the DRC gate: M3.e from KLayout ${ke:-0} (of $kn), Magic ${me:-0} (of $mn)"
    else tail -5 "$F.out"; bad "fault-drc NOT caught (make drc exit $rc; KLayout $kn, Magic $mn)"; fi
    fi

}

sec_fault_lvs() {
    hdr "9 planted fault: the x1 net opened in the layout (its metal4 trunk cut) -> make lvs (KLayout flat and deep, netgen)"
    # tests/faults/fault-lvs-open-x1.patch, in a copy of the project where make lvs runs; caught only by
    # both tools' mismatch reports (a tool failure is not a catch). The other LVS cases (pin swaps, pin
    # order, short, flat-mode labels, device parameters, bad input) are in tests/suite_lvs.sh.
    F=$R/fault-lvs
    if ! o=$(fault_copy fault-lvs-open-x1 "$F-src"); then bad "fault-lvs: $o"; else
    make -s -C "$F-src" R="$F" lvs > "$F.out" 2>&1; rc=$?; grep -E "^(LVS|circuit|  ota|  netgen)" "$F.out" | head -8
    if [ $rc -ne 0 ] && grep -q "^LVS ota: MISMATCH (flat: mismatch, deep: mismatch)" "$F.out" && grep -q "^LVS-netgen ota: MISMATCH" "$F.out" \
       && grep -q "^LVS ota: FAILED (KLayout exit 1, netgen exit 1)" "$F.out"; then ok "fault-lvs caught by both LVS tools (KLayout mismatch in flat and deep mode, netgen mismatch; make lvs fails)"
    else tail -5 "$F.out"; bad "fault-lvs NOT caught by both tools (make lvs exit $rc)"; fi
    fi

}

sec_nokit() {
    hdr "10 no kit: each wrapper must say nokit and fail"
    nk=0
    for cmd in "tclsh flow/kitcheck.tcl" \
               "tclsh flow/run_bench.tcl ota/bench/tb_gain.sp ota/ota.spice tt 27 $R/nokit-bench" \
               "flow/drc.sh x.gds ota $R/nokit-drc" "flow/lvs.sh x.gds x.cdl ota $R/nokit-lvs" \
               "flow/extract.sh x.gds ota $R/nokit-pex" "bash tests/cases/flowcell/run.sh $R/nokit-flowcell" \
               "flow/magic_drc.sh x.gds ota $R/nokit-mdrc" "flow/lvs_netgen.sh x.gds ota/ota.spice ota $R/nokit-netgen" \
               "tclsh flow/spec_vs_brief.tcl"; do
        o=$(PDK_ROOT=$R/no-such-kit $cmd 2>&1); rc=$?
        if [ $rc -ne 0 ] && echo "$o" | grep -q nokit; then nk=$((nk+1)); else echo "   '$cmd' without kit: exit $rc: $o"; fi
    done
    o=$(PDK_ROOT=$R/no-such-kit TESTS_RUN=$R/nokit-runner bash tests/run.sh 2>&1); rc=$?
    if [ $rc -ne 0 ] && echo "$o" | grep -q "^nokit signoff"; then nk=$((nk+1)); else echo "   tests/run.sh without kit: exit $rc"; fi
    [ $nk -eq 10 ] && ok "nokit: 9 wrappers and the test runner say nokit and fail" || bad "nokit: only $nk of 10 said nokit and failed"

}

# cases written from the checking side, kept beside the repository; each prints its verdict
# A case that measures one row at one corner/view cell (CASE=ROW@VIEW@NAME:TEMP) exits 1 when the row
# misses there: that passes only while the unmet list holds the cell as a miss (it is printed there with
# its figure), and exit 0 passes only when the list does not (a stale entry fails); exit 2 always fails.
# Every case folder there is run (a case an issue places there cannot be left out); a case named in
# CASE_CELLS measures that cell. The cases the issues placed there so far must all be present.
declare -A CASE_CELLS=([c-settle-corner]=settling@schematic@ss.typ.bcs:85)
SHARED_CASES=$(for d in ../shared/cases/*/; do [ -f "$d/run.sh" ] && basename "$d"; done | sort | tr '\n' ' ')
for c in c-lvs-flat c-lvs-header-swap c-eased-limit c-settle-corner c-settle-load c-mc-mismatch c-pair-centroid; do
    case " $SHARED_CASES " in *" $c "*) ;; *) bad "shared case $c: ../shared/cases/$c/run.sh not found";; esac
done

# one shared case: CASE
sec_case() {
    local c=$1 cell f rc last listed
    cell=${CASE_CELLS[$c]:-}
    f=../shared/cases/$c/run.sh
    if [ ! -f "$f" ]; then bad "shared case $c: $f not found"; return; fi
    bash "$f" > "$R/shared-$c.log" 2>&1 < /dev/null; rc=$?
    sed 's/^/   /' "$R/shared-$c.log" | tail -6
    last=$(tail -1 "$R/shared-$c.log" | cut -c1-160)
    if [ -z "$cell" ]; then
        if [ $rc -eq 0 ]; then ok "shared case $c: $last"; else bad "shared case $c: exit $rc: $last"; fi
        return
    fi
    listed=$(tclsh <<TCL
source flow/spectab.tcl
regexp {^([^@]+)@([^@]+)@(.+)\$} "$cell" -> id view ct
set e [spectab::unmet_at [spectab::read_unmet spec/unmet.tsv] \$id \$view \$ct]
puts [expr {\$e ne "" && [dict get \$e kind] eq "miss" ? [dict get \$e entry] : ""}]
TCL
)
    if [ $rc -eq 1 ] && [ -n "$listed" ]; then ok "shared case $c: the row misses at $cell and the unmet list holds it ($listed): $last"
    elif [ $rc -eq 0 ] && [ -z "$listed" ]; then ok "shared case $c: the row meets its limit at $cell (not on the unmet list): $last"
    elif [ $rc -eq 1 ]; then bad "shared case $c: the row misses at $cell and the unmet list does not hold it: $last"
    elif [ $rc -eq 0 ]; then bad "shared case $c: the row now meets its limit at $cell but the unmet list still holds $listed (stale): $last"
    else bad "shared case $c: exit $rc (the case did not run): $last"; fi
}

# ---- the jobs
# job NAME FUNC [ARG...]: FUNC in a subshell, its output in $R/job-NAME.log, its verdicts in $R/tally-NAME;
# prints one progress line when it ends
job() {
    local n=$1; shift
    ( TALLY=$R/tally-$n; : > "$TALLY"; t1=$(date +%s); "$@"
      echo "== end of $n: $(( $(date +%s) - t1 )) s" ) > "$R/job-$n.log" 2>&1 < /dev/null
    echo "   [$(( $(date +%s) - T0 )) s] $n done"
}
ORDER=(flowcell tian net signoff faultlib fault-pm fault-cc fault-drc fault-lvs nokit)
for c in $SHARED_CASES; do ORDER+=("case-$c"); done
for s in "${suites[@]}"; do n=$(basename "$s" .sh); ORDER+=("suite-${n#suite_}"); done
# section 6 on all cores
( job signoff sec_signoff ) &
pid_signoff=$!
# beside it, one job after another: what does not read the sign-off's folder
(
    job flowcell sec_flowcell; job tian sec_tian; job net sec_net
    job faultlib sec_faultlib; job fault-pm sec_fault_pm; job fault-cc sec_fault_cc
    job fault-drc sec_fault_drc; job fault-lvs sec_fault_lvs; job nokit sec_nokit
    for c in $SHARED_CASES; do job "case-$c" sec_case "$c"; done
    for s in "${suites[@]}"; do
        n=$(basename "$s" .sh); n=${n#suite_}
        case $n in xcheck|sweep) ;; *) job "suite-$n" run_suite "$s";; esac
    done
) &
pid_queue=$!
# after section 6: the suites that compare in its folder (its benches and netlists, not run twice)
wait $pid_signoff
(
    XC_R=$repo/run SIGNOFF_R=$repo/run
    for s in "${suites[@]}"; do
        n=$(basename "$s" .sh); n=${n#suite_}
        case $n in xcheck|sweep) job "suite-$n" run_suite "$s";; esac
    done
)
wait $pid_queue
echo
for n in "${ORDER[@]}"; do
    [ -f "$R/job-$n.log" ] || { echo "FAIL job $n: no log (it did not run)"; echo F >> "$R/tally-main"; continue; }
    cat "$R/job-$n.log"
done

echo
# the one unmet list (spec/unmet.tsv): every row, cell and deliverable of the specification not built or
# not met, with its kind and reason (the gate's table in section 6 adds each entry's worst figure of the run)
echo "UNMET LIST (spec/unmet.tsv; $(grep -vc '^#' spec/unmet.tsv) entries; no release while it holds one):"
grep -v '^#' spec/unmet.tsv | awk -F'\t' '{ printf "  %s (%s): %s\n", $1, $2, $3 }'
echo
read -r pass fail <<< "$(tally)"
echo "wall time of the tests: $(( $(date +%s) - T0 )) s"
echo "$pass passed, $fail failed" | tee "$R/summary.txt"
[ $fail -eq 0 ]
