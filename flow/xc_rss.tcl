#!/usr/bin/env tclsh
# xc_rss.tcl OUTDIR KEY RESULTS1 KEY1 RESULTS2 KEY2 [RESULTSn KEYn ...]
# Sum in power of figures from the results of several second-method benches (results.tsv of
# flow/run_bench.tcl): KEY = sqrt(KEY1^2 + KEY2^2 + ...), written with its parts (KEY_partN) to
# OUTDIR/results.tsv, in the form flow/xcheck.tcl reads as a method B. Used for the total input-referred
# noise's second method: the hold part of xc_noise.sp and the kT/C part of xc_ktc.sp, each measured
# on its own (spec/xcheck.tsv noise_total); the sum is this script's, not tb_noise's post-processor's.
# Exit 0; 1 when a results file or a figure is missing, not a finite number or negative (a noise figure
# is an rms value); 2 on usage errors. OUTDIR/results.tsv is written only when every part is good.
proc die {code msg} { puts stderr "xc_rss: $msg"; exit $code }
if {[llength $argv] < 6 || [llength $argv] % 2 != 0} { die 2 "usage: xc_rss.tcl OUTDIR KEY RESULTS1 KEY1 RESULTS2 KEY2 \[RESULTSn KEYn ...\]" }
set outdir [lindex $argv 0]; set key [lindex $argv 1]
if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $key]} { die 2 "KEY '$key' is not a figure name" }
file mkdir $outdir
file delete -force $outdir/results.tsv
set sum2 0.0; set parts {}
foreach {rf k} [lrange $argv 2 end] {
    if {![file readable $rf]} { die 1 "$rf: missing" }
    set f [open $rf]; set v ""
    foreach line [split [read $f] \n] {
        set p [split $line \t]
        if {[llength $p] == 2 && [lindex $p 0] eq $k} { set v [lindex $p 1] }
    }
    close $f
    if {$v eq ""} { die 1 "$rf: no figure $k" }
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { die 1 "$rf: $k = '$v' is not a finite number" }
    if {$v < 0} { die 1 "$rf: $k = $v is negative (an rms figure)" }
    set sum2 [expr {$sum2 + $v * $v}]
    lappend parts $v
}
set out [open $outdir/results.tmp w]
puts $out [format "%s\t%.6g" $key [expr {sqrt($sum2)}]]
set i 0
foreach v $parts { puts $out [format "%s_part%d\t%s" $key [incr i] $v] }
close $out
file rename -force $outdir/results.tmp $outdir/results.tsv
puts [format "%s = %.6g (sqrt of the sum of squares of %s)" $key [expr {sqrt($sum2)}] [join $parts ", "]]
