#!/usr/bin/env tclsh
# spec_vs_brief.tcl ?-brief F? ?-spec F? ?-pending F? ?-corners F? ?-design F? ?-makefile F? ?-models DIR?
# Holds the spec table, the corner table and the gated views against their sources:
#  1 brief: reads the "Binding rows:" list of the brief (default ../shared/reference/brief.md) and
#    parses each line into figure, sense (>= -> min; <= and "within" -> max), number and unit
#    (dB; deg from °; mV; uVrms from µV rms; mA; LSB). Each binding line needs exactly one brief row
#    of the spec table whose brief_row is an exact substring of the line holding its figure words
#    (the text before the sense); every brief row must map to one line. The row must have the
#    line's sense and unit, brief_limit = the line's number, and a limit in force within 2x of it
#    (6 dB for dB rows, 10 deg for deg rows). A limit that differs at all needs a DESIGN.md line
#        - `ID` limit BRIEF -> LIMIT UNIT: reason (three words at least)
#  2 corners (spec/corners.tsv, read with the kit's cornerMOSlv.lib / cornerCAP.lib / cornerRES.lib
#    from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models or -models): every section a row names is
#    a process-corner section of its library (mos_X, cap_X, res_X; no _mismatch/_stat); a name maps
#    to one section set; a name is tt, ss, ff or MOS.CAP.RES (-> mos_MOS cap_CAP res_RES); a
#    named corner uses mos_NAME; ss takes the cap and res sections with the largest cap_carea and
#    rsh_rppd (.param lines of the libraries), ff the smallest, tt neither; temperatures lie in
#    -40..125 C; tt, ss, ff at 27 and ss, ff at -40 and 85 are present; no name:temp twice.
#  3 views (make -n gate sim with the Makefile): the gate reads the real spec table and pending
#    list, the views schematic and extracted, and exactly the corners of spec/corners.tsv; make sim
#    runs every spec row's bench in every gated view (on that view's netlist) at every corner, and
#    the bench deck prints the row's RESULT key; a pending entry ID@VIEW names a gated view.
# Exit 0 pass; 1 a check failed (FAIL lines); 2 usage or malformed input (one line naming the
# file and fault); 3 nokit ($PDK_ROOT/ihp-sg13g2 missing).
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $here spectab.tcl]
proc die {code msg} { puts stderr "spec_vs_brief: $msg"; exit $code }
array set opt [list -brief [file join [file dirname $repo] shared reference brief.md] \
    -spec $repo/spec/spec.tsv -pending $repo/spec/pending.tsv -corners $repo/spec/corners.tsv \
    -design $repo/DESIGN.md -makefile $repo/Makefile -models {}]
if {[llength $argv] % 2} { die 2 "usage: spec_vs_brief.tcl ?-brief F? ?-spec F? ?-pending F? ?-corners F? ?-design F? ?-makefile F? ?-models DIR?" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die 2 "unknown option '$k'" }
    set opt($k) $v
}
# messages name files relative to the current folder
foreach k [array names opt] {
    if {[string first "[pwd]/" $opt($k)] == 0} { set opt($k) [string range $opt($k) [string length "[pwd]/"] end] }
}
if {$opt(-models) eq ""} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        puts "nokit: \$PDK_ROOT/ihp-sg13g2 not found"; exit 3
    }
    set opt(-models) $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
}
set fails 0
proc fail {msg} { global fails; incr fails; puts "FAIL $msg" }
proc ok {msg} { puts "ok   $msg" }
proc lines {file} { if {[catch {spectab::lines $file} l]} { die 2 $l }; return $l }

# ---------------------------------------------------------------- 1 the brief's binding rows
set blines {}
set in 0; set n 0
foreach line [lines $opt(-brief)] {
    incr n
    if {!$in} { if {[string first "Binding rows:" $line] >= 0} { set in 1 }; continue }
    if {![string match "- *" $line]} break
    lappend blines [list $n [string trim [string range $line 2 end]]]
}
if {[llength $blines] == 0} { die 2 "$opt(-brief): no '- ' lines after 'Binding rows:'" }
set brief {}
foreach bl $blines {
    lassign $bl n text
    if {![regexp -indices {≥|≤|\mwithin\M} $text ix]} { die 2 "$opt(-brief):$n: no sense (≥, ≤ or within) in '$text'" }
    set tok [string range $text {*}$ix]
    set fig [string trimright [string trim [string range $text 0 [expr {[lindex $ix 0] - 1}]]] ",:"]
    set after [string range $text [expr {[lindex $ix 1] + 1}] end]
    if {![regexp {^\s*([0-9]*\.?[0-9]+)\s*(°|[^\s.,;°]+)(.*)$} $after -> num u rest]} {
        die 2 "$opt(-brief):$n: no number and unit after '$tok' in '$text'"
    }
    switch -- $u {
        dB { set unit dB }
        ° - deg { set unit deg }
        mV { set unit mV }
        µV - uV { set unit [expr {[regexp {^\s*rms\M} $rest] ? "uVrms" : "uV"}] }
        mA { set unit mA }
        LSB { set unit LSB }
        default { die 2 "$opt(-brief):$n: unit '$u' of '$text' is not one this check knows (dB ° mV µV mA LSB)" }
    }
    set sense [expr {$tok eq "≥" ? "min" : "max"}]
    lappend brief [dict create line $n text $text fig $fig sense $sense num $num unit $unit]
}
puts "brief: [llength $brief] binding rows ($opt(-brief)):"
foreach b $brief {
    dict with b {}
    puts [format "  line %-3d %-40s %-4s %-6s %-6s <- '%s'" $line $fig $sense $num $unit $text]
}

# ---------------------------------------------------------------- the spec table against them
if {[catch {set spec [spectab::read_spec $opt(-spec)]} e]} { die 2 "MALFORMED $e" }
# design lines giving a reason for a changed limit
set reasons {}
foreach l [lines $opt(-design)] {
    if {[regexp {^\s*[-*]\s*`([a-z0-9_]+)`\s+limit\s+(\S+)\s*->\s*(\S+)\s+(\S+):\s*(\S.*)$} $l -> rid rb rl ru why]} {
        lappend reasons [list $rid $rb $rl $ru $why]
    }
}
set map [dict create]
foreach r $spec {
    dict with r {}
    set hits {}
    for {set i 0} {$i < [llength $brief]} {incr i} {
        set b [lindex $brief $i]
        if {[string first $brief_row [dict get $b text]] >= 0 && [string first [dict get $b fig] $brief_row] >= 0} { lappend hits $i }
    }
    if {$kind eq "design"} {
        if {[llength $hits]} { fail "$opt(-spec):$line: design row '$id' carries binding row text '[dict get [lindex $brief [lindex $hits 0]] text]': it must be a brief row" }
        continue
    }
    if {[llength $hits] != 1} {
        fail "$opt(-spec):$line: brief row '$id': brief_row '$brief_row' is not the text (with its figure words) of one binding row of the brief"
        continue
    }
    dict lappend map [lindex $hits 0] $r
}
for {set i 0} {$i < [llength $brief]} {incr i} {
    set b [lindex $brief $i]
    if {![dict exists $map $i]} { fail "binding row '[dict get $b text]' (brief line [dict get $b line]): no row of $opt(-spec) carries it"; continue }
    set rs [dict get $map $i]
    if {[llength $rs] > 1} {
        set names {}; foreach r $rs { lappend names [dict get $r id] }
        fail "binding row '[dict get $b text]': [llength $rs] spec rows carry it ($names)"; continue
    }
    set r [lindex $rs 0]
    dict with r {}
    set bad 0
    set at "$opt(-spec):$line: row '$id'"
    if {$sense ne [dict get $b sense]} { fail "$at: sense $sense, the brief's line says [dict get $b sense] ('[dict get $b text]')"; set bad 1 }
    if {$unit ne [dict get $b unit]} { fail "$at: unit $unit, the brief's line says [dict get $b unit] ('[dict get $b text]')"; set bad 1 }
    if {$brief_limit != [dict get $b num]} { fail "$at: brief_limit $brief_limit, the brief says [dict get $b num]"; set bad 1 }
    set w [spectab::within2x [dict get $b unit] [dict get $b num] $limit]
    if {$w ne "ok"} { fail "$at: limit in force $limit $w"; set bad 1 } \
    elseif {$limit != [dict get $b num]} {
        set found 0
        foreach rr $reasons {
            lassign $rr rid rb rl ru why
            if {$rid eq $id && [spectab::isnum $rb] && [spectab::isnum $rl] && $rb == [dict get $b num] && $rl == $limit
                && $ru eq $unit && [llength [regexp -all -inline {\S+} $why]] >= 3} { set found 1 }
        }
        if {!$found} {
            fail "$at: limit in force $limit differs from the brief's [dict get $b num] $unit with no DESIGN.md reason (a line '- `$id` limit [dict get $b num] -> $limit $unit: reason' in $opt(-design))"
            set bad 1
        } else { ok "row '$id': limit $limit changed from the brief's [dict get $b num] $unit, reason in $opt(-design)" }
    }
    if {!$bad} { ok "row '$id' = brief line [dict get $b line]: $sense $limit $unit (brief $brief_limit)" }
}

# ---------------------------------------------------------------- 2 corners against the kit
foreach {kind lib par} {mos cornerMOSlv.lib {} cap cornerCAP.lib cap_carea res cornerRES.lib rsh_rppd} {
    set file $opt(-models)/$lib
    set cur {}; set n 0
    set secs($kind) [dict create]
    foreach l [lines $file] {
        incr n
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $l -> s]} { set cur $s; dict set secs($kind) $s {}; continue }
        if {[regexp -nocase {^\s*\.endl} $l]} { set cur {}; continue }
        if {$cur ne "" && $par ne "" && [regexp "^\\s*\\.param\\s+$par\\s*=\\s*(\\S+)\\s*$" $l -> ex]} {
            if {![regexp {^[-+*/(). 0-9eE]+$} $ex] || [catch {expr $ex} val]} { die 2 "$file:$n: cannot read $par = '$ex'" }
            dict set secs($kind) $cur $val
        }
    }
    # process-corner sections: KIND_X without a _mismatch / _stat suffix
    set corner($kind) {}
    dict for {s v} $secs($kind) {
        if {[regexp "^${kind}_\[a-z\]+\$" $s] && ![string match *_mismatch $s] && ![string match *_stat $s]} { lappend corner($kind) $s }
    }
    if {$par ne ""} {
        set vals {}
        foreach s $corner($kind) {
            if {[dict get $secs($kind) $s] eq ""} { die 2 "$file: section $s has no .param $par" }
            lappend vals [list $s [dict get $secs($kind) $s]]
        }
        set vals [lsort -real -index 1 $vals]
        set lo [lindex $vals 0 1]; set hi [lindex $vals end 1]
        set slow($kind) {}; set fast($kind) {}
        foreach sv $vals {
            if {[lindex $sv 1] == $hi} { lappend slow($kind) [lindex $sv 0] }
            if {[lindex $sv 1] == $lo} { lappend fast($kind) [lindex $sv 0] }
        }
        if {[llength $slow($kind)] != 1 || [llength $fast($kind)] != 1} { die 2 "$file: no single largest / smallest $par among $corner($kind)" }
        puts "kit: $lib corner sections [join $vals { }]; slow (largest $par) $slow($kind), fast (smallest) $fast($kind)"
    } else {
        puts "kit: $lib corner sections $corner(mos)"
    }
}
set ctab [dict create]; set names [dict create]; set n 0; set cfile $opt(-corners)
foreach l [lines $cfile] {
    incr n
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    set r [split $l \t]
    if {[llength $r] != 6} { die 2 "MALFORMED $cfile:$n: [llength $r] tab-separated fields, expected 6 (name mos cap res temp why)" }
    lassign $r name mos cap res temp why
    set at "$cfile:$n: corner $name:$temp"
    set bad 0
    foreach k {mos cap res} {
        set s [set $k]
        if {$s ni $corner($k)} {
            fail "$at: '$s' is not a process-corner section of the kit's [dict get {mos cornerMOSlv.lib cap cornerCAP.lib res cornerRES.lib} $k] ($corner($k))"; set bad 1
        }
    }
    if {[regexp {^([a-z]+)\.([a-z]+)\.([a-z]+)$} $name -> m c rr]} {
        if {[list $mos $cap $res] ne [list mos_$m cap_$c res_$rr]} { fail "$at: a triple name maps to mos_$m cap_$c res_$rr, the row says $mos $cap $res"; set bad 1 }
    } elseif {$name in {tt ss ff}} {
        if {$mos ne "mos_$name"} { fail "$at: a named corner '$name' takes mos_$name, the row says $mos"; set bad 1 }
        foreach k {cap res} p {cap_carea rsh_rppd} {
            set s [set $k]
            if {$s ni $corner($k)} continue
            switch $name {
                ss { if {$s ne $slow($k)} { fail "$at: ss is the slow extreme and takes $slow($k) (largest $p), not $s ($p = [dict get $secs($k) $s])"; set bad 1 } }
                ff { if {$s ne $fast($k)} { fail "$at: ff is the fast extreme and takes $fast($k) (smallest $p), not $s ($p = [dict get $secs($k) $s])"; set bad 1 } }
                tt { if {$s eq $slow($k) || $s eq $fast($k)} { fail "$at: tt takes neither extreme of $p, not $s"; set bad 1 } }
            }
        }
    } else {
        fail "$at: a name is tt, ss, ff or MOS.CAP.RES"; set bad 1
    }
    if {![spectab::isnum $temp] || $temp < -40 || $temp > 125} { fail "$at: temperature '$temp' is not a number in -40..125 C"; set bad 1 }
    if {[string trim $why] eq ""} { fail "$at: no reason (why)"; set bad 1 }
    if {[dict exists $names $name] && [dict get $names $name] ne [list $mos $cap $res]} {
        fail "$at: maps to $mos $cap $res, an earlier row to [dict get $names $name]"; set bad 1
    }
    dict set names $name [list $mos $cap $res]
    if {[dict exists $ctab $name:$temp]} { fail "$at: $name:$temp listed twice (lines [dict get $ctab $name:$temp] and $n)"; set bad 1 }
    dict set ctab $name:$temp $n
    if {!$bad} { ok "corner $name:$temp = $mos $cap $res ($why)" }
}
foreach need {tt:27 ss:27 ff:27 ss:-40 ss:85 ff:-40 ff:85} {
    if {![dict exists $ctab $need]} { fail "$cfile: corner $need is missing (tt, ss, ff at 27 C and ss, ff at -40 and 85 C are required)" }
}

# ---------------------------------------------------------------- 3 the views and corners the gate reads
set mk [file normalize $opt(-makefile)]
if {![file readable $mk]} { die 2 "cannot read $mk" }
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES CORNERS_SHORT R} { catch {unset ::env($v)} }
set probe /nonexistent/spec_vs_brief
if {[catch {exec make -n -C $repo -f $mk R=$probe gate sim 2>@1} out]} { die 2 "make -n gate sim with $opt(-makefile) failed: [lindex [split $out \n] end]" }
set gl [lsearch -all -inline -regexp [split $out \n] {flow/specgate\.tcl }]
if {[llength $gl] != 1} { die 2 "$opt(-makefile): 'make -n gate' shows [llength $gl] specgate.tcl commands, expected 1" }
if {![regexp {specgate\.tcl\s+(\S+)\s+(\S+)\s+(\S+)\s+"([^"]*)"\s+"([^"]*)"} [lindex $gl 0] -> gsim gspec gpend gviews gcorners]} {
    die 2 "$opt(-makefile): cannot read the gate's arguments from '[lindex $gl 0]'"
}
set bad 0
if {$gsim ne "$probe/sim"} { fail "$opt(-makefile): the gate reads '$gsim', not \$(R)/sim"; set bad 1 }
if {[file normalize $repo/$gspec] ne [file normalize $repo/spec/spec.tsv]} { fail "$opt(-makefile): the gate reads spec table '$gspec', not spec/spec.tsv"; set bad 1 }
if {[file normalize $repo/$gpend] ne [file normalize $repo/spec/pending.tsv]} { fail "$opt(-makefile): the gate reads pending list '$gpend', not spec/pending.tsv"; set bad 1 }
foreach v {schematic extracted} {
    if {$v ni $gviews} { fail "$opt(-makefile): the gate does not read the $v view (VIEWS = $gviews)"; set bad 1 }
}
# the Makefile reads spec/corners.tsv (whatever -corners names): its NAME:TEMP rows are the gate's corners
set mktab {}
foreach l [lines $repo/spec/corners.tsv] {
    set r [split $l \t]
    if {[string index $l 0] ne "#" && [llength $r] == 6} { lappend mktab [lindex $r 0]:[lindex $r 4] }
}
if {[lsort $gcorners] ne [lsort $mktab]} {
    fail "$opt(-makefile): the gate's corners ($gcorners) are not the rows of spec/corners.tsv ($mktab)"; set bad 1
}
if {!$bad} { ok "make gate reads spec/spec.tsv, spec/pending.tsv, views '$gviews', the [llength $gcorners] corners of spec/corners.tsv" }
# bench runs of make sim: view bench corner temp -> netlist
set runs [dict create]
foreach l [split $out \n] {
    if {[regexp {run_bench\.tcl\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> deck net c t dir] && [string match $probe/sim/* $dir]} {
        set view [lindex [file split [string range $dir [string length $probe/sim/] end]] 0]
        dict set runs $view [file rootname [file tail $deck]] $c:$t [list $deck $net]
    }
}
# a row's bench may be absent from a view only while the row is pending in that view (ID or ID@VIEW)
if {[catch {set pend [spectab::read_pending $opt(-pending)]} e]} { die 2 "MALFORMED $e" }
set pview [dict create]
foreach p $pend { lassign $p pid pv; dict lappend pview $pid [expr {$pv eq "" ? "*" : $pv}] }
foreach r $spec {
    dict with r {}
    if {$bench eq "-"} continue
    # a corner-restricted row (BENCH@NAME:TEMP,...: a Monte Carlo summary) is run at those corners only;
    # its figure is a statistic KEY_worst|_mean|_sigma of the deck's RESULT KEY
    set dkey $result
    lassign [spectab::bench_corners $bench] bench rcorners
    if {![llength $rcorners]} { set rcorners $gcorners } else { regsub {_(worst|mean|sigma)$} $result {} dkey }
    set bad 0; set deck {}; set waits {}
    foreach view $gviews {
        set miss {}
        foreach ct $rcorners {
            if {![dict exists $runs $view $bench $ct]} { lappend miss $ct; continue }
            lassign [dict get $runs $view $bench $ct] deck net
            # the netlist a view's bench runs on carries the view's name (schematic.spice, mdac_schematic.spice)
            if {![string match *${view}* [file tail $net]]} { fail "row '$id': make sim runs $bench for view $view on netlist '$net'"; set bad 1 }
        }
        if {[llength $miss] == [llength $rcorners] && [dict exists $pview $id] && ("*" in [dict get $pview $id] || $view in [dict get $pview $id])} {
            lappend waits $view; continue
        }
        if {[llength $miss]} { fail "row '$id': make sim does not run $bench in view $view at [join $miss {, }]"; set bad 1 }
    }
    if {[llength $waits]} { puts "note row '$id': $bench does not run in view [join $waits {, }], where the row is pending" }
    if {$deck ne ""} {
        set txt [join [lines $repo/$deck] \n]
        # the deck prints it, or a post-processor the deck runs through ngspice's shell (shell tclsh @FLOW@/x.tcl)
        set found [regexp "(?n)^\\s*echo\\s+RESULT\\s+$dkey\\s" $txt]
        foreach {- pp} [regexp -all -inline {(?n)^\s*shell\s+tclsh\s+@FLOW@/(\S+)} $txt] {
            if {[file readable $repo/flow/$pp] && [regexp "RESULT $dkey " [join [lines $repo/flow/$pp] \n]]} { set found 1 }
        }
        if {!$found} { fail "row '$id': bench deck $deck prints no 'RESULT $dkey'"; set bad 1 }
    }
    set ran [lmap v $gviews {expr {$v in $waits ? [continue] : $v}}]
    if {!$bad} { ok "row '$id': $bench runs in views '$ran' at [expr {$rcorners eq $gcorners ? "all [llength $gcorners] corners" : "$rcorners only"}]; $deck prints RESULT $dkey" }
}
set ids {}; foreach r $spec { lappend ids [dict get $r id] }
foreach p $pend {
    lassign $p id view why n
    if {$id ni $ids} { fail "$opt(-pending):$n: pending entry '$id' is not a row of the spec table" }
    if {$view ne "" && $view ni $gviews} { fail "$opt(-pending):$n: pending entry '$id@$view' names a view the gate does not read ($gviews)" }
    if {$view ne ""} { puts "note $id is pending in view $view only (gated in the others)" }
}
puts ""
if {$fails} { puts "SPEC VS BRIEF: FAIL ($fails)"; exit 1 }
puts "SPEC VS BRIEF: PASS"
