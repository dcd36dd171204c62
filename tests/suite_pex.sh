#!/usr/bin/env bash
# suite_pex.sh RUNDIR -- the R+C extraction for re-simulation: flow/extract.sh mode rc (flow/extract.tcl
# mode rc, Magic extresist, flat) and flow/rc_fix.tcl (C rescale, rppd head removal, deterministic
# form, checks), on the OTA layout (make R=RUNDIR/lay layout) and ota/ota.spice, and on faults
# planted just past and at each check's limit (tests/cases/pex/netedit.tcl edits a netlist of the run).
#  A  the good extraction: device counts equal, R count > 0, no net split, every rppd within its
#     tolerance, every cap_cmim top plate within its bound; two runs (other run folder, other working
#     folder) give byte-identical netlists
#  B  bad input: GDS without the cell, missing GDS, missing schematic, mode rc without schematic: one
#     error line naming the value, exit 64, no netlist left; no kit: nokit, exit 3
#  C  device count: the schematic with one extra nmos finger (full run), one extra cap_cmim and one
#     extra rppd (rc_fix.tcl count): exit 1 and both counts printed; the unchanged schematic passes
#  D  rppd head: the netlist with the head resistance not subtracted (rc_fix's _nohead copy) fails;
#     a head resistance of 0.249 ohm left at each end (0.498 ohm per rppd, tolerance 0.5) passes,
#     0.255 ohm (0.51) fails
#  E  cap_cmim top plate: the node nearest its bound given an extra C to ground up to 0.99 x the bound
#     passes, 1.02 x fails; a cap_cmim cell's calibration with its top plate at 0.99 x / 1.02 x the
#     cell bound, and with the whole MIM C on it (IHP-Open-PDK issue 802: 1.5 fF/um2)
#  F  C rescale: every net's C of the R+C netlist with R shorted against the flat C-only netlist
#     within 1 % (the raw extresist netlist must fail it); tb_loop (flow/probe_split.tcl probe) on both:
#     PM within 0.1 deg and crossover within 1 % (the raw netlist must miss); the probe on the R+C netlist
#     keeps the output route (only the CM sense terminals move), the route-shorting probe of issue 7 fails it
# Overrides for a layout or schematic in transition: PEX_GDS (skip the layout build), PEX_SCH
# (default ota/ota.spice), PEX_BENCH (the tb_loop deck, default ota/bench/tb_loop.sp).
# Prints PASS/FAIL per check; exit 1 if any failed; prints nokit and fails without the kit.
set -u
cd "$(dirname "$0")/.."
repo=$(pwd)
R=${1:?usage: suite_pex.sh RUNDIR}
mkdir -p "$R"; R=$(cd "$R" && pwd)
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit pex: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT=$PDK_ROOT)"; exit 1; fi
nf=0
say() { if [ "$1" = PASS ]; then shift; echo "PASS pex $*"; else shift; echo "FAIL pex $*"; nf=$((nf+1)); fi; }
SCH=${PEX_SCH:-ota/ota.spice}
BENCH=${PEX_BENCH:-ota/bench/tb_loop.sp}
CCW=$(awk '/^CC_W :=/{print $3}' Makefile)
ED="tclsh tests/cases/pex/netedit.tcl"
FIX="tclsh flow/rc_fix.tcl"
for f in "$SCH" "$BENCH"; do [ -f "$f" ] || { say FAIL "input '$f' not found"; exit 1; }; done
abs() { echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
SCH=$(abs "$SCH"); BENCH=$(abs "$BENCH")
[ -n "$CCW" ] || { say FAIL "CC_W not found in the Makefile"; exit 1; }

# ---------------------------------------------------------------- A: the good extraction
echo "== A good extraction"
GDS=${PEX_GDS:-}
if [ -z "$GDS" ]; then
    make -s R="$R/lay" layout > "$R/lay.log" 2>&1 || { tail -5 "$R/lay.log"; say FAIL "layout: make layout failed (see $R/lay.log)"; exit 1; }
    GDS=$R/lay/layout/ota.gds
fi
[ -f "$GDS" ] || { say FAIL "GDS '$GDS' not found"; exit 1; }
GDS=$(abs "$GDS")
G=$R/good
rm -rf "$G"
flow/extract.sh "$GDS" ota "$G" rc "$SCH" > "$G.out" 2>&1; rc=$?
sed 's/^/  /' "$G.out"
NET=$G/ota_rc.spice
if [ $rc -ne 0 ] || [ ! -s "$NET" ]; then say FAIL "good extraction: exit $rc (see $G.out, $G/rc_fix.log)"; exit 1; fi
dl=$(grep -m1 '^RC_FIX devices:' "$G.out" | sed 's/^RC_FIX devices: //')
lay=$(echo "$dl" | sed 's/, schematic.*//; s/^layout //'); sch=$(echo "$dl" | sed 's/.*, schematic //')
if [ -n "$lay" ] && [ "$lay" = "$sch" ]; then say PASS "devices: layout = schematic ($lay)"; else say FAIL "devices: '$dl'"; fi
nr=$(grep -c '^R' "$NET"); nc=$(grep -c '^C' "$NET")
if [ "$nr" -gt 0 ] && grep -q '^RC_FIX check nets: .*no net split' "$G/rc_fix.log"; then say PASS "R count $nr > 0 ($nc C), no net split into pieces"
else say FAIL "R count $nr, or a net split (see $G/rc_fix.log)"; fi
nrppd=$(echo "$lay" | sed -n 's/.*rppd \([0-9]*\).*/\1/p')
nok=$(grep -c '^RC_FIX check rppd .* ok$' "$G/rc_fix.log"); nbad=$(grep -c '^RC_FIX check rppd .* FAIL$' "$G/rc_fix.log")
if [ "$nok" = "${nrppd:-x}" ] && [ "$nbad" -eq 0 ]; then say PASS "rppd: all $nok rppd equal the model between their head ends (tolerance 0.5 ohm)"
else say FAIL "rppd: $nok ok, $nbad failed, $nrppd rppd in the netlist"; fi
ncap=$(echo "$lay" | sed -n 's/.*cap_cmim \([0-9]*\).*/\1/p')
cok=$(grep -c '^RC_FIX check cap_cmim .* top-plate node .* ok$' "$G/rc_fix.log"); cbad=$(grep -c '^RC_FIX check cap_cmim .* FAIL$' "$G/rc_fix.log")
ccell=$(grep -c '^RC_FIX check cap_cmim .* alone, .* ok$' "$G/rc_fix.log")
if [ "$cok" = "${ncap:-x}" ] && [ "$cbad" -eq 0 ] && [ "$ccell" -gt 0 ]; then say PASS "cap_cmim: $cok top-plate nodes and $ccell cap_cmim cells within their bounds"
else say FAIL "cap_cmim: $cok node(s) and $ccell cell(s) ok, $cbad failed, $ncap cap_cmim"; fi
grep -E '^RC_FIX check cap_cmim' "$G/rc_fix.log" | sed 's/^/  /'
# determinism: another run folder, another working folder
G2=$R/good_second_run
rm -rf "$G2"
(cd /tmp && "$repo/flow/extract.sh" "$GDS" ota "$G2" rc "$SCH" > "$G2.out" 2>&1)
if [ -s "$G2/ota_rc.spice" ] && cmp -s "$NET" "$G2/ota_rc.spice"; then say PASS "deterministic: a second extraction (other run and working folder) is byte-identical ($(wc -l < "$NET") lines)"
else say FAIL "deterministic: $G2/ota_rc.spice differs from $NET: $(cmp "$NET" "$G2/ota_rc.spice" 2>&1 | head -1)"; fi

# ---------------------------------------------------------------- B: bad input, no kit
echo "== B bad input and no kit"
# badcase NAME PATTERN ARGS...: exit 64, one error line matching PATTERN, no netlist left behind
# (the run folder first holds a copy of the good result)
badcase() {
    local name=$1 pat=$2; shift 2
    local d=$R/bad-$name top=$2
    rm -rf "$d"; cp -r "$G" "$d"; cp "$G/ota_rc.spice" "$d/${top}_rc.spice" 2> /dev/null
    flow/extract.sh "$@" > "$d.out" 2>&1; local rc=$?
    local left=""; [ -f "$d/${top}_rc.spice" ] && left=${top}_rc.spice
    if [ $rc -eq 64 ] && grep -qE -- "$pat" "$d.out" && [ -z "$left" ]; then say PASS "bad input $name: exit 64: $(grep -m1 -E -- "$pat" "$d.out" | cut -c1-140)"
    else say FAIL "bad input $name: exit $rc, left '$left' (see $d.out)"; fi
}
badcase nocell "cell 'ota_pexmissing' not in .*ota\.gds" "$GDS" ota_pexmissing "$R/bad-nocell" rc "$SCH"
badcase nogds "no_such\.gds' not found" "$R/no_such.gds" ota "$R/bad-nogds" rc "$SCH"
badcase nosch "no_such\.spice' not found" "$GDS" ota "$R/bad-nosch" rc "$R/no_such.spice"
badcase noscharg "mode rc needs the schematic" "$GDS" ota "$R/bad-noscharg" rc
o=$(PDK_ROOT=$R/no-such-kit flow/extract.sh "$GDS" ota "$R/nokit" rc "$SCH" 2>&1); rc=$?
if [ $rc -eq 3 ] && echo "$o" | grep -q '^nokit'; then say PASS "nokit: extract.sh without the kit says nokit, exit 3"; else say FAIL "nokit: extract.sh exit $rc: $o"; fi
o=$(PDK_ROOT=$R/no-such-kit $FIX rppdcheck "$NET" "$G" 2>&1); rc=$?
if [ $rc -eq 3 ] && echo "$o" | grep -q '^nokit'; then say PASS "nokit: rc_fix.tcl rppdcheck without the kit says nokit, exit 3"; else say FAIL "nokit: rc_fix.tcl exit $rc: $o"; fi

# ---------------------------------------------------------------- C: device count
echo "== C device count against the schematic"
mkdir -p "$R/cases"
$ED extradev "$SCH" "$R/cases/extra_nmos.spice" sg13_lv_nmos > /dev/null || say FAIL "netedit extradev nmos failed"
d=$R/count-nmos; rm -rf "$d"
flow/extract.sh "$GDS" ota "$d" rc "$R/cases/extra_nmos.spice" > "$d.out" 2>&1; rc=$?
line=$(grep -m1 'EXTRACT: ERROR device count' "$d.out")
if [ $rc -eq 1 ] && echo "$line" | grep -qE 'layout nmos [0-9]+ .*schematic nmos [0-9]+' && [ ! -f "$d/ota_rc.spice" ]; then say PASS "extra nmos finger in the schematic: exit 1, no netlist: $line"
else say FAIL "extra nmos finger: exit $rc, '$line' (see $d.out)"; fi
for m in cap_cmim rppd; do
    $ED extradev "$SCH" "$R/cases/extra_$m.spice" $m > /dev/null || say FAIL "netedit extradev $m failed"
    o=$($FIX count "$NET" "$R/cases/extra_$m.spice" ota 2>&1); rc=$?
    if [ $rc -eq 1 ] && echo "$o" | grep -qE "EXTRACT: ERROR device count: layout .*$m [0-9]+.*, schematic .*$m [0-9]+"; then say PASS "extra $m in the schematic: exit 1: $o"
    else say FAIL "extra $m: exit $rc: $o"; fi
done
o=$($FIX count "$NET" "$SCH" ota 2>&1); rc=$?
if [ $rc -eq 0 ]; then say PASS "unchanged schematic: counts equal: $o"; else say FAIL "unchanged schematic: exit $rc: $o"; fi

# ---------------------------------------------------------------- D: rppd head
echo "== D rppd head resistance (tolerance 0.5 ohm per rppd)"
rp() { $FIX rppdcheck "$1" "$G" > "$2" 2>&1; echo $?; }
rc=$(rp "$G/ota_rc_nohead.spice" "$R/rppd-nohead.out")
rz=$(grep -m1 'check rppd .* w=1u' "$R/rppd-nohead.out" | sed 's/.*: //'); rb=$(grep -m1 'check rppd .* w=0.5u' "$R/rppd-nohead.out" | sed 's/.*: //')
rza=$(grep -m1 'check rppd .* w=1u' "$G/rc_fix.log" | sed 's/.*: //'); rba=$(grep -m1 'check rppd .* w=0.5u' "$G/rc_fix.log" | sed 's/.*: //')
if [ "$rc" = 1 ] && grep -q 'EXTRACT: ERROR rppd' "$R/rppd-nohead.out"; then say PASS "head not subtracted (rc_fix's _nohead copy): fails: Rz $rz; Rb unit $rb"
else say FAIL "head not subtracted: exit $rc (see $R/rppd-nohead.out)"; fi
echo "  after the subtraction: Rz $rza; Rb unit $rba"
for c in "0.249 0 at the tolerance (0.498 ohm per rppd)" "0.255 1 just past (0.51 ohm per rppd)"; do
    set -- $c; ohm=$1; want=$2; shift 2
    $ED head "$NET" "$R/cases/head_$ohm.spice" "$ohm" > /dev/null || say FAIL "netedit head failed"
    rc=$(rp "$R/cases/head_$ohm.spice" "$R/rppd-$ohm.out")
    ex=$(grep -m1 'check rppd' "$R/rppd-$ohm.out" | sed 's/.*: //')
    if [ "$rc" = "$want" ]; then say PASS "head $ohm ohm left at each end, $*: exit $rc ($ex)"
    else say FAIL "head $ohm ohm at each end, $*: exit $rc, expected $want (see $R/rppd-$ohm.out)"; fi
done

# ---------------------------------------------------------------- E: cap_cmim top plate
echo "== E cap_cmim top plate against a bare plate"
$FIX capcheck "$NET" "$G" > "$R/cap-good.out" 2>&1
# the top-plate node nearest its bound: NODE C_fF PLATE_fF BOUND
read -r node cnode cplate bound <<< "$(awk '/top-plate node/ { for (i=1;i<=NF;i++) { if ($i=="node") n=$(i+1); if ($i=="ground,") c=$(i-3); if ($i=="plate") p=$(i+1); if ($i=="(bound") b=$(i+1) }
    sub(/:$/, "", n); sub(/\)$/, "", b); r = c/p; if (r > best) { best = r; out = n " " c " " p " " b } } END { print out }' "$R/cap-good.out")"
gnd=$(awk '/^C/ { n[$2]++; n[$3]++ } END { for (k in n) if (n[k] > m) { m = n[k]; g = k }; print g }' "$NET")
if [ -z "$node" ] || [ -z "$gnd" ]; then say FAIL "cap: no top-plate node row in $R/cap-good.out"; else
    for c in "0.99 0 at the bound" "1.02 1 just past the bound"; do
        set -- $c; k=$1; want=$2; shift 2
        extra=$(awk -v c="$cnode" -v p="$cplate" -v b="$bound" -v k="$k" 'BEGIN { printf "%.6e", (k*b*p - c)*1e-15 }')
        $ED addcap "$NET" "$R/cases/cap_$k.spice" "$node" "$gnd" "$extra" > /dev/null || say FAIL "netedit addcap failed"
        $FIX capcheck "$R/cases/cap_$k.spice" "$G" > "$R/cap-$k.out" 2>&1; rc=$?
        row=$(grep -m1 "node $node:" "$R/cap-$k.out" | sed 's/.*: //')
        if [ "$rc" = "$want" ]; then say PASS "top-plate node $node + $extra F to $gnd, $*: exit $rc ($row)"
        else say FAIL "top-plate node $node + $extra F, $*: exit $rc, expected $want (see $R/cap-$k.out)"; fi
    done
fi
# a cap_cmim cell alone: its calibration netlist with more C from the top plate to substrate
cf=$(awk -F'\t' '$1=="cmim"{print $3; exit}' "$G/ota_rc_cal.tsv")
if [ -z "$cf" ]; then say FAIL "cap: no cap_cmim calibration in $G/ota_rc_cal.tsv"; else
    row=$(grep -m1 "cell .* alone" "$R/cap-good.out")
    read -r w l <<< "$(grep -m1 -E '^X.*cap_cmim' "$G/$cf" | sed -n 's/.*l=\([0-9.]*\)u w=\([0-9.]*\)u.*/\2 \1/p')"
    ctop=$(awk '/^C/ && (($2=="C1" && $3=="sub") || ($3=="C1" && $2=="sub")) { v=$4; sub(/f$/, "", v); print v+0 }' "$G/$cf")
    pf=$(awk -F'\t' -v k="w=${w}u l=${l}u" '$1=="plate" && $2==k {print $3}' "$G/ota_rc_cal.tsv")
    cpl=$(awk '/^C/ { v=$4; sub(/f$/, "", v); s += v } END { print s+0 }' "$G/$pf")
    for c in "0.99 0 at the cell bound 2.0" "1.02 1 just past the cell bound 2.0" "mim 1 the whole MIM C on the top plate (issue 802)"; do
        set -- $c; k=$1; want=$2; shift 2
        d=$R/capcell-$k; rm -rf "$d"; mkdir -p "$d"; cp "$G"/ota_rc_cal.tsv "$G"/cal_*.spice "$d"/
        if [ "$k" = mim ]; then extra=$(awk -v w="$w" -v l="$l" 'BEGIN { printf "%.6e", 1.5e-15*w*l }')
        else extra=$(awk -v c="${ctop:-0}" -v p="$cpl" -v k="$k" 'BEGIN { printf "%.6e", (k*2.0*p - c)*1e-15 }'); fi
        $ED addcap "$G/$cf" "$d/$cf" C1 sub "$extra" > /dev/null || say FAIL "netedit addcap on $cf failed"
        $FIX capcheck "$NET" "$d" > "$d.out" 2>&1; rc=$?
        row=$(grep -m1 "alone" "$d.out" | sed 's/.*alone, //')
        if [ "$rc" = "$want" ]; then say PASS "cap_cmim cell $w x $w um alone + $extra F top plate to substrate, $*: exit $rc ($row)"
        else say FAIL "cap_cmim cell + $extra F, $*: exit $rc, expected $want (see $d.out)"; fi
    done
fi

# ---------------------------------------------------------------- F: C rescale
echo "== F C rescale: R shorted against the flat C-only extraction"
$FIX cmpc "$NET" "$G/ota_rc_c.spice" > "$R/cmpc-good.out" 2>&1; rc=$?
if [ $rc -eq 0 ]; then say PASS "per-net C, R shorted vs C-only: $(tail -1 "$R/cmpc-good.out" | sed 's/^RC_FIX cmpc: //')"
else say FAIL "per-net C vs C-only: exit $rc: $(grep -m1 ERROR "$R/cmpc-good.out")"; fi
$FIX cmpc "$G/ota_rc_raw.spice" "$G/ota_rc_c.spice" > "$R/cmpc-raw.out" 2>&1; rc=$?
if [ $rc -eq 1 ]; then say PASS "the raw extresist netlist fails the same comparison (coupling C counted twice): $(grep -m1 'cmpc:' "$R/cmpc-raw.out" | sed 's/^RC_FIX cmpc: //')"
else say FAIL "the raw extresist netlist passed the C comparison (exit $rc)"; fi
mkdir -p "$R/loop"
$FIX short "$NET" "$R/loop/short.spice" > /dev/null && $FIX short "$G/ota_rc_raw.spice" "$R/loop/raw_short.spice" > /dev/null
cp "$G/ota_rc_c.spice" "$R/loop/c.spice"
lp=""
for v in c short raw_short; do
    tclsh flow/probe_split.tcl "$R/loop/$v.spice" "$R/loop/${v}_probe.spice" ota "$CCW" OUTP=DP OUTN=DN > /dev/null \
      && tclsh flow/run_bench.tcl "$BENCH" "$R/loop/${v}_probe.spice" tt 27 "$R/loop/$v" > "$R/loop/$v.log" 2>&1 \
      || say FAIL "tb_loop on the $v netlist failed (see $R/loop/$v.log)"
done
fig() { awk -v k="$2" '$1==k{print $2}' "$R/loop/$1/results.tsv" 2>/dev/null; }
cmp_loop() {  # A B -> "dPM dfc%" ; exit 0 when within 0.1 deg and 1 %
    awk -v p1="$(fig $1 dm_pm_deg)" -v p2="$(fig $2 dm_pm_deg)" -v f1="$(fig $1 dm_crossover_hz)" -v f2="$(fig $2 dm_crossover_hz)" \
        'BEGIN { if (p1 == "" || p2 == "" || f1 == "" || f2 == "") { print "missing"; exit 2 }
                 dp = p1 - p2; df = 100*(f1 - f2)/f2; printf "PM %.3f vs %.3f deg (%+.3f), crossover %.4g vs %.4g Hz (%+.3f %%)", p1, p2, dp, f1, f2, df
                 exit !(dp*dp <= 0.01 && df*df <= 1) }'
}
o=$(cmp_loop short c); rc=$?
if [ $rc -eq 0 ]; then say PASS "tb_loop tt/27, R+C with R shorted vs C-only: $o"; else say FAIL "tb_loop R shorted vs C-only: $o"; fi
o=$(cmp_loop raw_short c); rc=$?
if [ $rc -eq 1 ]; then say PASS "tb_loop, the raw extresist netlist (R shorted) misses the C-only figures: $o"; else say FAIL "tb_loop raw vs C-only: expected a miss: $o"; fi
# the loop probe on the R+C netlist (issue 34): the break at the output pins keeps the output route. Line by
# line against the input, with DP/DN read as OUTP/OUTN, only the CM sense devices' terminals (rppd, the
# cap_cmim that are not Miller caps) may differ, each moved from a node of OUTP/OUTN to the pin itself; every
# R, parasitic C, drain and Miller cap stays on its node. The probe as it was before issue 34 (it moved the
# drains and Miller caps onto DP/DN and left the route off them; tests/faults/fault-probe-route-shorted.patch)
# must fail the same check.
probe_keeps_route() {  # IN OUT -> "N lines, K terminals moved" ; exit 1 at the first other difference
    awk -v ccw="w=${CCW}u" '
        function base(t) { sub(/\.[tnh][0-9]+$/, "", t); return t }
        FNR == NR { a[FNR] = $0; if (NF) na = FNR; next }
        { if (NF) nb = FNR
          if (tolower($1) == ".subckt") next
          n = split(a[FNR], x, " "); m = NF
          if (n != m) { print "line " FNR ": token count differs: " $0; bad = 1; exit 1 }
          d = 0; sense = ($0 ~ / rppd / || ($0 ~ / cap_cmim / && index($0, " " ccw " ") == 0))
          for (i = 1; i <= m; i++) {
              y = $i; if (y == "DP") y = "OUTP"; if (y == "DN") y = "OUTN"
              if (y == x[i]) continue
              if (sense && (y == "OUTP" || y == "OUTN") && base(x[i]) == y) { d++; continue }
              print "line " FNR ": " x[i] " -> " $i " in: " $0; bad = 1; exit 1
          }
          if (d) moved += d }
        END { if (bad) exit 1
              if (na != nb) { print "line count " na " -> " nb; exit 1 }
              printf "%d lines compared, %d sense terminal(s) moved to the pins\n", nb, moved }' "$1" "$2"
}
tclsh flow/probe_split.tcl "$NET" "$R/loop/rc_probe.spice" ota "$CCW" OUTP=DP OUTN=DN > "$R/loop/rc_probe.log" 2>&1
o=$(probe_keeps_route "$NET" "$R/loop/rc_probe.spice"); rc=$?
nr=$(awk '$1 ~ /^R/ && ($2 ~ /^D[PN]$/ || $3 ~ /^D[PN]$/) {n++} END {print n+0}' "$R/loop/rc_probe.spice")
if [ $rc -eq 0 ] && [ "$nr" -gt 0 ] && grep -q '^\.subckt ota .* DP DN$' "$R/loop/rc_probe.spice"; then
    say PASS "probe_split on the R+C netlist keeps the output route ($nr R on DP/DN, drains and Miller caps on their nodes): $o; $(tr '\n' ' ' < "$R/loop/rc_probe.log" | cut -c1-200)"
else say FAIL "probe_split on the R+C netlist: $o (exit $rc, $nr R on DP/DN; see $R/loop/rc_probe.log)"; fi
. tests/faults/lib.sh
if ! msg=$(fault_copy fault-probe-route-shorted "$R/fault-probe" flow); then say FAIL "fault-probe-route-shorted: $msg"
else
    tclsh "$R/fault-probe/flow/probe_split.tcl" "$NET" "$R/loop/rc_probe_old.spice" ota "$CCW" OUTP=DP OUTN=DN > /dev/null 2>&1
    o=$(probe_keeps_route "$NET" "$R/loop/rc_probe_old.spice"); rc=$?
    if [ $rc -eq 1 ] && [ -s "$R/loop/rc_probe_old.spice" ]; then say PASS "the route-shorting probe (fault-probe-route-shorted) fails the same check: $o"
    else say FAIL "the route-shorting probe passed the route check (exit $rc): $o"; fi
fi

# ---------------------------------------------------------------- G: the reduction for transients
echo "== G rc_reduce (flow/rc_reduce.tcl): tests/cases/pex/reduce_chain.spice"
RD=$R/reduce; mkdir -p "$RD"
rline() { grep -E "^R[0-9]+ $2 " "$RD/r$1.spice" | awk '{print $4}'; }
for c in "0.5:6" "1.5:5" "1.51:3.5"; do
    th=${c%%:*}; want=${c#*:}
    tclsh flow/rc_reduce.tcl tests/cases/pex/reduce_chain.spice "$RD/r$th.spice" $th > "$RD/r$th.log" 2>&1
    got=$(rline $th a.t1); par=$(rline $th b.t1)
    cv=$(awk '/^C/ && ($2=="VSS" || $3=="VSS"){s+=$4} END{printf "%.6g", s*1e15}' "$RD/r$th.spice")
    cc=$(awk '/^C/ && ($2 ~ /^b\./ || $3 ~ /^b\./){s+=$4} END{printf "%.6g", s*1e15}' "$RD/r$th.spice")
    nx=$(grep -c '^X' "$RD/r$th.spice")
    if [ "$got" = "$want" ] && [ "$par" = 5 ] && [ "$cv" = 7 ] && [ "$cc" = 1 ] && [ "$nx" = 3 ]; then
        say PASS "rc_reduce at $th ohm: chain a.t1-a.t2 $got ohm (expected $want), parallel pair 5 ohm, C to VSS 7 fF and to net b 1 fF kept, 3 devices"
    else say FAIL "rc_reduce at $th ohm: chain '$got' (expected $want), parallel '$par', C to VSS '$cv' fF, to b '$cc' fF, devices '$nx'"; fi
done
o=$(tclsh flow/rc_reduce.tcl "$R/no_such.spice" "$RD/x.spice" 2 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "cannot read"; then say PASS "rc_reduce: a missing netlist refused: $o"; else say FAIL "rc_reduce missing input: exit $rc: $o"; fi
o=$(tclsh flow/rc_reduce.tcl tests/cases/pex/reduce_chain.spice "$RD/x.spice" -1 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "not a non-negative number"; then say PASS "rc_reduce: a negative threshold refused"; else say FAIL "rc_reduce negative threshold: exit $rc: $o"; fi
# a pin merged by a short keeps its name (before the fix, a device terminal's name could win and the
# pin floated); two pins joined by a resistor below the threshold are refused, at the threshold kept
tclsh flow/rc_reduce.tcl tests/cases/pex/reduce_pin.spice "$RD/pin.spice" 1 > "$RD/pin.log" 2>&1; rc=$?
x1=$(grep '^X1 ' "$RD/pin.spice" | awk '{print $2}'); r2=$(grep -cE '^R[0-9]+ (B C|C B) ' "$RD/pin.spice")
if [ $rc -eq 0 ] && [ "$x1" = A ] && [ "$r2" = 1 ] && grep -q '^C[0-9]* A VSS\|^C[0-9]* VSS A' "$RD/pin.spice"; then
    say PASS "rc_reduce at 1 ohm: pin A shorted to a.t1 keeps its name (X1 drain '$x1', C on A), B-C 1 ohm at the threshold kept"
else say FAIL "rc_reduce at 1 ohm: exit $rc, X1 drain '$x1' (expected A), B-C resistors $r2 (expected 1)"; fi
o=$(tclsh flow/rc_reduce.tcl tests/cases/pex/reduce_pin.spice "$RD/pin2.spice" 1.01 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$o" | grep -q "pins B and C joined\|pins C and B joined"; then say PASS "rc_reduce at 1.01 ohm: two pins shorted refused: $o"
else say FAIL "rc_reduce at 1.01 ohm: expected the pins B, C refused: exit $rc: $o"; fi
# capacitors between two series nodes removed in one pass (tests/cases/pex/reduce_cap.spice): none
# may stay on a removed node; integer resistances weigh the moved C as reals (0.5 fF each, 3 fF kept)
tclsh flow/rc_reduce.tcl tests/cases/pex/reduce_cap.spice "$RD/cap.spice" 2 > "$RD/cap.log" 2>&1; rc=$?
nb1=$(grep -v '^\*' "$RD/cap.spice" | grep -c 'b\.n1\|a\.n1'); ct=$(awk '/^C/{s+=$4} END{printf "%.6g", s*1e15}' "$RD/cap.spice"); c3=$(awk '/^C/ && (($2=="a.t1" && $3=="b.t1") || ($2=="b.t1" && $3=="a.t1")){print $4}' "$RD/cap.spice")
if [ $rc -eq 0 ] && [ "$nb1" = 0 ] && [ "$ct" = 3 ] && [ "$c3" = 5e-16 ]; then say PASS "rc_reduce: coupled series nodes: none left on a removed node, C a.t1-b.t1 $c3 F, total $ct fF kept"
else say FAIL "rc_reduce coupled series nodes: exit $rc, removed-node references $nb1, total C '$ct' fF (expected 3), a.t1-b.t1 '$c3' (expected 5e-16)"; fi
# planted: the pass rule left out (tests/faults/fault-pex-reduce-nopartner.patch on a copy of flow/): the
# check for nodes held only by capacitors must stop it (exit 2 naming b.n1; a crash is not a catch)
. tests/faults/lib.sh
if o=$(fault_copy fault-pex-reduce-nopartner "$RD/src-nopartner" flow); then
    o=$(tclsh "$RD/src-nopartner/flow/rc_reduce.tcl" tests/cases/pex/reduce_cap.spice "$RD/cap2.spice" 2 2>&1); rc=$?
    if [ $rc -eq 2 ] && echo "$o" | grep -q "left held only by capacitors (e.g. b.n1)"; then say PASS "rc_reduce with the pass rule left out (fault-pex-reduce-nopartner.patch): the floating node is caught: $o"
    else say FAIL "rc_reduce nopartner: expected exit 2 naming b.n1: exit $rc: $o"; fi
else say FAIL "rc_reduce nopartner: $o"; fi
# on the OTA: every device line kept, every net's total C kept
tclsh flow/rc_reduce.tcl "$NET" "$RD/ota.spice" 2 > "$RD/ota.log" 2>&1
n0=$(grep -c '^X' "$NET"); n1=$(grep -c '^X' "$RD/ota.spice")
c0=$(awk '/^C/{s+=$4} END{printf "%.6g", s}' "$NET"); c1=$(awk '/^C/{s+=$4} END{printf "%.6g", s}' "$RD/ota.spice")
if [ "$n0" = "$n1" ] && awk -v a="$c0" -v b="$c1" 'BEGIN{exit !((a-b)^2 < (1e-4*a)^2)}'; then say PASS "rc_reduce on the OTA: $(tail -1 $RD/ota.log | sed 's/^RC_REDUCE: //'); $n1 devices, total C $c1 F kept"
else say FAIL "rc_reduce on the OTA: devices $n0 -> $n1, total C $c0 -> $c1"; fi

[ $nf -eq 0 ]
