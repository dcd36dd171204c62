#!/usr/bin/env tclsh
# xcheck_net.tcl -- netlist transforms for the cross-check benches (ota/bench/xc_*.sp).
# Works inside one .subckt of a schematic or Magic-extracted netlist, by net, device model and
# terminal position, never by instance name.
#
#   xcheck_net.tcl sense IN OUT SUBCKT NET SUMPIN
#       Every device terminal on NET (MOS d/g/s/b, rppd, cap_cmim; R and M lines too) is moved to
#       its own node behind a 0 V sense source from NET; a CCCS per sense source adds that current
#       into a new pin SUMPIN (appended to the pins), so a bench with 1 ohm from SUMPIN to ground
#       reads the sum of the branch currents that leave NET into the devices as V(SUMPIN) (1 V = 1 A).
#       C lines (parasitic caps) stay on NET: they carry no DC current. Any other element on NET
#       is an error.
#   xcheck_net.tcl gate IN OUT SUBCKT NET NEWPIN DNET[,DNET...]
#       The gate terminal of every MOS whose gate is on NET and whose drain or source is on one of
#       the DNETs moves to a new pin NEWPIN (used to break the CMFB loop at the gates of M7); NET
#       itself is appended as a pin after NEWPIN when it is internal, so a bench reaches both sides.
# Exit 0 and a one-line summary; 2 and a one-line error naming the file and the fault otherwise.
# OUT is written to a temporary name and renamed only when the transform succeeded.
proc die {msg} { puts stderr "xcheck_net: $msg"; exit 2 }
set models {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}
if {[llength $argv] < 5} { die "usage: xcheck_net.tcl sense IN OUT SUBCKT NET SUMPIN | gate IN OUT SUBCKT NET NEWPIN DNETS" }
lassign $argv mode in out sub net pin dnets
if {$mode ni {sense gate}} { die "unknown mode '$mode' (sense or gate)" }
if {$mode eq "sense" && [llength $argv] != 6} { die "usage: xcheck_net.tcl sense IN OUT SUBCKT NET SUMPIN" }
if {$mode eq "gate" && [llength $argv] != 7} { die "usage: xcheck_net.tcl gate IN OUT SUBCKT NET NEWPIN DNET\[,DNET...\]" }
if {![file readable $in]} { die "cannot read $in" }
set f [open $in]; set text [read $f]; close $f
regsub -all {\n\+} $text { } text
set lnet [string tolower $net]
set ldn [lmap d [split $dnets ,] {string tolower $d}]
set inside 0; set found 0; set n 0; set outl {}; set extra {}
set bare 0; set netpin 0; set gatenodes [dict create]
foreach line [split $text \n] {
    set w [regexp -all -inline {\S+} $line]
    set k [string tolower [lindex $w 0]]
    if {$k eq ".subckt" && [string equal -nocase [lindex $w 1] $sub]} {
        set inside 1; set found 1
        if {$mode eq "sense" && [lsearch -exact [lmap p [lrange $w 2 end] {string tolower $p}] $lnet] < 0} { die "$in: net $net is not a pin of .subckt $sub" }
        set addp $pin
        set netpin 0
        if {$mode eq "gate" && [lsearch -exact [lmap p [lrange $w 2 end] {string tolower $p}] $lnet] < 0} { lappend addp $net; set netpin 1 }
        set subi [llength $outl]; set subline $line; set subaddp $addp
        lappend outl "$line $addp"; continue
    }
    if {$inside && $k eq ".ends"} {
        set inside 0
        foreach e $extra { lappend outl $e }
        lappend outl $line; continue
    }
    if {!$inside || $k eq "" || [string index $k 0] in {* .}} { lappend outl $line; continue }
    set c [string index $k 0]
    # terminals: X lines up to the model name; M lines 4; R and C lines 2
    if {$c eq "x"} {
        set mi -1
        for {set i 1} {$i < [llength $w]} {incr i} {
            if {[string tolower [lindex $w $i]] in $models} { set mi $i; break }
        }
        if {$mi < 0} { die "$in: '[lindex $w 0]' uses no model of $models" }
        set model [string tolower [lindex $w $mi]]
    } elseif {$c eq "m"} { set mi 5; set model mos
    } elseif {$c in {r c}} { set mi 3; set model $c
    } else {
        if {[lsearch -exact [lmap t [lrange $w 1 2] {string tolower $t}] $lnet] >= 0 || $mode eq "sense"} {
            die "$in: element '[lindex $w 0]' of kind '$c' is not handled"
        }
        lappend outl $line; continue
    }
    set term [lrange $w 1 [expr {$mi-1}]]
    set lterm [lmap t $term {string tolower $t}]
    # a terminal on NET's own name (a schematic net; an R+C netlist may hold NET only as NET.tK ...)
    if {[lsearch -exact $lterm $lnet] >= 0} { set bare 1 }
    set rawterm $term
    # R+C netlists (flow/rc_fix.tcl): a node NET.tK / NET.nK / NET.hK of NET's R network is on NET
    set lterm [lmap t $lterm {regsub {^(.+)\.[tnh][0-9]+$} $t {\1}}]
    # a resistor inside NET's own R network is no branch leaving NET
    if {$model eq "r" && [lindex $lterm 0] eq $lnet && [lindex $lterm 1] eq $lnet} { lappend outl $line; continue }
    set ismos [expr {$model in {sg13_lv_nmos sg13_lv_pmos mos}}]
    if {$ismos && [llength $term] != 4} { die "$in: MOS '[lindex $w 0]' has [llength $term] terminals, expected 4" }
    set changed 0
    if {$mode eq "sense" && $model ne "c"} {
        for {set i 0} {$i < [llength $term]} {incr i} {
            if {[lindex $lterm $i] ne $lnet} continue
            incr n
            set s "xs_${n}"
            set node [lindex $term $i]
            lset term $i $s
            lappend extra "Vxs$n $node $s 0" "Fxs$n 0 $pin Vxs$n 1"
            set changed 1
        }
    }
    if {$mode eq "gate" && $ismos && [lindex $lterm 1] eq $lnet \
            && ([lindex $lterm 0] in $ldn || [lindex $lterm 2] in $ldn)} {
        dict incr gatenodes [lindex $rawterm 1]
        lset term 1 $pin; incr n; set changed 1
    }
    if {$changed} { set line [join [concat [list [lindex $w 0]] $term [lrange $w $mi end]] " "] }
    lappend outl $line
}
if {!$found} { die "$in: no .subckt $sub" }
if {$n == 0} { die "$in: nothing on net $net was moved" }
# gate mode, NET internal: the pin appended for NET must be a node of NET. In an R+C netlist with no
# node of that bare name the pin would be a new, unconnected node (the bench's return side floats):
# the pin is then the node the moved gates sat on (the most common one when they sat on several).
set pinnode $net
if {$mode eq "gate" && $netpin && !$bare} {
    set best ""; set bn 0
    foreach {nd c} $gatenodes { if {$c > $bn} { set best $nd; set bn $c } }
    set pinnode $best
    lset outl $subi "$subline [lreplace $subaddp end end $best]"
}
set tmp $out.tmp[pid]
set f [open $tmp w]; puts $f [join $outl \n]; close $f
file rename -force $tmp $out
if {$mode eq "sense"} {
    puts "xcheck_net: $net: $n device terminal(s) behind sense sources, sum on pin $pin"
} else {
    puts "xcheck_net: $net: $n gate(s) moved to pin $pin[expr {$pinnode ne $net ? ", the pin for $net on its node $pinnode ([dict size $gatenodes] gate node(s))" : ""}]"
}
