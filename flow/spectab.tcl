# spectab.tcl -- readers of the spec table, the pending list and bench results files, shared by
# flow/specgate.tcl and flow/spec_vs_brief.tcl (source it; no output of its own).
# A malformed input raises a Tcl error with -errorcode MALFORMED and a one-line message
# "FILE:LINE: fault" (callers print it and exit 2).
#
# Spec table (spec/spec.tsv), tab-separated, one row per figure, '#' lines are comments; the column
# header line must read exactly (tabs between the names):
#   # id kind brief_row brief_limit limit sense unit valid bench result scale
#   id          : [a-z][a-z0-9_]*, unique
#   kind        : brief (a binding row of the brief) | design (an internal target)
#   brief_row   : brief rows: the brief's own line text (flow/spec_vs_brief.tcl maps it); design
#                 rows: what the figure is
#   brief_limit : brief rows: the brief's figure; design rows: -
#   limit       : the limit in force (a brief row's may differ from brief_limit by 2x at most;
#                 6 dB for dB rows, 10 deg for deg rows)
#   sense       : min (value >= limit) | max (value <= limit)
#   unit        : one of spectab::units
#   valid       : LO:HI, the range a real measurement of this figure can take, in the unit shown
#                 (after scale); -inf / inf for an open end. A figure outside it is impossible
#                 (a bench fault) and the gate calls it malformed, not a miss.
#   bench       : bench deck name (ota/bench/BENCH.sp, mdac/bench/BENCH.sp) or - (no bench yet: the row
#                 must be pending); BENCH@NAME:TEMP[,NAME:TEMP...] gates the row at those corners only
#                 (a Monte Carlo summary, run at tt/27 alone: its results file is that corner's)
#   result      : the bench's RESULT key, - when bench is -
#   scale       : factor from the RESULT value to the unit shown (> 0)
namespace eval spectab {
    variable columns {id kind brief_row brief_limit limit sense unit valid bench result scale}
    # the units a row may carry (extend here when a new kind of figure arrives)
    variable units {dB deg mV V uV uVrms nVrtHz mA uA A Hz kHz MHz GHz ps ns us LSB % fF pF ohm kohm code}
}

# a row's bench field: BENCH or BENCH@NAME:TEMP[,NAME:TEMP...] -> {BENCH CORNERS} (CORNERS empty:
# every gated corner)
proc spectab::bench_corners {bench} {
    if {[regexp {^([^@]+)@(.+)$} $bench -> b only]} { return [list $b [split $only ,]] }
    return [list $bench {}]
}

# a finite decimal number (no hex, no blanks, no NaN/Inf)
proc spectab::isnum {s} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $s]} { return 0 }
    return [expr {abs(double($s)) <= 1.7976931348623157e308}]
}
# what is wrong with a value that is not a finite number
proc spectab::why_not_num {s} {
    if {[regexp -nocase {^[+-]?nan} $s]} { return "NaN is not a figure" }
    if {[regexp -nocase {^[+-]?inf} $s] || ([regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $s] && [string is double -strict $s])} {
        return "an infinite value is not a figure"
    }
    if {$s eq ""} { return "empty value" }
    return "not a number"
}
proc spectab::bad {msg} { return -code error -errorcode MALFORMED $msg }

# read a file as UTF-8 lines
proc spectab::lines {file} {
    if {![file readable $file]} { bad "$file: cannot read the file" }
    set f [open $file]; fconfigure $f -encoding utf-8; set d [read $f]; close $f
    return [split [string trimright $d \n] \n]
}

# LO:HI -> {lo hi} as doubles (Inf allowed)
proc spectab::range {s} {
    if {![regexp {^([^:]+):([^:]+)$} $s -> lo hi]} { return {} }
    set out {}
    foreach x [list $lo $hi] {
        if {[isnum $x]} { lappend out [expr {double($x)}] } \
        elseif {$x in {-inf -Inf}} { lappend out -Inf } \
        elseif {$x in {inf Inf +inf +Inf}} { lappend out Inf } \
        else { return {} }
    }
    if {!([lindex $out 0] < [lindex $out 1])} { return {} }
    return $out
}

# how far limit and brief_limit may differ: "ok" or the reason they may not
proc spectab::within2x {unit blim lim} {
    if {$blim == $lim} { return ok }
    if {$unit eq "dB"} {
        return [expr {abs($lim - $blim) <= 6 ? "ok" : "differs from the brief's $blim dB by [format %.4g [expr {abs($lim - $blim)}]] dB (more than 6 dB)"}]
    }
    if {$unit eq "deg"} {
        return [expr {abs($lim - $blim) <= 10 ? "ok" : "differs from the brief's $blim deg by [format %.4g [expr {abs($lim - $blim)}]] deg (more than 10 deg)"}]
    }
    if {$blim == 0 || $lim == 0 || ($blim < 0) != ($lim < 0)} { return "cannot be compared with the brief's $blim $unit as a ratio" }
    set r [expr {$lim / double($blim)}]
    if {$r < 1} { set r [expr {1.0 / $r}] }
    return [expr {$r <= 2 ? "ok" : "is [format %.4g $r]x the brief's $blim $unit (more than 2x)"}]
}

# spectab::read_spec FILE -> list of dicts (keys: the columns, plus line, lo, hi)
proc spectab::read_spec {file} {
    variable columns; variable units
    set out {}; set ids {}; set n 0; set header 0
    foreach line [lines $file] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# id\t} $line]} {
                if {[split [string range $line 2 end] \t] ne $columns} {
                    bad "$file:$n: column header is not '# [join $columns \\t]'"
                }
                set header 1
            }
            continue
        }
        if {!$header} { bad "$file:$n: row before the column header line '# [join $columns \\t]'" }
        set r [split $line \t]
        if {[llength $r] != [llength $columns]} {
            bad "$file:$n: [llength $r] tab-separated fields, expected [llength $columns] ([join $columns { }])"
        }
        set d [dict create line $n]
        foreach c $columns v $r { dict set d $c $v }
        dict with d {
            set at "$file:$n: row '$id'"
            if {![regexp {^[a-z][a-z0-9_]*$} $id]} { bad "$file:$n: id '$id' is not [a-z][a-z0-9_]*" }
            if {$id in $ids} { bad "$at: id appears twice" }
            if {$kind ni {brief design}} { bad "$at: kind '$kind' is not brief or design" }
            if {[string trim $brief_row] eq "" || $brief_row eq "-"} { bad "$at: brief_row is empty" }
            if {$kind eq "brief" && ![isnum $brief_limit]} { bad "$at: brief_limit '$brief_limit' is not a number" }
            if {$kind eq "design" && $brief_limit ne "-"} { bad "$at: a design row has brief_limit '-', not '$brief_limit'" }
            if {![isnum $limit]} { bad "$at: limit '$limit' is not a number" }
            if {$sense ni {min max}} { bad "$at: sense '$sense' is not min or max" }
            if {$unit ni $units} { bad "$at: unknown unit '$unit' (known: $units)" }
            set rg [range $valid]
            if {$rg eq ""} { bad "$at: valid '$valid' is not LO:HI with LO < HI (numbers, -inf or inf)" }
            lassign $rg lo hi
            if {$limit < $lo || $limit > $hi} { bad "$at: limit $limit lies outside its valid range $valid" }
            if {$bench ne "-" && ![regexp {^[A-Za-z0-9_]+(@[A-Za-z0-9_.]+:-?[0-9]+(,[A-Za-z0-9_.]+:-?[0-9]+)*)?$} $bench]} { bad "$at: bench '$bench' is not a deck name (with @NAME:TEMP,... for a corner-restricted row) or -" }
            if {($bench eq "-") != ($result eq "-")} { bad "$at: bench and result must both be '-' or both be named" }
            if {$result ne "-" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $result]} { bad "$at: result key '$result' is not a name" }
            if {![isnum $scale] || $scale <= 0} { bad "$at: scale '$scale' is not a number > 0" }
            if {$kind eq "brief"} {
                set w [within2x $unit $brief_limit $limit]
                if {$w ne "ok"} { bad "$at: limit $limit $w" }
            }
        }
        dict set d lo $lo; dict set d hi $hi
        lappend ids [dict get $d id]
        lappend out $d
    }
    if {!$header} { bad "$file: no column header line '# [join $columns \\t]'" }
    return $out
}

# spectab::read_pending FILE IDS -> list of {id view reason line}; view is "" for all views.
# Entry: ID or ID@VIEW, a tab, the reason. The same id may not be listed for all views and for
# one view, nor twice for the same view. Ids not in IDS are returned too (the caller judges).
proc spectab::read_pending {file} {
    set out {}; set seen [dict create]; set n 0
    foreach line [lines $file] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set r [split $line \t]
        if {[llength $r] != 2} { bad "$file:$n: [llength $r] tab-separated fields, expected 2 (id\[@view\] reason)" }
        lassign $r key why
        if {![regexp {^([a-z][a-z0-9_]*)(?:@([a-z][a-z0-9_]*))?$} $key -> id view]} {
            bad "$file:$n: '$key' is not ID or ID@VIEW"
        }
        if {[string trim $why] eq ""} { bad "$file:$n: '$key' has no reason" }
        if {[dict exists $seen $id]} {
            set prev [dict get $seen $id]
            if {$view eq "" || "" in $prev || $view in $prev} {
                bad "$file:$n: '$key' is listed twice (all views, or the same view)"
            }
        }
        dict lappend seen $id $view
        lappend out [list $id $view $why $n]
    }
    return $out
}

# spectab::read_results FILE -> dict: key -> {value line}; malformed lines, bad keys and
# duplicated keys are errors. Values are checked by the caller (it knows the row).
proc spectab::read_results {file} {
    set out [dict create]; set n 0
    foreach line [lines $file] {
        incr n
        if {$line eq ""} continue
        set r [split $line \t]
        if {[llength $r] != 2} { bad "$file:$n: malformed line '[string map {\t \\t} $line]' (expected KEY<tab>VALUE)" }
        lassign $r k v
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $k]} { bad "$file:$n: key '$k' is not a name" }
        if {[dict exists $out $k]} { bad "$file:$n: key '$k' appears twice (first on line [lindex [dict get $out $k] 1])" }
        dict set out $k [list $v $n]
    }
    return $out
}
