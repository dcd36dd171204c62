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
#   xcheck_net.tcl chan IN OUT SUBCKT NET NEWPIN DNET
#       The channel terminal (drain or source) on NET of every MOS whose other channel terminal is on
#       DNET moves to a new pin NEWPIN (appended): a bench reads that switch's current alone through
#       a 0 V source (used on the MDAC's top-plate switches, VCMI to SUMP / SUMN: xc_ktc.sp).
#   xcheck_net.tcl sensetree IN OUT SUBCKT NET SUMPIN
#       As sense, through the hierarchy: inside SUBCKT and every subckt of the file that an instance
#       reaches with NET (on a pin of the same name: anything else is an error), every device terminal
#       on NET is behind its own 0 V sense source and a CCCS adds its current into SUMPIN, which is
#       appended to each of those subckts' pins and passed down by their instances (the MDAC's VDD:
#       xc_stage_current.sp).
# Exit 0 and a one-line summary; 2 and a one-line error naming the file and the fault otherwise.
# OUT is written to a temporary name and renamed only when the transform succeeded.
proc die {msg} { puts stderr "xcheck_net: $msg"; exit 2 }
set models {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}
if {[llength $argv] < 5} { die "usage: xcheck_net.tcl sense IN OUT SUBCKT NET SUMPIN | gate IN OUT SUBCKT NET NEWPIN DNETS" }
lassign $argv mode in out sub net pin dnets
if {$mode ni {sense gate chan sensetree}} { die "unknown mode '$mode' (sense, gate, chan or sensetree)" }
if {$mode in {chan sensetree}} {
    if {[llength $argv] != ($mode eq "chan" ? 7 : 6)} { die "usage: xcheck_net.tcl chan IN OUT SUBCKT NET NEWPIN DNET | sensetree IN OUT SUBCKT NET SUMPIN" }
    if {![file readable $in]} { die "cannot read $in" }
    set f [open $in]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set lines [split $text \n]
    set lnet [string tolower $net]
    # node name -> the net it belongs to (R+C netlists: NET.tK / NET.nK / NET.hK are on NET)
    proc onnet {t} { regsub {^(.+)\.[tnh][0-9]+$} [string tolower $t] {\1} }
    # a .subckt line with PIN appended to its pins (before its parameters)
    proc addpin {line pin} {
        set w [regexp -all -inline {\S+} $line]
        set i 2
        while {$i < [llength $w] && [string first = [lindex $w $i]] < 0} { incr i }
        join [linsert $w $i $pin] " "
    }
    # subckts of the file: name -> pins (lower case)
    set pins [dict create]
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] ne ".subckt"} continue
        set pl {}
        foreach p [lrange $w 2 end] { if {[string first = $p] >= 0} break; lappend pl [string tolower $p] }
        dict set pins [string tolower [lindex $w 1]] $pl
    }
    set lsub [string tolower $sub]
    if {![dict exists $pins $lsub]} { die "$in: no .subckt $sub" }
    # one element line -> {kind model-index model}: kind mos, dev (cap_cmim, rppd, R, C), sub (an
    # instance of a subckt of the file) or other
    proc classify {w} {
        global models pins
        set c [string tolower [string index [lindex $w 0] 0]]
        if {$c eq "x"} {
            for {set i 1} {$i < [llength $w]} {incr i} {
                set m [string tolower [lindex $w $i]]
                if {[string first = $m] >= 0} break
                if {$m in $models} { return [list [expr {$m in {sg13_lv_nmos sg13_lv_pmos} ? "mos" : "dev"}] $i $m] }
            }
            # a subckt instance: the last word before the parameters
            set i [expr {$i - 1}]
            set m [string tolower [lindex $w $i]]
            if {[dict exists $pins $m]} { return [list sub $i $m] }
            return [list other -1 ""]
        }
        if {$c eq "m"} { return [list mos 5 mos] }
        if {$c in {r c}} { return [list dev 3 $c] }
        return [list other -1 ""]
    }
    set nmoved 0
    if {$mode eq "chan"} {
        set ldn [string tolower $dnets]
        set outl {}; set inside 0
        foreach line $lines {
            set w [regexp -all -inline {\S+} $line]
            set k [string tolower [lindex $w 0]]
            if {$k eq ".subckt"} { set inside [string equal -nocase [lindex $w 1] $sub]; if {$inside} { set line [addpin $line $pin] }; lappend outl $line; continue }
            if {$k eq ".ends"} { set inside 0; lappend outl $line; continue }
            if {!$inside || $k eq "" || [string index $k 0] in {* .}} { lappend outl $line; continue }
            lassign [classify $w] kind mi model
            if {$kind eq "mos"} {
                set term [lrange $w 1 [expr {$mi-1}]]
                if {[llength $term] != 4} { die "$in: MOS '[lindex $w 0]' has [llength $term] terminals, expected 4" }
                set d [onnet [lindex $term 0]]; set s [onnet [lindex $term 2]]
                foreach {a b} {0 2 2 0} {
                    if {[onnet [lindex $term $a]] eq $lnet && [onnet [lindex $term $b]] eq $ldn} {
                        lset term $a $pin; incr nmoved
                        set line [join [concat [list [lindex $w 0]] $term [lrange $w $mi end]] " "]
                        break
                    }
                }
            }
            lappend outl $line
        }
        if {$nmoved == 0} { die "$in: no MOS of .subckt $sub joins $net to $dnets" }
        set msg "xcheck_net: $nmoved channel terminal(s) on $net (MOS to $dnets) moved to pin $pin"
    } else {
        # sensetree: the subckts NET reaches, from SUBCKT down
        set todo [list $lsub]; set tree [list $lsub]
        set cur ""
        while {[llength $todo]} {
            set cur [lindex $todo 0]; set todo [lrange $todo 1 end]
            set inside 0
            foreach line $lines {
                set w [regexp -all -inline {\S+} $line]
                set k [string tolower [lindex $w 0]]
                if {$k eq ".subckt"} { set inside [expr {[string tolower [lindex $w 1]] eq $cur}]; continue }
                if {$k eq ".ends"} { set inside 0; continue }
                if {!$inside || $k eq "" || [string index $k 0] in {* .}} continue
                lassign [classify $w] kind mi model
                if {$kind ne "sub"} continue
                set term [lmap t [lrange $w 1 [expr {$mi-1}]] {onnet $t}]
                set cp [dict get $pins $model]
                if {[llength $term] != [llength $cp]} { die "$in: '[lindex $w 0]' has [llength $term] terminals, .subckt $model [llength $cp] pins" }
                for {set i 0} {$i < [llength $term]} {incr i} {
                    set on [expr {[lindex $term $i] eq $lnet}]; set isp [expr {[lindex $cp $i] eq $lnet}]
                    if {$on && !$isp} { die "$in: '[lindex $w 0]' (in $cur) joins $net to pin '[lindex $cp $i]' of $model, not to a pin $net" }
                    if {!$on && $isp} { die "$in: '[lindex $w 0]' (in $cur) joins '[lindex $term $i]', not $net, to pin $net of $model" }
                }
                if {[lsearch -exact $cp $lnet] >= 0 && [lsearch -exact $tree $model] < 0} { lappend tree $model; lappend todo $model }
            }
        }
        foreach s $tree { if {[lsearch -exact [dict get $pins $s] $lnet] < 0 && $s ne $lsub} { die "$in: .subckt $s has no pin $net" } }
        if {[lsearch -exact [dict get $pins $lsub] $lnet] < 0} { die "$in: net $net is not a pin of .subckt $sub" }
        set outl {}; set inside 0; set extra {}; set n 0
        foreach line $lines {
            set w [regexp -all -inline {\S+} $line]
            set k [string tolower [lindex $w 0]]
            if {$k eq ".subckt"} {
                set inside [expr {[lsearch -exact $tree [string tolower [lindex $w 1]]] >= 0}]
                if {$inside} { set line [addpin $line $pin]; set extra {}; set n 0 }
                lappend outl $line; continue
            }
            if {$k eq ".ends"} {
                if {$inside} { foreach e $extra { lappend outl $e } }
                set inside 0; lappend outl $line; continue
            }
            if {!$inside || $k eq "" || [string index $k 0] in {* .}} { lappend outl $line; continue }
            lassign [classify $w] kind mi model
            if {$kind eq "other"} {
                foreach t [lrange $w 1 2] { if {[onnet $t] eq $lnet} { die "$in: element '[lindex $w 0]' on $net is not handled" } }
                lappend outl $line; continue
            }
            set term [lrange $w 1 [expr {$mi-1}]]
            if {$kind eq "sub"} {
                if {[lsearch -exact $tree $model] >= 0} { set line [join [concat [list [lindex $w 0]] $term [list $pin] [lrange $w $mi end]] " "] }
                lappend outl $line; continue
            }
            # C lines (parasitic caps) stay on NET: they carry no DC current; a resistor inside NET's own
            # R network is no branch leaving NET
            if {$model eq "c"} { lappend outl $line; continue }
            if {$model eq "r" && [onnet [lindex $term 0]] eq $lnet && [onnet [lindex $term 1]] eq $lnet} { lappend outl $line; continue }
            if {$kind eq "mos" && [llength $term] != 4} { die "$in: MOS '[lindex $w 0]' has [llength $term] terminals, expected 4" }
            set changed 0
            for {set i 0} {$i < [llength $term]} {incr i} {
                if {[onnet [lindex $term $i]] ne $lnet} continue
                incr n; incr nmoved
                set sn "xs_${n}"
                lappend extra "Vxs$n [lindex $term $i] $sn 0" "Fxs$n 0 $pin Vxs$n 1"
                lset term $i $sn; set changed 1
            }
            if {$changed} { set line [join [concat [list [lindex $w 0]] $term [lrange $w $mi end]] " "] }
            lappend outl $line
        }
        if {$nmoved == 0} { die "$in: nothing on net $net was moved" }
        set msg "xcheck_net: $net: $nmoved device terminal(s) behind sense sources in [llength $tree] subckt(s) ([join $tree {, }]), sum on pin $pin"
    }
    set tmp $out.tmp[pid]
    set f [open $tmp w]; puts $f [join $outl \n]; close $f
    file rename -force $tmp $out
    puts $msg
    exit 0
}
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
