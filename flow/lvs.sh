#!/usr/bin/env bash
# lvs.sh GDS CDL TOPCELL RUNDIR -- KLayout LVS of the IHP SG13G2 kit (run_lvs.py), run twice: in the
# deck's default mode, flat (the whole layout flattened: an integrator's flat run of the block), and in
# deep mode (hierarchical); both must match. Each verdict is read by flow/lvsdb_check.py (run_lvs.py
# exits 0 on a mismatch) from the .lvsdb's cross-reference, the database's log entries (port mismatch
# = pin swap) and run_lvs.py's Status. CDL must be in reference form (M/C/R lines: see
# flow/spice2cdl.tcl).
# Prints per mode "LVS TOPCELL (flat): match|MISMATCH" (then the offending items), the same for deep,
# then "LVS TOPCELL: match (flat and deep)" or "LVS TOPCELL: MISMATCH (...)".
# Output: RUNDIR/flat and RUNDIR/deep (lvs.log, the .lvsdb, the extracted netlist).
# Exit: 0 both match, 1 a mismatch (no tool failure), 2 tool failure / no lvsdb in either mode,
# 3 no kit (prints nokit), 64 bad usage/input.
set -u
usage() { echo "usage: $0 GDS CDL TOPCELL RUNDIR" >&2; exit 64; }
[ $# -eq 4 ] || usage
gds=$1; cdl=$2; top=$3; rundir=$4
here=$(cd "$(dirname "$0")" && pwd)
modes="flat deep"
# results of an earlier call must not stand for this one (bad input below leaves nothing behind)
for m in $modes; do
    [ -d "$rundir/$m" ] && rm -f "$rundir/$m"/*.lvsdb "$rundir/$m"/lvs.log "$rundir/$m"/lvs_run_*.log "$rundir/$m"/*_extracted.cir
done
. "$here/kl_common.sh"
kl_prepare lvs/run_lvs.py "$gds" "$top"
[ -f "$cdl" ] || { echo "ERROR: netlist '$cdl' not found" >&2; exit 64; }
[ -r "$cdl" ] || { echo "ERROR: netlist '$cdl' not readable" >&2; exit 64; }
if ! grep -qiE "^\s*\.subckt\s+$top(\s|$)" "$cdl"; then
    echo "ERROR: netlist '$cdl' has no .subckt $top" >&2; exit 64
fi
if grep -qiE "^\s*x\S*\s.*\s(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)(\s|$)" "$cdl"; then
    echo "ERROR: '$cdl' has X instances of kit devices: the KLayout LVS reads them as empty; convert with flow/spice2cdl.tcl" >&2; exit 64
fi
mkdir -p "$rundir" || { echo "ERROR: cannot create run dir '$rundir'" >&2; exit 2; }
abs() { echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
gds_abs=$(abs "$gds"); cdl_abs=$(abs "$cdl"); run_abs=$(abs "$rundir")
worst=0; said=""
for m in $modes; do
    d=$run_abs/$m
    mkdir -p "$d" || { echo "ERROR: cannot create run dir '$d'" >&2; exit 2; }
    db="$d/$(basename "${gds%.*}").lvsdb"
    rm -f "$db"
    "$py" "$deck" --layout="$gds_abs" --netlist="$cdl_abs" --topcell="$top" --run_dir="$d" \
        --run_mode=$m > "$d/lvs.log" 2>&1
    rc=$?
    if [ ! -f "$db" ]; then
        echo "LVS $top ($m): TOOL FAILURE (run_lvs.py exit $rc, no $db; see $d/lvs.log)"
        tail -5 "$d/lvs.log" >&2
        r=2
    else
        "$py" "$here/lvsdb_check.py" "$db" "$top" "$d/lvs.log" | sed "1s/^LVS $top: /LVS $top ($m): /"
        r=${PIPESTATUS[0]}
    fi
    case $r in 0) v=match;; 1) v=mismatch;; *) v="tool failure (exit $r)"; r=2;; esac
    said="$said${said:+, }$m: $v"
    [ $r -gt $worst ] && worst=$r
done
case $worst in
    0) echo "LVS $top: match (flat and deep)" ;;
    1) echo "LVS $top: MISMATCH ($said)" ;;
    *) echo "LVS $top: TOOL FAILURE ($said)" ;;
esac
exit $worst
