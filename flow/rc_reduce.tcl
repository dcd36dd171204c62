#!/usr/bin/env tclsh
# rc_reduce.tcl IN OUT [RSHORT] -- reduce the R network of an R+C netlist (flow/rc_fix.tcl's output)
# for transient re-simulation, keeping every device terminal and pin node:
#   1. every resistor below RSHORT ohm (default 0.5, the largest extresist threshold that leaves the
#      supply networks' answer unchanged, recipes 8) is shorted: its two nodes become one;
#   2. an internal node (no device terminal, no pin) between exactly two resistors is removed: the two
#      become one resistor (their sum), and the node's capacitances go to its two neighbours in the
#      proportion of its potential (R2/(R1+R2) to the first, R1/(R1+R2) to the second);
#   3. an internal node on one resistor only (a dead end) goes into its neighbour with its capacitances;
#   repeated until nothing changes; parallel resistors are combined, capacitors between the same two
#   nodes summed, a capacitor whose two ends merged dropped.
# The DC resistance between any two kept nodes is unchanged by 2 and 3 and changes by at most the
# shorted resistances by 1; the total capacitance of every net is unchanged. Prints one summary line
# "RC_REDUCE: R a -> b, C c -> d, nodes e -> f"; exit 0, 2 on bad input.
proc die {msg} { puts "RC_REDUCE: ERROR $msg"; exit 2 }
if {[llength $argv] < 2 || [llength $argv] > 3} { die "usage: rc_reduce.tcl IN OUT \[RSHORT\]" }
lassign $argv in out rshort
if {$rshort eq ""} { set rshort 0.5 }
if {![string is double -strict $rshort] || $rshort < 0} { die "RSHORT '$rshort' is not a non-negative number" }
if {![file readable $in]} { die "cannot read '$in'" }
set f [open $in]; set lines [split [read $f] \n]; close $f
set head {}; set tail {}; set devs {}; set pins {}
set rs [dict create]; set cs [dict create]
set protect [dict create 0 1]
set ispin [dict create 0 1]
set state head
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    set k [string toupper [string index [lindex $w 0] 0]]
    if {[string match -nocase .subckt* [lindex $w 0]]} {
        set pins [lrange $w 2 end]
        foreach p $pins { dict set protect $p 1; dict set ispin $p 1 }
        lappend head $l; set state body; continue
    }
    if {[string match -nocase .ends* [lindex $w 0]]} { lappend tail $l; set state tail; continue }
    if {$state ne "body"} { if {$state eq "head"} { lappend head $l } else { lappend tail $l }; continue }
    if {$k eq "R"} {
        if {[llength $w] != 4 || ![string is double -strict [lindex $w 3]]} { die "malformed resistor '$l'" }
        dict set rs [lindex $w 0] [lrange $w 1 3]
    } elseif {$k eq "C"} {
        if {[llength $w] != 4 || ![string is double -strict [lindex $w 3]]} { die "malformed capacitor '$l'" }
        dict set cs [lindex $w 0] [lrange $w 1 3]
    } elseif {$k eq "X"} {
        lappend devs $l
        # terminals: the words before the first one with '=' minus the model name
        set t {}
        foreach x [lrange $w 1 end] { if {[string first = $x] >= 0} break; lappend t $x }
        foreach n [lrange $t 0 end-1] { dict set protect $n 1 }
    } elseif {[string trim $l] eq "" || [string index [string trim $l] 0] eq "*"} {
        lappend devs $l
    } else { die "unexpected line '$l'" }
}
set r0 [dict size $rs]; set c0 [dict size $cs]
# nodes that float in the input already (on capacitors only)
set float0 [dict create]
dict for {nm c} $cs { foreach x [lrange $c 0 1] { dict set float0 $x 1 } }
dict for {nm r} $rs { foreach x [lrange $r 0 1] { dict unset float0 $x } }
foreach p $pins { dict unset float0 $p }
dict for {x v} $protect { dict unset float0 $x }
# union-find of merged nodes; a pin name wins as the representative, then a device terminal's
array set par {}
proc find {n} { global par; while {[info exists par($n)] && $par($n) ne $n} { set n $par($n) }; return $n }
proc rank {n} { global protect ispin; expr {[dict exists $ispin $n] ? 2 : ([dict exists $protect $n] ? 1 : 0)} }
proc union {a b} {
    global par protect ispin
    set a [find $a]; set b [find $b]
    if {$a eq $b} { return $a }
    # two pins joined by a short: the pins would merge (a real short, or RSHORT too large)
    if {[dict exists $ispin $a] && [dict exists $ispin $b]} { die "pins $a and $b joined by resistors below RSHORT" }
    # keep a pin, else a device terminal, as the representative (a pin renamed would float)
    if {[rank $b] > [rank $a]} { lassign [list $b $a] a b }
    set par($b) $a
    if {[dict exists $protect $b]} { dict set protect $a 1 }
    return $a
}
# 1. shorts
dict for {nm r} $rs { lassign $r a b v; if {$v < $rshort} { union $a $b; dict unset rs $nm } }
proc canon {} {
    global rs cs
    dict for {nm r} $rs { lassign $r a b v; dict set rs $nm [list [find $a] [find $b] $v] }
    dict for {nm c} $cs { lassign $c a b v; dict set cs $nm [list [find $a] [find $b] $v] }
}
canon
# resistors from one node to itself vanish
dict for {nm r} $rs { lassign $r a b v; if {$a eq $b} { dict unset rs $nm } }
# 2./3. series and dead-end elimination, repeated
set nid 0
while 1 {
    set adj [dict create]; set cap [dict create]
    dict for {nm r} $rs { lassign $r a b v; dict lappend adj $a $nm; dict lappend adj $b $nm }
    dict for {nm c} $cs { lassign $c a b v; dict lappend cap $a $nm; if {$b ne $a} { dict lappend cap $b $nm } }
    set changed 0
    set done [dict create]
    dict for {n rl} $adj {
        if {[dict exists $protect $n] || [dict exists $done $n]} continue
        set rl [lsort -unique $rl]
        if {[llength $rl] > 2} continue
        set ok 1
        foreach r $rl { if {![dict exists $rs $r]} { set ok 0 } ; lassign [dict get $rs $r] a b v; if {[dict exists $done $a] || [dict exists $done $b]} { set ok 0 } }
        # nor when a capacitor partner changed in this pass: its capacitors moved onto this node are
        # not in this pass's index, and would be left on the removed node (dangling)
        if {$ok && [dict exists $cap $n]} {
            foreach cn [dict get $cap $n] {
                if {![dict exists $cs $cn]} { set ok 0; break }
                lassign [dict get $cs $cn] a b v
                if {[dict exists $done [expr {$a eq $n ? $b : $a}]]} { set ok 0; break }
            }
        }
        if {!$ok} continue
        if {[llength $rl] == 1} {
            lassign [dict get $rs [lindex $rl 0]] a b v
            set o [expr {$a eq $n ? $b : $a}]
            set moves [list [list $o 1.0]]
            dict unset rs [lindex $rl 0]
        } else {
            lassign [dict get $rs [lindex $rl 0]] a1 b1 v1
            lassign [dict get $rs [lindex $rl 1]] a2 b2 v2
            set o1 [expr {$a1 eq $n ? $b1 : $a1}]; set o2 [expr {$a2 eq $n ? $b2 : $a2}]
            if {$o1 eq $n || $o2 eq $n} continue
            dict unset rs [lindex $rl 0]; dict unset rs [lindex $rl 1]
            if {$o1 ne $o2} { dict set rs Rs[incr nid] [list $o1 $o2 [expr {$v1 + $v2}]] }
            set moves [list [list $o1 [expr {double($v2)/($v1+$v2)}]] [list $o2 [expr {double($v1)/($v1+$v2)}]]]
        }
        set partners {}
        if {[dict exists $cap $n]} {
            foreach cn [lsort -unique [dict get $cap $n]] {
                if {![dict exists $cs $cn]} continue
                lassign [dict get $cs $cn] a b v
                set other [expr {$a eq $n ? $b : $a}]
                lappend partners $other
                dict unset cs $cn
                foreach m $moves {
                    lassign $m to wt
                    if {$other ne $to && $other ne $n} { dict set cs Cs[incr nid] [list $to $other [expr {$v*$wt}]] }
                }
            }
        }
        dict set done $n 1
        foreach m $moves { dict set done [lindex $m 0] 1 }
        foreach pa $partners { dict set done $pa 1 }
        set changed 1
    }
    if {!$changed} break
}
# combine parallel resistors and capacitors between the same nodes
set rp [dict create]
dict for {nm r} $rs {
    lassign $r a b v
    set key [lsort [list $a $b]]
    if {[dict exists $rp $key]} { set g [dict get $rp $key]; dict set rp $key [expr {$g + 1.0/$v}] } else { dict set rp $key [expr {1.0/$v}] }
}
set cp [dict create]
dict for {nm c} $cs {
    lassign $c a b v
    if {$a eq $b} continue
    set key [lsort [list $a $b]]
    if {[dict exists $cp $key]} { dict set cp $key [expr {[dict get $cp $key] + $v}] } else { dict set cp $key $v }
}
# device lines with merged node names
set nodes [dict create]
set outdev {}
foreach l $devs {
    set w [regexp -all -inline {\S+} $l]
    if {[string toupper [string index [lindex $w 0] 0]] ne "X"} { lappend outdev $l; continue }
    set t {}; set rest {}; set in 1
    foreach x [lrange $w 1 end] { if {$in && [string first = $x] >= 0} { set in 0 }; if {$in} { lappend t $x } else { lappend rest $x } }
    set model [lindex $t end]
    set nt {}
    foreach n [lrange $t 0 end-1] { set m [find $n]; lappend nt $m; dict set nodes $m 1 }
    lappend outdev [join [concat [lindex $w 0] $nt $model $rest] " "]
}
# every capacitor end must be a device terminal, a pin, a resistor node or ground, unless it already
# floated in the input (Magic's rppd body nodes, a floating metal island: DESIGN.md "Extraction"): a
# node the reduction left held only by capacitors would float (its capacitances in series, coupling
# their other ends)
set live [dict create 0 1]
foreach p $pins { dict set live $p 1 }
dict for {m v} $nodes { dict set live $m 1 }
foreach key [dict keys $rp] { lassign $key a b; dict set live $a 1; dict set live $b 1 }
set dang {}
foreach key [dict keys $cp] { foreach x $key { if {![dict exists $live $x] && ![dict exists $float0 $x] && [lsearch -exact $dang $x] < 0} { lappend dang $x } } }
if {[llength $dang]} { die "[llength $dang] node(s) left held only by capacitors (e.g. [lrange [lsort $dang] 0 4])" }
set o [open $out w]
foreach l $head { puts $o $l }
puts $o "* reduced by flow/rc_reduce.tcl: resistors below $rshort ohm shorted, series chains and dead ends merged (device and pin nodes kept)"
set i 0
foreach key [lsort [dict keys $rp]] {
    lassign $key a b; dict set nodes $a 1; dict set nodes $b 1
    puts $o [format "R%d %s %s %.5g" [incr i] $a $b [expr {1.0/[dict get $rp $key]}]]
}
set j 0
foreach key [lsort [dict keys $cp]] {
    lassign $key a b; dict set nodes $a 1; dict set nodes $b 1
    puts $o [format "C%d %s %s %.5g" [incr j] $a $b [dict get $cp $key]]
}
foreach l $outdev { puts $o $l }
foreach l $tail { puts $o $l }
close $o
set n0 [llength [array names par]]
puts "RC_REDUCE: R $r0 -> $i, C $c0 -> $j, nodes kept [dict size $nodes] (resistors below $rshort ohm shorted)"
exit 0
