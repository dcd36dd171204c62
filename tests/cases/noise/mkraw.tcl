#!/usr/bin/env tclsh
# mkraw.tcl OUT K [GENERATORS] -- a synthetic ngspice ascii raw file of a noise spectrum plot for the
# tests of flow/noise_budget.tcl: frequency 1 kHz .. 10 GHz, 50 points per decade; one device
# (n.x1.xm1.nsg13_lv_pmos) whose only generator is igs (a leakage generator) with output density
# K/f (a white current into an integrating node), so that
#   plain integral (as .noise)            K^2 (1/f1 - 1/f2)
#   with the reset weight 4 sin^2(pi f T) ~ 2 pi^2 K^2 T   (for T = 20 ns; the part below 1 kHz < 1e-6)
# GENERATORS 0 writes the spectrum only (no per-generator vectors: noise_budget.tcl must refuse it).
lassign $argv out k gens
if {$gens eq ""} { set gens 1 }
set f {}
for {set i 0} {$i <= 350} {incr i} { lappend f [expr {1e3 * 10 ** ($i / 50.0)}] }
set names [list frequency inoise_spectrum onoise_spectrum]
if {$gens} { lappend names onoise_n.x1.xm1.nsg13_lv_pmos onoise_n.x1.xm1.nsg13_lv_pmos_igs }
set h [open $out w]
puts $h "Title: synthetic noise spectrum (tests/cases/noise/mkraw.tcl)"
puts $h "Date: none"
puts $h "Plotname: Noise Spectral Density Curves"
puts $h "Flags: real"
puts $h "No. Variables: [llength $names]"
puts $h "No. Points: [llength $f]"
puts $h "Variables:"
set i 0
foreach n $names { puts $h "\t$i\t$n\t[expr {$i == 0 ? {frequency} : {voltage-density}}]"; incr i }
puts $h "Values:"
set p 0
foreach x $f {
    set d [expr {$k / $x}]
    puts -nonewline $h " $p\t$x\n"
    foreach n [lrange $names 1 end] { puts $h "\t$d" }
    incr p
}
close $h
