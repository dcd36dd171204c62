#!/usr/bin/env bash
# lvs_netgen.sh GDS SCHEMATIC TOPCELL RUNDIR -- second LVS: Magic extraction (flow/extract.tcl in
# mode lvs: `extract style ngspice()`, no parasitics, `ext2spice lvs`, flat) against the schematic in simulation form (X
# instances of the kit's models, e.g. ota/ota.spice, used as is) with netgen and the kit's setup
# $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl (used where it lies).
# netgen exits 0 whatever it finds: flow/lvs_netgen_check.tcl reads its report (final result,
# property errors, pin tables) and counts MOS fingers per (model, L) on both sides.
# Prints "LVS-netgen TOPCELL: match" or "LVS-netgen TOPCELL: MISMATCH" plus the reasons.
# Output in RUNDIR: magic/ (extraction), TOPCELL_lay.spice, netgen.out, netgen.json, netgen.log.
# Exit: 0 match, 1 mismatch, 2 tool failure, 3 no kit (prints nokit), 64 bad usage/input.
set -u
usage() { echo "usage: $0 GDS SCHEMATIC TOPCELL RUNDIR" >&2; exit 64; }
[ $# -eq 4 ] || usage
gds=$1; sch=$2; top=$3; rundir=$4
here=$(cd "$(dirname "$0")" && pwd)
# results of an earlier call must not stand for this one (bad input below leaves nothing behind)
[ -d "$rundir" ] && rm -rf "$rundir/magic" "$rundir/magic.log" "$rundir"/netgen.out "$rundir"/netgen.json "$rundir"/netgen.log "$rundir"/*_lay.spice
kit=${PDK_ROOT:-}/ihp-sg13g2
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$kit" ]; then echo "nokit"; echo "ERROR: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT='${PDK_ROOT:-}')" >&2; exit 3; fi
setup=$kit/libs.tech/netgen/ihp-sg13g2_setup.tcl
rc_magic=$kit/libs.tech/magic/ihp-sg13g2.magicrc
for f in "$setup" "$rc_magic"; do [ -f "$f" ] || { echo "nokit"; echo "ERROR: $f missing" >&2; exit 3; }; done
for t in magic netgen tclsh; do command -v $t > /dev/null || { echo "ERROR: $t not found in PATH" >&2; exit 2; }; done
# ---- input checks (one line each, naming the file and the fault)
[ -f "$gds" ] || { echo "ERROR: GDS file '$gds' not found" >&2; exit 64; }
[ -f "$sch" ] || { echo "ERROR: schematic netlist '$sch' not found" >&2; exit 64; }
[ -r "$sch" ] || { echo "ERROR: schematic netlist '$sch' not readable" >&2; exit 64; }
grep -qiE "^\s*\.subckt\s+$top(\s|$)" "$sch" || { echo "ERROR: schematic netlist '$sch' has no .subckt $top" >&2; exit 64; }
if grep -qiE "^\s*[mcr]\S*\s.*\s(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)(\s|$)" "$sch"; then
    echo "ERROR: '$sch' has M/C/R lines of kit devices (KLayout reference form): netgen compares the simulation form (X instances, e.g. ota/ota.spice)" >&2; exit 64
fi
mkdir -p "$rundir" || { echo "ERROR: cannot create run dir '$rundir'" >&2; exit 2; }
abs() { echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
gds_abs=$(abs "$gds"); sch_abs=$(abs "$sch"); run_abs=$(abs "$rundir")
# ---- extraction
EXTRACT_GDS=$gds_abs EXTRACT_TOP=$top EXTRACT_RUNDIR=$run_abs/magic EXTRACT_MODE=lvs PDK=ihp-sg13g2 \
    magic -dnull -noconsole -rcfile "$rc_magic" "$here/extract.tcl" > "$run_abs/magic.log" 2>&1 < /dev/null
rc=$?
if [ $rc -eq 64 ] || grep -q "^EXTRACT: ERROR cell .* not in" "$run_abs/magic.log"; then
    msg=$(grep -m1 "^EXTRACT: ERROR" "$run_abs/magic.log" | sed 's/^EXTRACT: ERROR //')
    echo "ERROR: ${msg:-$gds: extraction input rejected (see $run_abs/magic.log)}" >&2
    rm -rf "$run_abs/magic" "$run_abs/magic.log"; exit 64
fi
lay=$run_abs/magic/${top}_lvs.spice
if [ $rc -ne 0 ] || ! grep -q "^EXTRACT $top: OK" "$run_abs/magic.log" || [ ! -s "$lay" ]; then
    tail -5 "$run_abs/magic.log" >&2
    echo "LVS-netgen $top: TOOL FAILURE (Magic extraction exit $rc; see $run_abs/magic.log)"; exit 2
fi
if grep -q 'technology "minimum"' "$run_abs/magic.log"; then
    echo "LVS-netgen $top: TOOL FAILURE (Magic ran with tech minimum: rcfile not loaded)"; exit 2
fi
cp "$lay" "$run_abs/${top}_lay.spice"
# ---- comparison
(cd "$run_abs" && netgen -batch lvs "${top}_lay.spice $top" "$sch_abs $top" "$setup" netgen.out -json \
    > netgen.log 2>&1 < /dev/null)
rc=$?
if [ $rc -ne 0 ] || [ ! -s "$run_abs/netgen.out" ]; then
    tail -5 "$run_abs/netgen.log" >&2
    echo "LVS-netgen $top: TOOL FAILURE (netgen exit $rc, report $run_abs/netgen.out missing or empty)"; exit 2
fi
tclsh "$here/lvs_netgen_check.tcl" "$run_abs/netgen.out" "$top" "$run_abs/${top}_lay.spice" "$sch_abs"
