# spectab.tcl -- readers of the spec table, the unmet list and bench results files, shared by
# flow/specgate.tcl and flow/spec_vs_brief.tcl (source it; no output of its own).
# A malformed input raises a Tcl error with -errorcode MALFORMED and a one-line message
# "FILE:LINE: fault" (callers print it and exit 2).
#
# Spec table (spec/spec.tsv), tab-separated, one row per figure, '#' lines are comments; the column
# header line must read exactly (tabs between the names):
#   # id kind spec_row spec_limit limit sense unit valid bench result scale
#   id          : [a-z][a-z0-9_]*, unique
#   kind        : brief (a binding row of the specification's table; the token is the table's own word)
#                 | design (a target of the project's own, stricter than or beside the binding rows)
#   spec_row    : binding rows: the specification's own line text (flow/spec_vs_brief.tcl maps it);
#                 design rows: what the figure is
#   spec_limit  : binding rows: the specification's figure; design rows: -
#   limit       : the limit in force; a binding row's equals spec_limit (the table is fixed since the
#                 first milestone: no limit is eased or changed)
#   sense       : min (value >= limit) | max (value <= limit)
#   unit        : one of spectab::units
#   valid       : LO:HI, the range a real measurement of this figure can take, in the unit shown
#                 (after scale); -inf / inf for an open end. A figure outside it is impossible
#                 (a bench fault) and the gate calls it malformed, not a miss.
#   bench       : bench deck name (ota/bench/BENCH.sp, mdac/bench/BENCH.sp) or - (no bench yet: the row
#                 must be on the unmet list as unbuilt); BENCH@NAME:TEMP[,NAME:TEMP...] gates the row at
#                 those corners only (a Monte Carlo summary, run at tt/27 alone: its results file is that
#                 corner's)
#   result      : the bench's RESULT key, - when bench is -
#   scale       : factor from the RESULT value to the unit shown (> 0)
namespace eval spectab {
    variable columns {id kind spec_row spec_limit limit sense unit valid bench result scale}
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
            if {$kind ni {brief design}} { bad "$at: kind '$kind' is not brief (binding) or design" }
            if {[string trim $spec_row] eq "" || $spec_row eq "-"} { bad "$at: spec_row is empty" }
            if {$kind eq "brief" && ![isnum $spec_limit]} { bad "$at: spec_limit '$spec_limit' is not a number" }
            if {$kind eq "design" && $spec_limit ne "-"} { bad "$at: a design row has spec_limit '-', not '$spec_limit'" }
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
            if {$kind eq "brief" && $limit != $spec_limit} {
                bad "$at: limit $limit differs from spec_limit $spec_limit: a binding row's limit is the specification's (the table is fixed)"
            }
        }
        dict set d lo $lo; dict set d hi $hi
        lappend ids [dict get $d id]
        lappend out $d
    }
    if {!$header} { bad "$file: no column header line '# [join $columns \\t]'" }
    return $out
}

# spectab::read_unmet FILE -> list of dicts {entry id view corner kind why line}: the unmet list
# (spec/unmet.tsv), one entry per line, three tab-separated fields: ENTRY KIND REASON.
#   ENTRY: a spec row and its scope: ID (every view and corner), ID@VIEW (one view), ID@VIEW@NAME:TEMP
#          (one view and corner: a corner/view cell); or an item of spec/deliverables.tsv that is not
#          built (block:NAME, layout:NAME, view:NAME, fault:NAME, check:NAME): id = ENTRY, view = corner = "".
#   KIND:  miss    the row is measured in its scope and misses there (the gate fails the entry when
#                  every figure in its scope passes: take it off the list);
#          unbuilt what the row or item needs is not built, so no figure in the scope stands for the
#                  specification (a bench without a block, a view without a layout): the figures are
#                  printed as UNBUILT, never PASS, and never make the entry stale. Items are unbuilt.
#   REASON: why, with the best figure where there is one (free text, not empty).
# Two entries of one row may not cover the same cell (all views, or the same view with all its
# corners or the same corner). Ids not in the spec table are returned too (the caller judges).
proc spectab::read_unmet {file} {
    set out {}; set seen [dict create]; set n 0
    foreach line [lines $file] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set r [split $line \t]
        if {[llength $r] != 3} { bad "$file:$n: [llength $r] tab-separated fields, expected 3 (entry kind reason)" }
        lassign $r key kind why
        set view ""; set corner ""
        if {[regexp {^(block|layout|view|fault|check):[a-z0-9_]+$} $key]} {
            set id $key
            if {$kind ne "unbuilt"} { bad "$file:$n: '$key' is an item: its kind is unbuilt, not '$kind'" }
        } elseif {![regexp {^([a-z][a-z0-9_]*)(?:@([a-z][a-z0-9_]*)(?:@([A-Za-z0-9_.]+:-?[0-9]+))?)?$} $key -> id view corner]} {
            bad "$file:$n: '$key' is not ID, ID@VIEW, ID@VIEW@NAME:TEMP or an item (block:, layout:, view:, fault:, check: NAME)"
        }
        if {$kind ni {miss unbuilt}} { bad "$file:$n: '$key': kind '$kind' is not miss or unbuilt" }
        if {[string trim $why] eq ""} { bad "$file:$n: '$key' has no reason" }
        if {[dict exists $seen $id]} {
            foreach vc [dict get $seen $id] {
                lassign $vc pv pc
                if {$view eq "" || $pv eq "" || ($view eq $pv && ($corner eq "" || $pc eq "" || $corner eq $pc))} {
                    bad "$file:$n: '$key' is listed twice (its scope overlaps an earlier entry of '$id')"
                }
            }
        }
        dict lappend seen $id [list $view $corner]
        lappend out [dict create entry $key id $id view $view corner $corner kind $kind why $why line $n]
    }
    return $out
}
# spectab::unmet_at UNMET ID VIEW CORNER -> the entry (dict) whose scope holds the cell, or ""
proc spectab::unmet_at {unmet id view corner} {
    foreach e $unmet {
        if {[dict get $e id] ne $id} continue
        set v [dict get $e view]; set c [dict get $e corner]
        if {($v eq "" || $v eq $view) && ($c eq "" || $c eq $corner)} { return $e }
    }
    return ""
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
