#!/usr/bin/env tclsh
# rc_fix.tcl -- post-processing of Magic's R+C extraction (flow/extract.tcl mode rc) into the
# netlist the benches simulate, and the checks that hold it. Subcommands:
#
#   rc_fix.tcl fix RUNDIR TOP SCHEMATIC [OUT]
#       reads RUNDIR/TOP_rc_raw.spice (extresist), RUNDIR/TOP_rc_c.spice (flat C-only netlist of the
#       same flattened cell) and RUNDIR/TOP_rc_cal.tsv (calibration extractions), writes OUT
#       (default RUNDIR/TOP_rc.spice) and RUNDIR/TOP_rc_nohead.spice (the same without step 2, for
#       the "before" figures), then runs every check below on OUT and prints the summary.
#       0. the raw netlist's pins (names, order) and device counts against SCHEMATIC.
#       1. C: extresist writes each net's total capacitance (substrate + coupling) to ground on its
#          resistor nodes while the coupling capacitors stay, and the net's substrate C also stays
#          lumped at its main node (OTA: 894 -> 2061 fF). Each net's ground C is set to its substrate
#          C of the C-only netlist, spread over the net's nodes in extresist's proportions (a node's
#          share = its ground C, less the lumped substrate C at the main node). Coupling C: the
#          C-only netlist's, at each net's main node (where extresist leaves it; extresist drops the
#          coupling C of nets with generated names a_..#, ~1.4 fF on the OTA).
#       2. rppd heads: extresist adds the poly head + contact resistance that the rppd model's end
#          resistance already holds. The head resistance h of each rppd size is measured on the
#          GDS's own rppd cell extracted alone (R from the device terminal to the cell's label on the
#          head metal). At each rppd terminal the one resistor leading away from it is lowered by h
#          and the terminal node is renamed NET.hK: the head end, where the model's end resistance
#          meets the extracted metal.
#       3. determinism: node pair of each R and C in name order, values to 5 significant digits
#          (R in ohm, C in F), parallel C merged, zero C dropped, lines sorted and renumbered
#          (X1.., R1.., C1..); no dates or paths in the file.
#   rc_fix.tcl count NETLIST SCHEMATIC TOP      device count: MOS fingers (lines x m; schematic
#       ng x m), rppd and cap_cmim (m), per model, against the schematic's subckt TOP (subckt calls
#       of the same file expanded).
#   rc_fix.tcl rppdcheck NETLIST RUNDIR         each rppd's DC resistance between its two head ends,
#       by an ngspice .op with a 1 uA test current (the instance and the R networks of its two nets;
#       the head end of a terminal: the terminal node itself when named NET.hK or without resistors,
#       else the NET.hK node reached from it through resistors), against the model alone (same
#       parameters, same .op); fails when |difference| > RPPD_TOL_OHM (0.5 ohm: the head counted
#       twice gives +10 ohm on a w=1 um rppd, +30 ohm on w=0.5 um).
#   rc_fix.tcl capcheck NETLIST RUNDIR          each cap_cmim's top-plate terminal node: its ground C
#       against the C of a bare TopMetal1 plate of the same size (RUNDIR calibration); fails when the
#       ratio exceeds CAP_NODE_BOUND; and each cap_cmim cell of the GDS alone: its top plate against the plate,
#       bound CAP_CELL_BOUND (IHP-Open-PDK issue 802 put the whole MIM C there: 60..120x here).
#   rc_fix.tcl short IN OUT [-only NETS | -except NETS]   every R (of the nets given, or of all
#       nets but those given) shorted: the nodes of a net merged onto its main node (NET.tK, NET.nK,
#       NET.hK -> NET), caps summed per pair.
#   rc_fix.tcl cmpc A B [TOL]                   per-net total C (ground + coupling) of A and B, each
#       with every R shorted; fails when a net's C differs by more than TOL (relative, default 0.01)
#       of the larger, or than 0.01 fF.
#   rc_fix.tcl summary NETLIST                  the summary line alone.
# Summary nets: env RC_FIX_NETS (default "x1 x2 OUTP OUTN INP INN z1 z2"); a net the netlist lacks
# prints "absent". Largest R path of a net: the largest shortest-path resistance from the net's main
# node (its label: the pin or the top label) to any of its nodes (exact on a tree, an upper bound
# where the network has loops).
# Prints "RC_FIX: ..." lines; errors "EXTRACT: ERROR ..." (one line, naming the value).
# Exit 0 ok; 1 a check failed; 2 tool failure (ngspice); 3 no kit; 64 usage or bad input.

set RPPD_TOL_OHM 0.5
set CAP_CELL_BOUND 2.0
set CAP_NODE_BOUND 10.0
set MOS_MODELS {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

proc fail {code msg} { puts "EXTRACT: ERROR $msg"; flush stdout; exit $code }
proc usage {} {
    fail 64 "usage: rc_fix.tcl fix RUNDIR TOP SCHEMATIC \[OUT\] | count NETLIST SCHEMATIC TOP | rppdcheck NETLIST RUNDIR | capcheck NETLIST RUNDIR | short IN OUT \[-only|-except NETS\] | cmpc A B \[TOL\] | summary NETLIST"
}

# ---------------------------------------------------------------- numbers
# SPICE number with an optional scale suffix (f p n u m k meg g t, any trailing unit letters) -> double
proc num {s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $s -> v sfx]} {
        return ""
    }
    set mul [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    set sfx [string tolower $sfx]
    if {$sfx ne ""} { return [expr {double($v) * [dict get $mul $sfx]}] }
    return [expr {double($v)}]
}
# 5 significant digits, as written to the netlist
proc sig5 {x} {
    if {$x == 0} { return 0 }
    set s [format %.5g $x]
    return $s
}

# ---------------------------------------------------------------- netlist reading
# read_net FILE TOP -> dict: pins, x (list of {name nodes model params}), r (list of {n1 n2 ohm}),
# c (list of {n1 n2 farad}). Lines joined at '+', ' $ ...' comments dropped. TOP "" = first subckt,
# or the whole file when it has no .subckt.
proc read_net {file {top ""}} {
    if {![file readable $file]} { fail 64 "netlist '$file' not found" }
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set inside 0; set found 0; set pins {}
    set xs {}; set rs {}; set cs {}
    set hassub [regexp -nocase -line {^\s*\.subckt\s} $text]
    if {!$hassub} { set inside 1; set found 1 }
    foreach line [split $text \n] {
        set i [string first " \$" $line]
        if {$i >= 0} { set line [string range $line 0 [expr {$i-1}]] }
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            if {!$found && ($top eq "" || [string equal -nocase [lindex $w 1] $top])} {
                set inside 1; set found 1; set top [lindex $w 1]
                foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend pins $p } }
            }
            continue
        }
        if {$k eq ".ends"} { if {$hassub} { set inside 0 }; continue }
        if {!$inside} continue
        switch -glob -- $k {
            x* {
                # nodes up to the first token followed only by name=value tokens
                set j [llength $w]
                while {$j > 1 && [string first = [lindex $w [expr {$j-1}]]] >= 0} { incr j -1 }
                set model [lindex $w [expr {$j-1}]]
                lappend xs [list [lindex $w 0] [lrange $w 1 [expr {$j-2}]] $model [lrange $w $j end]]
            }
            r* {
                set v [num [lindex $w 3]]
                if {$v eq ""} { fail 64 "$file: resistor value '[lindex $w 3]' is not a number: $line" }
                lappend rs [list [lindex $w 1] [lindex $w 2] $v]
            }
            c* {
                set v [num [lindex $w 3]]
                if {$v eq ""} { fail 64 "$file: capacitor value '[lindex $w 3]' is not a number: $line" }
                lappend cs [list [lindex $w 1] [lindex $w 2] $v]
            }
        }
    }
    if {!$found} { fail 64 "$file has no .subckt $top" }
    return [dict create top $top pins $pins x $xs r $rs c $cs]
}
proc param {params name {def ""}} {
    foreach p $params {
        if {[regexp -nocase "^${name}=(.*)\$" $p -> v]} { return $v }
    }
    return $def
}

# net of a node: NET, NET.tK, NET.nK (extresist), NET.hK (rppd head end, this script)
proc net_of {n} {
    regexp {^(.+)\.[tnh][0-9]+$} $n -> n
    # extresist drops the '#' of generated names (a_1_2# -> a_1_2.t0)
    return [string trimright $n #]
}
# the ground (substrate) node: the node tied by capacitors to the most other nodes
proc ground_of {net} {
    set nb [dict create]
    foreach c [dict get $net c] {
        lassign $c a b
        dict set nb $a $b 1; dict set nb $b $a 1
    }
    set best ""; set bn -1
    foreach n [lsort [dict keys $nb]] {
        set k [dict size [dict get $nb $n]]
        if {$k > $bn} { set bn $k; set best $n }
    }
    return $best
}

# ---------------------------------------------------------------- device count
proc short_model {m} {
    set m [string tolower $m]
    if {$m eq "sg13_lv_nmos"} { return nmos }
    if {$m eq "sg13_lv_pmos"} { return pmos }
    return $m
}
# schematic counts per model: MOS ng (or nf) x m, others m; subckt calls of subckts of the same file expanded
proc sch_counts {file top} {
    if {![file readable $file]} { fail 64 "schematic '$file' not found" }
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set subs [dict create]; set cur ""
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set cur [string tolower [lindex $w 1]]; dict set subs $cur {}; continue }
        if {$k eq ".ends"} { set cur ""; continue }
        if {$cur ne "" && [string match x* $k]} { dict lappend subs $cur $w }
    }
    set t [string tolower $top]
    if {![dict exists $subs $t]} { fail 64 "schematic '$file' has no .subckt $top" }
    return [sub_counts $subs $t 1 0]
}
proc sub_counts {subs s mult depth} {
    global MOS_MODELS
    if {$depth > 20} { fail 64 "schematic: subckt nesting deeper than 20 at $s" }
    set cnt [dict create]
    foreach w [dict get $subs $s] {
        set j [llength $w]
        while {$j > 1 && [string first = [lindex $w [expr {$j-1}]]] >= 0} { incr j -1 }
        set model [string tolower [lindex $w [expr {$j-1}]]]
        set params [lrange $w $j end]
        set m [param $params m 1]
        if {![string is integer -strict $m] || $m < 1} { fail 64 "schematic: [lindex $w 0]: m='$m' is not a positive integer" }
        if {[dict exists $subs $model]} {
            dict for {k v} [sub_counts $subs $model [expr {$mult*$m}] [expr {$depth+1}]] { dict incr cnt $k $v }
            continue
        }
        set n $m
        if {$model in $MOS_MODELS} {
            set ng [param $params ng [param $params nf 1]]
            if {![string is integer -strict $ng] || $ng < 1} { fail 64 "schematic: [lindex $w 0]: ng='$ng' is not a positive integer" }
            set n [expr {$ng*$m}]
        }
        dict incr cnt [short_model $model] [expr {$n*$mult}]
    }
    return $cnt
}
proc net_counts {net} {
    set cnt [dict create]
    foreach x [dict get $net x] {
        lassign $x name nodes model params
        set m [param $params m 1]
        if {![string is integer -strict $m]} { set m [expr {int(round([num $m]))}] }
        dict incr cnt [short_model $model] $m
    }
    return $cnt
}
proc fmt_counts {cnt keys} {
    set s {}
    foreach k $keys { lappend s "$k [expr {[dict exists $cnt $k] ? [dict get $cnt $k] : 0}]" }
    return [join $s " "]
}
# returns "" when equal, else the error text
proc count_check {net sch top} {
    set a [net_counts $net]
    set b [sch_counts $sch $top]
    set keys {}
    foreach k {nmos pmos rppd cap_cmim} { if {[dict exists $a $k] || [dict exists $b $k]} { lappend keys $k } }
    foreach k [lsort [concat [dict keys $a] [dict keys $b]]] { if {$k ni $keys} { lappend keys $k } }
    set bad 0
    foreach k $keys {
        set x [expr {[dict exists $a $k] ? [dict get $a $k] : 0}]
        set y [expr {[dict exists $b $k] ? [dict get $b $k] : 0}]
        if {$x != $y} { set bad 1 }
    }
    set txt "layout [fmt_counts $a $keys], schematic [fmt_counts $b $keys]"
    if {$bad} { return [list 1 "device count: $txt"] }
    return [list 0 $txt]
}
proc sch_pins {file top} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $top]} {
            set p {}
            foreach t [lrange $w 2 end] { if {[string first = $t] < 0} { lappend p $t } }
            return $p
        }
    }
    return {}
}

# ---------------------------------------------------------------- resistor graph helpers
# adjacency: node -> list of {other ohm index}
proc r_adj {rs} {
    set adj [dict create]
    set i 0
    foreach r $rs {
        lassign $r a b v
        dict lappend adj $a [list $b $v $i]
        dict lappend adj $b [list $a $v $i]
        incr i
    }
    return $adj
}
# effective DC resistance between nodes a and b of the resistor list rs (dense nodal solve on the
# nodes connected to a; b grounded, 1 A into a). "" when b is not reached from a.
proc r_eff {rs a b} {
    if {$a eq $b} { return 0.0 }
    set adj [r_adj $rs]
    # the component of a
    set seen [dict create $a 1]; set q [list $a]
    while {[llength $q]} {
        set q2 {}
        foreach n $q {
            if {![dict exists $adj $n]} continue
            foreach e [dict get $adj $n] {
                set o [lindex $e 0]
                if {![dict exists $seen $o]} { dict set seen $o 1; lappend q2 $o }
            }
        }
        set q $q2
    }
    if {![dict exists $seen $b]} { return "" }
    set nodes {}
    foreach n [lsort [dict keys $seen]] { if {$n ne $b} { lappend nodes $n } }
    set N [llength $nodes]
    set idx [dict create]
    set i 0
    foreach n $nodes { dict set idx $n $i; incr i }
    # G matrix (rows as lists), rhs
    set G {}
    for {set i 0} {$i < $N} {incr i} { lappend G [lrepeat $N 0.0] }
    foreach r $rs {
        lassign $r p q v
        if {![dict exists $seen $p]} continue
        if {$v <= 0} { set v 1e-9 }
        set g [expr {1.0/$v}]
        set ip [expr {$p eq $b ? -1 : [dict get $idx $p]}]
        set iq [expr {$q eq $b ? -1 : [dict get $idx $q]}]
        if {$ip >= 0} { lset G $ip $ip [expr {[lindex $G $ip $ip] + $g}] }
        if {$iq >= 0} { lset G $iq $iq [expr {[lindex $G $iq $iq] + $g}] }
        if {$ip >= 0 && $iq >= 0} {
            lset G $ip $iq [expr {[lindex $G $ip $iq] - $g}]
            lset G $iq $ip [expr {[lindex $G $iq $ip] - $g}]
        }
    }
    set rhs [lrepeat $N 0.0]
    set ia [dict get $idx $a]
    lset rhs $ia 1.0
    # Gaussian elimination (SPD: no pivoting needed)
    for {set k 0} {$k < $N} {incr k} {
        set pk [lindex $G $k $k]
        if {$pk == 0} { return "" }
        for {set i [expr {$k+1}]} {$i < $N} {incr i} {
            set f [lindex $G $i $k]
            if {$f == 0} continue
            set f [expr {$f/$pk}]
            set row [lindex $G $i]; set rk [lindex $G $k]
            for {set j $k} {$j < $N} {incr j} { lset row $j [expr {[lindex $row $j] - $f*[lindex $rk $j]}] }
            lset G $i $row
            lset rhs $i [expr {[lindex $rhs $i] - $f*[lindex $rhs $k]}]
        }
    }
    set x [lrepeat $N 0.0]
    for {set i [expr {$N-1}]} {$i >= 0} {incr i -1} {
        set s [lindex $rhs $i]
        set row [lindex $G $i]
        for {set j [expr {$i+1}]} {$j < $N} {incr j} { set s [expr {$s - [lindex $row $j]*[lindex $x $j]}] }
        lset x $i [expr {$s/[lindex $row $i]}]
    }
    return [lindex $x $ia]
}
# shortest-path resistance from src to every node reached (Dijkstra, small graphs: O(n^2))
proc r_paths {adj src} {
    set dist [dict create $src 0.0]
    set done [dict create]
    while 1 {
        set best ""; set bd 1e300
        dict for {n d} $dist { if {![dict exists $done $n] && $d < $bd} { set bd $d; set best $n } }
        if {$best eq ""} break
        dict set done $best 1
        if {![dict exists $adj $best]} continue
        foreach e [dict get $adj $best] {
            lassign $e o v
            set nd [expr {$bd + $v}]
            if {![dict exists $dist $o] || $nd < [dict get $dist $o]} { dict set dist $o $nd }
        }
    }
    return $dist
}

# ---------------------------------------------------------------- calibration
# returns dict: rppd -> {key -> h_ohm}, rppdcell -> {key -> cell}, plate -> {key -> C_F}
proc key_wl {params} {
    set w [num [param $params w]]; set l [num [param $params l]]
    if {$w eq "" || $l eq ""} { return "" }
    return [format "w=%gu l=%gu" [expr {$w*1e6}] [expr {$l*1e6}]]
}
proc read_cal {rundir top} {
    set tsv [file join $rundir ${top}_rc_cal.tsv]
    if {![file readable $tsv]} { fail 64 "calibration table '$tsv' not found (extract.tcl mode rc writes it)" }
    set cal [dict create rppd {} rppdcell {} plate {} cmim {}]
    set f [open $tsv]; set lines [split [read $f] \n]; close $f
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] kind key file
        set net [read_net [file join $rundir $file]]
        if {$kind eq "rppd"} {
            set devs {}
            foreach x [dict get $net x] { if {[string equal -nocase [lindex $x 2] rppd]} { lappend devs $x } }
            if {[llength $devs] != 1} { fail 64 "calibration cell '$key' ($file): [llength $devs] rppd devices, expected 1" }
            lassign [lindex $devs 0] name nodes model params
            set k [key_wl $params]
            set hs {}
            foreach t [lrange $nodes 0 1] {
                set main [net_of $t]
                if {$main eq $t} { fail 2 "calibration cell '$key' ($file): rppd terminal $t has no extracted resistance (label missing on the head?)" }
                set h [r_eff [dict get $net r] $t $main]
                if {$h eq "" || $h <= 0} { fail 2 "calibration cell '$key' ($file): no resistance from rppd terminal $t to its head label $main" }
                lappend hs $h
            }
            lassign $hs h1 h2
            if {abs($h1-$h2) > 0.01*max($h1,$h2)} { fail 2 "calibration cell '$key': head resistances differ ($h1 / $h2 ohm)" }
            set h [expr {($h1+$h2)/2.0}]
            if {[dict exists $cal rppd $k] && abs([dict get $cal rppd $k] - $h) > 1e-3} {
                fail 2 "rppd $k: two calibration cells give different head resistances ([dict get $cal rppd $k] / $h ohm)"
            }
            dict set cal rppd $k $h
            dict set cal rppdcell $k $key
        } elseif {$kind eq "cmim"} {
            set devs {}
            set tn [dict create]
            foreach x [dict get $net x] {
                foreach n [lindex $x 1] { dict set tn $n 1 }
                if {[string equal -nocase [lindex $x 2] cap_cmim]} { lappend devs $x }
            }
            if {[llength $devs] != 1} { fail 64 "calibration cell '$key' ($file): [llength $devs] cap_cmim devices, expected 1" }
            lassign [lindex $devs 0] name nodes model params
            set k [key_wl $params]
            # the substrate: the one capacitor node that is no device terminal
            set subs {}
            foreach cc [dict get $net c] { foreach n [lrange $cc 0 1] { if {![dict exists $tn $n] && $n ni $subs} { lappend subs $n } } }
            if {[llength $subs] != 1} { fail 2 "calibration cell '$key' ($file): cannot tell the substrate node (candidates: $subs)" }
            set top [lindex $nodes 0]
            set c 0.0
            foreach cc [dict get $net c] {
                lassign $cc a b v
                if {($a eq $top && $b eq $subs) || ($b eq $top && $a eq $subs)} { set c [expr {$c + $v}] }
            }
            set cur [dict get $cal cmim]
            dict lappend cur $k [list $key $c]
            dict set cal cmim $cur
        } elseif {$kind eq "plate"} {
            set c 0.0
            foreach cc [dict get $net c] { set c [expr {$c + [lindex $cc 2]}] }
            if {$c <= 0} { fail 2 "plate calibration $key ($file): no capacitance extracted" }
            dict set cal plate $key $c
        } else {
            fail 64 "$tsv: unknown kind '$kind'"
        }
    }
    return $cal
}

# ---------------------------------------------------------------- writing
proc write_net {file top pins xs rs cs header} {
    # X: sort by content, renumber; R, C: node pair in name order, 5 digits, sort, renumber
    set xl {}
    foreach x $xs {
        lassign $x name nodes model params
        lappend xl [join [concat $nodes [list $model] $params] " "]
    }
    set xl [lsort $xl]
    set rl {}
    foreach r $rs {
        lassign $r a b v
        if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
        lappend rl [list $a $b [sig5 $v]]
    }
    # (lsort is stable: by first node, then second node, then value)
    set rl [lsort -index 0 [lsort -index 1 [lsort -real -index 2 $rl]]]
    # C: merge per pair before rounding
    set cm [dict create]
    foreach c $cs {
        lassign $c a b v
        if {$a eq $b} continue
        if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
        dict set cm [list $a $b] [expr {([dict exists $cm [list $a $b]] ? [dict get $cm [list $a $b]] : 0.0) + $v}]
    }
    set cl {}
    foreach k [lsort [dict keys $cm]] {
        set s [sig5 [dict get $cm $k]]
        if {$s == 0} continue
        lappend cl [concat $k [list $s]]
    }
    set f [open $file w]
    fconfigure $f -translation lf
    foreach h $header { puts $f "* $h" }
    puts $f ".subckt $top [join $pins " "]"
    set i 0; foreach x $xl { incr i; puts $f "X$i $x" }
    set i 0; foreach r $rl { incr i; puts $f "R$i [join $r " "]" }
    set i 0; foreach c $cl { incr i; puts $f "C$i [join $c " "]" }
    puts $f ".ends $top"
    close $f
    return [list [llength $xl] [llength $rl] [llength $cl]]
}

# ---------------------------------------------------------------- checks
proc kit_or_nokit {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        puts "nokit: \$PDK_ROOT/ihp-sg13g2 not found"; exit 3
    }
    return $::env(PDK_ROOT)/ihp-sg13g2
}
# rppd check: returns list {nfail rows}; rows: {name key E1 E2 R_total R_model}
proc rppd_check {net rundir tag} {
    global RPPD_TOL_OHM
    set kit [kit_or_nokit]
    set rs [dict get $net r]
    set adj [r_adj $rs]
    # resistors per net
    set rnet [dict create]
    foreach r $rs {
        lassign $r a b v
        set na [net_of $a]
        if {$na ne [net_of $b]} { fail 64 "resistor $a - $b joins two nets" }
        dict lappend rnet $na $r
    }
    set devs {}
    foreach x [dict get $net x] { if {[string equal -nocase [lindex $x 2] rppd]} { lappend devs $x } }
    if {![llength $devs]} { return [list 0 {}] }
    set deck {}
    set keys [dict create]
    set rows {}
    set i 0
    foreach x $devs {
        lassign $x name nodes model params
        incr i
        set ends {}
        foreach t [lrange $nodes 0 1] {
            set e [head_end $adj $t]
            if {$e eq ""} { fail 1 "rppd check: $name terminal $t: no head-end node (NET.hK) reached through resistors: was the netlist made by rc_fix.tcl fix?" }
            lappend ends $e
        }
        lassign $nodes t1 t2
        lassign $ends e1 e2
        set n1 [net_of $t1]; set n2 [net_of $t2]
        if {$n1 eq $n2} { fail 1 "rppd check: $name has both terminals on net $n1" }
        lappend deck "* $name [join $nodes " "] -> head ends $e1 $e2"
        lappend deck "XK$i k${i}_$t1 k${i}_$t2 0 rppd [join $params " "]"
        foreach n [list $n1 $n2] {
            if {![dict exists $rnet $n]} continue
            set j 0
            foreach r [dict get $rnet $n] {
                lassign $r a b v
                incr j
                lappend deck "RK${i}_${n}_$j k${i}_$a k${i}_$b $v"
            }
        }
        lappend deck "IK$i k${i}_$e2 k${i}_$e1 DC 1u"
        lappend deck "VK$i k${i}_$e2 0 0"
        set k [join $params " "]
        if {![dict exists $keys $k]} { dict set keys $k [dict size $keys] }
        lappend rows [list $name $k $e1 $e2 $i]
    }
    dict for {k j} $keys {
        lappend deck "XM$j m$j 0 0 rppd $k"
        lappend deck "IM$j 0 m$j DC 1u"
    }
    set dir [file join $rundir rppd_check_$tag]
    file mkdir $dir
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set f [open [file join $dir check.sp] w]
    puts $f "* rppd check: each rppd between its head ends (model + extracted R) against the model alone"
    puts $f ".lib cornerRES.lib res_typ"
    puts $f ".temp 27"
    puts $f "* (no rshunt: 1e12 ohm from each of the hundreds of network nodes would shunt the 15 kohm units"
    puts $f "* by ~0.2 ohm; the body terminal, which carries no DC current, is tied to ground instead)"
    puts $f [join $deck \n]
    puts $f ".control"
    puts $f "set num_threads=1"
    puts $f "op"
    foreach row $rows {
        lassign $row name k e1 e2 i
        set j [dict get $keys $k]
        puts $f "let rk$i = v(k${i}_$e1)/1e-6"
        puts $f "let dk$i = (v(k${i}_$e1) - v(m$j))/1e-6"
        puts $f "echo RK $i \$&rk$i \$&dk$i"
    }
    dict for {k j} $keys { puts $f "let rm$j = v(m$j)/1e-6"; puts $f "echo RM $j \$&rm$j" }
    puts $f ".endc"
    puts $f ".end"
    close $f
    set cwd [pwd]; cd $dir
    set rc [catch {exec env PDK=ihp-sg13g2 ngspice -b check.sp 2>@1} out]
    cd $cwd
    set f [open [file join $dir check.out] w]; puts $f $out; close $f
    set vk [dict create]; set vm [dict create]
    foreach line [split $out \n] {
        if {[regexp {^RK (\d+) (\S+) (\S+)} $line -> i v d]} { dict set vk $i [list $v $d] }
        if {[regexp {^RM (\d+) (\S+)} $line -> j v]} { dict set vm $j $v }
    }
    set nfail 0; set res {}
    foreach row $rows {
        lassign $row name k e1 e2 i
        set j [dict get $keys $k]
        if {![dict exists $vk $i] || ![dict exists $vm $j] || ![string is double -strict [lindex [dict get $vk $i] 1]]} {
            fail 2 "rppd check: ngspice gave no result for $name (see $dir/check.out)"
        }
        lassign [dict get $vk $i] r d
        set m [dict get $vm $j]
        set ok [expr {abs($d) <= $RPPD_TOL_OHM}]
        if {!$ok} { incr nfail }
        lappend res [list $name $k $e1 $e2 $r $m $d $ok]
    }
    return [list $nfail $res]
}
# head end of rppd terminal t: t itself if named NET.hK or without resistors, else the NET.hK node
# nearest through resistors (breadth first, within the net)
proc head_end {adj t} {
    if {[regexp {\.h[0-9]+$} $t] || ![dict exists $adj $t]} { return $t }
    set seen [dict create $t 1]; set q [list $t]
    while {[llength $q]} {
        set q2 {}
        foreach n [lsort $q] {
            foreach e [dict get $adj $n] {
                set o [lindex $e 0]
                if {[dict exists $seen $o]} continue
                if {[regexp {\.h[0-9]+$} $o]} { return $o }
                dict set seen $o 1; lappend q2 $o
            }
        }
        set q $q2
    }
    return ""
}
# cap_cmim top-plate checks against a bare TopMetal1 plate of the same size (calibration):
#  cell: each cap_cmim cell of the GDS extracted alone: its top plate's C to substrate / plate C
#        <= CAP_CELL_BOUND (no routing there: ~1 expected; IHP-Open-PDK issue 802 added the whole MIM
#        C, 1.5 fF/um2: 60..120 x the plate for these sizes);
#  node: each cap_cmim's top-plate terminal node of the netlist: its C to ground / plate C
#        <= CAP_NODE_BOUND (the node also carries its share of the net's routing C).
# returns list {nfail rows}; rows {kind name key node C Cplate ratio bound ok}
proc cap_check {net cal} {
    global CAP_CELL_BOUND CAP_NODE_BOUND
    set nfail 0; set res {}
    dict for {k lst} [dict get $cal cmim] {
        if {![dict exists $cal plate $k]} continue
        set cp [dict get $cal plate $k]
        foreach e $lst {
            lassign $e cell c
            set ratio [expr {$c/$cp}]
            set ok [expr {$ratio <= $CAP_CELL_BOUND}]
            if {!$ok} { incr nfail }
            lappend res [list cell $cell $k C1 $c $cp $ratio $CAP_CELL_BOUND $ok]
        }
    }
    set gnd [ground_of $net]
    set cg [dict create]
    foreach c [dict get $net c] {
        lassign $c a b v
        if {$b eq $gnd && $a ne $gnd} { dict set cg $a [expr {([dict exists $cg $a] ? [dict get $cg $a] : 0.0) + $v}] }
        if {$a eq $gnd && $b ne $gnd} { dict set cg $b [expr {([dict exists $cg $b] ? [dict get $cg $b] : 0.0) + $v}] }
    }
    foreach x [dict get $net x] {
        lassign $x name nodes model params
        if {![string equal -nocase $model cap_cmim]} continue
        set k [key_wl $params]
        if {![dict exists $cal plate $k]} { fail 64 "cap check: $name ($k): no plate calibration for this size" }
        set p [lindex $nodes 0]
        set c [expr {[dict exists $cg $p] ? [dict get $cg $p] : 0.0}]
        set cp [dict get $cal plate $k]
        set ratio [expr {$c/$cp}]
        set ok [expr {$ratio <= $CAP_NODE_BOUND}]
        if {!$ok} { incr nfail }
        lappend res [list node $name $k $p $c $cp $ratio $CAP_NODE_BOUND $ok]
    }
    return [list $nfail $res]
}
proc cap_rows {rows} {
    foreach row $rows {
        lassign $row kind name k p c cp ratio bound ok
        set what [expr {$kind eq "cell" ? "cell $name alone, top plate" : "$name top-plate node $p"}]
        puts [format "RC_FIX check cap_cmim %-16s %s: %.3f fF to ground, bare plate %.3f fF, ratio %.2f (bound %.1f) %s" $k $what [expr {$c*1e15}] [expr {$cp*1e15}] $ratio $bound [expr {$ok ? "ok" : "FAIL"}]]
    }
}
# per-net totals: dict net -> {C_total R_sum R_maxpath nodes}
proc net_summary {net nets} {
    set ctot [dict create]
    foreach c [dict get $net c] {
        lassign $c a b v
        foreach n [lsort -unique [list [net_of $a] [net_of $b]]] {
            dict set ctot $n [expr {([dict exists $ctot $n] ? [dict get $ctot $n] : 0.0) + $v}]
        }
    }
    set rsum [dict create]; set rper [dict create]
    foreach r [dict get $net r] {
        lassign $r a b v
        set n [net_of $a]
        dict set rsum $n [expr {([dict exists $rsum $n] ? [dict get $rsum $n] : 0.0) + $v}]
        dict lappend rper $n $r
    }
    set out [dict create]
    foreach n $nets {
        set known [expr {[dict exists $ctot $n] || [dict exists $rsum $n]}]
        if {!$known} {
            foreach x [dict get $net x] { if {$n in [lindex $x 1]} { set known 1; break } }
        }
        if {!$known} { dict set out $n absent; continue }
        set c [expr {[dict exists $ctot $n] ? [dict get $ctot $n] : 0.0}]
        set rmax 0.0; set rs 0.0; set far $n
        if {[dict exists $rper $n]} {
            set rs [dict get $rsum $n]
            set d [r_paths [r_adj [dict get $rper $n]] $n]
            dict for {k v} $d { if {$v > $rmax} { set rmax $v; set far $k } }
        }
        dict set out $n [list $c $rs $rmax $far]
    }
    return $out
}
proc summary_line {net} {
    set nets {x1 x2 OUTP OUTN INP INN z1 z2}
    if {[info exists ::env(RC_FIX_NETS)] && [string trim $::env(RC_FIX_NETS)] ne ""} { set nets $::env(RC_FIX_NETS) }
    set cnt [net_counts $net]
    set ctot 0.0
    foreach c [dict get $net c] { set ctot [expr {$ctot + [lindex $c 2]}] }
    set dev [llength [dict get $net x]]
    set parts {}
    dict for {k v} $cnt { lappend parts "$k $v" }
    puts [format "RC_FIX summary: devices %d (%s), R %d, C %d, total C %.1f fF" $dev [join $parts ", "] \
        [llength [dict get $net r]] [llength [dict get $net c]] [expr {$ctot*1e15}]]
    set s [net_summary $net $nets]
    foreach n $nets {
        set v [dict get $s $n]
        if {$v eq "absent"} { puts "RC_FIX net $n: absent"; continue }
        lassign $v c rs rmax far
        puts [format "RC_FIX net %-6s C %7.2f fF  R sum %8.2f ohm  largest R path %7.2f ohm (%s to %s)" $n [expr {$c*1e15}] $rs $rmax $n $far]
    }
}
# every R of the nets selected shorted (sel: "" = all nets; {only NETS} or {except NETS}): the
# nodes of such a net merged onto its main node; the R of the other nets kept
proc shorted {net {sel ""}} {
    set do [dict create]
    set nets {}
    foreach r [dict get $net r] { lappend nets [net_of [lindex $r 0]] }
    foreach n [lsort -unique $nets] {
        set s 1
        if {[lindex $sel 0] eq "only"} { set s [expr {$n in [lindex $sel 1]}] }
        if {[lindex $sel 0] eq "except"} { set s [expr {$n ni [lindex $sel 1]}] }
        if {$s} { dict set do $n 1 }
    }
    set m [dict create]
    foreach x [dict get $net x] { foreach n [lindex $x 1] { dict set m $n 1 } }
    foreach c [dict get $net c] { dict set m [lindex $c 0] 1; dict set m [lindex $c 1] 1 }
    foreach r [dict get $net r] { dict set m [lindex $r 0] 1; dict set m [lindex $r 1] 1 }
    dict for {n -} $m {
        set k [net_of $n]
        dict set m $n [expr {($sel eq "" || [dict exists $do $k]) ? $k : $n}]
    }
    set xs {}
    foreach x [dict get $net x] {
        lassign $x name nodes model params
        set nn {}
        foreach n $nodes { lappend nn [dict get $m $n] }
        lappend xs [list $name $nn $model $params]
    }
    set cs {}
    foreach c [dict get $net c] {
        lassign $c a b v
        set a [dict get $m $a]; set b [dict get $m $b]
        if {$a ne $b} { lappend cs [list $a $b $v] }
    }
    set rs {}
    foreach r [dict get $net r] {
        lassign $r a b v
        set a [dict get $m $a]; set b [dict get $m $b]
        if {$a ne $b} { lappend rs [list $a $b $v] }
    }
    return [dict create top [dict get $net top] pins [dict get $net pins] x $xs r $rs c $cs]
}
# per-net C of a netlist with R shorted: dict net -> {total ground}
proc net_c {net} {
    set s [shorted $net]
    set gnd [ground_of $s]
    set t [dict create]
    foreach c [dict get $s c] {
        lassign $c a b v
        foreach n [list $a $b] {
            if {$n eq $gnd} continue
            set g [expr {($a eq $gnd || $b eq $gnd) ? $v : 0.0}]
            if {[dict exists $t $n]} { lassign [dict get $t $n] x y } else { set x 0.0; set y 0.0 }
            dict set t $n [list [expr {$x+$v}] [expr {$y+$g}]]
        }
    }
    return [list $gnd $t]
}

# ---------------------------------------------------------------- fix
proc do_fix {rundir top sch out} {
    set rawf [file join $rundir ${top}_rc_raw.spice]
    set creff [file join $rundir ${top}_rc_c.spice]
    set raw [read_net $rawf $top]
    set cref [read_net $creff $top]
    set cal [read_cal $rundir $top]
    if {![file readable $sch]} { fail 64 "schematic '$sch' not found" }
    set spins [sch_pins $sch $top]
    if {![llength $spins]} { fail 64 "schematic '$sch' has no .subckt $top" }
    lassign [count_check $raw $sch $top] bad txt
    set perr [expr {[dict get $raw pins] ne $spins}]
    if {$bad} { puts "EXTRACT: ERROR $txt" }
    if {$perr} { puts "EXTRACT: ERROR pins: layout '[dict get $raw pins]', schematic '$spins' (names and order must agree)" }
    if {$bad || $perr} { flush stdout; exit 1 }
    puts "RC_FIX devices: $txt"
    if {![llength [dict get $raw r]]} { fail 1 "no R in $rawf (extresist wrote no resistor data)" }

    # ---- 1. C: coupling C as in the C-only netlist (at each net's main node: extresist keeps them
    # there, but drops those of nets with generated names a_..#); ground C = the net's substrate C of
    # the C-only netlist, spread over the net's R nodes in extresist's proportions
    set gnd [ground_of $cref]
    if {[ground_of $raw] ne $gnd} { fail 2 "ground node differs: C-only '$gnd', R+C '[ground_of $raw]'" }
    set rcnodes [dict create]
    foreach x [dict get $raw x] { foreach n [lindex $x 1] { dict set rcnodes $n 1 } }
    foreach r [dict get $raw r] { dict set rcnodes [lindex $r 0] 1; dict set rcnodes [lindex $r 1] 1 }
    foreach c [dict get $raw c] { dict set rcnodes [lindex $c 0] 1; dict set rcnodes [lindex $c 1] 1 }
    set bynet [dict create]
    foreach n [lsort [dict keys $rcnodes]] { dict lappend bynet [net_of $n] $n }
    # main node of a C-only net name in the R+C netlist
    set mainof [dict create]
    foreach c [dict get $cref c] {
        foreach n [lrange $c 0 1] {
            if {[dict exists $mainof $n]} continue
            set k [net_of $n]
            if {[dict exists $rcnodes $n]} { set m $n } elseif {[dict exists $rcnodes $k]} { set m $k } elseif {[dict exists $bynet $k]} { set m [lindex [dict get $bynet $k] 0] } else { set m $n }
            dict set mainof $n $m
        }
    }
    set T [dict create]
    set cs {}
    set ccpl 0.0
    foreach c [dict get $cref c] {
        lassign $c a b v
        if {$a eq $gnd && $b ne $gnd} { dict set T [net_of $b] [expr {([dict exists $T [net_of $b]] ? [dict get $T [net_of $b]] : 0.0) + $v}]; continue }
        if {$b eq $gnd && $a ne $gnd} { dict set T [net_of $a] [expr {([dict exists $T [net_of $a]] ? [dict get $T [net_of $a]] : 0.0) + $v}]; continue }
        if {[net_of $a] eq [net_of $b]} continue
        lappend cs [list [dict get $mainof $a] [dict get $mainof $b] $v]
        set ccpl [expr {$ccpl + $v}]
    }
    set gc [dict create]
    set dropped 0.0; set rawcpl 0.0
    foreach c [dict get $raw c] {
        lassign $c a b v
        set na [net_of $a]; set nb [net_of $b]
        if {$b eq $gnd && $na ne $gnd} {
            dict lappend gc $na [list $a $v]
        } elseif {$a eq $gnd && $nb ne $gnd} {
            dict lappend gc $nb [list $b $v]
        } elseif {$na eq $gnd && $nb eq $gnd} {
            # a ground-net node's C to the ground node: no such C in the C-only netlist
            set dropped [expr {$dropped + $v}]
        } else {
            set rawcpl [expr {$rawcpl + $v}]
        }
    }
    set nscaled 0
    foreach n [lsort -unique [concat [dict keys $gc] [dict keys $T]]] {
        set t [expr {[dict exists $T $n] ? [dict get $T $n] : 0.0}]
        set lst [expr {[dict exists $gc $n] ? [dict get $gc $n] : {}}]
        # weights: each node's C to ground; the main node's less the lumped substrate C (ext2spice
        # writes the net's substrate C there besides extresist's node C)
        set w [dict create]; set D 0.0
        foreach e $lst {
            lassign $e node v
            dict set w $node [expr {([dict exists $w $node] ? [dict get $w $node] : 0.0) + $v}]
        }
        set main [expr {[dict exists $bynet $n] ? ([lsearch -exact [dict get $bynet $n] $n] >= 0 ? $n : "") : ""}]
        if {$main eq "" && [dict exists $bynet $n]} {
            foreach m [dict get $bynet $n] { if {[net_of $m] eq $n && ![regexp {\.[tnh][0-9]+$} $m]} { set main $m } }
        }
        if {$main ne "" && [dict exists $w $main] && [dict size $w] > 1} {
            set wm [expr {[dict get $w $main] - $t}]
            if {$wm >= -1e-4*$t} { dict set w $main [expr {max($wm, 0.0)}] }
        }
        dict for {k v} $w { set D [expr {$D + $v}] }
        if {$D <= 0} {
            if {$t > 0} {
                set m [expr {$main ne "" ? $main : ([dict exists $bynet $n] ? [lindex [dict get $bynet $n] 0] : $n)}]
                lappend cs [list $m $gnd $t]
            }
            continue
        }
        if {[dict size $w] > 1} { incr nscaled }
        dict for {k v} $w {
            if {$v > 0} { lappend cs [list $k $gnd [expr {$t*$v/$D}]] }
        }
    }
    puts [format "RC_FIX C: coupling %.1f fF from the C-only netlist (extresist kept %.1f fF); ground C of %d nets spread over their R nodes; ground-net node C dropped %.1f fF" [expr {$ccpl*1e15}] [expr {$rawcpl*1e15}] $nscaled [expr {$dropped*1e15}]]

    # ---- 2. rppd heads
    set rs [dict get $raw r]
    set xs [dict get $raw x]
    set hcount [dict create]
    set nohead_extra {}
    set terms {}
    set xi 0
    foreach x $xs {
        lassign $x name nodes model params
        if {[string equal -nocase $model rppd]} {
            set k [key_wl $params]
            if {![dict exists $cal rppd $k]} { fail 64 "rppd $name ($k): no calibration cell of this size in the GDS (rppd generator cells are measured alone)" }
            foreach ti {0 1} { lappend terms [list [lindex $nodes $ti] $xi $ti [dict get $cal rppd $k]] }
        }
        incr xi
    }
    set headrows {}
    set seen [dict create]
    foreach tt [lsort -index 0 $terms] {
        lassign $tt t xi ti h
        if {[dict exists $seen $t]} { fail 1 "rppd terminal node $t is shared by two rppd terminals: the head subtraction needs one per node" }
        dict set seen $t 1
        set n [net_of $t]
        set inc {}
        set i 0
        foreach r $rs {
            if {[lindex $r 0] eq $t || [lindex $r 1] eq $t} { lappend inc $i }
            incr i
        }
        if {[llength $inc] == 0} {
            # no R network on this terminal's net: no head resistance was extracted
            lappend headrows [list $t none 0 0]
            continue
        }
        if {[llength $inc] != 1} { fail 1 "rppd terminal $t has [llength $inc] resistors: the head subtraction needs one" }
        set i [lindex $inc 0]
        lassign [lindex $rs $i] a b v
        set nv [expr {$v - $h}]
        if {$nv < -1e-3} { fail 1 "rppd terminal $t: extracted resistance $v ohm is below the head resistance $h ohm" }
        if {$nv < 1e-3} { set nv 1e-3 }
        dict incr hcount $n
        set e "$n.h[dict get $hcount $n]"
        if {$a eq $t} { set a $e } else { set b $e }
        lset rs $i [list $a $b $nv]
        # the netlist without the subtraction: the head as its own resistor terminal - head end
        lappend nohead_extra [list $t $e $h]
        set x [lindex $xs $xi]
        set nodes [lindex $x 1]; lset nodes $ti $e; lset x 1 $nodes; lset xs $xi $x
        lappend headrows [list $t $e $v $nv]
    }
    # the same without the subtraction (the "before" netlist): terminals renamed, R unchanged
    # (the same network as extracted: terminal -[h]- head end -[R - h]- rest)
    set nohead_xs [dict get $raw x]
    set nohead_rs [concat $rs $nohead_extra]
    # caps and other elements on renamed rppd terminal nodes
    set ren [dict create]
    foreach hr $headrows { lassign $hr t e; if {$e ne "none"} { dict set ren $t $e } }
    set cs2 {}
    foreach c $cs {
        lassign $c a b v
        if {[dict exists $ren $a]} { set a [dict get $ren $a] }
        if {[dict exists $ren $b]} { set b [dict get $ren $b] }
        lappend cs2 [list $a $b $v]
    }
    set xs [lmap x $xs {
        lset x 1 [lmap n [lindex $x 1] {expr {[dict exists $ren $n] ? [dict get $ren $n] : $n}}]
        set x
    }]
    dict for {k h} [dict get $cal rppd] { puts [format "RC_FIX rppd head: %s %.4f ohm per head (calibration cell %s)" $k $h [dict get $cal rppdcell $k]] }

    # ---- 3. write
    set pins [dict get $raw pins]
    set hdr [list "$top: R+C extraction (Magic extresist, flow/extract.tcl mode rc) post-processed by flow/rc_fix.tcl:" \
                 "ground C = the net's substrate C of the flat C-only extraction, spread over its R nodes; coupling C kept;" \
                 "rppd head resistance (poly + contacts, held by the model) removed at each rppd terminal (node NET.hK = head end);" \
                 "values: R ohm, C farad, 5 significant digits. Benches need .option rshunt=1e12 (floating rppd body nodes)."]
    lassign [write_net $out $top $pins $xs $rs $cs2 $hdr] nx nr nc
    set nof [file join [file dirname $out] [file rootname [file tail $out]]_nohead.spice]
    write_net $nof $top $pins $nohead_xs $nohead_rs $cs [concat $hdr [list "THIS COPY KEEPS THE rppd HEAD RESISTANCE (no subtraction): for the before/after figures only"]]
    puts "RC_FIX wrote $out ($nx devices, $nr R, $nc C) and $nof"
    return [list $out $nof]
}

# ---------------------------------------------------------------- checks on a written netlist
proc run_checks {out rundir top sch} {
    global RPPD_TOL_OHM
    set net [read_net $out $top]
    set nfail 0
    lassign [count_check $net $sch $top] bad txt
    if {$bad} { puts "EXTRACT: ERROR $txt"; incr nfail } else { puts "RC_FIX check devices: ok ($txt)" }
    set nr [llength [dict get $net r]]
    if {$nr == 0} { puts "EXTRACT: ERROR no R in $out"; incr nfail }
    # no net split into pieces: every node of a net reached from its main node through its R
    set adj [r_adj [dict get $net r]]
    set nodes [dict create]
    foreach x [dict get $net x] { foreach n [lindex $x 1] { dict set nodes $n 1 } }
    foreach r [dict get $net r] { dict set nodes [lindex $r 0] 1; dict set nodes [lindex $r 1] 1 }
    set bynet [dict create]
    dict for {n -} $nodes { dict lappend bynet [net_of $n] $n }
    set split {}
    dict for {n lst} $bynet {
        if {[llength $lst] < 2} continue
        set start [expr {[lsearch -exact $lst $n] >= 0 ? $n : [lindex [lsort $lst] 0]}]
        set d [r_paths $adj $start]
        foreach m $lst { if {![dict exists $d $m]} { lappend split "$n ($m)"; break } }
    }
    if {[llength $split]} { puts "EXTRACT: ERROR nets split into pieces: [join $split {, }]"; incr nfail } else { puts "RC_FIX check nets: $nr R, no net split into pieces" }
    set cal [read_cal $rundir $top]
    lassign [rppd_check $net $rundir final] rf rows
    foreach row $rows {
        lassign $row name k e1 e2 r m d ok
        puts [format "RC_FIX check rppd %-5s %-17s %s .. %s: %.3f ohm, model %.3f, diff %+.3f ohm (tol %.2f) %s" $name $k $e1 $e2 $r $m $d $RPPD_TOL_OHM [expr {$ok ? "ok" : "FAIL"}]]
    }
    if {$rf} { puts "EXTRACT: ERROR rppd: $rf of [llength $rows] rppd differ from the model by more than $RPPD_TOL_OHM ohm between their head ends (head resistance counted twice?)"; incr nfail }
    lassign [cap_check $net $cal] cf rows
    cap_rows $rows
    if {$cf} { puts "EXTRACT: ERROR cap_cmim: $cf top plates carry more C to ground than their bound x a bare plate's (IHP-Open-PDK issue 802 double count?)"; incr nfail }
    summary_line $net
    return $nfail
}

# ---------------------------------------------------------------- main
set cmd [lindex $argv 0]
switch -- $cmd {
    fix {
        if {[llength $argv] < 4 || [llength $argv] > 5} usage
        lassign $argv - rundir top sch out
        if {$out eq ""} { set out [file join $rundir ${top}_rc.spice] }
        kit_or_nokit
        file delete -force $out
        do_fix $rundir $top $sch $out
        set nfail [run_checks $out $rundir $top $sch]
        if {$nfail} { puts "RC_FIX $top: FAILED ($nfail check(s))"; exit 1 }
        puts "RC_FIX $top: OK $out"
    }
    count {
        if {[llength $argv] != 4} usage
        lassign $argv - nf sch top
        set net [read_net $nf $top]
        lassign [count_check $net $sch $top] bad txt
        if {$bad} { fail 1 $txt }
        puts "RC_FIX check devices: ok ($txt)"
    }
    rppdcheck {
        if {[llength $argv] != 3} usage
        lassign $argv - nf rundir
        set net [read_net $nf]
        lassign [rppd_check $net $rundir [file rootname [file tail $nf]]] rf rows
        foreach row $rows {
            lassign $row name k e1 e2 r m d ok
            puts [format "RC_FIX check rppd %-5s %-17s %s .. %s: %.3f ohm, model %.3f, diff %+.3f ohm (tol %.2f) %s" $name $k $e1 $e2 $r $m $d $RPPD_TOL_OHM [expr {$ok ? "ok" : "FAIL"}]]
        }
        if {$rf} { fail 1 "rppd: $rf of [llength $rows] rppd differ from the model by more than $RPPD_TOL_OHM ohm between their head ends" }
        puts "RC_FIX rppd check: ok ([llength $rows] rppd)"
    }
    capcheck {
        if {[llength $argv] != 3} usage
        lassign $argv - nf rundir
        set net [read_net $nf]
        set cal [read_cal $rundir [dict get $net top]]
        lassign [cap_check $net $cal] cf rows
        cap_rows $rows
        if {$cf} { fail 1 "cap_cmim: $cf top plates carry more C to ground than their bound x a bare plate's" }
        puts "RC_FIX cap check: ok ([llength $rows] cap_cmim)"
    }
    short {
        if {[llength $argv] != 3 && [llength $argv] != 5} usage
        lassign $argv - in out opt nets
        set sel ""
        if {$opt eq "-only"} { set sel [list only $nets] } elseif {$opt eq "-except"} { set sel [list except $nets] } elseif {$opt ne ""} usage
        set net [shorted [read_net $in] $sel]
        set what [expr {$sel eq "" ? "every R shorted" : "the R of the nets [expr {$opt eq {-only} ? {} : {other than }}]'$nets' shorted"}]
        lassign [write_net $out [dict get $net top] [dict get $net pins] [dict get $net x] [dict get $net r] [dict get $net c] [list "[dict get $net top]: [file tail $in] with $what (flow/rc_fix.tcl short)"]] nx nr nc
        puts "RC_FIX short: $out ($nx devices, $nr R, $nc C; $what)"
    }
    cmpc {
        if {[llength $argv] < 3 || [llength $argv] > 4} usage
        lassign $argv - fa fb tol
        if {$tol eq ""} { set tol 0.01 }
        lassign [net_c [read_net $fa]] ga ta
        lassign [net_c [read_net $fb]] gb tb
        if {$ga ne $gb} { fail 1 "ground node differs: $fa '$ga', $fb '$gb'" }
        set worst 0.0; set wn ""; set nbad 0; set sa 0.0; set sb 0.0
        foreach n [lsort -unique [concat [dict keys $ta] [dict keys $tb]]] {
            set a [expr {[dict exists $ta $n] ? [lindex [dict get $ta $n] 0] : 0.0}]
            set b [expr {[dict exists $tb $n] ? [lindex [dict get $tb $n] 0] : 0.0}]
            set ag [expr {[dict exists $ta $n] ? [lindex [dict get $ta $n] 1] : 0.0}]
            set bg [expr {[dict exists $tb $n] ? [lindex [dict get $tb $n] 1] : 0.0}]
            set sa [expr {$sa+$a}]; set sb [expr {$sb+$b}]
            set d [expr {abs($a-$b)}]
            set rel [expr {max($a,$b) > 0 ? $d/max($a,$b) : 0.0}]
            set bad [expr {$rel > $tol && $d > 1e-17}]
            if {$bad} { incr nbad }
            if {$rel > $worst && $d > 1e-17} { set worst $rel; set wn $n }
            puts [format "RC_FIX cmpc %-16s %9.3f fF (ground %8.3f)  %9.3f fF (ground %8.3f)  %+7.3f %% %s" $n [expr {$a*1e15}] [expr {$ag*1e15}] [expr {$b*1e15}] [expr {$bg*1e15}] [expr {max($a,$b) > 0 ? 100.0*($a-$b)/max($a,$b) : 0.0}] [expr {$bad ? "DIFF" : ""}]]
        }
        if {$wn eq ""} { set wn - }
        puts [format "RC_FIX cmpc: %d nets, largest difference %.3f %% (%s), sum of net C %.2f / %.2f fF; tolerance %.2f %%" [llength [lsort -unique [concat [dict keys $ta] [dict keys $tb]]]] [expr {100*$worst}] $wn [expr {$sa*1e15}] [expr {$sb*1e15}] [expr {100*$tol}]]
        if {$nbad} { fail 1 "cmpc: $nbad nets differ by more than [expr {100*$tol}] %" }
    }
    summary {
        if {[llength $argv] != 2} usage
        summary_line [read_net [lindex $argv 1]]
    }
    default usage
}
exit 0
