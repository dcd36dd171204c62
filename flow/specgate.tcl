#!/usr/bin/env tclsh
# specgate.tcl SIMDIR SPEC PENDING VIEWS CORNERS
#   SIMDIR  : folder holding VIEW/BENCH-CORNER-TEMP/results.tsv (flow/run_bench.tcl)
#   SPEC    : spec table (spec/spec.tsv)      PENDING: pending list (spec/pending.tsv)
#   VIEWS   : e.g. "schematic extracted"      CORNERS: e.g. "tt:27 ss:-40 ss:85 ff:-40 ff:85"
# Prints, for each row, view and corner: value, limit (and the brief's figure),
# margin, PASS/FAIL; then the pending list. Exit 1 when a row that is not
# pending misses or has no figure, when a pending row now passes everywhere,
# or when the pending list and the table disagree; 2 on usage errors.
proc die {msg} { puts stderr "specgate: $msg"; exit 2 }
if {[llength $argv] != 5} { die "usage: specgate.tcl SIMDIR SPEC PENDING VIEWS CORNERS" }
lassign $argv simdir specf pendf views corners
foreach f [list $specf $pendf] { if {![file readable $f]} { die "cannot read $f" } }
proc rows {file ncol} {
    set f [open $file]; set out {}
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set r [split $line \t]
        if {[llength $r] != $ncol} { die "$file: expected $ncol tab-separated fields: '$line'" }
        lappend out $r
    }
    close $f; return $out
}
set spec [rows $specf 10]
set pending [dict create]
foreach r [rows $pendf 2] { dict set pending [lindex $r 0] [lindex $r 1] }
set ids {}
foreach r $spec { lappend ids [lindex $r 0] }
set fails 0
foreach id [dict keys $pending] {
    if {$id ni $ids} { puts "ERROR pending row '$id' is not in the spec table"; incr fails }
}
proc result {simdir view bench corner temp key} {
    set f $simdir/$view/$bench-$corner-$temp/results.tsv
    if {![file readable $f]} { return "" }
    set h [open $f]; set d [read $h]; close $h
    foreach line [split $d \n] {
        lassign [split $line \t] k v
        if {$k eq $key} { return $v }
    }
    return ""
}
puts [format "%-9s %-10s %-9s %12s %10s %10s %10s  %s" row view corner value limit brief margin status]
foreach r $spec {
    lassign $r id kind brow blim lim sense unit bench key scale
    if {$sense ni {min max}} { die "row $id: sense must be min or max" }
    set pend [dict exists $pending $id]
    if {$bench eq "-"} {
        if {!$pend} { puts "FAIL $id: no bench measures it and it is not in the pending list"; incr fails }
        continue
    }
    set allpass 1
    foreach view $views {
        foreach ct $corners {
            lassign [split $ct :] corner temp
            set v [result $simdir $view $bench $corner $temp $key]
            if {$v eq "" || ![string is double -strict $v]} {
                set st [expr {$pend ? "pend-nofig" : "FAIL(no figure)"}]
                if {!$pend} { incr fails }
                set allpass 0
                puts [format "%-9s %-10s %-9s %12s %10s %10s %10s  %s" $id $view $corner:$temp - $lim $blim - $st]
                continue
            }
            set v [expr {$v * $scale}]
            set margin [expr {$sense eq "min" ? $v - $lim : $lim - $v}]
            set ok [expr {$margin >= 0}]
            if {!$ok} { set allpass 0 }
            set st [expr {$ok ? "PASS" : ($pend ? "pend-miss" : "FAIL")}]
            if {!$ok && !$pend} { incr fails }
            puts [format "%-9s %-10s %-9s %12.4g %10s %10s %10.4g  %s" $id $view $corner:$temp $v "[expr {$sense eq {min} ? {>=} : {<=}}]$lim" $blim $margin "$st $unit"]
        }
    }
    if {$pend && $allpass} {
        puts "FAIL $id is in the pending list but now passes everywhere: take it off the list"
        incr fails
    }
}
puts ""
puts "PENDING ([dict size $pending] rows; no release while this list holds a row):"
dict for {id why} $pending { puts "  $id: $why" }
puts ""
if {$fails} { puts "SPEC GATE: FAIL ($fails)"; exit 1 }
puts "SPEC GATE: PASS"
