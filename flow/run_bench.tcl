#!/usr/bin/env tclsh
# run_bench.tcl BENCH NETLIST CORNER TEMP RUNDIR
# Fills a bench deck's @MOS@ @CAP@ @RES@ @NETLIST@ @TEMP@ fields, copies the
# kit's .spiceinit beside it, runs ngspice (one thread) in RUNDIR and writes
# RUNDIR/results.tsv from the deck's "RESULT name value" lines.
# Exit 0: every RESULT is a number.  1: a figure is missing or not a number
# (non-convergence counts here).  2: usage or tool error.  3: no kit (nokit).
# CORNER: tt | ss | ff (mos, cap and res corners together).
proc die {code msg} { puts stderr "run_bench: $msg"; exit $code }
if {[llength $argv] != 5} { die 2 "usage: run_bench.tcl BENCH NETLIST CORNER TEMP RUNDIR" }
lassign $argv bench netlist corner temp rundir
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
    puts "nokit: \$PDK_ROOT/ihp-sg13g2 not found"; exit 3
}
set kit $::env(PDK_ROOT)/ihp-sg13g2
foreach {f what} [list $bench bench $netlist netlist] {
    if {![file readable $f]} { die 2 "cannot read $what '$f'" }
}
set corners {tt {mos_tt cap_typ res_typ} ss {mos_ss cap_wcs res_wcs} ff {mos_ff cap_bcs res_bcs}}
if {![dict exists $corners $corner]} { die 2 "unknown corner '$corner' (tt ss ff)" }
if {![string is double -strict $temp]} { die 2 "temperature '$temp' is not a number" }
lassign [dict get $corners $corner] mos cap res
file mkdir $rundir
set f [open $bench]; set deck [read $f]; close $f
set deck [string map [list @MOS@ $mos @CAP@ $cap @RES@ $res @TEMP@ $temp \
    @NETLIST@ [file normalize $netlist]] $deck]
if {[regexp {@[A-Z_]+@} $deck m]} { die 2 "bench field $m not filled" }
set f [open $rundir/deck.sp w]; puts -nonewline $f $deck; close $f
file copy -force $kit/libs.tech/ngspice/.spiceinit $rundir/.spiceinit
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set rc [catch {exec sh -c "cd [list [file normalize $rundir]] && ngspice -b deck.sp > ngspice.log 2>&1"} err]
set f [open $rundir/ngspice.log]; set log [read $f]; close $f
set res {}
set bad 0
foreach line [split $log \n] {
    if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> k v]} {
        if {![string is double -strict $v]} { puts stderr "run_bench: $k = '$v' is not a number"; set bad 1; continue }
        lappend res $k $v
    }
}
set out [open $rundir/results.tsv w]
foreach {k v} $res { puts $out "$k\t$v" }
close $out
if {$rc} { puts stderr "run_bench: ngspice failed in $rundir: see ngspice.log" }
if {[llength $res] == 0} { die 1 "no RESULT lines from $bench (see $rundir/ngspice.log)" }
if {$bad} { exit 1 }
if {[regexp -nocase {(timestep too small|singular matrix|no convergence|iteration limit reached)} $log m]} {
    die 1 "ngspice reported '$m' in $rundir/ngspice.log"
}
foreach {k v} $res { puts [format "%-18s %s" $k $v] }
