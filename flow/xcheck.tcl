#!/usr/bin/env tclsh
# xcheck.tcl TABLE SIM_A SIM_B VIEWS CORNERS
# Holds each figure of the sign-off benches (method A, results under SIM_A) against a second method
# (method B, results under SIM_B), row by row of TABLE (spec/xcheck.tsv), in every view of VIEWS
# (e.g. "schematic ota_rc") and corner of CORNERS (e.g. "tt:27 ff:85").
# Results: SIM_x/<view>/<bench>-<corner>-<temp>/results.tsv ("key<TAB>value" lines, flow/run_bench.tcl).
# Prints one line per figure, view and corner: A, B, B - A, |B - A| (relative for rel rows) against the
# tolerance, PASS or FAIL. Exit 0 all pass; 1 a pair differs past its tolerance or a figure is
# missing, not a number, NaN or Inf; 2 usage error or a malformed table.
proc die {code msg} { puts stderr "xcheck: $msg"; exit $code }
if {[llength $argv] != 5} { die 2 "usage: xcheck.tcl TABLE SIM_A SIM_B VIEWS CORNERS" }
lassign $argv table simA simB views corners
if {![file readable $table]} { die 2 "cannot read table $table" }
if {[llength $views] == 0 || [llength $corners] == 0} { die 2 "no views or no corners given" }
foreach c $corners {
    if {![regexp {^[^:]+:-?[0-9.]+$} $c]} { die 2 "corner '$c' is not NAME:TEMP" }
}
# --- table
set rows {}
set f [open $table]; set ln 0
foreach line [split [read $f] \n] {
    incr ln
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set r [split $line \t]
    if {[llength $r] != 10} { die 2 "$table:$ln: expected 10 tab-separated fields, got [llength $r]" }
    lassign $r id view ba ka bb kb kind tol unit why
    if {$view ni {schematic ota_rc *}} { die 2 "$table:$ln: view '$view' is not schematic, ota_rc or *" }
    if {$kind ni {abs rel}} { die 2 "$table:$ln: kind '$kind' is not abs or rel" }
    if {![string is double -strict $tol] || $tol <= 0 || [string match -nocase *n* $tol]} { die 2 "$table:$ln: tolerance '$tol' is not a positive number" }
    if {$kind eq "rel" && $tol >= 0.5} { die 2 "$table:$ln: relative tolerance $tol would pass a factor of 2" }
    foreach x [list $id $ba $ka $bb $kb] { if {$x eq ""} { die 2 "$table:$ln: empty field" } }
    if {[string trim $why] eq ""} { die 2 "$table:$ln: no reason given for the tolerance" }
    lappend rows [list $id $view $ba $ka $bb $kb $kind $tol $unit]
}
close $f
if {[llength $rows] == 0} { die 2 "$table: no rows" }
# --- results
array set cache {}
proc figure {root view bench corner key} {
    global cache
    lassign [split $corner :] cn ct
    set file $root/$view/$bench-$cn-$ct/results.tsv
    if {![info exists cache($file)]} {
        set d {}
        if {[file readable $file]} {
            set f [open $file]
            foreach line [split [read $f] \n] {
                if {[string trim $line] eq ""} continue
                set p [split $line \t]
                if {[llength $p] != 2} { set d [dict create __bad "$file: malformed line '$line'"]; break }
                dict set d [lindex $p 0] [lindex $p 1]
            }
            close $f
        } else { set d [dict create __bad "$file: missing"] }
        set cache($file) $d
    }
    set d $cache($file)
    if {[dict exists $d __bad]} { return [list "" [dict get $d __bad]] }
    if {![dict exists $d $key]} { return [list "" "$file: no figure $key"] }
    set v [dict get $d $key]
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { return [list "" "$file: $key = '$v' is not a finite number"] }
    return [list $v ""]
}
set nfail 0; set n 0
puts [format "%-11s %-9s %-13s %13s %13s %12s %10s %9s  %s" figure view corner A B B-A diff tol result]
foreach r $rows {
    lassign $r id rview ba ka bb kb kind tol unit
    foreach view $views {
        if {$rview ne "*" && $rview ne $view} continue
        foreach c $corners {
            incr n
            lassign [figure $simA $view $ba $c $ka] a ea
            lassign [figure $simB $view $bb $c $kb] b eb
            if {$ea ne "" || $eb ne ""} {
                puts [format "%-11s %-9s %-13s  FAIL (%s)" $id $view $c [string trim "$ea $eb"]]
                incr nfail; continue
            }
            set d [expr {$b - $a}]
            if {$kind eq "abs"} {
                set x [expr {abs($d)}]; set ts "$tol $unit"; set xs [format %.4g $x]
            } else {
                if {$a == 0} { puts [format "%-11s %-9s %-13s  FAIL (A is 0: no relative difference)" $id $view $c]; incr nfail; continue }
                set x [expr {abs($d)/abs($a)}]; set ts "[format %g [expr {$tol*100}]] %"; set xs "[format %.3g [expr {$x*100}]] %"
            }
            # at the limit passes: 1e-9 of the tolerance absorbs the rounding of B - A
            set ok [expr {$x <= $tol * (1 + 1e-9)}]
            if {!$ok} { incr nfail }
            puts [format "%-11s %-9s %-13s %13s %13s %12.4g %10s %9s  %s" $id $view $c $a $b $d $xs $ts [expr {$ok ? "PASS" : "FAIL ([format %.3g [expr {$x/$tol}]] x tol)"}]]
        }
    }
}
if {$n == 0} { die 2 "no row of $table applies to views '$views'" }
puts "XCHECK: [expr {$n - $nfail}] of $n pairs within tolerance[expr {$nfail ? ", $nfail FAIL" : ""}]"
exit [expr {$nfail ? 1 : 0}]
