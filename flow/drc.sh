#!/usr/bin/env bash
# drc.sh GDS TOPCELL RUNDIR -- KLayout sign-off DRC of the IHP SG13G2 kit (main + maximal decks,
# flat, no density), violations counted from RUNDIR/*.lyrdb (not from run_drc.py's exit code).
# Prints "DRC TOPCELL: N violations" and "  RULE: COUNT" per violated rule.
# Exit: 0 clean, 1 violations, 2 tool failure / no lyrdb, 3 no kit (prints nokit), 64 bad usage/input.
set -u
usage() { echo "usage: $0 GDS TOPCELL RUNDIR" >&2; exit 64; }
[ $# -eq 3 ] || usage
gds=$1; top=$2; rundir=$3
here=$(cd "$(dirname "$0")" && pwd)
kit=${PDK_ROOT:-}/ihp-sg13g2
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$kit" ]; then echo "nokit"; echo "ERROR: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT='${PDK_ROOT:-}')" >&2; exit 3; fi
py=${PYTHON_EXE:-python3}
deck=$kit/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$deck" ] || { echo "nokit"; echo "ERROR: $deck missing" >&2; exit 3; }
[ -f "$gds" ] || { echo "ERROR: GDS file '$gds' not found" >&2; exit 64; }
"$py" "$here/kl_util.py" cells "$gds" "$top" || { echo "ERROR: wrong top cell '$top' for $gds" >&2; exit 64; }
mkdir -p "$rundir" || { echo "ERROR: cannot create run dir '$rundir'" >&2; exit 2; }
rm -f "$rundir"/*.lyrdb
gds_abs=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
"$py" "$deck" --path="$gds_abs" --topcell="$top" --run_dir="$rundir" --no_density --run_mode=flat \
    > "$rundir/drc.log" 2>&1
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
