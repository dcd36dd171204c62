#!/usr/bin/env bash
# suite_xcheck.sh RUNDIR -- independent cross-checks (issue 5 items 5 and 7).
#  A  `make xcheck` (R=RUNDIR/r): DC gain, supply current (and with the reference), output common
#     mode (and its error), differential and common-mode loop gain, crossover and phase margin, each
#     from its sign-off bench against a second bench (ota/bench/xc_*.sp), at the Makefile's XC_CORNERS
#     (tt/27, ff/85, ss.bcs.bcs/85), in the schematic and the extracted view, held by flow/xcheck.tcl to spec/xcheck.tsv. One PASS/FAIL
#     line per figure; every pair (A, B, difference, tolerance) is printed below it.
#  B  the compare gate itself, fed by hand-made result trees: the true dm_pm and idd values pass; a
#     doubled and a sign-swapped value fail (in A and in B); B exactly at +-tol passes and 1 % past
#     it fails, for an abs row (dm_pm) and a rel row (idd); a missing figure, NaN and Inf fail; a
#     malformed table row and a relative tolerance that would pass a factor of 2 are malformed (2).
#     The loop rows of the ota_rc view (issue 34: dm_t0, dm_fc, dm_pm, cm_t0, cm_fc, cm_pm), each from
#     part A's ota_rc figures at tt/27: the true pair passes, A or B doubled or sign-swapped fails, B at
#     +-tol passes and 1 % past it fails.
#  C  the benches' own gates: tb_loop.sp with the old 1e9 ohm DC path (input CM 0.6 V at ff/85) fails
#     on its input-common-mode check, with the summing nodes 1.95 mV off 0.35 V passes and 2.05 mV
#     off fails (2 mV limit); xc_gain_dc.sp on an OTA with INP and INN swapped fails on the sign.
#  E  the second methods' tools: xcheck_net.tcl chan and sensetree on the MDAC (and a refused instance that
#     joins VDD to a pin of another name), xc_rss.tcl (3 and 4 give 5; a missing or negative figure fails).
#  F  issue 34's damaged copy (tests/faults/fault-probe-route-shorted.patch): the loop probe as it was,
#     moving the drains and Miller caps onto the break's pin and so shorting the output route of the
#     R+C netlist. Its tb_loop at the cross-check corners in the ota_rc view (on part A's netlist) against
#     part A's xc_loop: at every corner at least one differential pair (dm_t0, dm_fc, dm_pm) must fail;
#     in the schematic view the damaged probe writes the same netlist (one node per net).
#  D  issue 27's two damaged copies (tests/faults/*.patch, applied to a copy of the project): tb_noise's kT/C
#     taken single-ended (half the sampled power) and tb_stage_current's row without its 50 uA reference.
#     The copy's bench runs at the cross-check corners in both views (on part A's netlists) and the copy's
#     flow/xcheck.tcl holds it against part A's second methods: every pair of the figure it damages must
#     fail (noise_ktc, noise_total; stage_current), while part A's intact benches pass the same pairs.
#  F  issue 34's three damaged copies of tb_settle (half the load, the 8 ns point after P1's falling edge, the least
#     step read for the largest), each at tt/27 against part A's xc_settle (the settling figure by its own deck):
#     the named settling pairs must fail on measured figures; the intact tb_settle passes the same rows.
set -u
cd "$(dirname "$0")/.."
R=${1:?usage: suite_xcheck.sh RUNDIR}
mkdir -p "$R"
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit xcheck: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT=$PDK_ROOT)"; exit 1; fi
J=$(nproc 2>/dev/null || echo 2)
nf=0
say() { if [ "$1" = PASS ]; then shift; echo "PASS $*"; else shift; echo "FAIL $*"; nf=$((nf+1)); fi; }
rcname() { case $1 in 0) echo pass;; 1) echo fail;; 2) echo malformed;; 3) echo nokit;; *) echo "exit $1";; esac; }

echo "== A cross-checks (make xcheck)"
# XC_R: a run folder to build in; the test runner passes the sign-off's folder (its benches and
# cross-check runs are then up to date and make only compares); alone, the suite builds its own
XR=${XC_R:-$R/r}
make -s -j"$J" R="$XR" xcheck > "$R/xcheck.log" 2>&1; rc=$?
if ! grep -q '^XCHECK:' "$R/xcheck.log"; then
    tail -20 "$R/xcheck.log" | sed 's/^/  /'; say FAIL "xcheck: make xcheck exit $rc before the compare (see $R/xcheck.log)"
else
    for id in $(awk -F'\t' '!/^#/ && NF==10 {print $1}' spec/xcheck.tsv | awk '!s[$0]++'); do
        lines=$(awk -v id="$id" '$1==id' "$R/xcheck.log")
        nl=$(echo "$lines" | grep -c .); np=$(echo "$lines" | grep -c ' PASS$')
        # pairs expected: 3 corners per view the id's rows name (* = schematic and extracted)
        ne=$(awk -F'\t' -v id="$id" '!/^#/ && $1==id {n += ($2=="*") ? 6 : 3} END {print n+0}' spec/xcheck.tsv)
        echo "$lines" | sed 's/^/  /'
        if [ "$nl" -eq "$ne" ] && [ "$np" -eq "$ne" ]; then say PASS "xcheck $id: $ne pairs (views x 3 corners) within tolerance"
        else say FAIL "xcheck $id: $np of $nl pairs within tolerance ($ne expected: views x 3 corners)"; fi
    done
    grep '^XCHECK:' "$R/xcheck.log" | sed 's/^/  /'
    [ $rc -eq 0 ] && say PASS "xcheck: make xcheck exit 0" || say FAIL "xcheck: make xcheck exit $rc"
fi

echo "== B the compare gate (flow/xcheck.tcl) on planted values"
T=$R/gate; rm -rf "$T"; mkdir -p "$T"
av() { awk -F'\t' -v k="$2" '$1==k {print $2}' "$1"; }
A_pm=$(av "$XR/sim/schematic/tb_loop-tt-27/results.tsv" dm_pm_deg)
B_pm=$(av "$XR/xcheck/schematic/xc_loop-tt-27/results.tsv" xc_dm_pm_deg)
A_id=$(av "$XR/sim/schematic/tb_current-tt-27/results.tsv" idd_a)
B_id=$(av "$XR/xcheck/schematic/xc_current-tt-27/results.tsv" isum_vdd_a)
if [ -z "$A_pm" ] || [ -z "$B_pm" ] || [ -z "$A_id" ] || [ -z "$B_id" ]; then
    say FAIL "gate: no real dm_pm / idd results from part A to plant from"
else
    grep -P '^(dm_pm|idd)\t' spec/xcheck.tsv > "$T/table.tsv"
    tolpm=$(awk -F'\t' '$1=="dm_pm"{print $8}' "$T/table.tsv"); tolid=$(awk -F'\t' '$1=="idd"{print $8}' "$T/table.tsv")
    k=0
    # case NAME SIDE WANT A_PM B_PM A_ID B_ID [TABLE PATTERN]: builds SIM_A/SIM_B for schematic tt:27,
    # runs the gate; passes when it exits WANT (and, given PATTERN, prints a line matching it)
    case_() {
        local name=$1 side=$2 want=$3 apm=$4 bpm=$5 aid=$6 bid=$7 tab=${8:-$T/table.tsv} pat=${9:-.}
        k=$((k+1)); local d=$T/c$k
        mkdir -p $d/a/schematic/tb_loop-tt-27 $d/a/schematic/tb_current-tt-27 $d/b/schematic/xc_loop-tt-27 $d/b/schematic/xc_current-tt-27
        printf 'dm_pm_deg\t%s\n' "$apm" > $d/a/schematic/tb_loop-tt-27/results.tsv
        printf 'idd_a\t%s\n' "$aid" > $d/a/schematic/tb_current-tt-27/results.tsv
        [ "$bpm" != "-" ] && printf 'xc_dm_pm_deg\t%s\n' "$bpm" > $d/b/schematic/xc_loop-tt-27/results.tsv
        [ "$bpm" = "-" ] && : > $d/b/schematic/xc_loop-tt-27/results.tsv
        printf 'isum_vdd_a\t%s\n' "$bid" > $d/b/schematic/xc_current-tt-27/results.tsv
        tclsh flow/xcheck.tcl "$tab" $d/a $d/b schematic tt:27 > $d/log 2>&1; local rc=$?
        local why; why=$(grep -E 'FAIL|xcheck:' $d/log | head -2 | tr -s ' ' | tr '\n' ';' | cut -c1-220)
        [ -z "$why" ] && why=$(grep '^XCHECK' $d/log)
        local res="gate $name [$side]: expected $(rcname $want), got $(rcname $rc)"
        if [ $rc -eq "$want" ] && grep -qE -- "$pat" $d/log; then say PASS "$res -- $why"; else say FAIL "$res -- $why (see $d/log)"; fi
    }
    p() { awk -v a="$1" -v f="$2" -v t="$3" 'BEGIN{printf "%.10g", a + f*t}'; }
    pr() { awk -v a="$1" -v f="$2" -v t="$3" 'BEGIN{printf "%.10g", a*(1 + f*t)}'; }
    case_ true inside 0 "$A_pm" "$B_pm" "$A_id" "$B_id"
    case_ dm_pm-A-doubled "past, factor 2" 1 "$(awk -v a=$A_pm 'BEGIN{print 2*a}')" "$B_pm" "$A_id" "$B_id"
    case_ dm_pm-A-sign-swapped "past, sign" 1 "-$A_pm" "$B_pm" "$A_id" "$B_id"
    case_ dm_pm-B-doubled "past, factor 2" 1 "$A_pm" "$(awk -v a=$B_pm 'BEGIN{print 2*a}')" "$A_id" "$B_id"
    case_ idd-A-doubled "past, factor 2" 1 "$A_pm" "$B_pm" "$(awk -v a=$A_id 'BEGIN{print 2*a}')" "$B_id"
    case_ idd-B-sign-swapped "past, sign" 1 "$A_pm" "$B_pm" "$A_id" "-$B_id"
    # at the limit: A = 64 deg and 1 mA (exact in binary), B = A +- tol (passes) and +- 1.01 tol (fails)
    for s in 1 -1; do
        case_ "dm_pm-abs-at-limit($s)" "at limit, abs" 0 64 "$(p 64 $s $tolpm)" 0.001 0.001
        case_ "dm_pm-abs-past-limit($s)" "1 % past, abs" 1 64 "$(p 64 $(awk -v s=$s 'BEGIN{print 1.01*s}') $tolpm)" 0.001 0.001
        case_ "idd-rel-at-limit($s)" "at limit, rel" 0 64 64 0.001 "$(pr 0.001 $s $tolid)"
        case_ "idd-rel-past-limit($s)" "1 % past, rel" 1 64 64 0.001 "$(pr 0.001 $(awk -v s=$s 'BEGIN{print 1.01*s}') $tolid)"
    done
    case_ missing-figure "bad input" 1 "$A_pm" - "$A_id" "$B_id" "$T/table.tsv" 'no figure xc_dm_pm_deg'
    case_ NaN "bad input" 1 NaN "$B_pm" "$A_id" "$B_id" "$T/table.tsv" "dm_pm_deg = 'NaN' is not a finite number"
    case_ Inf "bad input" 1 "$A_pm" "$B_pm" "$A_id" Inf "$T/table.tsv" "isum_vdd_a = 'Inf' is not a finite number"
    awk -F'\t' -v OFS='\t' '$1=="idd"{NF=9} {print}' "$T/table.tsv" > "$T/bad_row.tsv"
    case_ "table-row-9-fields" "bad input" 2 "$A_pm" "$B_pm" "$A_id" "$B_id" "$T/bad_row.tsv" 'expected 10 tab-separated fields, got 9'
    awk -F'\t' -v OFS='\t' '$1=="idd"{$8=0.5} {print}' "$T/table.tsv" > "$T/bad_tol.tsv"
    case_ "table-rel-tol-0.5" "bad input" 2 "$A_pm" "$B_pm" "$A_id" "$B_id" "$T/bad_tol.tsv" 'would pass a factor of 2'
fi
# the loop rows that hold the ota_rc view (view * or ota_rc), each alone, from part A's ota_rc figures at tt/27
ocase() { # ID NAME WANT A B: the row's table (ota_rc view), result trees at tt:27, the gate's exit
    local id=$1 name=$2 want=$3 a=$4 b=$5; k=$((k+1)); local d=$T/o$k
    mkdir -p $d/a/ota_rc/tb_loop-tt-27 $d/b/ota_rc/xc_loop-tt-27
    awk -F'\t' -v id=$id '/^#/ || ($1==id && ($2=="*" || $2=="ota_rc"))' spec/xcheck.tsv > $d/table.tsv
    local ka kb; ka=$(awk -F'\t' '!/^#/{print $4}' $d/table.tsv); kb=$(awk -F'\t' '!/^#/{print $6}' $d/table.tsv)
    printf '%s\t%s\n' "$ka" "$a" > $d/a/ota_rc/tb_loop-tt-27/results.tsv
    printf '%s\t%s\n' "$kb" "$b" > $d/b/ota_rc/xc_loop-tt-27/results.tsv
    tclsh flow/xcheck.tcl $d/table.tsv $d/a $d/b ota_rc tt:27 > $d/log 2>&1; local rc=$?
    local line; line=$(grep -m1 -E "^$id +ota_rc" $d/log | tr -s ' ' | cut -c1-140); [ -z "$line" ] && line=$(head -1 $d/log)
    local res="gate $id@ota_rc $name: expected $(rcname $want), got $(rcname $rc)"
    if [ $rc -eq "$want" ] && [ "$(awk -F'\t' '!/^#/' $d/table.tsv | wc -l)" -eq 1 ]; then say PASS "$res -- $line"; else say FAIL "$res -- $line (see $d/log)"; fi
}
for id in dm_t0 dm_fc dm_pm cm_t0 cm_fc cm_pm; do
    row=$(awk -F'\t' -v id=$id '!/^#/ && $1==id && ($2=="*" || $2=="ota_rc")' spec/xcheck.tsv)
    if [ "$(echo "$row" | grep -c .)" -ne 1 ]; then say FAIL "gate $id@ota_rc: $(echo "$row" | grep -c .) rows hold the ota_rc view, expected 1"; continue; fi
    kind=$(echo "$row" | cut -f7); tol=$(echo "$row" | cut -f8)
    a=$(av "$XR/sim/ota_rc/tb_loop-tt-27/results.tsv" "$(echo "$row" | cut -f4)")
    b=$(av "$XR/xcheck/ota_rc/xc_loop-tt-27/results.tsv" "$(echo "$row" | cut -f6)")
    if [ -z "$a" ] || [ -z "$b" ]; then say FAIL "gate $id@ota_rc: no real figures from part A (ota_rc, tt/27) to plant from"; continue; fi
    # B at s x tol from A: abs A + s tol, rel A (1 + s tol); full precision, the gate's own slack is 1e-9 of tol
    at() { if [ "$kind" = abs ]; then awk -v a="$a" -v s="$1" -v t="$tol" 'BEGIN{printf "%.17g", a + s*t}'
           else awk -v a="$a" -v s="$1" -v t="$tol" 'BEGIN{printf "%.17g", a*(1 + s*t)}'; fi; }
    ocase $id "true pair" 0 "$a" "$b"
    ocase $id "A doubled" 1 "$(awk -v x=$a 'BEGIN{printf "%.17g", 2*x}')" "$b"
    ocase $id "B doubled" 1 "$a" "$(awk -v x=$b 'BEGIN{printf "%.17g", 2*x}')"
    ocase $id "A sign-swapped" 1 "$(awk -v x=$a 'BEGIN{printf "%.17g", -x}')" "$b"
    ocase $id "B sign-swapped" 1 "$a" "$(awk -v x=$b 'BEGIN{printf "%.17g", -x}')"
    for sg in 1 -1; do
        ocase $id "B at $sg x tol ($kind $tol)" 0 "$a" "$(at $sg)"
        ocase $id "B 1 % past $sg x tol" 1 "$a" "$(at $(awk -v s=$sg 'BEGIN{print 1.01*s}'))"
    done
done

echo "== C the benches' own gates"
N=$XR/netlist
bench() { # NAME WANT PATTERN DECK NETLIST CORNER TEMP WHAT
    local name=$1 want=$2 pat=$3 deck=$4 net=$5 c=$6 t=$7 what=$8 d=$R/bench-$1
    tclsh flow/run_bench.tcl "$deck" "$net" "$c" "$t" "$d" > "$d.log" 2>&1; local rc=$?
    local hit; hit=$(grep -E -m1 -- "$pat" "$d.log" "$d/ngspice.log" 2>/dev/null | sed 's/^[^:]*://' | tr -s ' ' | cut -c1-160)
    local res="bench $name: expected $(rcname $want), got $(rcname $rc)"
    if [ $rc -eq "$want" ] && [ -n "$hit" ]; then say PASS "$res: $what -- $hit"; else say FAIL "$res: $what (see $d.log)"; fi
}
mkdir -p "$R/decks"
sed -e 's/^LB\([PN]\) \(.*\) 1e6$/RB\1 \2 1e9/' ota/bench/tb_loop.sp > "$R/decks/loop_1e9.sp"
if cmp -s ota/bench/tb_loop.sp "$R/decks/loop_1e9.sp"; then say FAIL "bench loop-1e9: the 1 MH lines were not found in tb_loop.sp"; else
    bench loop-1e9-path 1 'in_cm_check|RESULT in_cm_v' "$R/decks/loop_1e9.sp" $N/schematic_probe.spice ff 85 "old 1e9 ohm DC path, summing nodes pulled by gate current"
fi
for v in 0.35195:0:inside 0.35205:1:past; do
    # the 1 MH lines go to a node at ${v%%:*} V instead of vcmi (0.35 V)
    awk -v o="${v%%:*}" '/^LB[PN] /{ $3="vofs" } {print} /^VCMI /{ print "VOFS vofs 0 " o }' ota/bench/tb_loop.sp > "$R/decks/loop_${v%%:*}.sp"
    w=${v#*:}; w=${w%%:*}
    bench "loop-incm-${v%%:*}" "$w" 'in_cm_err_mv|in_cm_check' "$R/decks/loop_${v%%:*}.sp" $N/schematic_probe.spice tt 27 \
        "summing nodes at ${v%%:*} V, $(awk -v o=${v%%:*} 'BEGIN{printf "%.2f", (o-0.35)*1000}') mV off, ${v##*:} the 2 mV limit"
done
# the supply still ramping at the end (0 -> 1.2 V over the whole 12 us run instead of 100 ns): the output CM is still moving
sed -e 's/^VDD vdd 0 pwl(0 0 100n 1.2)$/VDD vdd 0 pwl(0 0 12u 1.2)/' ota/bench/xc_outcm_tran.sp > "$R/decks/outcm_slow_ramp.sp"
if cmp -s ota/bench/xc_outcm_tran.sp "$R/decks/outcm_slow_ramp.sp"; then say FAIL "bench outcm-not-settled: the VDD ramp line was not found in xc_outcm_tran.sp"; else
    bench outcm-not-settled 1 'tran_settled' "$R/decks/outcm_slow_ramp.sp" $N/schematic.spice tt 27 "supply still ramping at 12 us: drift over 50 uV, no figure"
fi
awk 'tolower($1)==".subckt" && tolower($2)=="ota" { t=$5; $5=$6; $6=t } {print}' $N/schematic.spice > "$R/decks/ota_swapped_inputs.spice"
bench gain-dc-swapped-inputs 1 'dc_gain_db|dc_slope' ota/bench/xc_gain_dc.sp "$R/decks/ota_swapped_inputs.spice" tt 27 "INP and INN swapped: DC slope negative"

echo "== E the second methods' netlist transforms and sum (flow/xcheck_net.tcl chan, sensetree; flow/xc_rss.tcl)"
T=$R/tools; rm -rf $T; mkdir -p $T
tx() { # WANT(0|1|2) PATTERN WHAT CMD...: exit status and a line of the output
    local want=$1 pat=$2 what=$3; shift 3; local o; o=$("$@" 2>&1); local rc=$?
    if [ $rc -eq "$want" ] && echo "$o" | grep -q -- "$pat"; then say PASS "$what: $(rcname $rc) -- $(echo "$o" | grep -m1 -- "$pat" | cut -c1-140)"
    else say FAIL "$what: exit $rc, expected $want with '$pat': $(echo "$o" | tail -1 | cut -c1-140)"; fi; }
cat ota/ota.spice mdac/mdac.spice > $T/m.spice
tx 0 'moved to pin TPP' "chan: the P top-plate switch's VCMI terminal to TPP" tclsh flow/xcheck_net.tcl chan $T/m.spice $T/m1.spice mdac VCMI TPP SUMP
tx 2 'no MOS of .subckt mdac joins VCMI to OUTP' "chan: no switch between VCMI and OUTP" tclsh flow/xcheck_net.tcl chan $T/m.spice $T/m2.spice mdac VCMI TPX OUTP
n=$(awk '/^\.subckt mdac /{s=1} s && /^XSTP /{print $4}' $T/m1.spice)
[ "$n" = TPP ] && say PASS "chan: XSTP now on TPP" || say FAIL "chan: XSTP's terminal is '$n', not TPP"
tx 0 'behind sense sources in 8 subckt' "sensetree: VDD through the MDAC's hierarchy" tclsh flow/xcheck_net.tcl sensetree $T/m.spice $T/m3.spice mdac VDD ISUM
sed 's/^XB1A p1b P1 VDD VSS mdac_inv/XB1A p1b VDD P1 VSS mdac_inv/' $T/m.spice > $T/mbad.spice
tx 2 "joins VDD to pin 'a' of mdac_inv" "sensetree: an instance with VDD on a pin of another name" tclsh flow/xcheck_net.tcl sensetree $T/mbad.spice $T/m4.spice mdac VDD ISUM
printf 'ha\t3\n' > $T/a.tsv; printf 'hb\t4\n' > $T/b.tsv; printf 'hb\t-4\n' > $T/c.tsv
tx 0 'tot = 5 ' "xc_rss: 3 and 4 sum in power to 5" tclsh flow/xc_rss.tcl $T/o1 tot $T/a.tsv ha $T/b.tsv hb
tx 1 'no figure hx' "xc_rss: a missing figure" tclsh flow/xc_rss.tcl $T/o2 tot $T/a.tsv ha $T/b.tsv hx
tx 1 'is negative' "xc_rss: a negative rms figure" tclsh flow/xc_rss.tcl $T/o3 tot $T/a.tsv ha $T/c.tsv hb

echo "== F issue 34's damaged copy: the loop probe that shorts the output route (fault-probe-route-shorted)"
. tests/faults/lib.sh
XCC=$(awk '/^XC_CORNERS :=/{$1=$2=""; print}' Makefile)
F=$R/fault-probe-route-shorted
if ! msg=$(fault_copy fault-probe-route-shorted $F); then say FAIL "fault-probe-route-shorted: $msg"; else
    tclsh $F/flow/probe_split.tcl $XR/netlist/ota_rc.spice $F/ota_rc_probe.spice ota "$(awk '/^CC_W :=/{print $3}' Makefile)" OUTP=DP OUTN=DN > /dev/null 2>&1
    tclsh $F/flow/probe_split.tcl $XR/netlist/schematic.spice $F/schematic_probe.spice ota "$(awk '/^CC_W :=/{print $3}' Makefile)" OUTP=DP OUTN=DN > /dev/null 2>&1
    if cmp -s $F/schematic_probe.spice $XR/netlist/schematic_probe.spice; then say PASS "fault-probe-route-shorted: the same probe netlist as the product's in the schematic view (one node per net): only the ota_rc view can catch it"
    else say FAIL "fault-probe-route-shorted: its schematic probe netlist differs from the product's"; fi
    for c in $XCC; do
        echo "tclsh $F/flow/run_bench.tcl $F/ota/bench/tb_loop.sp $F/ota_rc_probe.spice ${c%:*} ${c#*:} $F/sim/ota_rc/tb_loop-${c%:*}-${c#*:} > /dev/null 2>&1"
    done | xargs -P "$J" -I{} sh -c "{}"
    { grep '^#' $F/spec/xcheck.tsv; awk -F'\t' '!/^#/ && ($1=="dm_t0" || $1=="dm_fc" || $1=="dm_pm")' $F/spec/xcheck.tsv; } > $F/table.tsv
    tclsh $F/flow/xcheck.tcl $F/table.tsv $F/sim $XR/xcheck ota_rc "$XCC" > $F/xcheck.log 2>&1; rc=$?
    sed 's/^/  /' $F/xcheck.log
    nc=0; nmiss=""
    for c in $XCC; do
        nfc=$(awk -v c="$c" '$2=="ota_rc" && $3==c' $F/xcheck.log | grep -cE ' FAIL \([0-9.e+-]+ x tol\)$')
        nok=$(awk -v c="$c" '$2=="ota_rc" && $3==c' $F/xcheck.log | grep -c ' PASS$')
        if [ "$nfc" -ge 1 ] && [ $((nfc + nok)) -eq 3 ]; then nc=$((nc+1)); else nmiss="$nmiss $c"; fi
    done
    nxc=$(echo $XCC | wc -w)
    if [ $rc -eq 1 ] && [ $nc -eq "$nxc" ]; then say PASS "fault-probe-route-shorted caught by make xcheck's compare in the ota_rc view: $(grep -cE ' FAIL \(' $F/xcheck.log) of $((3*nxc)) differential pairs fail, at least one at each of the $nxc corners"
    else say FAIL "fault-probe-route-shorted: caught at $nc of $nxc corners (not at:$nmiss; xcheck exit $rc; see $F/xcheck.log)"; fi
fi

echo "== D issue 27's damaged copies: the pairs of the figure each damages must fail"
. tests/faults/lib.sh
XCC=$(awk '/^XC_CORNERS :=/{$1=$2=""; print}' Makefile)
for fc in "fault-noise-ktc-single-ended:tb_noise:noise_ktc noise_total" "fault-current-no-reference:tb_stage_current:stage_current"; do
    fn=${fc%%:*}; rest=${fc#*:}; b=${rest%%:*}; ids=${rest#*:}; F=$R/$fn
    if ! msg=$(fault_copy $fn $F); then say FAIL "$fn: $msg"; continue; fi
    for v in schematic ota_rc; do for c in $XCC; do
        echo "tclsh $F/flow/run_bench.tcl $F/mdac/bench/$b.sp $XR/netlist/mdac_$v.spice ${c%:*} ${c#*:} $F/sim/$v/$b-${c%:*}-${c#*:} > /dev/null 2>&1"
    done; done | xargs -P "$J" -I{} sh -c "{}"
    { grep '^#' $F/spec/xcheck.tsv; for id in $ids; do awk -F'\t' -v id=$id '$1==id' $F/spec/xcheck.tsv; done; } > $F/table.tsv
    tclsh $F/flow/xcheck.tcl $F/table.tsv $F/sim $XR/xcheck "schematic ota_rc" "$XCC" > $F/xcheck.log 2>&1; rc=$?
    sed 's/^/  /' $F/xcheck.log
    ne=$(awk -F'\t' '!/^#/ {n += ($2=="*") ? 6 : 3} END {print n+0}' $F/table.tsv)
    nfl=$(grep -cE ' FAIL \([0-9.e+-]+ x tol\)$' $F/xcheck.log)
    if [ $rc -eq 1 ] && [ "$nfl" -eq "$ne" ] && [ "$ne" -gt 0 ]; then say PASS "$fn caught by make xcheck's compare: $nfl of $ne pairs ($ids) fail"
    else say FAIL "$fn: $nfl of $ne pairs ($ids) fail (xcheck exit $rc; see $F/xcheck.log)"; fi
done

echo "== F issue 34: damaged copies of tb_settle against the settling pairs (method B: xc_settle, its own deck)"
# Three planted faults of tb_settle (tests/faults/*.patch, applied to a copy): half the stage-2 load, the 8 ns point
# taken after P1's falling edge, the least step's error read for the largest. Each copy's tb_settle runs at tt/27
# (schematic, part A's netlist: three runs, ~2.5 min each, two at a time) and the copy's flow/xcheck.tcl holds it,
# on the rows whose method A is tb_settle, against part A's xc_settle. Each must fail the pairs named here on
# measured figures (a "FAIL (N x tol)" line), while part A's intact tb_settle passes the same rows at tt/27.
{ grep '^#' spec/xcheck.tsv; awk -F'\t' '!/^#/ && NF==10 && $3=="tb_settle"' spec/xcheck.tsv; } > $R/settle_rows.tsv
ns=$(grep -vc '^#' $R/settle_rows.tsv)
tclsh flow/xcheck.tcl $R/settle_rows.tsv $XR/sim $XR/xcheck schematic tt:27 > $R/settle_intact.log 2>&1; rc=$?
sed 's/^/  /' $R/settle_intact.log
if [ $rc -eq 0 ] && [ "$ns" -ge 4 ]; then say PASS "settling rows ($ns, method A tb_settle) at tt/27: the intact tb_settle against xc_settle passes"
else say FAIL "settling rows ($ns) at tt/27: the intact tb_settle gives exit $rc (see $R/settle_intact.log)"; fi
FS="fault-settle-half-load:settle_err settle_err2 settle_err3 settle_err0 fault-settle-p1-edge:settle_err settle_err2 settle_err3 settle_err0 fault-settle-least-step:settle_err"
fl=""; for fc in $(echo "$FS" | tr ' ' '\n' | grep : | cut -d: -f1); do fl="$fl $fc"; done
t0=$(date +%s)
for fn in $fl; do
    if ! msg=$(fault_copy $fn $R/$fn); then say FAIL "$fn: $msg"; continue; fi
    echo "tclsh $R/$fn/flow/run_bench.tcl $R/$fn/mdac/bench/tb_settle.sp $XR/netlist/mdac_schematic.spice tt 27 $R/$fn/sim/schematic/tb_settle-tt-27 > /dev/null 2>&1"
done | xargs -P "$J" -I{} sh -c "{}"
echo "  (the damaged copies' tb_settle runs: $(( $(date +%s) - t0 )) s)"
for fn in $fl; do
    F=$R/$fn; [ -d $F ] || continue
    ids=$(echo "$FS" | sed "s/.*$fn://; s/ fault-.*//")
    tclsh $F/flow/xcheck.tcl $R/settle_rows.tsv $F/sim $XR/xcheck schematic tt:27 > $F/xcheck.log 2>&1; rc=$?
    sed 's/^/  /' $F/xcheck.log
    a=$(awk -F'\t' '$1=="settle_err_mv"{print $2}' $F/sim/schematic/tb_settle-tt-27/results.tsv 2>/dev/null)
    missed=""; for id in $ids; do grep -qE "^$id +schematic +tt:27 .* FAIL \([0-9.e+-]+ x tol\)$" $F/xcheck.log || missed="$missed $id"; done
    if [ $rc -eq 1 ] && [ -n "$a" ] && [ -z "$missed" ]; then say PASS "$fn caught at tt/27 on measured figures (settle_err_mv ${a} mV): pairs$( for id in $ids; do echo -n " $id"; done) fail"
    else say FAIL "$fn: xcheck exit $rc, settle_err_mv '${a}', pairs not failing on a measured figure:${missed:- none} (see $F/xcheck.log)"; fi
done

[ $nf -eq 0 ]
