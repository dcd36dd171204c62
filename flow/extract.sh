#!/usr/bin/env bash
# extract.sh GDS TOPCELL RUNDIR [MODE [SCHEMATIC]] -- Magic extraction for re-simulation (flat: one
# subckt, device lines that ngspice simulates with the kit's corner libraries).
#   MODE pex (default): parasitic C only                      -> RUNDIR/TOPCELL_pex.spice
#   MODE rc: parasitic R and C (flow/extract.tcl mode rc, then flow/rc_fix.tcl fix: ground C set to
#        the C-only extraction's substrate C, rppd head resistance removed, deterministic form; device
#        counts against SCHEMATIC, rppd and cap_cmim checks, summary) -> RUNDIR/TOPCELL_rc.spice
# Magic runs with address-space randomisation off (setarch -R, where the system allows it): its
# floating-point sums then come out in one order and the same GDS gives a byte-identical netlist.
# Post-layout benches need `.option rshunt=1e12` (the rppd body nodes are left floating).
# Exit 0 ok; 1 a check failed (rc); 2 failure; 3 nokit; 64 usage or bad input (e.g. no such cell).
set -u
usage() { echo "usage: $0 GDS TOPCELL RUNDIR [pex | rc SCHEMATIC]" >&2; exit 64; }
[ $# -ge 3 ] && [ $# -le 5 ] || usage
gds=$1; top=$2; rundir=$3; mode=${4:-pex}; sch=${5:-}
here=$(cd "$(dirname "$0")" && pwd)
case $mode in pex|rc) [ -d "$rundir" ] && rm -f "$rundir/${top}_${mode}.spice" ;; esac
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then echo "nokit"; exit 3; fi
case $mode in
    pex) [ $# -le 4 ] || usage ;;
    rc)  [ -n "$sch" ] || { echo "extract $top: mode rc needs the schematic netlist (device counts, pins)" >&2; exit 64; }
         [ -f "$sch" ] || { echo "extract $top: schematic netlist '$sch' not found" >&2; exit 64; } ;;
    *)   echo "extract $top: mode '$mode' is not pex or rc" >&2; exit 64 ;;
esac
[ -f "$gds" ] || { echo "extract $top: GDS file '$gds' not found" >&2; exit 64; }
mkdir -p "$rundir"
# results of an earlier call must not stand for this one (bad input above left none either)
rm -f "$rundir/${top}_${mode}.spice" "$rundir/extract.log" "$rundir/rc_fix.log"
norand=""
if command -v setarch > /dev/null && setarch "$(uname -m)" -R true 2> /dev/null; then norand="setarch $(uname -m) -R"; fi
command -v magic > /dev/null || { echo "extract $top: magic not found in PATH" >&2; exit 2; }
# Magic runs in a scratch folder of fixed name length, on a copy of the GDS, with a fixed environment:
# with address randomisation off, its memory layout (hash-table order, summation order) is then the
# same whatever run folder or shell calls it.
work=$(mktemp -d /tmp/magicx.XXXXXXXX) || { echo "extract $top: cannot create a scratch folder in /tmp" >&2; exit 2; }
trap 'rm -rf "$work"' EXIT
cp "$gds" "$work/in.gds" && cp "$here/extract.tcl" "$work/extract.tcl" || { echo "extract $top: cannot copy '$gds' to $work" >&2; exit 2; }
(cd "$work" && env -i PATH="$(dirname "$(command -v magic)"):/usr/bin:/bin" HOME="$work" PDK_ROOT="$PDK_ROOT" PDK=ihp-sg13g2 \
  EXTRACT_GDS=in.gds EXTRACT_TOP="$top" EXTRACT_RUNDIR=out EXTRACT_MODE="$mode" EXTRACT_FLAT=1 \
  $norand magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
  extract.tcl > "$work/extract.log" 2>&1 < /dev/null)
rc=$?
# the log names the GDS as given
sed "s#in\.gds#$gds#g" "$work/extract.log" > "$rundir/extract.log"
if [ -d "$work/out" ]; then
    rm -f "$rundir"/*.ext "$rundir"/cal_*.spice "$rundir/${top}_rc_raw.spice" "$rundir/${top}_rc_c.spice" "$rundir/${top}_rc_cal.tsv"
    cp "$work"/out/* "$rundir"/ 2> /dev/null
fi
if ! grep -q "^EXTRACT $top: OK" "$rundir/extract.log" || [ $rc -ne 0 ]; then
    if grep -q "^EXTRACT: ERROR" "$rundir/extract.log"; then grep -m1 "^EXTRACT: ERROR" "$rundir/extract.log"; else tail -5 "$rundir/extract.log"; fi
    echo "extract $top: FAILED (see $rundir/extract.log)"
    [ $rc -eq 64 ] && exit 64
    exit 2
fi
[ -z "$norand" ] && echo "extract $top: NOTE setarch -R unavailable: Magic's C sums may differ in the last digit between runs"
if [ "$mode" = pex ]; then
    n=$(grep -ciE '^X.* (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)( |$)' "$rundir/${top}_pex.spice")
    c=$(grep -ciE '^C' "$rundir/${top}_pex.spice")
    echo "extract $top: $n devices, $c parasitic capacitors -> $rundir/${top}_pex.spice"
    exit 0
fi
tclsh "$here/rc_fix.tcl" fix "$rundir" "$top" "$sch" > "$rundir/rc_fix.log" 2>&1
rc=$?
grep -E "^(EXTRACT: ERROR|RC_FIX (summary|net|devices|rppd head|C:)|nokit)" "$rundir/rc_fix.log"
if [ $rc -ne 0 ]; then
    rm -f "$rundir/${top}_rc.spice"
    echo "extract $top: FAILED (see $rundir/rc_fix.log)"
    [ $rc -eq 3 ] && exit 3
    [ $rc -eq 64 ] && exit 64
    [ $rc -eq 1 ] && exit 1
    exit 2
fi
echo "extract $top: R+C -> $rundir/${top}_rc.spice"
