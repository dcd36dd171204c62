#!/usr/bin/env tclsh
# probe_split.tcl IN OUT SUBCKT CAP_W_UM NET=NEWPIN [NET=NEWPIN ...]
# Writes a copy of the netlist IN in which, inside .subckt SUBCKT, every MOS
# diffusion terminal (drain or source) and every cap_cmim of width CAP_W_UM
# (the Miller caps) that sit on NET are moved to a new net NEWPIN, which is
# appended to the subckt's pins. Used to break every loop of the OTA at the
# second-stage drains for the loop-gain bench without moving the DC point.
# Works on the schematic and on Magic's extracted netlist alike (it matches
# device models and sizes, not instance names).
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
set inside 0; set found 0; set moved [dict create]
set outl {}
foreach line [split $text \n] {
    set w [regexp -all -inline {\S+} $line]
    set k [string tolower [lindex $w 0]]
    if {$k eq ".subckt" && [string equal -nocase [lindex $w 1] $sub]} {
        set inside 1; set found 1
        foreach {n p} $pairs { lappend line $p }
        lappend outl $line; continue
    }
    if {$inside && $k eq ".ends"} { set inside 0 }
    if {$inside && [string match x* $k]} {
        # find model: first token that is a known device model
        set mi -1
        for {set i 1} {$i < [llength $w]} {incr i} {
            if {[lsearch -exact {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd} [string tolower [lindex $w $i]]] >= 0} { set mi $i; break }
        }
        if {$mi > 0} {
            set model [string tolower [lindex $w $mi]]
            set term [lrange $w 1 [expr {$mi-1}]]
            set idx {}
            if {$model in {sg13_lv_nmos sg13_lv_pmos}} { set idx {0 2} }
            if {$model eq "cap_cmim"} {
                set wv ""
                foreach t [lrange $w [expr {$mi+1}] end] {
                    if {[regexp -nocase {^w=(.*)$} $t -> v]} { set wv [num $v] }
                }
                # w given in metres (e.g. 22u or 2.2e-05) or plain microns
                if {$wv ne "" && $wv > 1e-3} { set wv [expr {$wv*1e-6}] }
                if {$wv ne "" && abs($wv - $capw*1e-6) < 0.01e-6} { set idx {0 1} }
            }
            set changed 0
            foreach i $idx {
                set t [string tolower [lindex $term $i]]
                # R+C netlists (flow/rc_fix.tcl): a terminal on NET.tK / NET.nK / NET.hK is on NET
                regexp {^(.+)\.[tnh][0-9]+$} $t -> t
                if {[dict exists $pairs $t]} {
                    lset term $i [dict get $pairs $t]; set changed 1
                    dict incr moved $t
                }
            }
            if {$changed} { set line [join [concat [list [lindex $w 0]] $term [lrange $w $mi end]] " "] }
        }
    }
    lappend outl $line
}
if {!$found} { die "no .subckt $sub in $in" }
foreach n [dict keys $pairs] {
    if {![dict exists $moved $n]} { die "nothing on net $n was moved: check the netlist" }
}
set f [open $out w]; puts $f [join $outl \n]; close $f
foreach n [dict keys $moved] { puts "probe_split: $n: [dict get $moved $n] terminal(s) moved to [dict get $pairs $n]" }
