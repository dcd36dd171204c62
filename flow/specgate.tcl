#!/usr/bin/env tclsh
# specgate.tcl SIMDIR SPEC UNMET VIEWS CORNERS
#   SIMDIR  : folder holding VIEW/BENCH-CORNER-TEMP/results.tsv (flow/run_bench.tcl)
#   SPEC    : spec table (spec/spec.tsv; format in flow/spectab.tcl)
#   UNMET   : the unmet list (spec/unmet.tsv; format in flow/spectab.tcl, read_unmet): rows, corner/view
#             cells and items of the specification not built or not met yet, kind miss or unbuilt
#   VIEWS   : e.g. "schematic ota_rc extracted"      CORNERS: e.g. "tt:27 ss:-40 ss:85 ff:-40 ff:85"
# Prints, for each row, view and corner: value, limit (and the specification's figure), margin,
# status: PASS, FAIL, pend-miss (a miss the unmet list holds), UNBUILT (a figure in the scope of an
# unbuilt entry: it does not stand for the specification) or pend-nofig; then the unmet list, each
# row entry with the worst figure this run measured in its scope.
# Exit codes:
#   0  pass: every cell that the unmet list does not hold meets its limit
#   1  fail: a cell that the list does not hold misses its limit or has no results file (the bench
#      did not run), an unmeasured row (bench -) is not listed as unbuilt, a miss entry whose whole
#      scope now passes (take it off the list), an entry naming a row the table lacks, or a
#      corner-scoped entry naming a view or corner the gate does not read
#   2  usage error or malformed input: a malformed spec row or unmet entry (one-line error, no
#      table), or a results file with a malformed line, a duplicated key, a missing key, or a
#      value that is not a finite number or lies outside its row's valid range (NaN, Inf, a
#      negative current, a phase margin outside 0..180 deg): one line each naming the file, line,
#      row and value; the table is still printed, and 2 wins over 1.
source [file join [file dirname [file normalize [info script]]] spectab.tcl]
proc die {msg} { puts stderr "specgate: $msg"; exit 2 }
if {[llength $argv] != 5} { die "usage: specgate.tcl SIMDIR SPEC UNMET VIEWS CORNERS" }
lassign $argv simdir specf pendf views corners
if {[llength $views] == 0} { die "usage: VIEWS is empty" }
if {[llength $corners] == 0} { die "usage: CORNERS is empty" }
foreach ct $corners {
    if {![regexp {^[A-Za-z0-9_.]+:-?[0-9]+(\.[0-9]+)?$} $ct]} { die "usage: corner '$ct' is not NAME:TEMP" }
}
if {[catch {set spec [spectab::read_spec $specf]} e]} { die "MALFORMED $e" }
if {[catch {set pend [spectab::read_unmet $pendf]} e]} { die "MALFORMED $e" }

set ids {}
foreach r $spec { lappend ids [dict get $r id] }
set fails 0
set malformed 0
proc malformed {msg} { global malformed; incr malformed; puts stderr "specgate: MALFORMED $msg" }
foreach p $pend {
    dict with p {}
    if {[string match *:* $id]} continue
    if {$id ni $ids} { puts "FAIL unmet entry '$entry' ($pendf:$line) is not a row of the spec table"; incr fails; continue }
    if {$corner ne "" && ($view ni $views || $corner ni $corners)} {
        puts "note: unmet entry '$entry': its cell is not gated in this run (views $views; corners $corners)"
    }
}
proc pending_at {id view ct} { return [spectab::unmet_at $::pend $id $view $ct] }
# per unmet entry: cells seen in this run, cells passing, worst figure {value margin view corner}
set escope [dict create]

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

set fmt "%-13s %-10s %-15s %12s %10s %8s %10s  %s"
puts [format $fmt row view corner value limit spec margin status]
proc note_cell {e ok v margin view ct} {
    # an unmet entry's cells in this run: count, passes, and the worst figure (least margin)
    global escope
    set k [dict get $e entry]
    if {![dict exists $escope $k]} { dict set escope $k [dict create n 0 npass 0 worst {}] }
    dict with escope $k {
        incr n
        if {$ok} { incr npass }
        if {$margin ne "-" && ($worst eq "" || $margin < [lindex $worst 1])} { set worst [list $v $margin $view $ct] }
    }
}
foreach r $spec {
    dict with r {}
    set rel [expr {$sense eq "min" ? ">=" : "<="}]
    if {$bench eq "-"} {
        foreach view $views {
            set e [pending_at $id $view ""]
            if {$e ne "" && [dict get $e kind] eq "unbuilt" && [dict get $e corner] eq ""} {
                puts [format $fmt $id $view - - $rel$limit $spec_limit - "UNBUILT (no bench) $unit"]
                note_cell $e 0 - - $view -
            } else {
                puts "FAIL $id: no bench measures it and the unmet list does not hold it as unbuilt for view $view"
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
    foreach view $views {
        foreach ct $rcorners {
            set e [pending_at $id $view $ct]
            set pk [expr {$e eq "" ? "" : [dict get $e kind]}]
            lassign [split $ct :] corner temp
            set f $simdir/$view/$bench-$corner-$temp/results.tsv
            set res [results $f]
            set ok 0; set v -; set margin -
            switch [lindex $res 0] {
                absent {
                    set st [expr {$pk eq "unbuilt" ? "UNBUILT(no figure)" : ($pk eq "miss" ? "pend-nofig" : "FAIL(no figure: $f missing)")}]
                    if {$pk eq ""} { incr fails }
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
                                if {$pk eq "unbuilt"} { set st UNBUILT } \
                                elseif {$ok} { set st PASS } \
                                elseif {$pk eq "miss"} { set st pend-miss } \
                                else { set st FAIL; incr fails }
                                set v [format %.6g $v]; set margin [format %.4g $margin]
                            }
                        }
                    }
                }
            }
            if {$e ne ""} { note_cell $e $ok $v $margin $view $ct }
            puts [format $fmt $id $view $ct $v $rel$limit $spec_limit $margin "$st $unit"]
        }
    }
}
# a miss entry whose whole scope, as far as this run gates it, passes is stale
foreach e $pend {
    if {[dict get $e kind] ne "miss"} continue
    set k [dict get $e entry]
    if {![dict exists $escope $k]} { puts "note: unmet entry '$k': no cell of its scope is gated in this run"; continue }
    if {[dict get $escope $k n] == [dict get $escope $k npass]} {
        puts "FAIL $k is on the unmet list as a miss but every figure of its scope ([dict get $escope $k n]) now passes: take it off the list"
        incr fails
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
puts "UNMET ([llength $pend] entries; no release while this list holds one):"
foreach e $pend {
    dict with e {}
    set fig [expr {[string match *:* $id] && ![regexp {@} $entry] ? "" : " \[this run: no cell of its scope gated\]"}]
    if {[dict exists $escope $entry]} {
        lassign [dict get $escope $entry worst] wv wm wview wct
        set fig [expr {$wv eq "" ? " \[this run: no figure in its scope\]" : " \[this run: worst $wv at $wview $wct, margin $wm\]"}]
    }
    puts "  $entry ($kind): $why$fig"
}
puts ""
if {$malformed} { puts "SPEC GATE: MALFORMED INPUT ($malformed; see the specgate: MALFORMED lines)"; exit 2 }
if {$fails} { puts "SPEC GATE: FAIL ($fails)"; exit 1 }
puts "SPEC GATE: PASS"
