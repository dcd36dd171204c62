#!/usr/bin/env tclsh
# mdac_figures.tcl SIMDIR CORNERS DESIGN.md [-write] [-views "VIEW ..."]
# The MDAC's measured figures per gated corner, as tables between the markers
#   <!-- mdac figures: begin ... -->  and  <!-- mdac figures: end -->
# of DESIGN.md, from the results of the MDAC benches (SIMDIR/VIEW/BENCH-C-T/results.tsv: tb_settle,
# tb_noise, tb_trim, tb_stage_current), one table per view (default: schematic); then the noise budget
# per device of the schematic view at tt/27 and at the corner of the largest noise (tb_noise's
# noise_budget.tsv, flow/noise_budget.tcl) and, per view, the figure of merit: worst-corner noise
# squared times the worst-corner OTA current (SIMDIR/VIEW/tb_current-C-T, idd_total_a) when the OTA's
# current results are there. CORNERS: "NAME:TEMP ...".
# Without -write: checks that the block in DESIGN.md is the one the results give (exit 1 and the
# first differing line if not: a stale figure); with -write: rewrites the block.
# Exit 2: usage error, a results file or key missing, a marker missing.
proc die {code msg} { puts stderr "mdac_figures: $msg"; exit $code }
if {[llength $argv] < 3} { die 2 "usage: mdac_figures.tcl SIMDIR CORNERS DESIGN.md [-write] [-views \"VIEW ...\"]" }
lassign $argv simdir corners design
set mode ""; set views schematic
set rest [lrange $argv 3 end]
while {[llength $rest]} {
    set a [lindex $rest 0]; set rest [lrange $rest 1 end]
    if {$a eq "-write"} { set mode -write } elseif {$a eq "-views" && [llength $rest]} { set views [lindex $rest 0]; set rest [lrange $rest 1 end] } else { die 2 "unknown option '$a'" }
}
source [file join [file dirname [file normalize [info script]]] spectab.tcl]
proc fig {bench ct key {view schematic}} {
    global simdir
    lassign [split $ct :] c t
    set f $simdir/$view/$bench-$c-$t/results.tsv
    if {![file readable $f]} { die 2 "no results $f (run make sim-mdac)" }
    if {[catch {spectab::read_results $f} res]} { die 2 $res }
    if {![dict exists $res $key]} { die 2 "$f: no key $key" }
    set v [lindex [dict get $res $key] 0]
    if {![spectab::isnum $v]} { die 2 "$f: $key = '$v' is not a number" }
    return $v
}
# columns: header, bench, key, format (value scaled by the factor)
set cols {
    {"settling, worst step (mV)"  tb_settle settle_err_mv 1 %.3f}
    {"+0.5 V step at Vin 0 (mV)" tb_settle err_mv_0 1 %.3f}
    {"static error, worst step (mV)" tb_settle static_err_max_mv 1 %.1f}
    {"noise total (uV)" tb_noise noise_uv 1 %.0f}
    {"hold (uV)" tb_noise noise_hold_uv 1 %.0f}
    {"kT/C (uV)" tb_noise noise_ktc_uv 1 %.0f}
    {"Ct 100 MHz (pF)" tb_noise ct_pf 1 %.2f}
    {"beta lf / hf" - - - -}
    {"G code 64" tb_trim gain_code64 1 %.4f}
    {"trim code" tb_trim trim_code 1 %.0f}
    {"trimmed error (%)" tb_trim gain_err_trimmed_pct 1 %+.3f}
    {"current (mA)" tb_stage_current idd_total_a 1000 %.3f}
}
set hdr "| corner"; set sep "|---"
foreach c $cols { append hdr " | [lindex $c 0]"; append sep "|---" }
set block [list "Measured by the MDAC benches per gated corner (spec/corners.tsv) and view (ota_rc: the OTA's R+C extraction in the schematic MDAC network; the MDAC block itself is not laid out); trim code 64 unless said; `make mdac-figures` rewrites this block from the results and `make signoff` checks it."]
foreach view $views {
    lappend block "" "View $view:" "" "$hdr |" "$sep|"
    foreach ct $corners {
        set row "| $ct"
        foreach c $cols {
            lassign $c h b k sc fm
            if {$b eq "-"} {
                append row " | [format %.3f [fig tb_noise $ct beta_lf $view]] / [format %.3f [fig tb_noise $ct beta_hf $view]]"
                continue
            }
            set v [fig $b $ct $k $view]
            append row " | [format $fm [expr {$v * $sc}]]"
        }
        lappend block "$row |"
    }
}
# noise budget per device (schematic view): tt/27 and the corner of the largest total noise
set worst ""; set wn -1
foreach ct $corners { set v [fig tb_noise $ct noise_uv]; if {$v > $wn} { set wn $v; set worst $ct } }
proc budget {ct} {
    global simdir
    lassign [split $ct :] c t
    set f $simdir/schematic/tb_noise-$c-$t/noise_budget.tsv
    if {![file readable $f]} { die 2 "no noise budget $f (tb_noise writes it)" }
    set h [open $f]; set rows {}
    foreach line [split [read $h] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] d u p
        if {![spectab::isnum $u] || ![spectab::isnum $p]} { die 2 "$f: malformed line '$line'" }
        regsub {^n\.x1\.} $d {} d
        lappend rows [list $d $u $p]
    }
    close $h
    return $rows
}
set ref [expr {[lsearch -exact $corners tt:27] >= 0 ? "tt:27" : [lindex $corners 0]}]
set bt [budget $ref]; set bw [budget $worst]
lappend block "" "Noise budget of the hold phase, schematic view, input referred (each device's output density integrated by flow/noise_budget.tcl, leakage shot noise at its reset value; % of the hold-phase power), at $ref and at $worst (the largest total noise):" "" "| device | $ref (uV) | % | $worst (uV) | % |" "|---|---|---|---|---|"
set i 0
foreach r $bt {
    if {[incr i] > 16} break
    lassign $r d u p
    set w [lsearch -exact -index 0 $bw $d]
    if {$w >= 0} { lassign [lindex $bw $w] - u2 p2 } else { set u2 0; set p2 0 }
    lappend block [format "| %s | %.1f | %.1f | %.1f | %.1f |" $d $u $p $u2 $p2]
}
foreach {lab pat} {"OTA (all its devices)" xota.* "switches and gates of the MDAC" *} {
    set a 0.0; set b 0.0
    foreach r $bt { if {[string match $pat [lindex $r 0]] && ($pat ne "*" || ![string match xota.* [lindex $r 0]])} { set a [expr {$a + [lindex $r 2]}] } }
    foreach r $bw { if {[string match $pat [lindex $r 0]] && ($pat ne "*" || ![string match xota.* [lindex $r 0]])} { set b [expr {$b + [lindex $r 2]}] } }
    lappend block [format "| %s | | %.1f | | %.1f |" $lab $a $b]
}
lappend block [format "| hold total / kT/C / total (uV) | %.1f / %.1f / %.1f | | %.1f / %.1f / %.1f | |" [fig tb_noise $ref noise_hold_uv] [fig tb_noise $ref noise_ktc_uv] [fig tb_noise $ref noise_uv] [fig tb_noise $worst noise_hold_uv] [fig tb_noise $worst noise_ktc_uv] [fig tb_noise $worst noise_uv]]
# figure of merit per view: worst-corner noise^2 x worst-corner OTA current
set fom {}
foreach view $views {
    set wn -1; set wc ""; set wi -1; set wic ""; set have 1
    foreach ct $corners {
        set v [fig tb_noise $ct noise_uv $view]; if {$v > $wn} { set wn $v; set wc $ct }
        lassign [split $ct :] c t
        if {![file readable $simdir/$view/tb_current-$c-$t/results.tsv]} { set have 0; break }
        set v [expr {1000.0 * [fig tb_current $ct idd_total_a $view]}]; if {$v > $wi} { set wi $v; set wic $ct }
    }
    if {!$have} continue
    lappend fom [format "- %s: %.1f uV (%s) x %.3f mA (%s) = %.1fe3 uV^2.mA" $view $wn $wc $wi $wic [expr {$wn*$wn*$wi/1000.0}]]
}
if {[llength $fom]} {
    lappend block "" "Figure of merit (issue 7): worst-corner total noise squared times worst-corner OTA current (tb_current, with its reference):" "" {*}$fom
}
set f [open $design]; set text [read $f]; close $f
set b0 "<!-- mdac figures: begin (generated by flow/mdac_figures.tcl; `make mdac-figures` rewrites it, `make signoff` checks it) -->"
set b1 "<!-- mdac figures: end -->"
set i [string first $b0 $text]; set j [string first $b1 $text]
if {$i < 0 || $j < $i} { die 2 "$design: markers '$b0' ... '$b1' not found" }
set old [string trim [string range $text [expr {$i + [string length $b0]}] [expr {$j - 1}]] \n]
set new [string trim [join $block \n] \n]
if {$mode eq "-write"} {
    set text "[string range $text 0 [expr {$i + [string length $b0] - 1}]]\n$new\n[string range $text $j end]"
    set f [open $design w]; puts -nonewline $f $text; close $f
    puts "MDAC FIGURES: written ([llength $corners] corners, views: $views)"
    exit 0
}
if {$old ne $new} {
    foreach a [split $old \n] b [split $new \n] {
        if {$a ne $b} { puts "MDAC FIGURES: STALE\n  DESIGN.md: $a\n  results:   $b"; break }
    }
    puts "MDAC FIGURES CHECK: FAIL (run make mdac-figures)"
    exit 1
}
puts "MDAC FIGURES CHECK: PASS ([llength $corners] corners, views: $views)"
