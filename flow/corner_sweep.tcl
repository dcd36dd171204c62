#!/usr/bin/env tclsh
# corner_sweep.tcl -- which corner combination bounds each row, and DESIGN.md's measured figures.
#
#   corner_sweep.tcl ?OPTIONS? report SWEEPDIR
#       reads SWEEPDIR/VIEW/BENCH-MOS.CAP.RES-TEMP/results.tsv (flow/run_bench.tcl) for every
#       combination of the grid, prints per row and view the combination that bounds it (the worst
#       on the limit's side), its value and margin to the limit, and the worst of the named corners
#       of spec/corners.tsv (tt, ss, ff); writes SWEEPDIR/bounds.tsv (only when every figure was
#       read and valid).
#   corner_sweep.tcl ?OPTIONS? check SWEEPDIR
#       report, then fail when the corners gated by spec/corners.tsv do not reach a bound of the
#       sweep (within the row's rounding): the bounding combination is missing from the table; and
#       when a bound misses its row's limit but the gated corner that reaches it does not miss, or
#       the unmet list holds no entry for that cell (ROW@VIEW@NAME:TEMP, or ROW@VIEW / ROW).
#   corner_sweep.tcl ?OPTIONS? design SWEEPDIR DESIGN.md ?-write?
#       compare (or, with -write, rewrite) the generated figures block of DESIGN.md
#       (between "<!-- figures: begin" and "<!-- figures: end -->") with the sweep's results.
#   corner_sweep.tcl ?OPTIONS? design-gated SIMDIR DESIGN.md
#       compare the block's gated-corner columns only, from a gate run folder
#       SIMDIR/VIEW/BENCH-NAME-TEMP (make sim); the sweep columns are not checked. With -read LIST
#       only the rows of those benches are read and checked (the others' cells: names only).
#   corner_sweep.tcl ?OPTIONS? -read LIST design-update SIMDIR SWEEPDIR DESIGN.md
#       rewrites the block after a change that re-ran only some benches: the gated columns of every
#       row from SIMDIR (every bench at every gated corner, make sim), the sweep columns of the rows of
#       the -read benches from SWEEPDIR (their whole grid), and the sweep columns of the other rows as
#       the block holds them (for a change that leaves those benches, netlists and the grid as they
#       were when the block was last written from a whole sweep). `design` on a whole sweep checks all.
# OPTIONS: -spec FILE (spec/spec.tsv) -corners FILE (spec/corners.tsv) -unmet FILE (spec/unmet.tsv)
#          -views LIST -mos LIST -cap LIST -res LIST -temps LIST (the grid; default the full kit grid)
#          -benches LIST (the benches the sweep runs, e.g. the OTA's and the MDAC's; default: every
#          row's bench) -skip LIST (BENCH@VIEW: a bench of -benches the sweep does not run in that
#          view; its rows have no bound there and the block names them) -read LIST (design-gated)
# Rows: every row of the spec table that a bench of -benches measures at every corner (not the Monte
# Carlo rows, BENCH@NAME:TEMP), plus the differential loop crossover (min; the settling row rests on
# it).  Rounding (= tolerance of every comparison): one unit of the last digit shown: dB, deg, uVrms:
# 0.01; MHz: 0.1; mA: 0.001; mV: 0.01, but settling rows (mV, limit 0.49) 0.0001 (the bench's own
# digit); %: 0.001; code: exact (integers).
# Exit 0 pass; 1 a check failed, or a results file is missing, lacks a figure, or holds a
# non-numeric or impossible one (each named with its file); 2 usage or malformed table.
proc die {code msg} { puts stderr "corner_sweep: $msg"; exit $code }
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
set opt [dict create -spec spec/spec.tsv -corners spec/corners.tsv -unmet spec/unmet.tsv \
    -views {schematic ota_rc} -mos {tt ss ff sf fs} -cap {typ bcs wcs} -res {typ bcs wcs} \
    -temps {-40 27 85} -benches {} -skip {} -read {}]
set usage "usage: corner_sweep.tcl ?-spec F? ?-corners F? ?-unmet F? ?-views L? ?-mos L? ?-cap L? ?-res L? ?-temps L? ?-benches L? ?-skip L? ?-read L? report|check SWEEPDIR | design SWEEPDIR DESIGN.md ?-write? | design-gated SIMDIR DESIGN.md | design-update SIMDIR SWEEPDIR DESIGN.md"
while {[llength $argv] && [string index [lindex $argv 0] 0] eq "-"} {
    set o [lindex $argv 0]
    if {![dict exists $opt $o] || [llength $argv] < 2} { die 2 "unknown option or missing value '$o'\n$usage" }
    dict set opt $o [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set cmd [lindex $argv 0]
set write 0
switch -- $cmd {
    report - check { if {[llength $argv] != 2} { die 2 $usage } }
    design {
        if {[llength $argv] == 4 && [lindex $argv 3] eq "-write"} { set write 1 } elseif {[llength $argv] != 3} { die 2 $usage }
    }
    design-gated { if {[llength $argv] != 3} { die 2 $usage } }
    design-update {
        if {[llength $argv] != 4} { die 2 $usage }
        if {![llength [dict get $opt -read]]} { die 2 "design-update: -read LIST (the benches whose sweep was re-run) is required" }
        set write 1
    }
    default { die 2 $usage }
}
set dir [lindex $argv 1]
if {![file isdirectory $dir]} { die 1 "$dir: no such folder" }
foreach k {-views -mos -cap -res -temps} {
    if {[llength [dict get $opt $k]] == 0} { die 2 "option $k: empty list" }
}
foreach t [dict get $opt -temps] { if {![string is integer -strict $t]} { die 2 "option -temps: '$t' is not an integer" } }
set views [dict get $opt -views]
# default tables are the repository's (relative names resolve there when not found here)
foreach k {-spec -corners -unmet} {
    set p [dict get $opt $k]
    if {[file pathtype $p] eq "relative" && ![file exists $p] && [file exists $repo/$p]} { dict set opt $k $repo/$p }
}

# ---- tables
proc rows {file ncol} {
    if {![file readable $file]} { die 2 "$file: cannot read" }
    set f [open $file]; set out {}; set n 0
    foreach line [split [read $f] \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set r [split $line \t]
        if {[llength $r] != $ncol} { die 2 "$file:$n: expected $ncol tab-separated fields, got [llength $r]" }
        lappend out $r
    }
    close $f; return $out
}
# rounding per unit: format and tolerance (one unit of the last digit shown; code: integers, exact);
# per row where the unit's is too coarse for the row's limit (settling: 0.49 mV, the bench prints 0.0001)
set units {dB {%.2f 0.01} deg {%.2f 0.01} MHz {%.1f 0.1} mA {%.3f 0.001} mV {%.2f 0.01}
           uVrms {%.2f 0.01} % {%.3f 0.001} code {%.0f 0}}
set rowround {settling {%.4f 0.0001}}
# the spec table through the shared reader (flow/spectab.tcl: format and valid ranges)
source [file join $here spectab.tcl]
set sfile [dict get $opt -spec]
if {[catch {spectab::read_spec $sfile} spec]} { die 2 "MALFORMED $spec" }
set figs {}
foreach r $spec {
    dict with r {
        if {$bench eq "-"} continue
        # a row gated at named corners only (the Monte Carlo's, BENCH@NAME:TEMP): not a sweep row
        if {[llength [lindex [spectab::bench_corners $bench] 1]]} continue
        # rows of benches the sweep does not run
        if {[llength [dict get $opt -benches]] && $bench ni [dict get $opt -benches]} continue
        if {![dict exists $units $unit]} { die 2 "$sfile: row $id: no rounding known for unit '$unit' (add it to corner_sweep.tcl)" }
        # the unit as the rounding knows it: a row's own rounding under ROW:UNIT
        if {[dict exists $rowround $id]} { dict set units $id:$unit [dict get $rowround $id]; set unit $id:$unit }
        lappend figs [list $id $sense $unit $bench $result $scale $limit $lo $hi]
    }
}
if {![llength $figs]} { die 2 "$sfile: no row measured by a bench" }
# the differential loop crossover: no row of its own yet; the settling row rests on it
lappend figs [list crossover min MHz tb_loop dm_crossover_hz 1e-6 - 0 Inf]
foreach fg $figs { dict lappend benchkeys [lindex $fg 3] [lindex $fg 4] }
set benches [dict keys $benchkeys]
# benches not swept in a view (BENCH@VIEW); -read: the benches design-gated reads
set skip {}
foreach s [dict get $opt -skip] {
    if {![regexp {^([A-Za-z0-9_]+)@([A-Za-z0-9_]+)$} $s -> sb sv]} { die 2 "option -skip: '$s' is not BENCH@VIEW" }
    if {$sb ni $benches} { die 2 "option -skip: bench $sb measures no row of the sweep ($benches)" }
    if {$sv ni [dict get $opt -views]} { die 2 "option -skip: view $sv is not one of -views ([dict get $opt -views])" }
    lappend skip $sb@$sv
}
proc swept {view bench} { expr {"$bench@$view" ni $::skip} }
set readb [dict get $opt -read]
foreach b $readb { if {$b ni $benches} { die 2 "option -read: bench $b measures no row of the sweep ($benches)" } }
if {![llength $readb]} { set readb $benches }
# a unit as shown in the tables (a row's own rounding is keyed ROW:UNIT)
proc ushow {unit} { lindex [split $unit :] end }

# gated corners: name mos cap res temp why -> {name temp triple}
set gated {}
set cfile [dict get $opt -corners]
foreach r [rows $cfile 6] {
    lassign $r name mos cap res temp why
    set tr {}
    foreach {sec p lst} [list $mos mos_ -mos $cap cap_ -cap $res res_ -res] {
        if {![string match $p* $sec]} { die 2 "$cfile: corner $name: section '$sec' is not ${p}..." }
        set s [string range $sec [string length $p] end]
        if {$s ni [dict get $opt $lst]} { die 2 "$cfile: corner $name $temp: section '$sec' is outside the sweep grid ($lst [dict get $opt $lst])" }
        lappend tr $s
    }
    set tr [join $tr .]
    if {[string first . $name] >= 0 && $name ne $tr} { die 2 "$cfile: corner '$name' names a triple other than its sections ($tr)" }
    if {$temp ni [dict get $opt -temps]} { die 2 "$cfile: corner $name: temperature $temp is outside the sweep grid (-temps [dict get $opt -temps])" }
    foreach g $gated { if {[lindex $g 0] eq $name && [lindex $g 1] eq $temp} { die 2 "$cfile: corner $name $temp listed twice" } }
    lappend gated [list $name $temp $tr]
}
if {![llength $gated]} { die 2 "$cfile: no corner" }

# ---- results: one file per view, bench and corner; every fault is named with its file
set faults {}
proc numeric {v} { spectab::isnum $v }
# load FILE -> dict key value as written (faults appended to ::faults)
proc load {file} {
    if {![file exists $file]} { lappend ::faults "$file: missing (no results)"; return {} }
    if {[catch {spectab::read_results $file} res]} { lappend ::faults $res; return {} }
    set out {}
    dict for {k vl} $res { dict set out $k [lindex $vl 0] }
    return $out
}
proc fail_faults {{stale ""}} {
    if {![llength $::faults]} return
    if {$stale ne "" && [file exists $stale]} { file delete $stale }
    set n 0
    foreach m $::faults { if {[incr n] > 30} break; puts stderr "corner_sweep: $m" }
    if {$n > 30} { puts stderr "corner_sweep: ... [expr {[llength $::faults] - 30}] more" }
    puts stderr "corner_sweep: [llength $::faults] fault(s) in the results: nothing written"
    exit 1
}
# the sweep grid, in a fixed order (ties go to the first)
set grid {}
foreach m [dict get $opt -mos] { foreach c [dict get $opt -cap] { foreach r [dict get $opt -res] {
    foreach t [dict get $opt -temps] { lappend grid [list $m.$c.$r $t] } } } }
# val: view,figure-id,corner,temp -> value in the row's unit
array set val {}
proc read_runs {base corners {benches {}}} {
    # corners: list of {folder-corner-name temp}; every figure is checked: present, a finite
    # number, and (after scale) inside its row's valid range (crossover: above 0)
    if {![llength $benches]} { set benches $::benches }
    foreach view $::views {
        foreach b $benches {
            if {![swept $view $b]} continue
            foreach ct $corners {
                lassign $ct c t
                set file $base/$view/$b-$c-$t/results.tsv
                set d [load $file]
                if {$d eq ""} continue
                foreach fg $::figs {
                    lassign $fg id sense unit bench key scale lim lo hi
                    if {$bench ne $b} continue
                    if {![dict exists $d $key]} { lappend ::faults "$file: figure $key missing"; continue }
                    set v [dict get $d $key]
                    if {![numeric $v]} { lappend ::faults "$file: $key = '$v': [spectab::why_not_num $v]"; continue }
                    set x [expr {$v * $scale}]
                    if {$x < $lo || $x > $hi || ($id eq "crossover" && $x <= 0)} {
                        lappend ::faults "$file: $key = $v is impossible for row $id ([fmt $unit $x] [ushow $unit] outside $lo:$hi)"; continue
                    }
                    set ::val($view,$id,$c,$t) $x
                }
            }
        }
    }
}
proc fmt {unit v} { format [lindex [dict get $::units $unit] 0] $v }
proc tol {unit} { lindex [dict get $::units $unit] 1 }
# worse-by: how far a is worse than b on the row's side (positive: a is worse)
proc worse {sense a b} { expr {$sense eq "min" ? $b - $a : $a - $b} }
proc within {d tol} { expr {abs($d) <= $tol * (1 + 1e-9)} }
# extreme over a list of {corner temp} (the value read under key corner,temp) -> {corner temp value}
proc extreme {view id sense corners {which worst}} {
    set best {}
    foreach ct $corners {
        lassign $ct c t
        set v $::val($view,$id,$c,$t)
        if {$best eq ""} { set best [list $c $t $v]; continue }
        set d [worse $sense $v [lindex $best 2]]
        if {($which eq "worst" && $d > 0) || ($which eq "best" && $d < 0)} { set best [list $c $t $v] }
    }
    return $best
}
# gated corners as {triple temp} (sweep folders) and the named ones (tt, ss, ff)
set gated_tr {}; set base_tr {}
foreach g $gated {
    lassign $g name temp tr
    lappend gated_tr [list $tr $temp]
    if {[string first . $name] < 0} { lappend base_tr [list $tr $temp] }
    set gname($tr,$temp) $name
}
if {![llength $base_tr]} { set base_tr $gated_tr }
proc cname {c t} { return "$c@${t}C" }
# a combination as printed: the triple, with the corner's name when spec/corners.tsv names it
proc gcname {c t} {
    if {[info exists ::gname($c,$t)] && $::gname($c,$t) ne $c} { return "[cname $c $t] ($::gname($c,$t))" }
    return [cname $c $t]
}
# the sweep's bound; on an exact tie a gated corner is named
proc bound {view id sense} {
    set b [extreme $view $id $sense $::grid]
    set g [extreme $view $id $sense $::gated_tr]
    if {[lindex $g 2] == [lindex $b 2]} { return $g }
    return $b
}

# ---- bounds (report / check / design from a sweep)
proc bounds {} {
    set out {}
    foreach fg $::figs {
        lassign $fg id sense unit bench key scale lim
        foreach view $::views {
            if {![swept $view $bench]} continue
            set b [bound $view $id $sense]
            set w [extreme $view $id $sense $::base_tr]
            set g [extreme $view $id $sense $::gated_tr]
            lappend out [list $id $sense $unit $view $b $w $g $lim]
        }
    }
    return $out
}
# margin of a value to the row's limit (positive: inside it); "-" for a row without a limit
proc margin {sense lim v} {
    if {$lim eq "-"} { return - }
    expr {$sense eq "min" ? $v - $lim : $lim - $v}
}
# the margin as shown (the row's rounding), "-" for a row without a limit
proc fmargin {unit sense lim v} {
    set m [margin $sense $lim $v]
    if {$m eq "-"} { return - }
    return [fmt $unit $m]
}
# a value misses its limit when it lies past it by more than rounding noise (the gate's own comparison)
proc misses {sense lim v} { expr {$lim ne "-" && [margin $sense $lim $v] < 0} }
# the rows and views the sweep does not run (-skip), as "row (view)"
proc unswept {} {
    set out {}
    foreach fg $::figs {
        lassign $fg id - - bench
        foreach view $::views { if {![swept $view $bench]} { lappend out "$id ($view)" } }
    }
    return $out
}
proc print_bounds {bl} {
    puts [format "%-14s %-10s %-5s %-30s %14s %10s  %-25s %10s %8s  %s" row view side "bounding combination" value "margin" "worst of named corners" value "beyond" "reached by spec/corners.tsv"]
    foreach b $bl {
        lassign $b id sense unit view bd wd gd lim
        lassign $bd bc bt bv; lassign $wd wc wt wv; lassign $gd gc gt gv
        set d [worse $sense $bv $wv]
        set cov [expr {[within [worse $sense $bv $gv] [tol $unit]] ? "yes ([gcname $gc $gt])" : "NO"}]
        set mt [fmargin $unit $sense $lim $bv]
        if {[misses $sense $lim $bv]} { append mt " MISS" }
        puts [format "%-14s %-10s %-5s %-30s %14s %10s  %-25s %10s %8s  %s" $id $view $sense [gcname $bc $bt] "[fmt $unit $bv] [ushow $unit]" \
            $mt [gcname $wc $wt] [fmt $unit $wv] [fmt $unit $d] $cov]
    }
    foreach u [unswept] { puts "not swept: $u" }
}

if {$cmd in {report check design}} {
    read_runs $dir $grid
    fail_faults $dir/bounds.tsv
    set bl [bounds]
}
if {$cmd in {report check}} {
    print_bounds $bl
    set tmp $dir/bounds.tsv.tmp
    set f [open $tmp w]
    puts $f "# corner sweep bounds (flow/corner_sweep.tcl): [llength $grid] combinations x views $views"
    puts $f "# row\tsense\tunit\tview\tbound_corner\tbound_temp\tbound_value\tnamed_worst_corner\tnamed_worst_temp\tnamed_worst_value\tgated_worst_corner\tgated_worst_temp\tgated_worst_value\tgated_reaches_bound\tlimit\tbound_margin"
    if {[llength [unswept]]} { puts $f "# not swept: [join [unswept] {, }]" }
    foreach b $bl {
        lassign $b id sense unit view bd wd gd lim
        set cov [expr {[within [worse $sense [lindex $bd 2] [lindex $gd 2]] [tol $unit]] ? "yes" : "no"}]
        puts $f [join [list $id $sense [ushow $unit] $view {*}$bd {*}$wd {*}$gd $cov $lim [fmargin $unit $sense $lim [lindex $bd 2]]] \t]
    }
    close $f
    file rename -force $tmp $dir/bounds.tsv
    puts "bounds: $dir/bounds.tsv ([llength $bl] rows; [llength $grid] combinations per view)"
}
if {$cmd eq "check"} {
    set ufile [dict get $opt -unmet]
    if {[catch {spectab::read_unmet $ufile} unmet]} { die 2 "MALFORMED $unmet" }
    set bad 0; set nmiss 0
    foreach b $bl {
        lassign $b id sense unit view bd wd gd lim
        lassign $bd bc bt bv; lassign $gd gc gt gv
        set u [ushow $unit]
        set d [worse $sense $bv $gv]
        if {![within $d [tol $unit]]} {
            incr bad
            lassign [split $bc .] m c r
            puts "FAIL corners: $id ($view) is bounded by [cname $bc $bt] = [fmt $unit $bv] $u, missing from $cfile; its gated worst [cname $gc $gt] = [fmt $unit $gv] is [fmt $unit [expr {abs($d)}]] $u short (tolerance [tol $unit])"
            puts "  append: [join [list $bc mos_$m cap_$c res_$r $bt "bounds $id ($sense) $view"] \t]"
            continue
        }
        # a bound past the limit: a miss, seen at the gated corner that reaches it and listed there
        if {![misses $sense $lim $bv]} continue
        incr nmiss
        set cell $id@$view@$gname($gc,$gt):$gt
        if {![misses $sense $lim $gv]} {
            incr bad
            puts "FAIL miss: $id ($view) misses at its bound [cname $bc $bt] = [fmt $unit $bv] $u (limit $lim, margin [fmargin $unit $sense $lim $bv]) but the gated corner that reaches it, [gcname $gc $gt] = [fmt $unit $gv] $u, passes: gate the bounding combination itself"
            continue
        }
        set e [spectab::unmet_at $unmet $id $view $gname($gc,$gt):$gt]
        if {$e eq ""} {
            incr bad
            puts "FAIL miss: $id ($view) misses at its bound [gcname $bc $bt] = [fmt $unit $bv] $u (limit $lim, margin [fmargin $unit $sense $lim $bv]); $ufile holds no entry for $cell (nor $id@$view or $id)"
            puts "  append: $cell\tmiss\t[fmt $unit $bv] $u ..."
            continue
        }
        puts "miss listed: $id ($view) at [gcname $gc $gt] = [fmt $unit $gv] $u (limit $lim): $ufile entry [dict get $e entry] ([dict get $e kind])"
    }
    if {$bad} { puts "CORNER CHECK: FAIL ($bad bound(s) not gated or a miss not listed)"; exit 1 }
    puts "CORNER CHECK: PASS (every bound of the sweep is reached by a corner of $cfile within its rounding; [expr {$nmiss ? "$nmiss bound(s) past the limit, each on $ufile" : "no bound past its limit"}])"
}

# ---- DESIGN.md generated block
set BEGIN "<!-- figures: begin"
set END "<!-- figures: end -->"
# block lines: a line is {text STRING} or {row CELLS KINDS UNIT VIEW ID}; KINDS per cell: key, num, sweepnum, bound
proc block {havesweep {keep 0}} {
    set ng [llength $::gated_tr]
    set L {}
    lappend L [list text "$::BEGIN (generated by flow/corner_sweep.tcl: `make figures` rewrites it; `make signoff` and tests/suite_sweep.sh check it) -->"]
    lappend L [list text "Measured figures of the stage-1 OTA and MDAC per view: the range over the gated corners (spec/corners.tsv, $ng corner-temperature pairs) and over the corner sweep ([llength [dict get $::opt -mos]] MOS x [llength [dict get $::opt -cap]] CAP x [llength [dict get $::opt -res]] RES sections x [llength [dict get $::opt -temps]] temperatures = [llength $::grid] combinations), the sweep combination (MOS.CAP.RES@temperature) that bounds the row on its limit's side and the margin to the limit there (negative: a miss). Rounded to the last digit shown; the check allows one unit of that digit (trim codes: exact)."]
    if {[llength [unswept]]} { lappend L [list text "Not swept (gated corners only, see the text): [join [unswept] {, }]."] }
    lappend L [list text ""]
    lappend L [list text "| row | limit | view | gated min | gated max | sweep min | sweep max | bound (sweep) | margin at bound |"]
    lappend L [list text "|---|---|---|---|---|---|---|---|---|"]
    foreach fg $::figs {
        lassign $fg id sense unit bench key scale lim
        set limtxt [expr {$lim eq "-" ? "- (settling row)" : "[expr {$sense eq {min} ? {>=} : {<=}}] $lim"}]
        foreach view $::views {
            if {![swept $view $bench]} continue
            set cells [list "$id ([ushow $unit])" $limtxt $view]
            # design-gated reads the benches of -read only: the other rows' figures are not checked
            if {$havesweep || $keep || $bench in $::readb} {
                set gmin [extreme $view $id min $::gated_tr]; set gmax [extreme $view $id max $::gated_tr]
                lappend cells [fmt $unit [lindex $gmin 2]] [fmt $unit [lindex $gmax 2]]
            } else { lappend cells "" "" }
            if {$keep && $bench ni $::readb} {
                set k "$id ([ushow $unit])|$view"
                if {![info exists ::keepcells($k)]} { die 1 "design-update: the block holds no row '$id ([ushow $unit])' in view $view to keep its sweep columns" }
                lappend cells {*}$::keepcells($k)
            } elseif {$havesweep || $keep} {
                set smin [extreme $view $id min $::grid]; set smax [extreme $view $id max $::grid]
                set bd [bound $view $id $sense]
                lappend cells [fmt $unit [lindex $smin 2]] [fmt $unit [lindex $smax 2]] [cname [lindex $bd 0] [lindex $bd 1]] \
                    [fmargin $unit $sense $lim [lindex $bd 2]]
            } else { lappend cells "" "" "" "" }
            lappend L [list row $cells {key key key num num sweepnum sweepnum bound margin} $unit $view $id $sense]
        }
    }
    lappend L [list text $::END]
    return $L
}
proc render {L} {
    set out {}
    foreach l $L {
        if {[lindex $l 0] eq "text"} { lappend out [lindex $l 1] } else { lappend out "| [join [lindex $l 1] { | }] |" }
    }
    return $out
}
proc cells {line} {
    set s [string trim $line]
    if {[string index $s 0] ne "|" || [string index $s end] ne "|"} { return {} }
    set out {}
    foreach c [split [string range $s 1 end-1] |] { lappend out [string trim $c] }
    return $out
}
# the gated columns from a gate run folder SIMDIR/VIEW/BENCH-NAME-TEMP (make sim): the BENCHES' figures
# at every gated corner, read under the corner names and aliased to the triples the block uses
proc read_gated {simdir benches} {
    set runs {}
    foreach g $::gated { lappend runs [list [lindex $g 0] [lindex $g 1]] }
    read_runs $simdir $runs $benches
    fail_faults
    foreach g $::gated {
        lassign $g name temp tr
        foreach view $::views { foreach fg $::figs {
            lassign $fg id - - bench
            if {$bench ni $benches || ![swept $view $bench]} continue
            set ::val($view,$id,$tr,$temp) $::val($view,$id,$name,$temp)
        } }
    }
}
if {$cmd in {design design-gated design-update}} {
    set dfile [lindex $argv [expr {$cmd eq "design-update" ? 3 : 2}]]
    if {![file readable $dfile]} { die 2 "$dfile: cannot read" }
    if {$cmd eq "design-update"} {
        # gated columns: every bench at the gated corners
        read_gated $dir $benches
        # sweep columns of the -read benches: their whole grid
        set sdir [lindex $argv 2]
        if {![file isdirectory $sdir]} { die 1 "$sdir: no such folder" }
        read_runs $sdir $grid $readb
        fail_faults
    }
    if {$cmd eq "design-gated"} { read_gated $dir $readb }
    set f [open $dfile]; set text [read $f]; close $f
    set lines [split $text \n]
    set bi [lsearch -all -glob $lines "$BEGIN*"]; set ei [lsearch -all -exact $lines $END]
    if {[llength $bi] != 1 || [llength $ei] != 1 || [lindex $ei 0] <= [lindex $bi 0]} {
        puts "FAIL figures: $dfile has no single figures block (one line starting '$BEGIN', then one '$END')"; exit 1
    }
    set bi [lindex $bi 0]; set ei [lindex $ei 0]
    if {$cmd eq "design-update"} {
        # the other rows' sweep columns as the block holds them: row cell and view -> the four sweep cells
        foreach o [lrange $lines $bi $ei] {
            set oc [cells $o]
            if {[llength $oc] == 9 && [lindex $oc 0] ne "row" && ![string match ---* [lindex $oc 0]]} {
                set keepcells([lindex $oc 0]|[lindex $oc 2]) [lrange $oc 5 8]
            }
        }
        set L [block 0 1]
    } else {
        set L [block [expr {$cmd eq "design"}]]
    }
    if {$write} {
        set new [concat [lrange $lines 0 [expr {$bi - 1}]] [render $L] [lrange $lines [expr {$ei + 1}] end]]
        set tmp $dfile.tmp
        set f [open $tmp w]; puts -nonewline $f [join $new \n]; close $f
        file rename -force $tmp $dfile
        puts "figures: $dfile block rewritten ([expr {[llength $L] - 6}] table rows)"
        exit 0
    }
    set old [lrange $lines $bi $ei]
    set bad 0
    proc miss {msg} { puts "FAIL figures: $msg"; incr ::bad }
    if {[llength $old] != [llength $L]} {
        miss "$dfile: the block has [llength $old] lines, the results give [llength $L] (rows or views changed)"
    } else {
        foreach o $old l $L {
            if {[lindex $l 0] eq "text"} {
                if {$o ne [lindex $l 1]} { miss "$dfile: block line differs: '$o', expected '[lindex $l 1]'" }
                continue
            }
            lassign $l - nc kinds unit view id sense
            set oc [cells $o]
            if {[llength $oc] != [llength $nc]} { miss "$dfile: table line '$o' has [llength $oc] cells, expected [llength $nc]"; continue }
            set cols {row limit view {gated min} {gated max} {sweep min} {sweep max} bound {margin at bound}}
            foreach a $oc b $nc k $kinds col $cols {
                if {$b eq ""} continue  ;# not measured here (gated-only check)
                switch $k {
                    key { if {$a ne $b} { miss "$dfile: $id $view $col: written '$a', expected '$b'" } }
                    margin - num - sweepnum {
                        if {$k eq "margin" && ($a eq "-" || $b eq "-")} {
                            if {$a ne $b} { miss "$dfile: $id $view $col: written '$a', expected '$b'" }
                            continue
                        }
                        if {![numeric $a]} { miss "$dfile: $id $view $col: '$a' is not a number"; continue }
                        set d [expr {$a - $b}]
                        if {![within $d [tol $unit]]} { miss "$dfile: $id $view $col: written $a [ushow $unit], the results give $b (off by [fmt $unit [expr {abs($d)}]] > [tol $unit])" }
                    }
                    bound {
                        if {$a eq $b} continue
                        # another combination is right if it ties with the bound within the rounding
                        if {![regexp {^(\S+)@(-?[0-9]+)C$} $a -> ac at] || ![info exists val($view,$id,$ac,$at)]} {
                            miss "$dfile: $id $view bound: '$a' is not a combination of the sweep (expected $b)"; continue
                        }
                        lassign [bound $view $id $sense] - - bv
                        if {![within [expr {$val($view,$id,$ac,$at) - $bv}] [tol $unit]]} {
                            miss "$dfile: $id $view bound: written $a ([fmt $unit $val($view,$id,$ac,$at)]), the sweep's bound is $b ([fmt $unit $bv] $unit)"
                        }
                    }
                }
            }
        }
    }
    set what [expr {$cmd eq "design" ? "gated and sweep columns" : "gated columns only (no sweep)[expr {[llength $readb] < [llength $benches] ? ", rows of $readb" : ""}]"}]
    if {$bad} { puts "FIGURES CHECK: FAIL ($bad difference(s); $what): `make figures` rewrites the block from a sweep"; exit 1 }
    puts "FIGURES CHECK: PASS ($dfile block matches the results within one unit of the last digit; $what)"
}
