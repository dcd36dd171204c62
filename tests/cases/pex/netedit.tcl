#!/usr/bin/env tclsh
# netedit.tcl -- planted faults for tests/suite_pex.sh, made at test time from a netlist of the run:
#   netedit.tcl head IN OUT OHM        every rppd terminal node N (of net NET) moved to a new node
#                                      NET.t9900K with a resistor of OHM from it to N (a head
#                                      resistance left in the netlist)
#   netedit.tcl addcap IN OUT NODE OTHER FARAD   one capacitor NODE-OTHER appended to the subckt
#   netedit.tcl extradev IN OUT MODEL  the schematic with one more device: a copy of its first X line
#                                      of MODEL named XEXTRA_PEX, with ng=1 (MOS) and m=1
# Exit 0; 2 and a message on a fault (nothing to edit, unreadable file).
proc die {msg} { puts stderr "netedit: $msg"; exit 2 }
lassign $argv cmd in out a b c
if {![file readable $in]} { die "cannot read '$in'" }
set f [open $in]; set lines [split [read $f] \n]; close $f
set outl {}; set n 0
switch -- $cmd {
    head {
        if {![string is double -strict $a]} { die "OHM '$a' is not a number" }
        foreach line $lines {
            set w [regexp -all -inline {\S+} $line]
            set mi [lsearch -exact [string tolower $w] rppd]
            if {[string match -nocase x* [lindex $w 0]] && $mi > 0} {
                foreach i {1 2} {
                    set t [lindex $w $i]
                    set net $t
                    regexp {^(.+)\.[tnh][0-9]+$} $t -> net
                    incr n
                    # a new node of the same net (NET.tK naming, K out of Magic's range)
                    lset w $i $net.t9900$n
                    lappend outl "RHF$n $net.t9900$n $t $a"
                }
                set line [join $w " "]
            }
            lappend outl $line
        }
    }
    addcap {
        if {![string is double -strict $c]} { die "FARAD '$c' is not a number" }
        foreach line $lines {
            if {!$n && [regexp -nocase {^\s*\.ends} $line]} { lappend outl "CPEX_EXTRA $a $b $c"; incr n }
            lappend outl $line
        }
    }
    extradev {
        foreach line $lines {
            lappend outl $line
            set w [regexp -all -inline {\S+} $line]
            if {!$n && [string match -nocase x* [lindex $w 0]] && [lsearch -exact [string tolower $w] [string tolower $a]] > 0} {
                set w [lreplace $w 0 0 XEXTRA_PEX]
                set w [lmap t $w {regsub -nocase {^(ng|nf|m)=.*$} $t {\1=1}}]
                lappend outl [join $w " "]
                incr n
            }
        }
    }
    default { die "usage: netedit.tcl head IN OUT OHM | addcap IN OUT NODE OTHER FARAD | extradev IN OUT MODEL" }
}
if {!$n} { die "$cmd: nothing to edit in '$in'" }
set f [open $out w]; puts -nonewline $f [join $outl \n]; close $f
puts "netedit $cmd: $n edit(s) -> $out"
