# extract.tcl -- Magic parasitic (C) extraction of a GDS cell for re-simulation with ngspice.
# Run:  EXTRACT_GDS=x.gds EXTRACT_TOP=cell EXTRACT_RUNDIR=dir PDK=ihp-sg13g2 \
#         magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flow/extract.tcl
# Writes EXTRACT_RUNDIR/<top>_pex.spice (subckt <top>, devices as X... sg13_lv_nmos / rppd /
# cap_cmim calls of the kit models, parasitic C to ground/coupling). Hierarchical by default: one
# .subckt per generator cell, instantiated as X<name> with the instance names given by `identify`
# (Magic stores them as GDS property 61); devices inside are X0, X1... EXTRACT_FLAT=1: one flat
# subckt, devices X0..Xn (instance names lost). Optional EXTRACT_RC=1 also
# tries R+C extraction (flattened, extresist) into <top>_rc.spice (experimental).
# Prints "EXTRACT <top>: OK <file>" or "EXTRACT: ERROR ..."; exit 0 ok, 2 failure, 3 nokit, 64 usage.
proc ex_fail {code msg} {
    puts "EXTRACT: ERROR $msg"
    # flush, then leave Magic with the code (quit would exit 0)
    flush stdout
    exit $code
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts "nokit"; flush stdout; exit 3
}
if {[tech name] ne "ihp-sg13g2"} {
    ex_fail 2 "technology is \"[tech name]\" (technology \"minimum\" = rcfile not loaded): run with -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
}
foreach v {EXTRACT_GDS EXTRACT_TOP EXTRACT_RUNDIR} {
    if {![info exists env($v)] || $env($v) eq ""} {
        ex_fail 64 "usage: EXTRACT_GDS=file.gds EXTRACT_TOP=cell EXTRACT_RUNDIR=dir magic -dnull -noconsole -rcfile ... extract.tcl ($v not set)"
    }
}
set gds [file normalize $env(EXTRACT_GDS)]
set top $env(EXTRACT_TOP)
set rundir [file normalize $env(EXTRACT_RUNDIR)]
if {![file readable $gds]} {ex_fail 64 "GDS file '$gds' not found"}
file mkdir $rundir
cd $rundir
foreach f [glob -nocomplain *.ext *.mag *.sim *.nodes *.res.ext] {file delete $f}
if {[catch {
    gds readonly true
    gds read $gds
} e]} {ex_fail 2 "gds read failed: $e"}
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    ex_fail 64 "cell '$top' not in $gds (top cells: [cellname list topcells])"
}
load $top -silent
select top cell
if {[catch {
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
    if {[info exists env(EXTRACT_FLAT)] && $env(EXTRACT_FLAT) eq "1"} {ext2spice hierarchy off}
    ext2spice -o ${top}_pex.spice
} e]} {ex_fail 2 "extraction failed: $e"}
set out [file join $rundir ${top}_pex.spice]
if {![file exists $out] || [file size $out] == 0} {ex_fail 2 "no netlist written ($out)"}
puts "EXTRACT $top: OK $out"

if {[info exists env(EXTRACT_RC)] && $env(EXTRACT_RC) eq "1"} {
    if {[catch {
        flatten -dotoplabels ${top}_flat
        load ${top}_flat -silent
        select top cell
        extract style ngspice()
        extract do capacitance
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice subcircuit top on
        ext2spice extresist on
        ext2spice -o ${top}_rc_raw.spice
    } e]} {
        puts "EXTRACT_RC $top: FAILED $e"
    } else {
        # strip the " **FLOATING" markers, rename the flat subckt back to the cell name
        set fh [open ${top}_rc_raw.spice]; set t [read $fh]; close $fh
        regsub -all { \*\*FLOATING} $t {} t
        regsub -all "${top}_flat" $t $top t
        set fh [open ${top}_rc.spice w]; puts -nonewline $fh $t; close $fh
        puts "EXTRACT_RC $top: OK [file join $rundir ${top}_rc.spice]"
    }
}
quit -noprompt
