#!/usr/bin/env tclsh
# mc_figures.tcl SIMDIR DESIGN.md [-write] [-views "VIEW ..."] [-seeds "N ..."]
# DESIGN.md's Monte Carlo tables, between the markers
#   <!-- mc figures: begin ... -->  and  <!-- mc figures: end -->
# one table per sample count N (seeds 1..N), columns per view, from the Monte Carlo's own statistics
# (flow/mc_stats.tcl over SIMDIR/VIEW/tb_mc-tt-27/s1..sN: mean, sigma, min, max, worst = max |x|).
# -write: computes the statistics for every N of -seeds (default "6 40": CI's short form and the
#   sign-off) with flow/mc_stats.tcl from the seed folders, and rewrites the block.
# Without -write (the check, `make mc-figures-check`): reads the statistics the Monte Carlo run wrote
#   (SIMDIR/VIEW/tb_mc-tt-27/mc_stats.tsv, whatever its N), builds that N's table and compares it with
#   the block's table for N, line by line: exit 1 (STALE, the first differing line) when they differ or
#   when the block holds no table for that N; 0 when equal.
# The figures: those of the bench (mdac/bench/tb_mc.sp) and its drawn parameters (draw_*).
# Exit 2: usage error, a statistics file or key missing, a marker missing.
proc die {code msg} { puts stderr "mc_figures: $msg"; exit $code }
if {[llength $argv] < 2} { die 2 "usage: mc_figures.tcl SIMDIR DESIGN.md \[-write\] \[-views \"VIEW ...\"\] \[-seeds \"N ...\"\]" }
lassign $argv simdir design
set mode check; set views {schematic ota_rc}; set seedns {6 40}
set rest [lrange $argv 2 end]
while {[llength $rest]} {
    set a [lindex $rest 0]; set rest [lrange $rest 1 end]
    if {$a eq "-write"} { set mode write
    } elseif {$a eq "-views" && [llength $rest]} { set views [lindex $rest 0]; set rest [lrange $rest 1 end]
    } elseif {$a eq "-seeds" && [llength $rest]} { set seedns [lindex $rest 0]; set rest [lrange $rest 1 end]
    } else { die 2 "unknown option '$a'" }
}
foreach n $seedns { if {![string is integer -strict $n] || $n < 2} { die 2 "-seeds: '$n' is not a sample count >= 2" } }
set here [file dirname [file normalize [info script]]]
# rows: key, label, format
set figs {
    {offset_mv        "output offset (mV)"                        %.2f}
    {gain_err_pct     "gain error at code 64 (%)"                 %.3f}
    {settle_err_mv    "settling, nominal +-0.5 V steps (mV)"       %.3f}
    {seg_step_err_mv  "segment step error (mV)"                   %.2f}
    {draw_dvt_xstp_mv "drawn: XSTP threshold shift (mV)"          %.2f}
    {draw_dvt_xstn_mv "drawn: XSTN threshold shift (mV)"          %.2f}
    {draw_scale_xcsp1_ppm "drawn: XCSP1 capacitance (ppm off nominal)" %.0f}
}
# read a statistics file of mc_stats.tcl: key -> {n mean sigma min max}
proc read_stats {f} {
    if {![file readable $f]} { die 2 "no statistics $f (run make mc)" }
    set fh [open $f]; set t [read $fh]; close $fh
    set d [dict create]
    foreach line [split $t \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set r [split $line \t]
        if {[llength $r] != 6} { die 2 "$f: expected 6 fields: '$line'" }
        dict set d [lindex $r 0] [lrange $r 1 end]
    }
    return $d
}
# the table of N samples from stats (view -> dict)
proc table {n stats} {
    global views figs
    set hdr "| figure"; set sep "|---"
    foreach v $views { append hdr " | $v mean / sigma / min / max / worst"; append sep "|---" }
    set out [list "Seeds 1..$n:" "" "$hdr |" "$sep|"]
    foreach fg $figs {
        lassign $fg k label fm
        set row "| $label"
        foreach v $views {
            set d [dict get $stats $v]
            if {![dict exists $d $k]} { die 2 "$v: no statistics for $k" }
            lassign [dict get $d $k] nn mean sigma mn mx
            if {$nn != $n} { die 2 "$v: $k has $nn samples, not $n" }
            set worst [expr {abs($mn) > abs($mx) ? $mn : $mx}]
            set cells {}
            foreach x [list $mean $sigma $mn $mx $worst] { lappend cells [format $fm $x] }
            append row " | [join $cells { / }]"
        }
        lappend out "$row |"
    }
    return $out
}
set f [open $design]; set text [read $f]; close $f
set lines [split $text \n]
set b [lsearch -regexp $lines {^<!-- mc figures: begin}]
set e [lsearch -regexp $lines {^<!-- mc figures: end}]
if {$b < 0 || $e < $b} { die 2 "$design: the markers <!-- mc figures: begin ... --> / <!-- mc figures: end --> are missing" }
set old [lrange $lines [expr {$b + 1}] [expr {$e - 1}]]
if {$mode eq "write"} {
    set block [list "The Monte Carlo's statistics (tt/27, trim code 64; offsets output referred, input referred half; worst = the value of largest magnitude), per view (ota_rc: the R+C netlist that `make pex` extracts from this commit's layout; each OTA finger there draws its own mismatch, so a seed is not the same circuit in the two views). `make mc-figures` runs seeds 1..[lindex [lsort -integer $seedns] end] and rewrites this block; `make mc-figures-check` (in the sign-off and its short form) holds the table of the run's sample count against the run."]
    foreach n [lsort -integer $seedns] {
        set stats [dict create]
        foreach v $views {
            set tmp [file join [file normalize $simdir] $v tb_mc-tt-27 mc_stats_$n.tsv]
            if {[catch {exec tclsh $here/mc_stats.tcl [file join $simdir $v tb_mc-tt-27] s $n $tmp $tmp.summary} err]} { die 2 "$v, $n seeds: $err" }
            dict set stats $v [read_stats $tmp]
            file delete -force $tmp $tmp.summary
        }
        lappend block "" {*}[table $n $stats]
    }
    lappend block ""
    set new [concat [lrange $lines 0 $b] $block [lrange $lines $e end]]
    set f [open $design.tmp w]; puts -nonewline $f [join $new \n]; close $f
    file rename -force $design.tmp $design
    puts "mc figures: wrote [llength $seedns] table(s) ([join $seedns {, }] seeds) into $design"
    exit 0
}
# check: the run's own statistics
set stats [dict create]; set n ""
foreach v $views {
    set d [read_stats [file join $simdir $v tb_mc-tt-27 mc_stats.tsv]]
    dict set stats $v $d
    set nv [lindex [dict get $d [lindex [lindex $figs 0] 0]] 0]
    if {$n eq ""} { set n $nv } elseif {$nv != $n} { die 2 "the views' runs have $n and $nv samples" }
}
set want [table $n $stats]
set at [lsearch -exact $old [lindex $want 0]]
if {$at < 0} {
    puts "MC FIGURES: STALE: DESIGN.md's Monte Carlo block holds no table for seeds 1..$n (the run's sample count): `make mc-figures` writes it"
    exit 1
}
set have [lrange $old $at [expr {$at + [llength $want] - 1}]]
for {set i 0} {$i < [llength $want]} {incr i} {
    if {[lindex $have $i] ne [lindex $want $i]} {
        puts "MC FIGURES: STALE: DESIGN.md's Monte Carlo table for seeds 1..$n differs from the run:"
        puts "  DESIGN.md: [lindex $have $i]"
        puts "  the run:   [lindex $want $i]"
        puts "  (`make mc-figures` rewrites the block from seeds 1..40)"
        exit 1
    }
}
puts "MC FIGURES: PASS (seeds 1..$n, views [join $views {, }]: DESIGN.md's table is the run's)"
exit 0
