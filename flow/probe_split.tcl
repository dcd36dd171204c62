#!/usr/bin/env tclsh
# probe_split.tcl IN OUT SUBCKT CAP_W_UM NET=NEWPIN [NET=NEWPIN ...]
# Writes a copy of the netlist IN in which, inside .subckt SUBCKT, the loop is broken at the pin
# of each NET (the OTA's outputs), for the loop-gain bench, without moving the DC point:
# - inside the break, on the new pin NEWPIN (appended to the subckt's pins): the net's own node and
#   everything on it as the netlist has it: every MOS diffusion terminal (drain or source) and every
#   cap_cmim of width CAP_W_UM (the Miller caps), and in an R+C netlist the net's whole route (its
#   resistors and parasitic C, node NET renamed, the sub-nodes NET.tK / NET.nK / NET.hK kept), so no
#   route resistance between the drains, the Miller caps and the pin is lost;
# - outside the break, on the pin NET (where the bench's feedback network hangs): every other device
#   terminal on the net or on one of its sub-nodes (the CMFB's sense resistors and caps, any gate),
#   moved there, so the common-mode loop is broken at the same point as the differential loops.
# On a schematic (one node per net) this is the same as moving the drains and Miller caps to NEWPIN.
# It matches device models and sizes, not instance names, so it works on the schematic and on
# Magic's extracted netlist alike. Before issue 34 it moved the drains and Miller caps onto NEWPIN:
# on the R+C netlist that shorted the output route (up to 55 ohm) between them and the pin, and the
# bench measured a circuit without it (the margin up to 3 deg high; DESIGN.md "Loop probe").
# Prints per net the terminals kept inside and the terminals moved outside. Exit 2 when a net has no
# drain or Miller cap on it (nothing to break) or a subckt instance other than the kit's devices
# touches it (the probe cannot tell which side it belongs to).
proc die {msg} { puts stderr "probe_split: $msg"; exit 2 }
if {[llength $argv] < 5} { die "usage: probe_split.tcl IN OUT SUBCKT CAP_W_UM NET=NEWPIN ..." }
lassign $argv in out sub capw
set pairs {}
foreach a [lrange $argv 4 end] {
    if {![regexp {^([^=]+)=([^=]+)$} $a -> n p]} { die "bad NET=NEWPIN argument '$a'" }
    dict set pairs [string tolower $n] $p
}
if {![file readable $in]} { die "cannot read $in" }
set f [open $in]; set text [read $f]; close $f
# join continuation lines
regsub -all {\n\+} $text { } text
proc num {s} {
    # SPICE number with optional scale suffix -> float (microns returned by caller)
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?} $s -> v sfx]} { return "" }
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    set sfx [string tolower $sfx]
    if {$sfx ne ""} { set v [expr {$v * [dict get $m $sfx]}] }
    return [expr {double($v)}]
}
# the net a node belongs to: an R+C netlist's NET.tK / NET.nK / NET.hK (flow/rc_fix.tcl) is on NET
proc netof {t} {
    set t [string tolower $t]
    regexp {^(.+)\.[tnh][0-9]+$} $t -> t
    return $t
}
set origname [dict create]
set inside 0; set found 0; set kept [dict create]; set moved [dict create]; set route [dict create]
set outl {}
foreach line [split $text \n] {
    set w [regexp -all -inline {\S+} $line]
    set k [string tolower [lindex $w 0]]
    if {$k eq ".subckt" && [string equal -nocase [lindex $w 1] $sub]} {
        set inside 1; set found 1
        foreach t [lrange $w 2 end] { dict set origname [string tolower $t] $t }
        foreach {n p} $pairs {
            if {![dict exists $origname $n]} { die "net $n is not a pin of .subckt $sub" }
            lappend line $p
        }
        lappend outl $line; continue
    }
    if {$inside && $k eq ".ends"} { set inside 0 }
    if {!$inside || $k eq "" || [string match {[*.]*} $k]} { lappend outl $line; continue }
    # node positions of the element: X lines of the kit's devices up to the model; R, C, L lines the
    # first two tokens (the R+C netlist's route and parasitic C); any other line: refused if it touches a net
    set mi -1
    if {[string match x* $k]} {
        for {set i 1} {$i < [llength $w]} {incr i} {
            if {[string tolower [lindex $w $i]] in {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}} { set mi $i; break }
        }
    }
    set changed 0
    if {$mi > 0} {
        set model [string tolower [lindex $w $mi]]
        set term [lrange $w 1 [expr {$mi-1}]]
        # which terminals belong inside the break: MOS drain and source, the Miller caps' two plates
        set in {}
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} { set in {0 2} }
        if {$model eq "cap_cmim"} {
            set wv ""
            foreach t [lrange $w [expr {$mi+1}] end] {
                if {[regexp -nocase {^w=(.*)$} $t -> v]} { set wv [num $v] }
            }
            # w given in metres (e.g. 22u or 2.2e-05) or plain microns
            if {$wv ne "" && $wv > 1e-3} { set wv [expr {$wv*1e-6}] }
            if {$wv ne "" && abs($wv - $capw*1e-6) < 0.01e-6} { set in {0 1} }
        }
        for {set i 0} {$i < [llength $term]} {incr i} {
            set t [lindex $term $i]; set n [netof $t]
            if {![dict exists $pairs $n]} continue
            if {$i in $in} {
                # stays where it is; the net's own node is the new pin
                if {[string tolower $t] eq $n} { lset term $i [dict get $pairs $n]; set changed 1 }
                dict incr kept $n
            } else {
                lset term $i [dict get $origname $n]; set changed 1
                dict incr moved $n
            }
        }
        if {$changed} { set line [join [concat [list [lindex $w 0]] $term [lrange $w $mi end]] " "] }
    } elseif {[string index $k 0] in {r c l}} {
        for {set i 1} {$i <= 2} {incr i} {
            set t [lindex $w $i]; set n [netof $t]
            if {![dict exists $pairs $n]} continue
            dict set route $n 1
            if {[string tolower $t] eq $n} { lset w $i [dict get $pairs $n]; set changed 1 }
        }
        if {$changed} { set line [join $w " "] }
    } else {
        foreach t [lrange $w 1 end] {
            if {[dict exists $pairs [netof $t]]} { die "'[lindex $w 0]' touches net [netof $t]: not a kit device or R/C, the probe cannot tell its side" }
        }
    }
    lappend outl $line
}
if {!$found} { die "no .subckt $sub in $in" }
foreach n [dict keys $pairs] {
    if {![dict exists $kept $n]} { die "no drain or Miller cap on net $n: nothing to break there, check the netlist" }
}
set f [open $out w]; puts $f [join $outl \n]; close $f
foreach n [dict keys $pairs] {
    set nm [expr {[dict exists $moved $n] ? [dict get $moved $n] : 0}]
    puts "probe_split: $n: [dict get $kept $n] terminal(s) inside on [dict get $pairs $n][expr {[dict exists $route $n] ? " with the net's R+C route" : ""}], $nm terminal(s) moved outside to [dict get $origname $n]"
}
