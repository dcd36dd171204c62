#!/usr/bin/env tclsh
# noise_budget.tcl RAW GAIN KTC_UV T_RESET [TOPN [LKPRED]] -- hold-phase noise of the MDAC from ngspice's
# per-generator output densities (a .noise run with pts_per_summary = 1, its spectrum plot written to
# RAW by `write`, binary or ascii), integrated here by the trapezoid rule over the run's band.
#
# Why a post-processor (DESIGN.md "Stage-1 OTA", noise budget):
#  1. The budget per device: ngspice's noise2 totals are wrong for OSDI devices (recipes 7); the
#     densities of noise1 are right, so each device's output noise is integrated here.
#  2. The summing nodes are floating in the hold phase and reset every cycle. The shot noise of the
#     DC leakage into them (gate tunnelling current of the input pair: generators igs, igd, igb;
#     junction leakage: ibs, ibd) integrates on the summing-node capacitance like a random walk, which
#     a .noise run (no reset) counts down to its lowest frequency (1/f^2 at the output). In the circuit
#     that walk starts again at every reset: the charge it leaves after a time T is the white current
#     noise integrated over T, i.e. the density weighted by |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T).
#     The leakage generators are therefore integrated with that weight (T_RESET: from the top-plate
#     switch opening to the end of hold, a whole period at most), the other generators as they are.
#     Both the .noise figure and the leakage part are printed.
# LKPRED (optional): the leakage's output density at 10 kHz predicted by the bench from the DC leakage
# current (shot noise 2qI through the hold-phase transimpedance), V/rtHz; the leakage generators'
# density there is held against it: RESULT leak_check_ratio (measured / predicted).
# Arguments: GAIN the stage gain (output noise / GAIN = input referred); KTC_UV the sampled noise,
# input referred (uV); T_RESET in s; TOPN devices listed (default 12).
# Writes noise_budget.tsv (every device's share) beside RAW. Prints RESULT lines (run_bench.tcl reads them): noise_uv (total, input referred: hold with the
# leakage at its reset value, plus kT/C), noise_hold_uv, noise_out_hold_uv, noise_hold_dotnoise_uv (the
# plain .noise figure), noise_leak_dotnoise_uv, noise_leak_reset_uv, and INFO lines with the budget
# per device (input referred, % of the hold-phase power). Exit 0; 1 if RAW holds no per-generator
# vectors or a figure is not finite; 2 on usage errors.
proc die {code msg} { puts "ERROR: noise_budget: $msg"; exit $code }
if {[llength $argv] < 4} { die 2 "usage: noise_budget.tcl RAW GAIN KTC_UV T_RESET \[TOPN\]" }
lassign $argv raw gain ktc treset topn lkpred
if {$topn eq ""} { set topn 12 }
foreach {v n} [list $gain GAIN $ktc KTC_UV $treset T_RESET] {
    if {![string is double -strict $v] || $v <= 0} { die 2 "$n '$v' is not a positive number" }
}
if {![file readable $raw]} { die 2 "cannot read '$raw'" }

# ---- read the raw file: header, then Binary: (little-endian doubles) or Values: (ascii)
set f [open $raw rb]; set data [read $f]; close $f
set bpos [string first "Binary:\n" $data]
set apos [string first "Values:\n" $data]
if {$bpos < 0 && $apos < 0} { die 1 "$raw: no Binary: or Values: section" }
set hend [expr {$bpos >= 0 ? $bpos : $apos}]
set header [string range $data 0 [expr {$hend - 1}]]
if {![regexp {No\. Variables:\s*(\d+)} $header -> nv] || ![regexp {No\. Points:\s*(\d+)} $header -> np]} {
    die 1 "$raw: header lacks No. Variables / No. Points"
}
if {![regexp {Flags:\s*real} $header]} { die 1 "$raw: not a real plot (Flags)" }
set names {}
set inv 0
foreach line [split $header \n] {
    if {[string match "Variables:*" $line]} { set inv 1; continue }
    if {$inv && [regexp {^\s+(\d+)\s+(\S+)} $line -> idx nm]} { lappend names $nm }
}
if {[llength $names] != $nv} { die 1 "$raw: $nv variables announced, [llength $names] listed" }
if {$bpos >= 0} {
    set body [string range $data [expr {$bpos + 8}] end]
    if {[string length $body] < $nv * $np * 8} { die 1 "$raw: binary section shorter than $np x $nv doubles" }
    binary scan $body "q[expr {$nv * $np}]" vals
} else {
    set vals {}
    set toks [regexp -all -inline {\S+} [string range $data [expr {$apos + 8}] end]]
    # each point: index, then nv values (the first on the index line)
    set i 0
    for {set p 0} {$p < $np} {incr p} {
        incr i
        for {set k 0} {$k < $nv} {incr k} { lappend vals [lindex [split [lindex $toks $i] ,] 0]; incr i }
    }
}
proc col {k} {
    global vals nv np
    set out {}
    for {set p 0} {$p < $np} {incr p} { lappend out [lindex $vals [expr {$p * $nv + $k}]] }
    return $out
}
set freq [col 0]
if {[lindex $names 0] ne "frequency"} { die 1 "$raw: first variable is '[lindex $names 0]', not frequency" }
set pi 3.14159265358979
# trapezoid of density^2 (optionally weighted by 4 sin^2(pi f T))
proc integ {d {t 0}} {
    global freq np pi
    set s 0.0
    for {set p 1} {$p < $np} {incr p} {
        set fa [lindex $freq [expr {$p-1}]]; set fb [lindex $freq $p]
        set a [expr {[lindex $d [expr {$p-1}]]**2}]; set b [expr {[lindex $d $p]**2}]
        if {$t > 0} {
            set a [expr {$a * 4.0 * sin($pi*$fa*$t)**2}]
            set b [expr {$b * 4.0 * sin($pi*$fb*$t)**2}]
        }
        set s [expr {$s + ($fb - $fa) * ($a + $b) / 2.0}]
    }
    return $s
}
set itot [lsearch -exact $names onoise_spectrum]
if {$itot < 0} { die 1 "$raw: no onoise_spectrum" }
set tot2 [integ [col $itot]]
set leak2 0.0; set leakr2 0.0; set ngen 0; set lk10k2 0.0
# the point nearest 10 kHz
set i10k 0
for {set p 0} {$p < $np} {incr p} {
    if {abs(log([lindex $freq $p]/1e4)) < abs(log([lindex $freq $i10k]/1e4))} { set i10k $p }
}
set dev [dict create]
set leakgen {igs igd igb ibs ibd}
# generator suffixes of the kit's devices (PSP MOS, rppd); a vector without one is a device's total
set gens {flicker ibd ibs idid ididedge igd igig igs igb rbulk rdrain rgate rjund rjuns rsource rwell body end}
for {set k 0} {$k < $nv} {incr k} {
    set nm [lindex $names $k]
    if {![string match onoise_* $nm] || $nm eq "onoise_spectrum"} continue
    # onoise_<prefix>.<path>.<n><model>[_<generator>]: a generator vector, or a device's total
    if {[regexp {^onoise_(.+)\.[^.]+_([a-z]+)$} $nm -> path g] && $g in $gens} {
        incr ngen
        if {$g in $leakgen} {
            set lk10k2 [expr {$lk10k2 + [lindex [col $k] $i10k]**2}]
            set ld [integ [col $k]]
            set ldr [integ [col $k] $treset]
            if {![info exists devleak($path)]} { set devleak($path) 0.0; set devleakr($path) 0.0 }
            set devleak($path) [expr {$devleak($path) + $ld}]
            set devleakr($path) [expr {$devleakr($path) + $ldr}]
            set leak2 [expr {$leak2 + $ld}]
            set leakr2 [expr {$leakr2 + $ldr}]
        }
    } elseif {[regexp {^onoise_(.+)\.[^.]+$} $nm -> path]} {
        dict set dev $path [integ [col $k]]
    }
}
if {$ngen == 0} { die 1 "$raw: no per-generator vectors (run .noise with pts_per_summary = 1)" }
set hold2 [expr {$tot2 - $leak2 + $leakr2}]
foreach {n v} [list total $tot2 leak $leak2 hold $hold2] {
    if {![string is double -strict $v] || $v != $v || $v < 0 || $v > 1e10} { die 1 "integrated $n power '$v' is not a finite non-negative number" }
}
set uv [expr {1e6 / $gain}]
set hold_in [expr {sqrt($hold2) * $uv}]
set total [expr {sqrt($hold_in**2 + $ktc**2)}]
puts "RESULT noise_uv [format %.6g $total]"
puts "RESULT noise_hold_uv [format %.6g $hold_in]"
puts "RESULT noise_out_hold_uv [format %.6g [expr {sqrt($hold2)*1e6}]]"
puts "RESULT noise_hold_dotnoise_uv [format %.6g [expr {sqrt($tot2)*$uv}]]"
puts "RESULT noise_leak_dotnoise_uv [format %.6g [expr {sqrt($leak2)*$uv}]]"
puts "RESULT noise_leak_reset_uv [format %.6g [expr {sqrt($leakr2)*$uv}]]"
if {$lkpred ne ""} {
    if {![string is double -strict $lkpred] || $lkpred <= 0} { die 2 "LKPRED '$lkpred' is not a positive number" }
    set ratio [expr {sqrt($lk10k2)/$lkpred}]
    puts "RESULT leak_check_ratio [format %.4g $ratio]"
    # the part taken out must be the shot noise of the DC leakage (not another low-frequency source)
    if {$ratio < 0.5 || $ratio > 2.0} {
        puts "ERROR: leakage generators' density at 10 kHz is [format %.3g $ratio] x the shot noise of the DC leakage (allowed 0.5-2): the removed part is not the leakage's shot noise"
    }
    puts [format "INFO leakage density at %.4g Hz: generators %.4g V/rtHz, shot noise of the DC leakage %.4g V/rtHz" [lindex $freq $i10k] [expr {sqrt($lk10k2)}] $lkpred]
}
puts "INFO noise budget (input referred, hold phase; leakage shot noise at its reset value, T = $treset s): $ngen generators"
# per device: its total minus its leakage part plus that part's reset value
set rows {}
dict for {path p2} $dev {
    set l [expr {[info exists devleak($path)] ? $devleak($path) - $devleakr($path) : 0.0}]
    set q [expr {max(0.0, $p2 - $l)}]
    lappend rows [list $path $q]
}
set rows [lsort -real -decreasing -index 1 $rows]
set sumdev 0.0
foreach r $rows { set sumdev [expr {$sumdev + [lindex $r 1]}] }
puts [format "INFO sum of the device totals %.2f uV against the hold figure %.2f uV (correlated generators make them differ slightly)" [expr {sqrt($sumdev)*$uv}] $hold_in]
# every device's share into noise_budget.tsv beside the raw file (read by flow/mdac_figures.tcl)
set tf [open [file join [file dirname $raw] noise_budget.tsv] w]
puts $tf "# device\tuV_input_referred\tpct_of_hold_power (flow/noise_budget.tcl; leakage shot noise at its reset value)"
foreach r $rows {
    lassign $r path q
    puts $tf [format "%s\t%.4g\t%.4g" $path [expr {sqrt($q)*$uv}] [expr {100.0*$q/$hold2}]]
}
close $tf
set i 0
foreach r $rows {
    if {[incr i] > $topn} break
    lassign $r path q
    puts [format "INFO   %-40s %7.2f uV %5.1f %%" $path [expr {sqrt($q)*$uv}] [expr {100.0*$q/$hold2}]]
}
puts [format "INFO   %-40s %7.2f uV (removed from the hold figure: .noise counts it without reset)" "leakage shot noise, as .noise" [expr {sqrt($leak2)*$uv}]]
exit 0
