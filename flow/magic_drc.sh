#!/usr/bin/env bash
# magic_drc.sh GDS TOPCELL RUNDIR -- Magic's full DRC (drc style drc(full), the kit's Magic tech) of
# TOPCELL read from GDS: the second DRC deck beside the kit's KLayout deck (flow/drc.sh).
# Prints "MAGIC_DRC TOPCELL: N violations (B boxes listed, R regions)" and "  RULE: COUNT" per violated
# rule (RULE is the rule name in Magic's text, e.g. M3.e). N is Magic's `drc list count total` (the figure
# the layout scripts print in the session that drew the layout); COUNT counts the error boxes that
# `drc listall why` gives for the rule (B in all; it can differ from N by a box or two); a region is a
# set of touching boxes of one rule (Magic cuts one error into several boxes).
# RUNDIR/magic_drc.log is Magic's log, RUNDIR/magic_drc.rpt every error box with its rule text.
# Exit: 0 clean, 1 violations, 2 tool failure, 3 no kit (prints nokit), 64 bad usage / bad input
# (missing GDS, no cell TOPCELL in it: one line naming the file and the cell).
set -u
usage() { echo "usage: $0 GDS TOPCELL RUNDIR" >&2; exit 64; }
[ $# -eq 3 ] || usage
gds=$1; top=$2; rundir=$3
here=$(cd "$(dirname "$0")" && pwd)
kit=${PDK_ROOT:-}/ihp-sg13g2
rc_file=$kit/libs.tech/magic/ihp-sg13g2.magicrc
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$kit" ] || [ ! -f "$rc_file" ]; then
    echo "nokit"; echo "ERROR: \$PDK_ROOT/ihp-sg13g2 (Magic rcfile) not found (PDK_ROOT='${PDK_ROOT:-}')" >&2; exit 3
fi
[ -f "$gds" ] || { echo "ERROR: GDS file '$gds' not found (magic_drc.sh, cell '$top')"; exit 64; }
mkdir -p "$rundir" || { echo "ERROR: cannot create run dir '$rundir'"; exit 2; }
gds_abs=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
rm -f "$rundir/magic_drc.rpt" "$rundir/magic_drc.log"
(cd "$rundir" && MAGIC_DRC_GDS=$gds_abs MAGIC_DRC_TOP=$top \
    magic -dnull -noconsole -rcfile "$rc_file" "$here/magic_drc.tcl" > magic_drc.log 2>&1 < /dev/null)
rc=$?
log=$rundir/magic_drc.log
if grep -q '^MAGIC_DRC_NOCELL' "$log"; then
    echo "ERROR: cell '$top' not in $gds (magic_drc.sh)"; exit 64
fi
if grep -q 'technology "minimum"' "$log"; then echo "MAGIC_DRC $top: TOOL FAILURE (Magic ran with technology minimum; see $log)"; exit 2; fi
res=$(grep '^MAGIC_DRC_RESULT ' "$log")
if [ $rc -ne 0 ] || [ -z "$res" ] || grep -q '^MAGIC_DRC_ERROR' "$log"; then
    echo "MAGIC_DRC $top: TOOL FAILURE (magic exit $rc; $(grep -m1 '^MAGIC_DRC_ERROR' "$log" | cut -d' ' -f2-); see $log)"
    exit 2
fi
read -r _ nreg ntile ntotal <<< "$res"
# Magic's own count (tiles) and the listed boxes must agree on clean / not clean
if { [ "$ntile" -eq 0 ] && [ "$ntotal" -ne 0 ]; } || { [ "$ntile" -ne 0 ] && [ "$ntotal" -eq 0 ]; }; then
    echo "MAGIC_DRC $top: TOOL FAILURE (drc count total $ntotal but $ntile listed error boxes; see $log)"; exit 2
fi
echo "MAGIC_DRC $top: $ntotal violations ($ntile boxes listed, $nreg regions)"
# rule name: first word of the last parenthesised group of Magic's text ("... (V3.c1 - V3.c)" -> V3.c1)
grep '^MAGIC_DRC_RULE ' "$log" | awk '{
    n = $3; t = $0; sub(/^MAGIC_DRC_RULE [0-9]+ [0-9]+ /, "", t)
    r = t; if (match(t, /\([^()]*\)[^()]*$/)) { r = substr(t, RSTART+1); sub(/\).*$/, "", r) } else r = t
    sub(/^ +/, "", r); sub(/ .*$/, "", r); if (r == "") r = "unnamed"; cnt[r] += n } END { for (r in cnt) print "  " r ": " cnt[r] }' | sort
fix=$(awk '/^MAGIC_DRC_MIMFIX/{print $2}' "$log")
[ "${fix:-0}" -gt 0 ] && echo "  (cap_cmim top plates read back: $fix TopMetal1-over-MIM boxes restored to the MIM contact; see flow/magic_drc.tcl)" >&2
[ "$ntile" -eq 0 ] && exit 0 || exit 1
