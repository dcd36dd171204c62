#!/usr/bin/env bash
# drc.sh [--mp=N] GDS TOPCELL RUNDIR -- KLayout sign-off DRC of the IHP SG13G2 kit (main + maximal decks,
# flat, no density), violations counted from RUNDIR/*.lyrdb (not from run_drc.py's exit code).
# Prints "DRC TOPCELL: N violations" and "  RULE: COUNT" per violated rule.
# Exit: 0 clean, 1 violations, 2 tool failure / no lyrdb, 3 no kit (prints nokit), 64 bad usage/input.
# --mp=N: run_drc.py's worker count (default $DRC_MP, else 2): your share of the cores.
set -u
usage() { echo "usage: $0 [--mp=N] GDS TOPCELL RUNDIR" >&2; exit 64; }
mp=${DRC_MP:-2}
case "${1:-}" in --mp=*) mp=${1#--mp=}; shift ;; esac
[[ "$mp" =~ ^[1-9][0-9]*$ ]] || usage
[ $# -eq 3 ] || usage
gds=$1; top=$2; rundir=$3
here=$(cd "$(dirname "$0")" && pwd)
. "$here/kl_common.sh"
kl_prepare drc/run_drc.py "$gds" "$top"
mkdir -p "$rundir" || { echo "ERROR: cannot create run dir '$rundir'" >&2; exit 2; }
rm -f "$rundir"/*.lyrdb
gds_abs=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
# --density_thr=1: run_drc.py hands it to the deck as its thread count (default: every core of the machine,
# whatever share this run has: on 2 shared cores 2 workers x 8 threads ran the flow cell's DRC 5x slower);
# the --mp workers are the parallelism
"$py" "$deck" --path="$gds_abs" --topcell="$top" --run_dir="$rundir" --no_density --run_mode=flat --mp="$mp" \
    --density_thr=1 > "$rundir/drc.log" 2>&1
rc=$?
shopt -s nullglob
dbs=("$rundir"/*.lyrdb)
if [ ${#dbs[@]} -eq 0 ]; then
    echo "DRC $top: TOOL FAILURE (run_drc.py exit $rc, no .lyrdb in $rundir; see $rundir/drc.log)"
    tail -5 "$rundir/drc.log" >&2
    exit 2
fi
out=$("$py" "$here/kl_util.py" lyrdb "${dbs[@]}") || { echo "DRC $top: TOOL FAILURE (cannot read lyrdb)"; exit 2; }
n=$(echo "$out" | awk '/^TOTAL/{print $2}')
echo "DRC $top: $n violations"
echo "$out" | awk '!/^TOTAL/{print "  " $1 ": " $2}'
if [ "$n" -eq 0 ] && [ $rc -ne 0 ]; then
    echo "DRC $top: run_drc.py exited $rc with an empty report: treated as TOOL FAILURE (see $rundir/drc.log)"
    exit 2
fi
[ "$n" -eq 0 ] && exit 0 || exit 1
