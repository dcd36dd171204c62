#!/usr/bin/env bash
# suite_bench: bench parameters and bad stimulus (flow/run_bench.tcl PARAM lines; the MDAC benches'
# own checks). Each check at its limit must pass and just past it (each side) must fail with a message
# naming the value. Called as `bash tests/suite_bench.sh RUNDIR`; one PASS/FAIL line per check.
# Last part (issue 27): the MDAC benches' reductions over steps, codes and samples and their 8 ns time
# point, on a stand-in MDAC whose residue is known in closed form, with planted faults (tests/faults/).
set -u
cd "$(dirname "$0")/.."
R=${1:-run/tests/suite-bench}; rm -rf "$R"; mkdir -p "$R"
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit suite bench: \$PDK_ROOT/ihp-sg13g2 not found"; exit 1; fi
fails=0
ok()  { echo "PASS $*"; }
bad() { echo "FAIL $*"; fails=$((fails+1)); }
D=tests/cases/bench/params.sp
n=0

# c KIND WHAT PATTERN DECK NETLIST ARGS...: one run of flow/run_bench.tcl at tt/27 in its own folder.
#   pass: exit 0, a results.tsv, and a line of it matching PATTERN (a Perl regex);
#   fail: exit != 0, no results.tsv, and a message matching PATTERN.
c() { local kind=$1 what=$2 pat=$3 deck=$4 net=$5; shift 5; n=$((n+1)); local d=$R/c$n
    out=$(tclsh flow/run_bench.tcl "$deck" "$net" tt 27 "$d" "$@" 2>&1); rc=$?
    echo "$out" > "$d.out"
    if [ "$kind" = pass ]; then
        if [ $rc -eq 0 ] && [ -f "$d/results.tsv" ] && grep -qP "$pat" "$d/results.tsv"; then ok "$what: accepted ($(grep -P "$pat" $d/results.tsv | head -2 | tr '\t\n' '= '))"
        else bad "$what: refused or wrong (exit $rc): $(echo "$out" | tail -1)"; fi
    else
        if [ $rc -ne 0 ] && [ ! -f "$d/results.tsv" ] && echo "$out" | grep -q -- "$pat"; then ok "$what: refused: $(echo "$out" | grep -- "$pat" | head -1 | sed 's/^run_bench: //')"
        else bad "$what: exit $rc: '$(echo "$out" | tail -1)' (expected a message with '$pat')"; fi
    fi; }
# the tiny deck needs no netlist (it includes none); the argument must only be readable
t() { local kind=$1 what=$2 pat=$3; shift 3; c "$kind" "$what" "$pat" $D $D "$@"; }

# ---- generic parameters (tiny deck)
t pass "int at its low limit (CODE=0)" '^va\t0$' CODE=0
t pass "int at its high limit (CODE=127)" '^va\t63.5$' CODE=127
t fail "int one past its low limit (CODE=-1)" "CODE = '-1': -1 is outside 0..127" CODE=-1
t fail "int one past its high limit (CODE=128)" "CODE = '128': 128 is outside 0..127" CODE=128
t fail "int given a fraction (CODE=64.5)" "'64.5' is not an integer" CODE=64.5
t fail "int given a word (CODE=abc)" "'abc' is not an integer" CODE=abc
t pass "real at its low limit (GAIN=-1)" '^va\t-64$' GAIN=-1
t pass "real at its high limit (GAIN=1)" '^va\t64$' GAIN=1
t fail "real just past its high limit (GAIN=1.001)" "1.001 is outside -1..1" GAIN=1.001
t fail "real just past its low limit (GAIN=-1.001)" "-1.001 is outside -1..1" GAIN=-1.001
t fail "real given NaN" "'nan' is not a number" GAIN=nan
t pass "list of ints at both limits (SEGS=0,3)" '^nseg\t2$' SEGS=0,3
t fail "list of ints, one value past the high limit (SEGS=1,4)" "4 is outside 0..3" SEGS=1,4
t fail "list of ints, one value past the low limit (SEGS=-1,2)" "-1 is outside 0..3" SEGS=-1,2
t pass "list of reals with a negative first value (VALS=-1,1: not read as 0)" '^val0\t-1$' VALS=-1,1
t fail "list of reals past the low limit (VALS=0.5,-1.01)" "-1.01 is outside -1..1" VALS=0.5,-1.01
t fail "list of reals past the high limit (VALS=1.01,0.5)" "1.01 is outside -1..1" VALS=1.01,0.5
t fail "a single-value parameter given a list (CODE=1,2)" "expected one value" CODE=1,2
t fail "an undeclared parameter (FOO=1)" "declares no parameter FOO" FOO=1
t fail "not NAME=VALUE (code=1)" "is not NAME=VALUE" code=1

# ---- the MDAC benches' own stimulus checks (need the MDAC netlist)
NET=$R/mdac_schematic.spice; cat ota/ota.spice mdac/mdac.spice > "$NET"
S=mdac/bench/tb_settle.sp
m() { local kind=$1 what=$2 pat=$3 deck=$4; shift 4; c "$kind" "$what" "$pat" $deck $NET "$@"; }
m pass "settling step at the top of the full scale (+0.5 V residue in segment 3: Vin = +1 V)" '^res_0' $S RESID=0.5 SEGS=3
m fail "settling step past the top of the full scale (+0.75 V in segment 3: Vin = +1.125 V)" "needs the input 1.125 V outside the full scale" $S RESID=0.75 SEGS=3
m pass "settling step at the bottom of the full scale (-0.5 V residue in segment 0: Vin = -1 V)" '^res_0' $S RESID=-0.5 SEGS=0
m fail "settling step past the bottom of the full scale (-0.75 V in segment 0: Vin = -1.125 V)" "needs the input -1.125 V outside the full scale" $S RESID=-0.75 SEGS=0
m fail "residue step outside the back end's full scale (RESID=1.01)" "1.01 is outside -1..1" $S RESID=1.01 SEGS=1
m fail "DAC select that is not a defined level (segment 4)" "4 is outside 0..3" $S RESID=0.5 SEGS=4
m fail "DAC select that is not a defined level (segment 1.5)" "'1.5' is not an integer" $S RESID=0.5 SEGS=1.5
m fail "steps and segments of different counts" "has 2 steps but SEGS has a different count" $S RESID=0.5,-0.5 SEGS=1
m fail "trim code past the top (CODE=128)" "128 is outside 0..127" $S CODE=128 RESID=0.5 SEGS=1
m fail "trim code past the bottom (CODE=-1)" "-1 is outside 0..127" $S CODE=-1 RESID=0.5 SEGS=1
for b in tb_noise tb_stage_current; do
    m fail "$b: trim code past the top (CODE=128)" "128 is outside" mdac/bench/$b.sp CODE=128
done
m fail "tb_noise: DAC select outside its defined levels (SEG=3: the bench holds segment 1 or 2)" "3 is outside 1..2" mdac/bench/tb_noise.sp SEG=3
# tb_noise: the hold-phase summing nodes must sit within 2 mV of 0.35 V (their DC path goes to VCMI):
# VCMI moved 1.95 mV passes, 2.05 mV fails
for v in 0.35195:pass:inside 0.35205:fail:past; do
    sed "s/^VCMI vcmi 0 0.35$/VCMI vcmi 0 ${v%%:*}/" mdac/bench/tb_noise.sp > $R/tb_noise_${v%%:*}.sp
    if cmp -s mdac/bench/tb_noise.sp $R/tb_noise_${v%%:*}.sp; then bad "tb_noise CM case: the VCMI line was not found"; continue; fi
    k=${v#*:}; k=${k%%:*}
    if [ $k = pass ]; then pat='^sum_cm_v'; else pat='more than 2 mV off 0.35 V'; fi
    m $k "tb_noise: summing nodes at ${v%%:*} V, ${v##*:} the 2 mV limit" "$pat" $R/tb_noise_${v%%:*}.sp
done
# tb_settle: the settled value's drift over its last 20 ns must stay under DRIFT: measured once with no
# limit, the same run passes with DRIFT 2 % above the measured drift and fails 2 % below it
m pass "tb_settle drift measured (+0.75 V step, tt/27, DRIFT=1000)" '^drift_uv_0' $S RESID=0.75 SEGS=1 DRIFT=1000
dr=$(awk -F'\t' '$1=="drift_uv_0"{print $2}' $R/c$n/results.tsv 2>/dev/null)
if [ -z "$dr" ] || ! awk -v x="$dr" 'BEGIN{exit !(x > 0.05)}'; then bad "tb_settle drift: no usable drift figure ('$dr')"; else
    m pass "tb_settle drift ${dr} uV against DRIFT 2 % above it" '^drift_uv_0' $S RESID=0.75 SEGS=1 DRIFT=$(awk -v x="$dr" 'BEGIN{printf "%.4g", x*1.02}')
    m fail "tb_settle drift ${dr} uV against DRIFT 2 % below it" "still moves by" $S RESID=0.75 SEGS=1 DRIFT=$(awk -v x="$dr" 'BEGIN{printf "%.4g", x*0.98}')
fi
# tb_mc: mismatch exists only around typical; any other corner is refused before a transient runs
n=$((n+1)); d=$R/c$n; out=$(tclsh flow/run_bench.tcl mdac/bench/tb_mc.sp $NET ss 27 "$d" SEED=1 2>&1); rc=$?
if [ $rc -ne 0 ] && [ ! -f "$d/results.tsv" ] && echo "$out" | grep -q "mismatch needs the corner tt-typ-typ"; then ok "tb_mc at ss/27: refused: $(echo "$out" | grep -m1 'mismatch needs' | sed 's/^run_bench: //' | cut -c1-120)"
else bad "tb_mc at ss/27: exit $rc (expected a refusal naming the corner)"; fi
# a transient that does not reach its measurement time must fail: tb_settle with the run cut at 60 ns
sed 's/^    tran 10p 91n 0 @TMAX@/    tran 10p 60n 0 @TMAX@/' $S > $R/tb_settle_short.sp
if cmp -s $S $R/tb_settle_short.sp; then bad "truncated-transient case: the sed did not change tb_settle.sp"
else m fail "a transient that stops before its measurement time (tb_settle cut at 60 ns)" "stopped at" $R/tb_settle_short.sp RESID=0.5 SEGS=1; fi
# ---- flow/noise_budget.tcl (tb_noise's post-processor) on synthetic spectra (tests/cases/noise/mkraw.tcl):
# one leakage generator with output density K/f (white current into an integrating node), K = 1 mV;
# gain 2. Analytic: as .noise K sqrt(1/f1 - 1/f2)/2 = 15.811 uV; with the reset weight 4 sin^2(pi f T),
# T = 20 ns: sqrt(2 pi^2 K^2 T)/2 = 0.31416 uV. Each within 0.5 %.
N=$R/nb; mkdir -p $N
tclsh tests/cases/noise/mkraw.tcl $N/syn.raw 1e-3
tclsh flow/noise_budget.tcl $N/syn.raw 2 10 20e-9 3 > $N/syn.log 2>&1; rc=$?
pl=$(awk '/^RESULT noise_leak_dotnoise_uv/{print $3}' $N/syn.log); rs=$(awk '/^RESULT noise_leak_reset_uv/{print $3}' $N/syn.log)
if [ $rc -eq 0 ] && awk -v a="$pl" -v b="$rs" 'BEGIN{exit !(a/15.8114 > 0.995 && a/15.8114 < 1.005 && b/0.314159 > 0.995 && b/0.314159 < 1.005)}'; then
    ok "noise_budget: synthetic K/f leakage: as .noise $pl uV (analytic 15.811), reset-weighted $rs uV (analytic 0.31416)"
else bad "noise_budget: synthetic K/f leakage: exit $rc, as .noise '$pl' (15.811), reset '$rs' (0.31416)"; fi
# the leakage check: the generator's density at 10 kHz is K/1e4 = 1e-7 V/rtHz; predicted densities that put
# the ratio at 1.99 and 0.51 pass, at 2.01 and 0.49 fail with the message
for rr in 1.99:pass 2.01:fail 0.51:pass 0.49:fail; do
    r=${rr%%:*}; k=${rr#*:}; pred=$(awk -v r=$r 'BEGIN{printf "%.6g", 1e-7/r}')
    tclsh flow/noise_budget.tcl $N/syn.raw 2 10 20e-9 3 $pred > $N/lk$r.log 2>&1
    got=$(awk '/^RESULT leak_check_ratio/{print $3}' $N/lk$r.log)
    if [ $k = pass ] && ! grep -q '^ERROR' $N/lk$r.log; then ok "noise_budget leakage check: ratio $got (limit 0.5-2) accepted"
    elif [ $k = fail ] && grep -q '^ERROR: leakage generators' $N/lk$r.log; then ok "noise_budget leakage check: ratio $got refused: $(grep -m1 '^ERROR' $N/lk$r.log | cut -c1-100)"
    else bad "noise_budget leakage check at ratio $r: expected $k (got ratio '$got')"; fi
done
tclsh tests/cases/noise/mkraw.tcl $N/nogen.raw 1e-3 0
o=$(tclsh flow/noise_budget.tcl $N/nogen.raw 2 10 20e-9 2>&1); rc=$?
if [ $rc -eq 1 ] && echo "$o" | grep -q "no per-generator vectors"; then ok "noise_budget: a spectrum without per-generator vectors is refused: $o"; else bad "noise_budget: no generators gave exit $rc: $o"; fi
o=$(tclsh flow/noise_budget.tcl $N/syn.raw 0 10 20e-9 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "GAIN '0' is not a positive number"; then ok "noise_budget: gain 0 refused"; else bad "noise_budget: gain 0 gave exit $rc: $o"; fi
o=$(tclsh flow/noise_budget.tcl $N/none.raw 2 10 20e-9 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "cannot read"; then ok "noise_budget: a missing file refused"; else bad "noise_budget: missing file gave exit $rc: $o"; fi

# ---- DESIGN.md's MDAC figures table (flow/mdac_figures.tcl) on synthetic results: written, it checks;
# one figure moved by its last printed digit, the check calls the table stale; a missing key is an error
F=$R/figs; mkdir -p $F
for ct in tt-27 ss-85; do
    mkdir -p $F/sim/schematic/tb_settle-$ct $F/sim/schematic/tb_noise-$ct $F/sim/schematic/tb_trim-$ct $F/sim/schematic/tb_stage_current-$ct
    printf 'settle_err_mv\t0.899\nerr_mv_0\t0.186\nstatic_err_max_mv\t13.4\n' > $F/sim/schematic/tb_settle-$ct/results.tsv
    printf 'noise_uv\t185\nnoise_hold_uv\t164\nnoise_ktc_uv\t86\nct_pf\t3.63\nbeta_lf\t0.172\nbeta_hf\t0.256\n' > $F/sim/schematic/tb_noise-$ct/results.tsv
    printf '# device\tuV\tpct\nn.x1.xota.xm1\t80\t23.8\nn.x1.xota.xm2\t80\t23.8\nn.x1.xsfbp.xp\t10\t0.4\n' > $F/sim/schematic/tb_noise-$ct/noise_budget.tsv
    printf 'gain_code64\t1.972\ntrim_code\t57\ngain_err_trimmed_pct\t0.101\n' > $F/sim/schematic/tb_trim-$ct/results.tsv
    printf 'idd_total_a\t0.002605\n' > $F/sim/schematic/tb_stage_current-$ct/results.tsv
done
printf 'x\n<!-- mdac figures: begin (generated by flow/mdac_figures.tcl; `make mdac-figures` rewrites it, `make signoff` checks it) -->\n<!-- mdac figures: end -->\ny\n' > $F/D.md
tclsh flow/mdac_figures.tcl $F/sim "tt:27 ss:85" $F/D.md -write > /dev/null
if tclsh flow/mdac_figures.tcl $F/sim "tt:27 ss:85" $F/D.md > $F/ok.log 2>&1; then ok "mdac figures: the written table checks against its results"; else bad "mdac figures: a freshly written table does not check"; fi
printf 'idd_total_a\t0.002606\n' > $F/sim/schematic/tb_stage_current-ss-85/results.tsv
tclsh flow/mdac_figures.tcl $F/sim "tt:27 ss:85" $F/D.md > $F/stale.log 2>&1; rc=$?
if [ $rc -eq 1 ] && grep -q "STALE" $F/stale.log; then ok "mdac figures: a current 1 uA off (2.606 mA against 2.605 in the table) is stale: $(grep -A2 STALE $F/stale.log | tail -1 | cut -c1-90)"
else bad "mdac figures: a changed figure was not caught (exit $rc)"; fi
rm $F/sim/schematic/tb_noise-tt-27/results.tsv
tclsh flow/mdac_figures.tcl $F/sim "tt:27 ss:85" $F/D.md > $F/miss.log 2>&1; rc=$?
if [ $rc -eq 2 ] && grep -q "no results" $F/miss.log; then ok "mdac figures: a missing results file is an error"; else bad "mdac figures: a missing results file gave exit $rc"; fi

# ---- flow/mc_stats.tcl on synthetic seed folders: 3 seeds pass; a missing seed, a failed run, NaN fail
M=$R/mc; for i in 1 2 3; do mkdir -p $M/s$i; printf 'offset_mv\t%s\nseed\t%s\ndraw_dvt_mv\t-%s.5\n' $i $i $i > $M/s$i/results.tsv; done
if tclsh flow/mc_stats.tcl $M s 3 $M/st.tsv $M/sum.tsv > $M/ok.log 2>&1 && grep -qP '^offset_mv_worst\t3$' $M/sum.tsv && grep -qP '^offset_mv_mean\t2$' $M/sum.tsv; then ok "mc_stats: 3 seeds: worst 3, mean 2"; else bad "mc_stats: 3 good seeds ($(tail -1 $M/ok.log))"; fi
if tclsh flow/mc_stats.tcl $M s 4 $M/st.tsv $M/sum.tsv > $M/m.log 2>&1; then bad "mc_stats: a missing seed folder passed"; else ok "mc_stats: seed 4 of 4 missing: $(tail -1 $M/m.log)"; fi
mv $M/s2/results.tsv $M/s2/results.failed.tsv
if tclsh flow/mc_stats.tcl $M s 3 $M/st.tsv $M/sum.tsv > $M/f.log 2>&1; then bad "mc_stats: a failed sample passed"; else ok "mc_stats: a failed sample: $(tail -1 $M/f.log)"; fi
printf 'offset_mv\tnan\nseed\t2\n' > $M/s2/results.tsv
if tclsh flow/mc_stats.tcl $M s 3 $M/st.tsv $M/sum.tsv > $M/n.log 2>&1; then bad "mc_stats: NaN passed"; else ok "mc_stats: NaN: $(tail -1 $M/n.log)"; fi
# ---- a Monte Carlo without mismatch (issue 35): samples must carry drawn parameters (draw_*), each off its
# nominal value 0, no two seeds the same draw, and no figure the same in every sample. Each case is one
# change from three good samples (seeds 1-3); the good set passes with its summary written, a refused one
# leaves no summary (not even an earlier run's).
mcset() { local d=$1; shift; rm -rf $d; local i=0; for smp in "$@"; do i=$((i+1)); mkdir -p $d/s$i; echo "$smp" | tr ' ,' '\n\t' | sed "s/^seed\t.*/seed\t$i/" > $d/s$i/results.tsv; done; }
mccase() { local kind=$1 what=$2 pat=$3; shift 3; local d=$R/mcv$((++mcn)); mcset $d "$@"
    printf 'stale\t1\n' > $d/sum.tsv
    tclsh flow/mc_stats.tcl $d s $# $d/st.tsv $d/sum.tsv > $d/log 2>&1; local rc=$?
    if [ $kind = pass ]; then
        if [ $rc -eq 0 ] && grep -q '^offset_mv_sigma' $d/sum.tsv; then ok "mc_stats: $what: accepted"; else bad "mc_stats: $what: refused (exit $rc: $(tail -1 $d/log))"; fi
    elif [ $rc -eq 1 ] && [ ! -e $d/sum.tsv ] && grep -q -- "$pat" $d/log; then ok "mc_stats: $what: refused: $(tail -1 $d/log | sed "s|$R/||g" | cut -c1-140)"
    else bad "mc_stats: $what: exit $rc, summary $([ -e $d/sum.tsv ] && echo left || echo gone) ($(tail -1 $d/log))"; fi; }
mcn=0
mccase pass "three samples, each drawn, all different" "" "offset_mv,1 gain,0.1 seed,1 draw_a,-2 draw_b,1e-9" "offset_mv,2 gain,0.2 seed,2 draw_a,3 draw_b,-1e-9" "offset_mv,3 gain,0.1 seed,3 draw_a,1e-9 draw_b,5"
mccase fail "no drawn parameter printed" "no drawn parameter" "offset_mv,1 seed,1" "offset_mv,2 seed,2" "offset_mv,3 seed,3"
mccase fail "a drawn parameter at its nominal 0 in the last sample (the others drawn)" "draw_b = 0: nothing drawn" "offset_mv,1 gain,0.1 seed,1 draw_a,-2 draw_b,1e-9" "offset_mv,2 gain,0.2 seed,2 draw_a,3 draw_b,-1e-9" "offset_mv,3 gain,0.1 seed,3 draw_a,1e-9 draw_b,0"
mccase fail "a drawn parameter at its nominal 0 in the first sample" "draw_a = 0: nothing drawn" "offset_mv,1 gain,0.1 seed,1 draw_a,0 draw_b,1e-9" "offset_mv,2 gain,0.2 seed,2 draw_a,3 draw_b,-1e-9" "offset_mv,3 gain,0.1 seed,3 draw_a,1e-9 draw_b,5"
mccase fail "two seeds (1 and 3) drew the same parameters" "seeds 1 and 3 drew the same" "offset_mv,1 gain,0.1 seed,1 draw_a,-2 draw_b,1e-9" "offset_mv,2 gain,0.2 seed,2 draw_a,3 draw_b,-1e-9" "offset_mv,3 gain,0.1 seed,3 draw_a,-2 draw_b,1e-9"
mccase fail "one figure the same in every sample (sigma 0), the draws varying" "gain = 0.1 in every one of the 3 samples" "offset_mv,1 gain,0.1 seed,1 draw_a,-2 draw_b,1e-9" "offset_mv,2 gain,0.1 seed,2 draw_a,3 draw_b,-1e-9" "offset_mv,3 gain,0.1 seed,3 draw_a,1e-9 draw_b,5"
mccase pass "one figure differs in one sample by 1e-6 of itself (not sigma 0)" "" "offset_mv,1 gain,0.1 seed,1 draw_a,-2 draw_b,1e-9" "offset_mv,2 gain,0.1 seed,2 draw_a,3 draw_b,-1e-9" "offset_mv,3 gain,0.1000001 seed,3 draw_a,1e-9 draw_b,5"
# ---- DESIGN.md's Monte Carlo tables (flow/mc_figures.tcl, issue 37) on synthetic seed folders (both views):
# written for 3 and 5 seeds, the run's statistics of 5 (and of 3) check; a sample moved by one unit of a
# printed digit calls the table stale; a run of 4 seeds finds no table; the min, max and worst cells
# follow the samples in both orders (largest magnitude negative, then positive)
MF=$R/mcfig
mfrun() { # VIEW SEED offset: one seed's results with every figure and draw of tb_mc
    local d=$MF/sim/$1/tb_mc-tt-27/s$2; mkdir -p $d
    printf 'offset_mv\t%s\noffset_in_mv\t%s\ngain_err_pct\t-0.1%s\nsettle_err_mv\t0.01%s\nseg_step_err_mv\t-1.%s\nseed\t%s\ndraw_dvt_xstp_mv\t%s.5\ndraw_dvt_xstn_mv\t-%s.5\ndraw_scale_xcsp1_ppm\t%s00\n' \
        $3 $3 $2 $2 $2 $2 $2 $2 $2 > $d/results.tsv; }
mfstats() { for v in schematic ota_rc; do tclsh flow/mc_stats.tcl $MF/sim/$v/tb_mc-tt-27 s $1 $MF/sim/$v/tb_mc-tt-27/mc_stats.tsv $MF/sim/$v/tb_mc-tt-27/results.tsv > /dev/null || echo "mc_stats failed"; done; }
rm -rf $MF; for v in schematic ota_rc; do i=0; for o in -5 1 2 3 4; do i=$((i+1)); mfrun $v $i $o; done; done
printf 'x\n<!-- mc figures: begin -->\n<!-- mc figures: end -->\ny\n' > $MF/D.md
tclsh flow/mc_figures.tcl $MF/sim $MF/D.md -write -seeds "3 5" > $MF/w.log 2>&1; rcw=$?
mfstats 5; tclsh flow/mc_figures.tcl $MF/sim $MF/D.md > $MF/c5.log 2>&1; rc5=$?
mfstats 3; tclsh flow/mc_figures.tcl $MF/sim $MF/D.md > $MF/c3.log 2>&1; rc3=$?
if [ $rcw -eq 0 ] && [ $rc5 -eq 0 ] && [ $rc3 -eq 0 ] && [ "$(grep -c '^Seeds 1\.\.' $MF/D.md)" -eq 2 ]; then ok "mc figures: the tables written for 3 and 5 seeds check against runs of 3 and of 5 seeds"
else bad "mc figures: write exit $rcw, check of 5 seeds exit $rc5, of 3 exit $rc3 ($(cat $MF/w.log $MF/c5.log $MF/c3.log | tail -2 | tr '\n' ' '))"; fi
row=$(awk '/^Seeds 1\.\.5:/{s=1} s && /^\| output offset/{print; exit}' $MF/D.md)
if [ "$row" = "| output offset (mV) | 1.00 / 3.54 / -5.00 / 4.00 / -5.00 | 1.00 / 3.54 / -5.00 / 4.00 / -5.00 |" ]; then ok "mc figures: offsets -5 1 2 3 4: mean 1.00, sigma 3.54, min -5.00, max 4.00, worst -5.00 ($row)"
else bad "mc figures: offset row of -5 1 2 3 4 reads '$row'"; fi
# the other order: the largest magnitude positive
MF0=$MF; MF=$R/mcfig2; rm -rf $MF; for v in schematic ota_rc; do i=0; for o in 5 -1 -2 -3 -4; do i=$((i+1)); mfrun $v $i $o; done; done
printf '<!-- mc figures: begin -->\n<!-- mc figures: end -->\n' > $MF/D.md
tclsh flow/mc_figures.tcl $MF/sim $MF/D.md -write -seeds 5 > /dev/null 2>&1
row=$(grep '^| output offset' $MF/D.md)
if [ "$row" = "| output offset (mV) | -1.00 / 3.54 / -4.00 / 5.00 / 5.00 | -1.00 / 3.54 / -4.00 / 5.00 / 5.00 |" ]; then ok "mc figures: offsets 5 -1 -2 -3 -4: min -4.00, max 5.00, worst 5.00 ($row)"
else bad "mc figures: offset row of 5 -1 -2 -3 -4 reads '$row'"; fi
MF=$MF0
# one sample moved by one unit of the printed digit (settling 0.015 -> 0.016 mV in seed 5 of ota_rc: the mean moves 0.0002)
sed -i 's/^settle_err_mv\t0.015$/settle_err_mv\t0.0165/' $MF/sim/ota_rc/tb_mc-tt-27/s5/results.tsv
mfstats 5; tclsh flow/mc_figures.tcl $MF/sim $MF/D.md > $MF/st.log 2>&1; rc=$?
if [ $rc -eq 1 ] && grep -q "STALE" $MF/st.log; then ok "mc figures: one sample's settling moved by 1.5 uV, the table is stale: $(grep -A2 STALE $MF/st.log | tail -1 | cut -c1-110)"
else bad "mc figures: a moved sample was not caught (exit $rc: $(tail -1 $MF/st.log))"; fi
mfstats 4; tclsh flow/mc_figures.tcl $MF/sim $MF/D.md > $MF/n4.log 2>&1; rc=$?
if [ $rc -eq 1 ] && grep -q "no table for seeds 1..4" $MF/n4.log; then ok "mc figures: a run of 4 seeds finds no table of 4 in the block: stale"
else bad "mc figures: a run of 4 seeds gave exit $rc ($(tail -1 $MF/n4.log))"; fi
printf 'no markers\n' > $MF/E.md
tclsh flow/mc_figures.tcl $MF/sim $MF/E.md > $MF/e.log 2>&1; rc=$?
if [ $rc -eq 2 ] && grep -q "markers" $MF/e.log; then ok "mc figures: a DESIGN.md without the markers is an error"; else bad "mc figures: no markers gave exit $rc"; fi

# ---- the benches' own reductions and time points (issue 27), on a stand-in MDAC whose residue is known in
# closed form (tests/cases/bench/mdac_standin.spice: gain, offset, a 2 ns settling time constant and a
# 30 ns tail; the hold starts at the middle of the 50 ps P2 edge, 31.025 ns). Each case runs the product's
# bench and compares every figure with the closed form (errors 1 %, drifts 5 %); the same cases on a copy of
# the project with one planted fault (tests/faults/*.patch: min for max, 9 ns for 8 ns, signed for |x|, the
# farther end, the farther code) must differ from it. Unequal inputs, in both orders.
. tests/faults/lib.sh
SA=tests/cases/bench/mdac_standin.spice
S2=$R/sa; mkdir -p $S2
# sanet NAME PARAMS: a stand-in netlist with its .param line set; prints its path
sanet() { local f=$S2/$1.spice; shift; sed "s/^\.param sa_eps=.*/.param $*/" $SA > $f; grep -q "^\.param $*\$" $f || { echo "sanet: the .param line was not set" >&2; }; echo $f; }
# closed forms: lines "key value rel|abs tol"
# settle RS SEGS EPS OFF A: tb_settle's per-step error at 8 ns, static error and drift, and the three reductions
cf_settle() { awk -v rs="$1" -v ss="$2" -v eps="$3" -v off="$4" -v a="$5" '
  function x(t,  d) { d = t - 31.025e-9; return g*(1-exp(-d/2e-9)) + a*g*(1-exp(-d/30e-9)) }
  BEGIN { n = split(rs, R, ","); em = 0; sm = 0; dm = 0
    for (k = 1; k <= n; k++) { g = (1+eps)*R[k] + off
      e = x(39e-9) - x(91e-9); e = (e < 0 ? -e : e)*1000; s = (x(91e-9) - R[k])*1000; d = x(91e-9) - x(71e-9); d = (d < 0 ? -d : d)*1e6
      printf "err_mv_%d %.8g rel 0.01\nstatic_mv_%d %.8g abs 0.005\ndrift_uv_%d %.8g rel 0.05\n", k-1, e, k-1, s, k-1, d
      if (e > em) em = e; if ((s < 0 ? -s : s) > sm) sm = (s < 0 ? -s : s); if (d > dm) dm = d }
    printf "settle_err_mv %.8g rel 0.01\nstatic_err_max_mv %.8g abs 0.005\ndrift_max_uv %.8g rel 0.05\nsteps %d abs 0\n", em, sm, dm, n }'; }
# xcsettle RS SEGS EPS OFF A: xc_settle (the settling figure's second method) on the same closed form: its hold edge
# starts at 31.5 ns (the stand-in's hold at the ramp's middle, 31.525 ns), its 8 ns point 8 ns after the ramp's start,
# its settled value the mean over 55-65 ns after it, its drift that mean against the mean over 35-45 ns
cf_xcsettle() { awk -v rs="$1" -v ss="$2" -v eps="$3" -v off="$4" -v a="$5" '
  function x(d) { return g*(1-exp(-d/2e-9)) + a*g*(1-exp(-d/30e-9)) }
  function m(d1, d2) { return g*(1 - 2e-9*(exp(-d1/2e-9)-exp(-d2/2e-9))/(d2-d1)) + a*g*(1 - 30e-9*(exp(-d1/30e-9)-exp(-d2/30e-9))/(d2-d1)) }
  BEGIN { n = split(rs, R, ","); em = 0; sm = 0; dm = 0; h = 0.025e-9
    for (k = 1; k <= n; k++) { g = (1+eps)*R[k] + off; m60 = m(55e-9-h, 65e-9-h); m40 = m(35e-9-h, 45e-9-h)
      e = x(8e-9-h) - m60; e = (e < 0 ? -e : e)*1000; s = (m60 - R[k])*1000; d = m60 - m40; d = (d < 0 ? -d : d)*1e6
      printf "err_mv_%d %.8g rel 0.01\nstatic_mv_%d %.8g abs 0.005\ndrift_uv_%d %.8g rel 0.05\n", k-1, e, k-1, s, k-1, d
      if (e > em) em = e; if ((s < 0 ? -s : s) > sm) sm = (s < 0 ? -s : s); if (d > dm) dm = d }
    printf "xc_settle_err_mv %.8g rel 0.01\nxc_static_err_max_mv %.8g abs 0.005\nxc_drift_max_uv %.8g rel 0.05\nxc_steps %d abs 0\n", em, sm, dm, n }'; }
# trim LO HI C0 CSTAR: 1/G linear (0.25 % per code, crossing 2 at C0) plus a bump zero at the anchors LO, HI that
# moves the true crossing to CSTAR: the interpolated code round(C0) is one off, its neighbour is the best code
cf_trim() { awk -v lo="$1" -v hi="$2" -v c0="$3" -v cs="$4" '
  function G(c,  b) { b = (c >= lo && c <= hi) ? q*(c-lo)*(hi-c) : 0; return 2/(1 + k*(c-c0) + b) }
  BEGIN { k = 0.0025; q = (c0-cs)*k/((cs-lo)*(hi-cs)); tc = int(c0 + 0.5); nb = (G(tc) > 2) ? tc+1 : tc-1
    best = ((G(nb)-2)^2 < (G(tc)-2)^2) ? nb : tc; head = (best < 127-best) ? best : 127-best
    printf "trim_code_needed %.8g abs 0.01\ntrim_code %d abs 0\ntrim_headroom %d abs 0\ngain_err_trimmed_pct %.8g rel 0.01\n", c0, best, head, (G(best)/2-1)*100
    printf "gain_code0 %.8g rel 1e-4\ngain_code64 %.8g rel 1e-4\ngain_code127 %.8g rel 1e-4\n", G(0), G(64), G(127) }'; }
# mc OFF: tb_mc's settling error of a sample (the larger of its +0.5 V and -0.5 V steps) and its offset
cf_mc() { awk -v off="$1" 'BEGIN { e0 = (0.5+off)*exp(-7.975/2); e1 = (0.5-off)*exp(-7.975/2); if (e0 < 0) e0 = -e0; if (e1 < 0) e1 = -e1
    printf "settle_err_mv %.8g rel 0.01\noffset_mv %.8g abs 0.01\n", (e0 > e1 ? e0 : e1)*1000, off*1000 }'; }
# sarun DIR TAG DECK NET EXPECT ARGS...: one run; prints "match", "differ: KEY ..." or "failed"
sarun() { local dir=$1 tag=$2 deck=$3 net=$4 exp=$5; shift 5; local d=$S2/$tag
    tclsh $dir/flow/run_bench.tcl $dir/$deck $net tt 27 $d "$@" > $d.out 2>&1 || { echo "failed: $(grep -m1 -E 'ERROR|run_bench' $d.out | cut -c1-100)"; return; }
    awk 'NR==FNR { v[$1] = $2; next } { if (!($1 in v)) { printf "differ: %s missing; ", $1; bad = 1; next }
        t = ($3 == "rel") ? $4*($2 < 0 ? -$2 : $2) : $4; dd = v[$1] - $2; if (dd < 0) dd = -dd
        if (dd > t + 1e-12) { printf "differ: %s %s (closed form %s); ", $1, v[$1], $2; bad = 1 } }
        END { if (!bad) printf "match" }' FS='\t' $d/results.tsv FS=' ' $exp; echo; }
# the cases: NAME DECK PARAMS | ARGS | closed form
declare -A CDECK CNET CARGS CEXP CWHAT
sacase() { CDECK[$1]=$2; CNET[$1]=$(sanet $1 "$3"); CARGS[$1]=$4; CEXP[$1]=$S2/$1.exp; eval "$5" > $S2/$1.exp; CWHAT[$1]=$6; }
P="sa_k=0 sa_c0=64 sa_q=0 sa_lo=0 sa_hi=64 sa_tf=2n sa_ts=30n"
sacase settleA mdac/bench/tb_settle.sp "sa_eps=0.01 sa_off=0.002 $P sa_a=1e-4" "RESID=0.5,-0.75 SEGS=1,2" "cf_settle 0.5,-0.75 1,2 0.01 0.002 1e-4" "tb_settle, steps +0.5 V then -0.75 V (the larger error second)"
sacase settleB mdac/bench/tb_settle.sp "sa_eps=0.01 sa_off=0.002 $P sa_a=1e-4" "RESID=-0.75,0.5 SEGS=2,1" "cf_settle -0.75,0.5 2,1 0.01 0.002 1e-4" "tb_settle, steps -0.75 V then +0.5 V (the larger error first)"
sacase staticA mdac/bench/tb_settle.sp "sa_eps=0.01 sa_off=-0.004 $P sa_a=1e-4" "RESID=0.5,-0.75 SEGS=1,2" "cf_settle 0.5,-0.75 1,2 0.01 -0.004 1e-4" "tb_settle, the largest static error negative, second"
sacase staticB mdac/bench/tb_settle.sp "sa_eps=0.01 sa_off=-0.004 $P sa_a=1e-4" "RESID=-0.75,0.5 SEGS=2,1" "cf_settle -0.75,0.5 2,1 0.01 -0.004 1e-4" "tb_settle, the largest static error negative, first"
sacase xsettleA mdac/bench/xc_settle.sp "sa_eps=0.01 sa_off=0.002 $P sa_a=1e-4" "RESID=0.5,-0.75 SEGS=1,2" "cf_xcsettle 0.5,-0.75 1,2 0.01 0.002 1e-4" "xc_settle, steps +0.5 V then -0.75 V (the larger error second)"
sacase xsettleB mdac/bench/xc_settle.sp "sa_eps=0.01 sa_off=0.002 $P sa_a=1e-4" "RESID=-0.75,0.5 SEGS=2,1" "cf_xcsettle -0.75,0.5 2,1 0.01 0.002 1e-4" "xc_settle, steps -0.75 V then +0.5 V (the larger error first)"
sacase xstaticA mdac/bench/xc_settle.sp "sa_eps=0.01 sa_off=-0.004 $P sa_a=1e-4" "RESID=0.5,-0.75 SEGS=1,2" "cf_xcsettle 0.5,-0.75 1,2 0.01 -0.004 1e-4" "xc_settle, the largest static error negative, second"
sacase xstaticB mdac/bench/xc_settle.sp "sa_eps=0.01 sa_off=-0.004 $P sa_a=1e-4" "RESID=-0.75,0.5 SEGS=2,1" "cf_xcsettle -0.75,0.5 2,1 0.01 -0.004 1e-4" "xc_settle, the largest static error negative, first"
sacase trimLow mdac/bench/tb_trim.sp "sa_eps=0 sa_off=0 sa_k=0.0025 sa_c0=40.6 sa_q=$(awk 'BEGIN{printf "%.10g", 0.3*0.0025/(40.3*23.7)}') sa_lo=0 sa_hi=64 sa_tf=2n sa_ts=30n sa_a=0" "" "cf_trim 0 64 40.6 40.3" "tb_trim, calibrated code near the low end (40, headroom 40)"
sacase trimHigh mdac/bench/tb_trim.sp "sa_eps=0 sa_off=0 sa_k=0.0025 sa_c0=110.6 sa_q=$(awk 'BEGIN{printf "%.10g", 0.3*0.0025/(46.3*16.7)}') sa_lo=64 sa_hi=127 sa_tf=2n sa_ts=30n sa_a=0" "" "cf_trim 64 127 110.6 110.3" "tb_trim, calibrated code near the high end (110, headroom 17)"
# the short form (ANCHORS=2, the test runner's): code 64 first, then only the end that brackets gain 2 with it:
# the same figures, the other end's gain not printed, two transients fewer
sacase trimLow2 mdac/bench/tb_trim.sp "sa_eps=0 sa_off=0 sa_k=0.0025 sa_c0=40.6 sa_q=$(awk 'BEGIN{printf "%.10g", 0.3*0.0025/(40.3*23.7)}') sa_lo=0 sa_hi=64 sa_tf=2n sa_ts=30n sa_a=0" "ANCHORS=2" "cf_trim 0 64 40.6 40.3 | grep -v '^gain_code127 '" "tb_trim short form, code near the low end (anchors 64 and 0)"
sacase trimHigh2 mdac/bench/tb_trim.sp "sa_eps=0 sa_off=0 sa_k=0.0025 sa_c0=110.6 sa_q=$(awk 'BEGIN{printf "%.10g", 0.3*0.0025/(46.3*16.7)}') sa_lo=64 sa_hi=127 sa_tf=2n sa_ts=30n sa_a=0" "ANCHORS=2" "cf_trim 64 127 110.6 110.3 | grep -v '^gain_code0 '" "tb_trim short form, code near the high end (anchors 64 and 127)"
sacase mcPos mdac/bench/tb_mc.sp "sa_eps=0 sa_off=0.01 $P sa_a=0" "SEED=1" "cf_mc 0.01" "tb_mc, the +0.5 V step's error the larger"
sacase mcNeg mdac/bench/tb_mc.sp "sa_eps=0 sa_off=-0.01 $P sa_a=0" "SEED=1" "cf_mc -0.01" "tb_mc, the -0.5 V step's error the larger"
for cname in settleA settleB staticA staticB xsettleA xsettleB xstaticA xstaticB trimLow trimHigh trimLow2 trimHigh2 mcPos mcNeg; do
    r=$(sarun . $cname ${CDECK[$cname]} ${CNET[$cname]} ${CEXP[$cname]} ${CARGS[$cname]})
    sum=$(awk '{printf "%s%s=%s", s, $1, $2; s=", "}' $S2/$cname/results.tsv 2>/dev/null | cut -c1-230)
    if [ "$r" = match ]; then ok "stand-in $cname: ${CWHAT[$cname]}: every figure as its closed form ($sum)"; else bad "stand-in $cname: ${CWHAT[$cname]}: $r"; fi
done
# the short form skips exactly the end that does not bracket gain 2, and only it (each side)
for pr in "trimLow trimLow2 gain_code127" "trimHigh trimHigh2 gain_code0"; do
    set -- $pr
    n3=$(awk -F'\t' '$1=="n_tran"{print $2}' $S2/$1/results.tsv 2>/dev/null); n2=$(awk -F'\t' '$1=="n_tran"{print $2}' $S2/$2/results.tsv 2>/dev/null)
    if [ -n "$n3" ] && [ -n "$n2" ] && [ $((n3 - n2)) -eq 2 ] && ! grep -q "^$3	" $S2/$2/results.tsv && grep -q "^$3	" $S2/$1/results.tsv; then ok "tb_trim short form ($2): $n2 transients against $n3, $3 not measured"
    else bad "tb_trim short form ($2): $n2 transients against $n3; $3 $(grep -c "^$3	" $S2/$2/results.tsv 2>/dev/null) time(s) in its results"; fi
done
# xc_settle's own refusals, on the stand-in (xsettleA's netlist): a transient cut before its last window, the step's
# P2 edge moved 1 ns from where the bench expects it, no second P2 edge, a step outside the full scale, lists of
# two lengths; its drift limit 2 % above and below the larger drift it measures
X=mdac/bench/xc_settle.sp; XN=${CNET[xsettleA]}
xd() { local name=$1 from=$2 to=$3; sed "s/$from/$to/" $X > $S2/$name.sp; if cmp -s $X $S2/$name.sp; then echo "-"; else echo $S2/$name.sp; fi; }
d=$(xd xc_short '^    tran 20p \$&tstop 0 @TMAX@$' '    tran 20p 90n 0 @TMAX@')
[ "$d" = - ] && bad "xc_settle cut short: the tran line was not found" || c fail "xc_settle: a transient cut at 90 ns (its last window ends 96.5 ns after the start)" "the transient stopped at" $d $XN RESID=0.5 SEGS=1
d=$(xd xc_edge '31.5e-9 0 31.55e-9 1.2$' '32.5e-9 0 32.55e-9 1.2')
[ "$d" = - ] && bad "xc_settle edge moved: the P2 line was not found" || c fail "xc_settle: the step's P2 edge 1 ns later than the bench's hold edge" "the P2 edge found at" $d $XN RESID=0.5 SEGS=1
d=$(xd xc_noedge '31.5e-9 0 31.55e-9 1.2$' '31.5e-9 0 31.55e-9 0')
[ "$d" = - ] && bad "xc_settle no edge: the P2 line was not found" || c fail "xc_settle: no P2 edge for the step's hold" "measure  *t10" $d $XN RESID=0.5 SEGS=1
c fail "xc_settle: a step past the full scale (+0.75 V in segment 3: Vin = +1.125 V)" "needs the input 1.125 V outside the full scale" $X $XN RESID=0.75 SEGS=3
c fail "xc_settle: steps and segments of different counts" "RESID and SEGS have different counts" $X $XN RESID=0.5,-0.5 SEGS=1
dr=$(awk -F'\t' '$1=="xc_drift_max_uv"{print $2}' $S2/xsettleA/results.tsv 2>/dev/null)
if [ -z "$dr" ]; then bad "xc_settle drift: no drift figure from the stand-in case xsettleA"; else
    c pass "xc_settle drift ${dr} uV (the larger step's) against DRIFT 2 % above it" '^xc_drift_max_uv' $X $XN RESID=0.5,-0.75 SEGS=1,2 DRIFT=$(awk -v x="$dr" 'BEGIN{printf "%.4g", x*1.02}')
    c fail "xc_settle drift ${dr} uV (the larger step's) against DRIFT 2 % below it" "the settled value moves by" $X $XN RESID=0.5,-0.75 SEGS=1,2 DRIFT=$(awk -v x="$dr" 'BEGIN{printf "%.4g", x*0.98}')
fi
# xc_settle runs tb_settle's default steps (residue, segment), each once, in another order: its first and last
# step are not tb_settle's
dl() { awk '/^\* PARAM RESID /{r=$7} /^\* PARAM SEGS /{g=$7} END{n=split(r,a,","); split(g,b,","); for(i=1;i<=n;i++) print a[i]+0 ":" b[i]}' $1; }
la=$(dl mdac/bench/tb_settle.sp | tr '\n' ' '); lb=$(dl $X | tr '\n' ' ')
if [ -n "$la" ] && [ "$(echo $la | tr ' ' '\n' | sort | tr '\n' ' ')" = "$(echo $lb | tr ' ' '\n' | sort | tr '\n' ' ')" ] \
   && [ "$(echo $la | cut -d' ' -f1)" != "$(echo $lb | cut -d' ' -f1)" ] && [ "$(echo $la | awk '{print $NF}')" != "$(echo $lb | awk '{print $NF}')" ]; then
    ok "xc_settle's default steps are tb_settle's, in another order (tb_settle: $la; xc_settle: $lb)"
else bad "xc_settle's default steps ($lb) are not tb_settle's ($la) in another order with other first and last steps"; fi
# mc_stats' worst value (max |x| over the samples) on samples whose largest magnitude is negative, then positive
mcw() { local dir=$1 tag=$2; shift 2; local M=$S2/mcw-$tag i=0; rm -rf $M; mkdir -p $M
    for v in "$@"; do i=$((i+1)); mkdir -p $M/s$i; printf 'offset_mv\t%s\nseed\t%s\ndraw_dvt_mv\t%s.25\n' $v $i $i > $M/s$i/results.tsv; done
    tclsh $dir/flow/mc_stats.tcl $M s $i $M/st.tsv $M/sum.tsv > $M/log 2>&1 && awk -F'\t' '$1=="offset_mv_worst"{print $2}' $M/sum.tsv; }
for set in "-5 1 2" "5 -1 -2"; do
    w=$(mcw . "${set// /_}" $set)
    if [ "$w" = 5 ]; then ok "mc_stats: samples $set: worst |offset| 5 (the largest magnitude)"; else bad "mc_stats: samples $set: worst '$w', expected 5"; fi
done
# the planted faults: each must make every case it names differ from its closed form
for fc in "fault-settle-min-step:settleA settleB" "fault-settle-9ns:settleA settleB" "fault-mc-9ns:mcPos mcNeg" "fault-settle-static-signed:staticA staticB" \
          "fault-xcsettle-least-step:xsettleA xsettleB" "fault-xcsettle-static-signed:xstaticA xstaticB" "fault-xcsettle-9ns:xsettleA xsettleB" \
          "fault-trim-headroom-far-end:trimLow trimHigh" "fault-trim-neighbour-farther:trimLow trimHigh" "fault-trim-short-wrong-end:trimLow2 trimHigh2" "fault-mc-settle-min:mcPos mcNeg"; do
    fn=${fc%%:*}; F=$R/$fn
    if ! msg=$(fault_copy $fn $F mdac flow spec); then bad "$fn: $msg"; continue; fi
    caught=""; missed=""
    for cname in ${fc#*:}; do
        r=$(sarun $F $fn-$cname ${CDECK[$cname]} ${CNET[$cname]} ${CEXP[$cname]} ${CARGS[$cname]})
        if [ "$r" = match ]; then missed="$missed $cname"; else caught="$caught $cname ($(echo "$r" | cut -c1-90))"; fi
    done
    if [ -z "$missed" ]; then ok "$fn caught by the stand-in cases:$caught"; else bad "$fn NOT caught by:$missed"; fi
done
fn=fault-mc-stats-worst-smaller; F=$R/$fn
if ! msg=$(fault_copy $fn $F mdac flow spec); then bad "$fn: $msg"; else
    w1=$(mcw $F f1 -5 1 2); w2=$(mcw $F f2 5 -1 -2)
    if [ "$w1" != 5 ] && [ "$w2" != 5 ]; then ok "$fn caught: worst '$w1' and '$w2' instead of 5"; else bad "$fn NOT caught: worst '$w1', '$w2'"; fi
fi
# tb_mc on the kit's nominal sections (issue 35): the drawn parameters are at their nominal values, so the
# run must fail naming that, for two seeds; the product's deck on the same stand-in draws (mcPos above)
fn=fault-mc-nominal-sections; F=$R/$fn
if ! msg=$(fault_copy $fn $F mdac flow spec); then bad "$fn: $msg"; else
    res=""; nref=0
    for sd in 1 2; do
        o=$(tclsh $F/flow/run_bench.tcl $F/mdac/bench/tb_mc.sp ${CNET[mcPos]} tt 27 $S2/$fn-s$sd SEED=$sd 2>&1); rc=$?
        if [ $rc -ne 0 ] && [ ! -f $S2/$fn-s$sd/results.tsv ] && echo "$o" | grep -q "no mismatch drawn"; then nref=$((nref+1)); fi
        res="$res seed $sd: exit $rc;"
    done
    drawn=$(awk -F'\t' '$1 ~ /^draw_/ && $2 != 0 {n++} END {print n+0}' $S2/mcPos/results.tsv 2>/dev/null)
    if [ $nref -eq 2 ] && [ "$drawn" -eq 3 ]; then ok "$fn caught: tb_mc refuses both seeds ($(echo "$o" | grep -m1 -o 'no mismatch drawn.*nominal)')); the product's deck drew all 3 parameters"
    else bad "$fn NOT caught:$res refused $nref of 2; the product's deck drew $drawn of 3 parameters"; fi
fi
[ $fails -eq 0 ]
