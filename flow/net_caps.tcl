#!/usr/bin/env tclsh
# net_caps.tcl NETLIST ?PAIRS? ?LIMIT_PCT? -- per-net total capacitance of an extracted netlist and the
# balance of twin nets. NETLIST is a flat C netlist from Magic (flow/extract.sh: `ext2spice`, C lines
# "Cn a b value"); a net's total is the sum of every C line that touches it (to substrate/supplies and
# coupling to other nets; a coupling between the two twins counts for both). PAIRS (default
# "x1:x2 z1:z2 OUTP:OUTN INP:INN g8p:g8n") are twins that must match: the larger within LIMIT_PCT (default 5) percent
# of the smaller, i.e. 100*|Ca-Cb|/min(Ca,Cb) <= LIMIT_PCT.
# Prints a table (net, fF, twin, fF, difference %, verdict) and "NET_CAPS: PASS|FAIL (...)".
# Exit: 0 every pair within the limit, 1 a pair off, 2 bad input (file missing or unreadable, no C line,
# a net of PAIRS absent, a value that is not a number, bad PAIRS/LIMIT), 64 usage.
proc bad {msg} { puts "NET_CAPS: ERROR $msg"; exit 2 }
if {$argc < 1 || $argc > 3} { puts stderr "usage: net_caps.tcl NETLIST ?PAIRS? ?LIMIT_PCT?"; exit 64 }
lassign $argv file pairs limit
if {$pairs eq ""} { set pairs "x1:x2 z1:z2 OUTP:OUTN INP:INN g8p:g8n" }
if {$limit eq ""} { set limit 5 }
if {![string is double -strict $limit] || $limit <= 0} { bad "limit '$limit' is not a positive number (percent)" }
foreach p $pairs { if {![regexp {^[^:\s]+:[^:\s]+$} $p]} { bad "pair '$p' is not NETA:NETB" } }
if {![file readable $file]} { bad "netlist '$file' not found or not readable" }
set fh [open $file]; set txt [read $fh]; close $fh
# SPICE value with a scale suffix -> fF
proc fF {v} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[afpnum])?f?$} $v -> m s]} { return "" }
    set k [dict get {"" 1e15 a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 m 1e12 meg 1e21} [string tolower $s]]
    return [expr {$m*$k}]
}
array set tot {}
set nc 0
set lines {}
foreach l [split $txt \n] {
    set l [string trimright $l "\r"]
    if {[regexp {^\s*\+(.*)$} $l -> rest] && [llength $lines]} { lset lines end "[lindex $lines end] $rest" } else { lappend lines $l }
}
set ln 0
foreach l $lines {
    incr ln
    if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
    set c [fF $v]
    if {$c eq ""} { bad "$file line $ln: capacitor value '$v' is not a number" }
    incr nc
    foreach n [list $a $b] {
        if {![info exists tot($n)]} { set tot($n) 0.0 }
        set tot($n) [expr {$tot($n) + $c}]
    }
}
if {$nc == 0} { bad "$file has no capacitor (C) line: not a parasitic extraction" }
set fail 0
puts [format "%-8s %10s   %-8s %10s   %8s  %s" net fF twin fF "diff %" verdict]
foreach p $pairs {
    lassign [split $p :] a b
    foreach n [list $a $b] { if {![info exists tot($n)]} { bad "net '$n' of pair $p has no capacitance in $file (nets: [join [lsort [lrange [array names tot] 0 30]] { }] ...)" } }
    set ca $tot($a); set cb $tot($b)
    set lo [expr {min($ca,$cb)}]
    if {$lo <= 0} { bad "net pair $p: zero capacitance ($ca, $cb fF)" }
    set d [expr {100.0*abs($ca-$cb)/$lo}]
    set ok [expr {$d <= $limit + 1e-9}]
    if {!$ok} { incr fail }
    puts [format "%-8s %10.3f   %-8s %10.3f   %8.2f  %s" $a $ca $b $cb $d [expr {$ok ? "ok" : "FAIL (> $limit %)"}]]
}
if {$fail} { puts "NET_CAPS: FAIL ($fail of [llength $pairs] pairs more than $limit % apart; $nc capacitors in $file)"; exit 1 }
puts "NET_CAPS: PASS ([llength $pairs] pairs within $limit %; $nc capacitors in $file)"
exit 0
