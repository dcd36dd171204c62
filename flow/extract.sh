#!/usr/bin/env bash
# extract.sh GDS TOPCELL RUNDIR -- Magic parasitic-C extraction (flat: one subckt, device lines
# that ngspice simulates with the kit's corner libraries) into RUNDIR/TOPCELL_pex.spice.
# Exit 0 ok; 2 failure; 3 nokit; 64 usage.
set -u
[ $# -eq 3 ] || { echo "usage: $0 GDS TOPCELL RUNDIR" >&2; exit 64; }
here=$(cd "$(dirname "$0")" && pwd)
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit"; exit 3; fi
mkdir -p "$3"
EXTRACT_GDS=$1 EXTRACT_TOP=$2 EXTRACT_RUNDIR=$3 EXTRACT_FLAT=1 PDK=ihp-sg13g2 \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
  "$here/extract.tcl" > "$3/extract.log" 2>&1 < /dev/null
rc=$?
grep -q "^EXTRACT $2: OK" "$3/extract.log" && [ $rc -eq 0 ] || { tail -5 "$3/extract.log"; echo "extract $2: FAILED (see $3/extract.log)"; exit 2; }
n=$(grep -ciE '^X.* (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)( |$)' "$3/$2_pex.spice")
c=$(grep -ciE '^C' "$3/$2_pex.spice")
echo "extract $2: $n devices, $c parasitic capacitors -> $3/$2_pex.spice"
