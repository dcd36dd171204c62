#!/usr/bin/env tclsh
# short_corners.tcl "NAME:TEMP ..." [CORNERS.tsv]
# Holds the short form's corner list (the Makefile's CORNERS_SHORT, which only the test runner reads)
# to what CI must keep however it is sped up (issue 33): typical (tt at 27 C: mos_tt, cap_typ, res_typ)
# and at least two extremes, a slow one (mos_ss) and a fast one (mos_ff); every corner on the list
# must be a gated corner of the corner table (spec/corners.tsv by default), named once.
# Prints one line per finding and a verdict; exit 0 pass, 1 the list lacks one of them, 2 usage error.
proc die {code msg} { puts stderr "short_corners: $msg"; exit $code }
if {[llength $argv] < 1 || [llength $argv] > 2} { die 2 {usage: short_corners.tcl "NAME:TEMP ..." [CORNERS.tsv]} }
set list [lindex $argv 0]
set tab [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join [file dirname [file normalize [info script]]] .. spec corners.tsv]}]
if {[catch {open $tab} f]} { die 2 "cannot read $tab" }
set gated [dict create]
foreach line [split [read $f] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set r [split $line \t]
    if {[llength $r] != 6} { die 2 "$tab: expected 6 tab-separated fields: '$line'" }
    lassign $r n m c rr t
    dict set gated $n:$t [list $m $c $rr]
}
close $f
set bad {}
set seen {}
set typ 0; set slow {}; set fast {}
foreach ct $list {
    if {$ct in $seen} { lappend bad "$ct is listed twice" }
    lappend seen $ct
    if {![dict exists $gated $ct]} { lappend bad "$ct is not a gated corner of $tab"; continue }
    lassign [dict get $gated $ct] m c rr
    if {$ct eq "tt:27" && $m eq "mos_tt" && $c eq "cap_typ" && $rr eq "res_typ"} { set typ 1 }
    if {$m eq "mos_ss"} { lappend slow $ct }
    if {$m eq "mos_ff"} { lappend fast $ct }
}
if {[llength $list] == 0} { lappend bad "the list is empty" }
if {!$typ} { lappend bad "typical (tt:27, mos_tt cap_typ res_typ) is not on the list" }
if {[llength $slow] == 0} { lappend bad "no slow extreme (mos_ss) on the list" }
if {[llength $fast] == 0} { lappend bad "no fast extreme (mos_ff) on the list" }
if {[llength $bad]} {
    foreach b $bad { puts "FAIL short corners: $b" }
    puts "SHORT CORNERS: FAIL ([llength $list] corners: $list)"
    exit 1
}
puts "SHORT CORNERS: PASS (typical tt:27; slow [join $slow {, }]; fast [join $fast {, }]; all gated)"
exit 0
