#!/usr/bin/env tclsh
# mc_stats.tcl RUNROOT PREFIX N OUT.tsv SUMMARY.tsv
# Statistics of a fixed-seed Monte Carlo run: one sample per run folder RUNROOT/PREFIX<seed>
# for exactly the seeds 1..N (PREFIX includes its separator, e.g. "s" for RUNROOT/s1 .. s40); other
# folders (a longer run's seeds) are not read, so a short form and a sign-off run can share RUNROOT.
# Each folder must hold the results.tsv that flow/run_bench.tcl writes for a passed run; a
# folder without it (a failed run: results.failed.tsv or nothing) stops the script.
# Fails (exit 1, a message naming the folder or key) when: a seed folder of 1..N is missing; a
# sample has no results.tsv; a value is not a finite number; samples print different key sets;
# a results.tsv holds a "seed" figure different from its folder's seed; the samples are not a Monte
# Carlo: no drawn parameter (keys draw_*, the bench's reading of its drawn device parameters, e.g.
# a switch's delvto in mV or a cap's scale in ppm off 1) in a sample, a drawn parameter at its nominal
# value 0 in a sample (the kit's nominal sections draw nothing), two seeds that drew the same
# parameters, or a figure that is the same in every sample (sigma 0).
# Writes OUT.tsv: one line per key (the figure "seed" is not a statistic and is left out):
#   key  n  mean  sigma  min  max       (sigma: sample standard deviation, n - 1)
# and SUMMARY.tsv in results.tsv form for the spec gate:
#   KEY_worst  max |x| over the samples      KEY_mean  mean      KEY_sigma  sigma
#   mc_samples n
# Prints a table. Exit 2: usage error or unreadable file.
proc die {code msg} { puts stderr "mc_stats: $msg"; exit $code }
if {[llength $argv] != 5} { die 2 "usage: mc_stats.tcl RUNROOT PREFIX N OUT.tsv SUMMARY.tsv" }
lassign $argv root prefix nexp out summary
if {![file isdirectory $root]} { die 2 "RUNROOT '$root' is not a folder" }
if {![string is integer -strict $nexp] || $nexp < 2} { die 2 "N '$nexp' must be an integer >= 2" }
# no summary of an earlier run may outlive a refused one
file delete -force $summary $out

# results files and finite numbers: the spec gate's readers (flow/spectab.tcl)
source [file join [file dirname [file normalize [info script]]] spectab.tcl]
proc finite {v} { spectab::isnum $v }
# sample folders: PREFIX followed by the seed, seeds 1..N, each one required
set seeds {}
for {set i 1} {$i <= $nexp} {incr i} {
    if {![file isdirectory [file join $root $prefix$i]]} { die 1 "$root: no folder $prefix$i (seed $i of 1..$nexp)" }
    lappend seeds $i
}
set keys {}
set vals [dict create]
foreach s $seeds {
    set dir [file join $root $prefix$s]
    set rf [file join $dir results.tsv]
    if {![file exists $rf]} {
        set why [expr {[file exists [file join $dir results.failed.tsv]] ? "the run failed (results.failed.tsv)" : "no results.tsv"}]
        die 1 "$dir: $why"
    }
    if {[catch {spectab::read_results $rf} res]} { die 1 $res }
    set got [dict create]
    dict for {k vn} $res {
        set v [lindex $vn 0]
        if {![finite $v]} { die 1 "$rf: $k = '$v' is not a finite number" }
        dict set got $k $v
    }
    if {[dict size $got] == 0} { die 1 "$rf: no figures" }
    if {[dict exists $got seed]} {
        if {[dict get $got seed] != $s} { die 1 "$rf: seed [dict get $got seed] in a folder of seed $s" }
        dict unset got seed
    }
    set ks [lsort [dict keys $got]]
    if {$keys eq ""} {
        set keys $ks
    } elseif {$ks ne $keys} {
        die 1 "$rf: keys {$ks} differ from the first sample's {$keys}"
    }
    dict for {k v} $got { dict lappend vals $k $v }
}
set n [llength $seeds]
# a Monte Carlo draws: each sample's drawn parameters are off nominal, no two seeds drew the same,
# and every figure varies over the samples
set draws [lsearch -all -inline -glob $keys draw_*]
if {[llength $draws] == 0} { die 1 "$root: the samples print no drawn parameter (draw_*): no proof that mismatch was drawn" }
set seen [dict create]
for {set i 0} {$i < $n} {incr i} {
    set s [lindex $seeds $i]
    set tuple {}
    foreach k $draws {
        set v [lindex [dict get $vals $k] $i]
        if {$v == 0} { die 1 "[file join $root $prefix$s]: $k = $v: nothing drawn (nominal value): a Monte Carlo without mismatch" }
        lappend tuple $v
    }
    if {[dict exists $seen $tuple]} { die 1 "$root: seeds [dict get $seen $tuple] and $s drew the same parameters ($draws = $tuple): the seed does not reach the draw" }
    dict set seen $tuple $s
}
foreach k $keys {
    set xs [dict get $vals $k]
    if {[llength [lsort -unique -real $xs]] == 1} {
        die 1 "$root: $k = [lindex $xs 0] in every one of the $n samples (sigma 0): the samples do not vary"
    }
}
set rows {}
foreach k $keys {
    set xs [dict get $vals $k]
    set sum 0.0
    foreach x $xs { set sum [expr {$sum + $x}] }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    set sigma [expr {sqrt($ss / ($n - 1))}]
    set mn [tcl::mathfunc::min {*}$xs]
    set mx [tcl::mathfunc::max {*}$xs]
    set worst [expr {max(abs($mn), abs($mx))}]
    foreach v [list $mean $sigma $worst] {
        if {![finite $v]} { die 1 "$k: statistic '$v' is not a finite number" }
    }
    lappend rows [list $k $n $mean $sigma $mn $mx $worst]
}
file mkdir [file dirname [file normalize $out]]
set f [open $out w]
puts $f "# key\tn\tmean\tsigma\tmin\tmax"
foreach r $rows {
    lassign $r k nn mean sigma mn mx
    puts $f [format "%s\t%d\t%.6g\t%.6g\t%.6g\t%.6g" $k $nn $mean $sigma $mn $mx]
}
close $f
file mkdir [file dirname [file normalize $summary]]
set f [open $summary.tmp w]
foreach r $rows {
    lassign $r k nn mean sigma mn mx worst
    puts $f [format "%s_worst\t%.6g" $k $worst]
    puts $f [format "%s_mean\t%.6g" $k $mean]
    puts $f [format "%s_sigma\t%.6g" $k $sigma]
}
puts $f "mc_samples\t$n"
close $f
file rename -force $summary.tmp $summary
puts [format "Monte Carlo: %d samples, seeds %d..%d (%s%s)" $n [lindex $seeds 0] [lindex $seeds end] [file join $root $prefix] <seed>]
puts [format "%-18s %4s %12s %12s %12s %12s %12s" key n mean sigma min max worst]
foreach r $rows {
    lassign $r k nn mean sigma mn mx worst
    puts [format "%-18s %4d %12.5g %12.5g %12.5g %12.5g %12.5g" $k $nn $mean $sigma $mn $mx $worst]
}
