#!/usr/bin/env bash
# run.sh -- end-to-end test of the flow scripts on the tiny cell flowcell:
# draw (Magic + flow/layout_lib.tcl), DRC (expect 0), spice2cdl + LVS (expect match), C extraction
# + ngspice OP with the kit's corner libs, then negative checks: LVS must FAIL with one wire left
# out, DRC must FAIL with a metal space narrowed (planted faults: tests/faults/fault-flowcell-open.patch
# and fault-flowcell-narrow.patch applied to a copy of this folder), scripts must reject bad input.
# usage: tests/cases/flowcell/run.sh [RUNDIR]   (default: <repo>/run/flowtest-flowcell, git-ignored)
# Prints PASS/FAIL per step and "N passed, N failed"; exit 0 only if all pass; 3 + nokit without kit.
set -u
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../../.." && pwd)
flow=$repo/flow
run=${1:-$repo/run/flowtest-flowcell}
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit"; exit 3; fi
rc_file=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
M=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
rm -rf "$run"; mkdir -p "$run"
npass=0; nfail=0
step() { # step NAME RESULT(0=pass) DETAIL
    if [ "$2" -eq 0 ]; then echo "PASS $1${3:+: $3}"; npass=$((npass+1)); else echo "FAIL $1${3:+: $3}"; nfail=$((nfail+1)); fi
}
. "$repo/tests/faults/lib.sh"
draw() { # draw VARIANT -> $run/VARIANT/flowcell.gds; VARIANT ok, or a planted fault: the patch
         # tests/faults/fault-flowcell-VARIANT.patch applied to a copy of this folder (a patch that does
         # not apply fails the step)
    local d=$run/$1 src=$here
    mkdir -p "$d"
    if [ "$1" != ok ]; then
        fault_copy "fault-flowcell-$1" "$run/src-$1" tests/cases/flowcell || return 1
        src=$run/src-$1/tests/cases/flowcell
    fi
    (cd "$d" && FLOW_DIR=$flow FLOWCELL_GDS=flowcell.gds PDK=ihp-sg13g2 \
        magic -dnull -noconsole -rcfile "$rc_file" "$src/flowcell.tcl" > magic.log 2>&1)
    if grep -q 'technology "minimum"' "$d/magic.log"; then echo "  magic ran with technology minimum (rcfile?)"; return 1; fi
    grep -q "^WROTE flowcell.gds" "$d/magic.log" && [ -s "$d/flowcell.gds" ] && ! grep -q "ERROR" "$d/magic.log"
}

# 1. draw
draw ok; step "draw flowcell (Magic, layout_lib.tcl)" $? "$(grep MAGIC_DRC $run/ok/magic.log)"
gds=$run/ok/flowcell.gds

# 2. DRC clean
out=$("$flow/drc.sh" "$gds" flowcell "$run/ok/drc"); r=$?
echo "$out" | sed 's/^/  /'; step "drc.sh clean cell (expect 0 violations, exit 0)" $r

# 3. LVS match
tclsh "$flow/spice2cdl.tcl" "$here/flowcell.spice" "$run/ok/flowcell.cdl"; step "spice2cdl.tcl" $?
out=$("$flow/lvs.sh" "$gds" "$run/ok/flowcell.cdl" flowcell "$run/ok/lvs"); r=$?
echo "$out" | sed 's/^/  /'; step "lvs.sh clean cell (expect match, exit 0)" $r

# 4. extraction + ngspice OP
(EXTRACT_GDS=$gds EXTRACT_TOP=flowcell EXTRACT_RUNDIR=$run/ok/pex PDK=ihp-sg13g2 \
    magic -dnull -noconsole -rcfile "$rc_file" "$flow/extract.tcl" > "$run/ok/extract.log" 2>&1); r=$?
grep -q "^EXTRACT flowcell: OK" "$run/ok/extract.log" && [ $r -eq 0 ]; r=$?
step "extract.tcl (C extraction)" $r "$(grep -c '^X' $run/ok/pex/flowcell_pex.spice 2>/dev/null) X lines"
mkdir -p "$run/ok/sim"
cat > "$run/ok/sim/.spiceinit" <<EOS
* OSDI models of the kit, loaded where they lie
osdi '$M/osdi/psp103.osdi'
osdi '$M/osdi/psp103_nqs.osdi'
osdi '$M/osdi/r3_cmc.osdi'
osdi '$M/osdi/mosvar.osdi'
EOS
cat > "$run/ok/sim/tb.sp" <<EOS
* flowcell post-layout operating point
.lib $M/models/cornerMOSlv.lib mos_tt
.lib $M/models/cornerRES.lib res_typ
.lib $M/models/cornerCAP.lib cap_typ
.include ../pex/flowcell_pex.spice
.option rshunt=1e12
VDD VDD 0 1.2
VSS VSS 0 0
VA A 0 0.4
X1 A OUT VDD VSS flowcell
.control
op
print v(OUT)
.endc
.end
EOS
(cd "$run/ok/sim" && PDK=ihp-sg13g2 ngspice -b tb.sp > ngspice.log 2>&1); r=$?
vout=$(awk '/^v\(out\) =/{print $3}' "$run/ok/sim/ngspice.log")
# inverter with A=0.4 V (below the switching point): OUT must be high
awk -v v="${vout:-x}" 'BEGIN{exit !(v+0 > 1.0 && v != "x")}'; r2=$?
[ $r -eq 0 ] && [ $r2 -eq 0 ]; step "ngspice OP on extracted netlist (expect v(OUT) > 1.0 V)" $? "v(OUT)=${vout:-none}"

# 5. LVS must fail with one wire left out
draw open; step "draw variant open" $?
out=$("$flow/lvs.sh" "$run/open/flowcell.gds" "$run/ok/flowcell.cdl" flowcell "$run/open/lvs"); r=$?
echo "$out" | head -8 | sed 's/^/  /'; [ $r -eq 1 ]; step "lvs.sh detects the missing wire (expect MISMATCH, exit 1)" $?

# 6. DRC must fail with a narrowed metal space
draw narrow; step "draw variant narrow" $?
out=$("$flow/drc.sh" "$run/narrow/flowcell.gds" flowcell "$run/narrow/drc"); r=$?
echo "$out" | sed 's/^/  /'; [ $r -eq 1 ] && echo "$out" | grep -q "M3.b"; step "drc.sh detects the narrowed M3 space (expect M3.b, exit 1)" $?

# 7. bad input is rejected
"$flow/drc.sh" "$gds" notthere "$run/bad" >/dev/null 2>&1; [ $? -eq 64 ]; step "drc.sh wrong top cell -> exit 64" $?
"$flow/lvs.sh" "$gds" "$here/flowcell.spice" flowcell "$run/bad" >/dev/null 2>&1; [ $? -eq 64 ]; step "lvs.sh X-form netlist -> exit 64" $?
printf '.subckt t a b\nXQ1 a b foo\n.ends\n' > "$run/bad.sp"
tclsh "$flow/spice2cdl.tcl" "$run/bad.sp" "$run/bad.cdl" >/dev/null 2>&1; [ $? -eq 1 ]; step "spice2cdl.tcl unknown model -> exit 1" $?
PDK_ROOT=/nonexistent "$flow/drc.sh" "$gds" flowcell "$run/bad" 2>/dev/null | grep -q nokit; step "drc.sh without kit prints nokit" $?
PDK_ROOT=/nonexistent "$flow/lvs.sh" "$gds" x flowcell "$run/bad" >/dev/null 2>&1; [ $? -eq 3 ]; step "lvs.sh without kit -> exit 3" $?
(cd "$run" && EXTRACT_GDS=$gds EXTRACT_TOP=nocell EXTRACT_RUNDIR=$run/bad PDK=ihp-sg13g2 \
    magic -dnull -noconsole -rcfile "$rc_file" "$flow/extract.tcl" > "$run/bad_extract.log" 2>&1); r=$?
[ $r -eq 64 ] && grep -q "EXTRACT: ERROR cell 'nocell'" "$run/bad_extract.log"; step "extract.tcl wrong top cell -> exit 64" $?

echo "flowcell: $npass passed, $nfail failed"
echo "$npass passed, $nfail failed"
[ $nfail -eq 0 ]
