#!/usr/bin/env tclsh
# run_bench.tcl BENCH NETLIST CORNER TEMP RUNDIR [NAME=VALUE ...]
# Fills a bench deck's @MOS@ @CAP@ @RES@ @NETLIST@ @TEMP@ @FLOW@ (this folder, for a deck's post-
# processor run by ngspice's shell command) fields, copies the
# kit's .spiceinit beside it, runs ngspice (one thread) in RUNDIR and writes
# RUNDIR/results.tsv from the deck's "RESULT name value" lines.
# Exit 0: every RESULT is a finite number, printed once.  1: a figure is missing, malformed or
# not a finite number, or ngspice failed or did not converge (RUNDIR/results.failed.tsv then
# holds what it printed; no results.tsv is left).  2: usage or tool error.  3: no kit (nokit).
# CORNER: a name of spec/corners.tsv (tt | ss | ff: its mos, cap and res sections) or a triple
# MOS.CAP.RES of the kit's sections, e.g. sf.bcs.wcs (mos_sf of cornerMOSlv.lib, cap_bcs of
# cornerCAP.lib, res_wcs of cornerRES.lib).
# Bench parameters: a deck declares each one in a header line
#   * PARAM NAME TYPE LO HI DEFAULT what it is
# TYPE int | real (one value) or ints | reals (a comma-separated list, at least one value); every
# value must lie in LO..HI. NAME=VALUE on the command line overrides DEFAULT; the deck's @NAME@
# field gets the value (a list: each value in parentheses, blanks between: for compose V values). A value that is not of its type or
# lies outside LO..HI, or a NAME the deck does not declare, stops the run (exit 2) with a message
# naming the parameter and the value. A deck that finds a stimulus it cannot run prints a line
# "ERROR: ..." (e.g. a residue step whose input lies outside the full scale): the run fails (exit 1)
# and the line is printed.
proc die {code msg} { puts stderr "run_bench: $msg"; exit $code }
if {[llength $argv] < 5} { die 2 "usage: run_bench.tcl BENCH NETLIST CORNER TEMP RUNDIR [NAME=VALUE ...]" }
lassign $argv bench netlist corner temp rundir
set overrides [lrange $argv 5 end]
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
    puts "nokit: \$PDK_ROOT/ihp-sg13g2 not found"; exit 3
}
set kit $::env(PDK_ROOT)/ihp-sg13g2
foreach {f what} [list $bench bench $netlist netlist] {
    if {![file readable $f]} { die 2 "cannot read $what '$f'" }
}
# named corners: spec/corners.tsv (name mos cap res temp why)
set corners {}
set ctab [file join [file dirname [file normalize [info script]]] .. spec corners.tsv]
if {![file readable $ctab]} { die 2 "cannot read the corner table $ctab" }
set f [open $ctab]
foreach line [split [read $f] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set r [split $line \t]
    if {[llength $r] != 6} { die 2 "$ctab: expected 6 tab-separated fields: '$line'" }
    lassign $r n m c rr
    if {[dict exists $corners $n] && [dict get $corners $n] ne [list $m $c $rr]} { die 2 "$ctab: corner '$n' maps to two section sets" }
    dict set corners $n [list $m $c $rr]
}
close $f
if {[dict exists $corners $corner]} {
    lassign [dict get $corners $corner] mos cap res
} elseif {[regexp {^(tt|ss|ff|sf|fs)\.(typ|bcs|wcs)\.(typ|bcs|wcs)$} $corner -> m c r]} {
    lassign [list mos_$m cap_$c res_$r] mos cap res
} else {
    die 2 "unknown corner '$corner' (tt ss ff, or MOS.CAP.RES with MOS in tt ss ff sf fs, CAP and RES in typ bcs wcs)"
}
if {![string is double -strict $temp] || $temp < -60 || $temp > 175} { die 2 "temperature '$temp' is not a number in -60..175 C" }
file mkdir $rundir
file delete -force $rundir/results.tsv $rundir/results.failed.tsv
set f [open $bench]; set deck [read $f]; close $f
# declared parameters: NAME -> {type lo hi default what}
set decl [dict create]
foreach line [split $deck \n] {
    if {![regexp {^\*\s*PARAM\s+(.*)$} $line -> rest]} continue
    if {![regexp {^([A-Z][A-Z0-9_]*)\s+(int|real|ints|reals)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$} $rest -> n ty lo hi df what]} {
        die 2 "$bench: malformed PARAM line '$line' (* PARAM NAME int|real|ints|reals LO HI DEFAULT what)"
    }
    dict set decl $n [list $ty $lo $hi $df $what]
}
# check one parameter value against its declaration; returns the value for the deck
proc param_value {n v} {
    lassign [dict get $::decl $n] ty lo hi df what
    # (if, not expr ?: -- expr would read a value "nan" as a number and fail)
    if {$ty in {ints reals}} { set vals [split $v ,] } else { set vals [list $v] }
    if {[llength $vals] == 0 || ($ty in {int real} && [string first , $v] >= 0)} {
        die 2 "$n = '$v': expected [expr {$ty in {ints reals} ? {a comma-separated list} : {one value}}] ($what)"
    }
    foreach x $vals {
        set x [string trim $x]
        set isint [regexp {^[+-]?[0-9]+$} $x]
        set isreal [expr {[regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $x]}]
        if {($ty in {int ints} && !$isint) || ($ty in {real reals} && !$isreal)} {
            die 2 "$n = '$v': '$x' is not [expr {$ty in {int ints} ? {an integer} : {a number}}] ($what)"
        }
        if {$x < $lo || $x > $hi} { die 2 "$n = '$v': $x is outside $lo..$hi ($what)" }
    }
    if {$ty in {int real}} { return [string trim $v] }
    # a list: each value in parentheses, so that ngspice's "compose V values ..." does not read
    # "0.5 -0.5" as one difference
    return [join [lmap x $vals {format (%s) [string trim $x]}] " "]
}
set pmap {}
set given [dict create]
foreach o $overrides {
    if {![regexp {^([A-Z][A-Z0-9_]*)=(.*)$} $o -> n v]} { die 2 "bench parameter '$o' is not NAME=VALUE" }
    if {![dict exists $decl $n]} { die 2 "$bench declares no parameter $n (it has: [lsort [dict keys $decl]])" }
    dict set given $n $v
}
dict for {n d} $decl {
    if {[dict exists $given $n]} { set v [dict get $given $n] } else { set v [lindex $d 3] }
    lappend pmap @$n@ [param_value $n $v]
}
set deck [string map [list @MOS@ $mos @CAP@ $cap @RES@ $res @TEMP@ $temp \
    @NETLIST@ [file normalize $netlist] @FLOW@ [file dirname [file normalize [info script]]]] $deck]
set deck [string map $pmap $deck]
if {[regexp {@[A-Z_]+@} $deck m]} { die 2 "bench field $m not filled" }
set f [open $rundir/deck.sp w]; puts -nonewline $f $deck; close $f
file copy -force $kit/libs.tech/ngspice/.spiceinit $rundir/.spiceinit
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set t0 [clock milliseconds]
set rc [catch {exec sh -c "cd [list [file normalize $rundir]] && ngspice -b deck.sp > ngspice.log 2>&1"} err]
# wall time of the ngspice run (seconds), for the benchmark of where CI's time goes (measured, never asserted)
set f [open $rundir/wall_s.txt w]; puts $f [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]; close $f
set f [open $rundir/ngspice.log]; set log [read $f]; close $f
set res {}
set bad 0
foreach line [split $log \n] {
    if {[regexp {^ERROR:} $line]} { puts stderr "run_bench: $bench: $line"; set bad 1; continue }
    # ngspice's own control-script errors (a vector it could not evaluate, a bad command)
    if {[regexp {^Error[: ]} $line]} { puts stderr "run_bench: ngspice: $line"; set bad 1; continue }
    if {![regexp {^RESULT} $line]} continue
    if {![regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> k v]} { puts stderr "run_bench: malformed line '$line' in $rundir/ngspice.log"; set bad 1; continue }
    # Tcl's 'string is double' takes nan and inf: a figure must be a finite number
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { puts stderr "run_bench: $k = '$v' is not a finite number"; set bad 1; continue }
    if {[dict exists $res $k]} { puts stderr "run_bench: $k printed twice in $rundir/ngspice.log"; set bad 1; continue }
    dict set res $k $v
}
if {$rc} { puts stderr "run_bench: ngspice failed in $rundir: see ngspice.log"; set bad 1 }
if {[dict size $res] == 0} { puts stderr "run_bench: no RESULT lines from $bench (see $rundir/ngspice.log)"; set bad 1 }
if {[regexp -nocase {(timestep too small|singular matrix|no convergence|iteration limit reached)} $log m]} {
    puts stderr "run_bench: ngspice reported '$m' in $rundir/ngspice.log"; set bad 1
}
# results.tsv is written only for a run that passed every check above; a failed run leaves its
# figures in results.failed.tsv, so nothing downstream takes them for a good run
set out [open $rundir/results.tmp w]
dict for {k v} $res { puts $out "$k\t$v" }
close $out
if {$bad} { file rename -force $rundir/results.tmp $rundir/results.failed.tsv; exit 1 }
file rename -force $rundir/results.tmp $rundir/results.tsv
dict for {k v} $res { puts [format "%-18s %s" $k $v] }
