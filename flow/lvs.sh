#!/usr/bin/env bash
# lvs.sh GDS CDL TOPCELL RUNDIR -- KLayout LVS of the IHP SG13G2 kit (run_lvs.py, deep mode);
# the verdict is read by flow/lvsdb_check.py (run_lvs.py exits 0 on a mismatch) from the .lvsdb's
# cross-reference, the database's log entries (port mismatch = pin swap) and run_lvs.py's Status.
# CDL must be in reference form (M/C/R lines: see flow/spice2cdl.tcl).
# Prints "LVS TOPCELL: match" or "LVS TOPCELL: MISMATCH" plus the offending items.
# Exit: 0 clean match, 1 mismatch, 2 tool failure / no lvsdb, 3 no kit (prints nokit), 64 bad usage/input.
set -u
usage() { echo "usage: $0 GDS CDL TOPCELL RUNDIR" >&2; exit 64; }
[ $# -eq 4 ] || usage
gds=$1; cdl=$2; top=$3; rundir=$4
here=$(cd "$(dirname "$0")" && pwd)
# results of an earlier call must not stand for this one (bad input below leaves nothing behind)
[ -d "$rundir" ] && rm -f "$rundir"/*.lvsdb "$rundir"/lvs.log "$rundir"/lvs_run_*.log "$rundir"/*_extracted.cir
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
db="$run_abs/$(basename "${gds%.*}").lvsdb"
rm -f "$db"
"$py" "$deck" --layout="$gds_abs" --netlist="$cdl_abs" --topcell="$top" --run_dir="$run_abs" \
    --run_mode=deep > "$run_abs/lvs.log" 2>&1
rc=$?
if [ ! -f "$db" ]; then
    echo "LVS $top: TOOL FAILURE (run_lvs.py exit $rc, no $db; see $run_abs/lvs.log)"
    tail -5 "$run_abs/lvs.log" >&2
    exit 2
fi
"$py" "$here/lvsdb_check.py" "$db" "$top" "$run_abs/lvs.log"
