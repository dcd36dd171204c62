#!/usr/bin/env tclsh
# specgate.tcl SIMDIR SPEC PENDING VIEWS CORNERS
#   SIMDIR  : folder holding VIEW/BENCH-CORNER-TEMP/results.tsv (flow/run_bench.tcl)
#   SPEC    : spec table (spec/spec.tsv; format in flow/spectab.tcl)
#   PENDING : pending list (spec/pending.tsv): ID<tab>reason (pending in every view) or
#             ID@VIEW<tab>reason (pending in that view only; gated in the others)
#   VIEWS   : e.g. "schematic extracted"      CORNERS: e.g. "tt:27 ss:-40 ss:85 ff:-40 ff:85"
# Prints, for each row, view and corner: value, limit (and the brief's figure), margin, status;
# then the pending list.
# Exit codes:
#   0  pass: every row that is not pending meets its limit in every view and corner
#   1  fail: a row that is not pending misses its limit or has no results file (the bench did not
#      run), an unmeasured row (bench -) is not pending, a pending entry now passes everywhere in
#      its scope (take it off the list), or a pending entry names a row the table lacks
#   2  usage error or malformed input: a malformed spec row or pending entry (one-line error, no
#      table), or a results file with a malformed line, a duplicated key, a missing key, or a
#      value that is not a finite number or lies outside its row's valid range (NaN, Inf, a
#      negative current, a phase margin outside 0..180 deg): one line each naming the file, line,
#      row and value; the table is still printed, and 2 wins over 1.
source [file join [file dirname [file normalize [info script]]] spectab.tcl]
proc die {msg} { puts stderr "specgate: $msg"; exit 2 }
if {[llength $argv] != 5} { die "usage: specgate.tcl SIMDIR SPEC PENDING VIEWS CORNERS" }
lassign $argv simdir specf pendf views corners
if {[llength $views] == 0} { die "usage: VIEWS is empty" }
if {[llength $corners] == 0} { die "usage: CORNERS is empty" }
foreach ct $corners {
    if {![regexp {^[A-Za-z0-9_.]+:-?[0-9]+(\.[0-9]+)?$} $ct]} { die "usage: corner '$ct' is not NAME:TEMP" }
}
if {[catch {set spec [spectab::read_spec $specf]} e]} { die "MALFORMED $e" }
if {[catch {set pend [spectab::read_pending $pendf]} e]} { die "MALFORMED $e" }

set ids {}
foreach r $spec { lappend ids [dict get $r id] }
set fails 0
set malformed 0
proc malformed {msg} { global malformed; incr malformed; puts stderr "specgate: MALFORMED $msg" }
# pending scope per row: dict id -> list of views ("" = every view)
set pscope [dict create]
foreach p $pend {
    lassign $p id view why n
    if {$id ni $ids} { puts "FAIL pending entry '$id' ($pendf:$n) is not a row of the spec table"; incr fails; continue }
    dict lappend pscope $id $view
}
proc pending_in {id view} {
    global pscope
    if {![dict exists $pscope $id]} { return 0 }
    set s [dict get $pscope $id]
    return [expr {"" in $s || $view in $s}]
}

# results files, read once each: file -> dict (or "" when absent; malformed files reported once)
set cache [dict create]
proc results {file} {
    global cache
    if {![dict exists $cache $file]} {
        if {![file exists $file]} { dict set cache $file absent } \
        elseif {[catch {spectab::read_results $file} d]} { malformed $d; dict set cache $file broken } \
        else { dict set cache $file [list ok $d] }
    }
    return [dict get $cache $file]
}
set used [dict create]

set fmt "%-9s %-10s %-12s %12s %10s %8s %10s  %s"
puts [format $fmt row view corner value limit brief margin status]
# per pending entry: did every figure in its scope pass?
foreach r $spec {
    dict with r {}
    set rel [expr {$sense eq "min" ? ">=" : "<="}]
    if {$bench eq "-"} {
        foreach view $views {
            if {[pending_in $id $view]} {
                puts [format $fmt $id $view - - $rel$limit $brief_limit - "pending (no bench) $unit"]
            } else {
                puts "FAIL $id: no bench measures it and it is not in the pending list for view $view"
                incr fails
            }
        }
        continue
    }
    # a row gated at some corners only (BENCH@NAME:TEMP,...): those corners, each of them gated here
    lassign [spectab::bench_corners $bench] bench rcorners
    if {![llength $rcorners]} {
        set rcorners $corners
    } else {
        foreach ct $rcorners {
            if {$ct ni $corners} { puts "FAIL $id: its corner $ct is not among the gated corners ($corners)"; incr fails }
        }
    }
    # scope -> all passed so far
    set allpass [dict create]
    foreach view $views {
        set pv [pending_in $id $view]
        foreach ct $rcorners {
            lassign [split $ct :] corner temp
            set f $simdir/$view/$bench-$corner-$temp/results.tsv
            set res [results $f]
            set ok 0; set v -; set margin -
            switch [lindex $res 0] {
                absent {
                    set st [expr {$pv ? "pend-nofig" : "FAIL(no figure: $f missing)"}]
                    if {!$pv} { incr fails }
                }
                broken { set st MALFORMED }
                ok {
                    set d [lindex $res 1]
                    dict set used $f $result 1
                    if {![dict exists $d $result]} {
                        malformed "$f: row '$id': key '$result' missing"
                        set st MALFORMED
                    } else {
                        lassign [dict get $d $result] raw n
                        if {![spectab::isnum $raw]} {
                            malformed "$f:$n: row '$id' ($result): value '$raw': [spectab::why_not_num $raw]"
                            set st MALFORMED
                        } else {
                            set v [expr {$raw * $scale}]
                            if {$v < $lo || $v > $hi} {
                                malformed "$f:$n: row '$id' ($result): value [format %.6g $v] $unit is impossible (valid $valid $unit)"
                                set st MALFORMED; set v [format %.6g $v]
                            } else {
                                set margin [expr {$sense eq "min" ? $v - $limit : $limit - $v}]
                                set ok [expr {$margin >= 0}]
                                set st [expr {$ok ? "PASS" : ($pv ? "pend-miss" : "FAIL")}]
                                if {!$ok && !$pv} { incr fails }
                                set v [format %.6g $v]; set margin [format %.4g $margin]
                            }
                        }
                    }
                }
            }
            if {$pv} {
                dict set allpass $view [expr {$ok && (![dict exists $allpass $view] || [dict get $allpass $view])}]
            }
            puts [format $fmt $id $view $ct $v $rel$limit $brief_limit $margin "$st $unit"]
        }
    }
    # a pending entry whose whole scope (within the views gated here) passes is stale
    if {[dict exists $pscope $id]} {
        foreach s [lsort -unique [dict get $pscope $id]] {
            set sv [expr {$s eq "" ? $views : [list $s]}]
            set seen 0; set all 1
            foreach view $sv {
                if {[dict exists $allpass $view]} { set seen 1; if {![dict get $allpass $view]} { set all 0 } }
            }
            set name [expr {$s eq "" ? $id : "$id@$s"}]
            if {!$seen} { puts "note: pending entry '$name': view not gated in this run"; continue }
            if {$all} {
                puts "FAIL $name is in the pending list but now passes everywhere: take it off the list"
                incr fails
            }
        }
    }
}
# keys of the results files that no row reads must still be finite numbers
dict for {f res} $cache {
    if {[lindex $res 0] ne "ok"} continue
    dict for {k vn} [lindex $res 1] {
        lassign $vn raw n
        if {[dict exists $used $f $k]} continue
        if {![spectab::isnum $raw]} { malformed "$f:$n: key '$k': value '$raw': [spectab::why_not_num $raw]" }
    }
}
puts ""
puts "PENDING ([llength $pend] entries; no release while this list holds a row):"
foreach p $pend {
    lassign $p id view why
    puts "  [expr {$view eq {} ? $id : "$id@$view"}]: $why"
}
puts ""
if {$malformed} { puts "SPEC GATE: MALFORMED INPUT ($malformed; see the specgate: MALFORMED lines)"; exit 2 }
if {$fails} { puts "SPEC GATE: FAIL ($fails)"; exit 1 }
puts "SPEC GATE: PASS"
