#!/usr/bin/env tclsh
# lvs_netgen_check.tcl OUT TOP LAYOUT_SPICE SCHEMATIC_SPICE -- the verdict of a netgen LVS run
# (netgen exits 0 whatever it finds, so its report OUT is read here).
# Match only if all hold:
#  - the top cell was compared ("Circuit 1: TOP |Circuit 2: TOP" in a summary table);
#  - the last "Final result:" line is exactly "Final result: Circuits match uniquely.";
#  - no property error anywhere ("Property errors were found.", "... with property errors.",
#    "The following cells had property errors"): netgen's final line can say "Circuits match
#    uniquely." with property errors after it;
#  - no "Netlists do not match", no "**Mismatch**" in a pin table, no pin list "altered to match",
#    no "failed pin matching";
#  - fingers: for each MOS model and gate length, the number of fingers in the layout (one
#    extracted device per finger) equals the schematic's sum of ng*m. The kit's netgen setup
#    deletes ng and adds parallel widths (and KLayout combines fingers into one device), so a
#    device with a finger fewer but the same total W passes both tools alone. Widths are left to
#    netgen's property compare (total W per device, 1 %): no exact per-finger width, which the
#    layout grid may not hold (10 um / 3 fingers).
#  - pin order: the layout's `.subckt TOP` pin list (Magic's extraction writes the ports in the order
#    of their port index, `port make INDEX` in the layout script) equals the schematic's `.subckt TOP`
#    line, name by name and position by position. Neither netgen nor the kit's KLayout deck compares
#    it (both match pins by name), and every instance of the cell connects by position: INP/INN or
#    OUTP/OUTN swapped in the schematic's .subckt line alone (device lines unchanged) must fail.
# Prints "LVS-netgen TOP: match" or "LVS-netgen TOP: MISMATCH" then the reasons (indented).
# Exit 0 match, 1 mismatch, 2 unreadable/incomplete report (tool failure), 64 usage.
proc fail {code msg} {puts "LVS-netgen: ERROR $msg"; exit $code}
if {$argc != 4} {puts stderr "usage: lvs_netgen_check.tcl OUT TOP LAYOUT_SPICE SCHEMATIC_SPICE"; exit 64}
lassign $argv outf top layf schf
foreach f [list $outf $layf $schf] {
    if {![file readable $f]} {fail 2 "'$f' not found or not readable"}
}
set fh [open $outf]; set rep [read $fh]; close $fh
set lines [split $rep \n]

set bad {}
set finals [lsearch -all -inline -regexp $lines {^Final result:}]
if {![llength $finals]} {fail 2 "no 'Final result:' line in netgen report '$outf' (netgen did not finish)"}
set final [string trim [lindex $finals end]]
if {$final ne "Final result: Circuits match uniquely."} {lappend bad "netgen $final"}
set re_top [format {^Circuit 1: %s\s+\|Circuit 2: %s\s*$} $top $top]
if {![llength [lsearch -all -regexp $lines $re_top]]} {lappend bad "top cell '$top' not compared (no summary table for it)"}
set i 0
foreach l $lines {
    incr i
    set t [string trim $l]
    if {[regexp {^Property errors were found|with property errors\.|had property errors} $t]} {
        lappend bad "netgen: $t"
        if {[regexp {with property errors} $t]} {
            # the offending device pairs follow until the next blank line
            foreach d [lrange $lines $i end] {
                if {[string trim $d] eq ""} break
                lappend bad "  $d"
            }
        }
    } elseif {[regexp {^Netlists do not match} $t]} {
        lappend bad "netgen: $t"
    } elseif {[string first "**Mismatch**" $l] >= 0} {
        regsub -all {\s+} $t { } t
        lappend bad "netgen mismatch: $t"
    } elseif {[regexp {altered to match|failed pin matching} $t]} {
        lappend bad "netgen: $t"
    }
}

# ---- finger count per (model, l)
proc num {v} {
    # SPICE number with an optional scale suffix -> value in metres (or plain)
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[munpfk])?} $v -> m s]} {return ""}
    set k [dict get {"" 1 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $s]]
    return [expr {$m*$k}]
}
proc read_joined {f} {
    set fh [open $f]; set txt [read $fh]; close $fh
    set out {}
    foreach l [split $txt \n] {
        set l [string trimright $l "\r"]
        if {[regexp {^\s*\+(.*)$} $l -> rest] && [llength $out]} {lset out end "[lindex $out end] $rest"} else {lappend out $l}
    }
    return $out
}
set mos {sg13_lv_nmos sg13_lv_pmos}
# fingers(file) -> dict key -> count; only the body of .subckt TOP; err when hierarchical
proc fingers {f top side} {
    global mos
    set d [dict create]; set in 0; set sub 0
    foreach l [read_joined $f] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> n]} {set in [string equal -nocase $n $top]; continue}
        if {[regexp -nocase {^\s*\.ends} $l]} {set in 0; continue}
        if {!$in || ![regexp {^\s*[Xx]\S*\s+(.*)$} $l -> rest]} continue
        set pos {}; set par [dict create]
        foreach t [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(\S+)$} $t -> k v]} {dict set par [string tolower $k] $v} else {lappend pos $t}
        }
        set model [string tolower [lindex $pos end]]
        if {$model ni $mos} {
            if {$model ni {rppd cap_cmim}} {incr sub}
            continue
        }
        foreach k {w l} {if {![dict exists $par $k]} {return -code error "$f: $side MOS instance without $k: $l"}}
        set ng [expr {[dict exists $par ng] ? [num [dict get $par ng]] : 1}]
        set m  [expr {[dict exists $par m] ? [num [dict get $par m]] : 1}]
        set w [num [dict get $par w]]; set ll [num [dict get $par l]]
        if {$w eq "" || $ll eq "" || $ng eq "" || $m eq "" || $ng < 1} {return -code error "$f: $side MOS instance with a non-numeric w/l/ng/m: $l"}
        set key [format "%s l=%.3fu" $model [expr {$ll*1e6}]]
        dict incr d $key [expr {int(round($ng*$m))}]
    }
    return [list $d $sub]
}
if {[catch {
    lassign [fingers $layf $top layout] fl subl
    lassign [fingers $schf $top schematic] fs subs
} e]} {fail 2 $e}
if {$subl || $subs} {
    lappend bad "finger check: hierarchical netlist (instances of other subckts: layout $subl, schematic $subs): not supported"
} else {
    foreach key [lsort -unique [concat [dict keys $fl] [dict keys $fs]]] {
        set a [expr {[dict exists $fl $key] ? [dict get $fl $key] : 0}]
        set b [expr {[dict exists $fs $key] ? [dict get $fs $key] : 0}]
        if {$a != $b} {lappend bad "fingers $key: layout $a, schematic $b"}
    }
}

# ---- pin order of the .subckt lines
proc pins_of {f top} {
    foreach l [read_joined $f] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $l -> n rest] && [string equal -nocase $n $top]} {
            set p {}
            foreach t [regexp -all -inline {\S+} $rest] {
                if {[string first = $t] >= 0} break
                lappend p $t
            }
            return $p
        }
    }
    return -code error "$f: no .subckt $top line"
}
if {[catch {
    set pl [pins_of $layf $top]
    set ps [pins_of $schf $top]
} e]} {fail 2 $e}
set pinmsg "pin order: layout ($layf) [join $pl { }]; schematic ($schf) [join $ps { }]"
if {[string tolower $pl] ne [string tolower $ps]} {
    set diff {}
    set n [expr {max([llength $pl], [llength $ps])}]
    for {set k 0} {$k < $n} {incr k} {
        set a [lindex $pl $k]; set b [lindex $ps $k]
        if {![string equal -nocase $a $b]} {lappend diff "pin [expr {$k+1}]: layout '$a', schematic '$b'"}
    }
    lappend bad "pin order differs ([join $diff {; }])"
    lappend bad "  layout:    .subckt $top [join $pl { }]"
    lappend bad "  schematic: .subckt $top [join $ps { }]"
}

if {[llength $bad]} {
    puts "LVS-netgen $top: MISMATCH"
    foreach b $bad {puts "  $b"}
    exit 1
}
set nf 0; dict for {k v} $fl {incr nf $v}
puts "LVS-netgen $top: match ($nf MOS fingers in [dict size $fl] (model, L) groups agree; pin order [join $pl { }] in both)"
exit 0
