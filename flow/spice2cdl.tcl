#!/usr/bin/env tclsh
# spice2cdl.tcl IN OUT -- convert a simulation netlist (X instances of the kit's subckt models)
# into the reference form the kit's KLayout LVS (sg13g2.lvs, rule_decks/custom_reader.lvs) reads:
#   XM1 d g s b sg13_lv_nmos w=2u l=0.13u ng=2 m=1  ->  MM1 d g s b sg13_lv_nmos w=2u l=0.13u ng=2 m=1
#   XC1 p m cap_cmim w=5u l=5u m=1                  ->  CC1 p m cap_cmim w=5u l=5u m=1
#   XR1 a b bn rppd w=0.5u l=2u b=0 m=1             ->  RR1 a b bn rppd w=0.5u l=2u b=0 m=1
# (MOS w is the total width; the reader uses W*M and L.) X calls of a .subckt defined in the same
# file are kept. '+' continuation lines are joined; comments and other lines are copied.
# An X instance of any other model is an error (exit 1). Usage errors exit 64.
set models {sg13_lv_nmos {M 4} sg13_lv_pmos {M 4} cap_cmim {C 2} rppd {R 3}}

proc fail {code msg} {puts stderr "spice2cdl: $msg"; exit $code}
if {$argc != 2} {fail 64 "usage: spice2cdl.tcl IN OUT"}
lassign $argv in out
if {![file readable $in]} {fail 64 "input netlist '$in' not found or not readable"}
set fh [open $in]; set txt [read $fh]; close $fh

# join continuation lines
set lines {}
foreach l [split $txt \n] {
    set l [string trimright $l "\r"]
    if {[regexp {^\s*\+(.*)$} $l -> rest] && [llength $lines]} {
        lset lines end "[lindex $lines end] $rest"
    } else {
        lappend lines $l
    }
}
# subckts defined here
set local {}
foreach l $lines {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> n]} {lappend local [string tolower $n]}
}
set outl {}
set nerr 0
set lineno 0
foreach l $lines {
    incr lineno
    if {![regexp {^\s*([Xx]\S*)\s+(.*)$} $l -> name rest]} {lappend outl $l; continue}
    # tokens: nodes ... model [k=v ...]
    set toks [regexp -all -inline {\S+} $rest]
    set params {}; set pos {}
    foreach t $toks {
        if {[string first = $t] > 0} {lappend params $t} elseif {[llength $params]} {
            puts stderr "spice2cdl: $in: instance $name: positional token '$t' after parameters"; incr nerr
        } else {lappend pos $t}
    }
    set model [string tolower [lindex $pos end]]
    set nodes [lrange $pos 0 end-1]
    if {[dict exists $models $model]} {
        lassign [dict get $models $model] prefix nterm
        if {[llength $nodes] != $nterm} {
            puts stderr "spice2cdl: $in: instance $name: $model needs $nterm nodes, has [llength $nodes]"; incr nerr; continue
        }
        foreach p $params {
            if {![regexp {^[A-Za-z_]\w*=[-+0-9.eE]+[a-zA-Z]*$} $p]} {
                puts stderr "spice2cdl: $in: instance $name: parameter '$p' is not a plain number (.param expressions are not supported)"; incr nerr
            }
        }
        lappend outl "$prefix[string range $name 1 end] [join $nodes] $model [join $params]"
    } elseif {[lsearch -exact $local $model] >= 0} {
        lappend outl $l
    } else {
        puts stderr "spice2cdl: $in: instance $name: unknown model '$model' (allowed: [dict keys $models], or a .subckt in this file)"
        incr nerr
    }
}
if {$nerr} {fail 1 "$nerr error(s), no output written"}
set fh [open $out w]
puts $fh "* LVS reference netlist written by flow/spice2cdl.tcl from [file tail $in]"
puts $fh [join $outl \n]
close $fh
