#!/usr/bin/env tclsh
# spec_vs_brief.tcl ?-index F? ?-specification F? ?-spec F? ?-unmet F? ?-deliverables F? ?-corners F?
#                   ?-design F? ?-makefile F? ?-models DIR?
# Holds spec/ against the specification and the kit:
#  1 the specification's binding rows. The specification is found through the reference index
#    (-index, default ../shared/reference/INDEX.md beside the repository): the row of its table whose
#    title starts with "the specification" names the file (in backquotes, relative to the index), so
#    a renamed file breaks nothing; -specification FILE reads a file directly. An index or a
#    specification that cannot be read, or that holds no such row or no "Binding rows:" list, stops
#    the check (exit 2): it never passes on input it could not read.
#    Each line of the "Binding rows:" list is parsed into figure, sense (>= -> min; <= and "within" ->
#    max), number and unit (dB; deg from °; mV; uVrms from µV rms; mA; LSB). Each binding line needs
#    exactly one binding row (kind brief) of the spec table whose spec_row is an exact substring of the
#    line holding its figure words; every binding row maps to one line. The row must have the line's
#    sense and unit, and both spec_limit and the limit in force equal to the line's number: the table
#    was confirmed at the first milestone and is fixed (the specification, use case 1), so a limit that
#    differs at all fails, whatever reason stands beside it; the design record (-design) may not record
#    a changed limit either (a line "- `ID` limit A -> B UNIT: ..." fails).
#  2 corners (spec/corners.tsv, read with the kit's cornerMOSlv.lib / cornerCAP.lib / cornerRES.lib
#    from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models or -models): every section a row names is
#    a process-corner section of its library (mos_X, cap_X, res_X; no _mismatch/_stat); a name maps
#    to one section set; a name is tt, ss, ff or MOS.CAP.RES (-> mos_MOS cap_CAP res_RES); a
#    named corner uses mos_NAME; ss takes the cap and res sections with the largest cap_carea and
#    rsh_rppd (.param lines of the libraries), ff the smallest, tt neither; temperatures lie in
#    -40..125 C; tt, ss, ff at 27 and ss, ff at -40 and 85 are present; no name:temp twice.
#  3 views (make -n gate sim with the Makefile): the gate reads the real spec table and unmet list,
#    the views schematic, ota_rc and extracted (the block after extraction: the specification's
#    acceptance), and exactly the corners of spec/corners.tsv; make sim runs every row's bench in every
#    gated view (on that view's netlist) at every corner unless the unmet list holds the row as
#    unbuilt there, and the bench deck prints the row's RESULT key; an entry ID@VIEW names a gated view.
#  4 deliverables (spec/deliverables.tsv): each item the specification names (blocks, layouts, checks,
#    planted faults, hand-over views) carries the specification's own words (an exact substring of it)
#    and its evidence (a file of the repository that exists once the item is built, or -). An item
#    without its evidence must stand on the unmet list as unbuilt, an item with it must not; every
#    line of the specification's "Planted faults:" list is one fault item; an unbuilt item holds the
#    rows it names (ROW@VIEW, * for every row or view) as unbuilt on the unmet list; every item entry
#    of the unmet list is an item of the table.
# Exit 0 pass; 1 a check failed (FAIL lines); 2 usage or malformed input (one line naming the
# file and fault); 3 nokit ($PDK_ROOT/ihp-sg13g2 missing).
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $here spectab.tcl]
proc die {code msg} { puts stderr "spec_vs_brief: $msg"; exit $code }
array set opt [list -index [file join [file dirname $repo] shared reference INDEX.md] -specification {} \
    -spec $repo/spec/spec.tsv -unmet $repo/spec/unmet.tsv -deliverables $repo/spec/deliverables.tsv \
    -corners $repo/spec/corners.tsv -design $repo/DESIGN.md -makefile $repo/Makefile -models {}]
set usage "usage: spec_vs_brief.tcl ?-index F? ?-specification F? ?-spec F? ?-unmet F? ?-deliverables F? ?-corners F? ?-design F? ?-makefile F? ?-models DIR?"
if {[llength $argv] % 2} { die 2 $usage }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die 2 "unknown option '$k'\n$usage" }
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

# ---------------------------------------------------------------- 1 the specification's binding rows
if {$opt(-specification) eq ""} {
    # the index's table: | title | `file` | what it is |
    set sfile ""
    foreach l [lines $opt(-index)] {
        if {[regexp {^\|\s*the specification\M[^|]*\|\s*`([^`]+)`\s*\|} $l -> f]} {
            if {$sfile ne ""} { die 2 "$opt(-index): two rows titled 'the specification'" }
            set sfile [file join [file dirname $opt(-index)] $f]
        }
    }
    if {$sfile eq ""} { die 2 "$opt(-index): no row titled 'the specification' naming its file" }
    set opt(-specification) $sfile
}
set sname "the specification ($opt(-specification))"
set stext [lines $opt(-specification)]
set blines {}
set in 0; set n 0
foreach line $stext {
    incr n
    if {!$in} { if {[string first "Binding rows:" $line] >= 0} { set in 1 }; continue }
    if {![string match "- *" $line]} break
    lappend blines [list $n [string trim [string range $line 2 end]]]
}
if {[llength $blines] == 0} { die 2 "$opt(-specification): no '- ' lines after 'Binding rows:'" }
set brows {}
foreach bl $blines {
    lassign $bl n text
    if {![regexp -indices {≥|≤|\mwithin\M} $text ix]} { die 2 "$opt(-specification):$n: no sense (≥, ≤ or within) in '$text'" }
    set tok [string range $text {*}$ix]
    set fig [string trimright [string trim [string range $text 0 [expr {[lindex $ix 0] - 1}]]] ",:"]
    set after [string range $text [expr {[lindex $ix 1] + 1}] end]
    if {![regexp {^\s*([0-9]*\.?[0-9]+)\s*(°|[^\s.,;°]+)(.*)$} $after -> num u rest]} {
        die 2 "$opt(-specification):$n: no number and unit after '$tok' in '$text'"
    }
    switch -- $u {
        dB { set unit dB }
        ° - deg { set unit deg }
        mV { set unit mV }
        µV - uV { set unit [expr {[regexp {^\s*rms\M} $rest] ? "uVrms" : "uV"}] }
        mA { set unit mA }
        LSB { set unit LSB }
        default { die 2 "$opt(-specification):$n: unit '$u' of '$text' is not one this check knows (dB ° mV µV mA LSB)" }
    }
    set sense [expr {$tok eq "≥" ? "min" : "max"}]
    lappend brows [dict create line $n text $text fig $fig sense $sense num $num unit $unit]
}
puts "specification: [llength $brows] binding rows ($opt(-specification), found through $opt(-index)):"
foreach b $brows {
    dict with b {}
    puts [format "  %-40s %-4s %-6s %-6s <- '%s'" $fig $sense $num $unit $text]
}

# ---------------------------------------------------------------- the spec table against them
if {[catch {set spec [spectab::read_spec $opt(-spec)]} e]} { die 2 "MALFORMED $e" }
# the design record may not record a changed limit: the table is fixed
set n 0
foreach l [lines $opt(-design)] {
    incr n
    if {[regexp {^\s*[-*]\s*`([a-z0-9_]+)`\s+limit\s+(\S+)\s*->\s*(\S+)} $l -> rid rb rl]} {
        fail "$opt(-design):$n: records limit '$rid' changed $rb -> $rl: the table is fixed since the first milestone (the specification, use case 1), no limit changes"
    }
}
set map [dict create]
foreach r $spec {
    dict with r {}
    set hits {}
    for {set i 0} {$i < [llength $brows]} {incr i} {
        set b [lindex $brows $i]
        if {[string first $spec_row [dict get $b text]] >= 0 && [string first [dict get $b fig] $spec_row] >= 0} { lappend hits $i }
    }
    if {$kind eq "design"} {
        if {[llength $hits]} { fail "$opt(-spec):$line: design row '$id' carries binding row text '[dict get [lindex $brows [lindex $hits 0]] text]': it must be a binding row" }
        continue
    }
    if {[llength $hits] != 1} {
        fail "$opt(-spec):$line: binding row '$id': spec_row '$spec_row' is not the text (with its figure words) of one binding row of the specification"
        continue
    }
    dict lappend map [lindex $hits 0] $r
}
for {set i 0} {$i < [llength $brows]} {incr i} {
    set b [lindex $brows $i]
    if {![dict exists $map $i]} { fail "binding row '[dict get $b text]' of $sname: no row of $opt(-spec) carries it"; continue }
    set rs [dict get $map $i]
    if {[llength $rs] > 1} {
        set names {}; foreach r $rs { lappend names [dict get $r id] }
        fail "binding row '[dict get $b text]': [llength $rs] spec rows carry it ($names)"; continue
    }
    set r [lindex $rs 0]
    dict with r {}
    set bad 0
    set at "$opt(-spec):$line: row '$id'"
    if {$sense ne [dict get $b sense]} { fail "$at: sense $sense, the specification's line says [dict get $b sense] ('[dict get $b text]')"; set bad 1 }
    if {$unit ne [dict get $b unit]} { fail "$at: unit $unit, the specification's line says [dict get $b unit] ('[dict get $b text]')"; set bad 1 }
    if {$spec_limit != [dict get $b num]} { fail "$at: spec_limit $spec_limit, the specification says [dict get $b num]"; set bad 1 }
    if {$limit != [dict get $b num]} {
        fail "$at: limit in force $limit $unit differs from the specification's [dict get $b num] $unit: the table is fixed since the first milestone (no limit is eased or changed)"
        set bad 1
    }
    if {!$bad} { ok "row '$id' = binding row '[dict get $b text]': $sense $limit $unit" }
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
if {[file normalize $repo/$gpend] ne [file normalize $repo/spec/unmet.tsv]} { fail "$opt(-makefile): the gate reads unmet list '$gpend', not spec/unmet.tsv"; set bad 1 }
# ota_rc: the OTA's own R+C extraction; extracted: the block after extraction, where the specification
# accepts every row
foreach v {schematic ota_rc extracted} {
    if {$v ni $gviews} { fail "$opt(-makefile): the gate does not read the $v view (views $gviews)"; set bad 1 }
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
if {!$bad} { ok "make gate reads spec/spec.tsv, spec/unmet.tsv, views '$gviews', the [llength $gcorners] corners of spec/corners.tsv" }
# bench runs of make sim: view bench corner temp -> netlist
set runs [dict create]
foreach l [split $out \n] {
    if {[regexp {run_bench\.tcl\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> deck net c t dir] && [string match $probe/sim/* $dir]} {
        set view [lindex [file split [string range $dir [string length $probe/sim/] end]] 0]
        dict set runs $view [file rootname [file tail $deck]] $c:$t [list $deck $net]
    }
}
# a row's bench may be absent from a view only while the unmet list holds the row as unbuilt in that
# whole view (ID or ID@VIEW, kind unbuilt)
if {[catch {set pend [spectab::read_unmet $opt(-unmet)]} e]} { die 2 "MALFORMED $e" }
proc unbuilt_in {id view} {
    set e [spectab::unmet_at $::pend $id $view ""]
    return [expr {$e ne "" && [dict get $e kind] eq "unbuilt" && [dict get $e corner] eq ""}]
}
foreach r $spec {
    dict with r {}
    if {$bench eq "-"} {
        foreach view $gviews { if {![unbuilt_in $id $view]} { fail "row '$id': no bench measures it and the unmet list does not hold it as unbuilt in view $view" } }
        continue
    }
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
            # the netlist a view's bench runs on carries the view's name (schematic.spice, mdac_ota_rc.spice)
            if {![string match *${view}* [file tail $net]]} { fail "row '$id': make sim runs $bench for view $view on netlist '$net'"; set bad 1 }
        }
        if {[llength $miss] == [llength $rcorners] && [unbuilt_in $id $view]} { lappend waits $view; continue }
        if {[llength $miss]} { fail "row '$id': make sim does not run $bench in view $view at [join $miss {, }]"; set bad 1 }
    }
    if {[llength $waits]} { puts "note row '$id': $bench does not run in view [join $waits {, }], where the unmet list holds it as unbuilt" }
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
foreach e $pend {
    lassign [lmap k {entry id view corner line} {dict get $e $k}] en eid ev ec el
    if {[string match *:* $eid]} continue
    if {$eid ni $ids} { fail "$opt(-unmet):$el: unmet entry '$en' is not a row of the spec table" }
    if {$ev ne "" && $ev ni $gviews} { fail "$opt(-unmet):$el: unmet entry '$en' names a view the gate does not read ($gviews)" }
    if {$ec ne "" && $ec ni $gcorners} { fail "$opt(-unmet):$el: unmet entry '$en' names a corner that spec/corners.tsv does not gate" }
}

# ---------------------------------------------------------------- 4 deliverables of the specification
set spectext [regsub -all {\s+} [join $stext " "] " "]
set dfile $opt(-deliverables)
set items [dict create]; set n 0
foreach l [lines $dfile] {
    incr n
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    set r [split $l \t]
    if {[llength $r] != 4} { die 2 "MALFORMED $dfile:$n: [llength $r] tab-separated fields, expected 4 (id words evidence holds)" }
    lassign $r id words ev holds
    if {![regexp {^(block|layout|view|fault|check):[a-z0-9_]+$} $id]} { die 2 "MALFORMED $dfile:$n: id '$id' is not block:, layout:, view:, fault: or check: NAME" }
    if {[dict exists $items $id]} { die 2 "MALFORMED $dfile:$n: '$id' listed twice" }
    dict set items $id [list $words $ev $holds $n]
}
if {![dict size $items]} { die 2 "MALFORMED $dfile: no item" }
set unmet_items [dict create]
foreach e $pend { if {[string match *:* [dict get $e id]]} { dict set unmet_items [dict get $e id] [dict get $e line] } }
dict for {id it} $items {
    lassign $it words ev holds n
    set at "$dfile:$n: '$id'"
    set bad 0
    if {[string first [regsub -all {\s+} $words " "] $spectext] < 0} { fail "$at: '$words' is not words of the specification"; set bad 1 }
    set built [expr {$ev ne "-" && [file exists $repo/$ev]}]
    if {$ev ne "-" && !$built} { fail "$at: its evidence '$ev' does not exist"; set bad 1 }
    if {$built && [dict exists $unmet_items $id]} { fail "$at: built ($ev) but on the unmet list ($opt(-unmet):[dict get $unmet_items $id]): take it off"; set bad 1 }
    if {!$built && ![dict exists $unmet_items $id]} { fail "$at: not built and not on the unmet list"; set bad 1 }
    if {!$built && $holds ne "-"} {
        foreach h [split $holds ,] {
            if {![regexp {^([a-z0-9_]+|\*)@([a-z0-9_]+|\*)$} $h -> hr hv]} { die 2 "MALFORMED $at: holds '$h' is not ROW@VIEW (* for every row or view)" }
            foreach rid [expr {$hr eq "*" ? $ids : [list $hr]}] {
                if {$rid ni $ids} { fail "$at: holds row '$rid', which the spec table lacks"; set bad 1; continue }
                foreach v [expr {$hv eq "*" ? $gviews : [list $hv]}] {
                    if {![unbuilt_in $rid $v]} { fail "$at: not built, so row '$rid' in view $v cannot stand for the specification: the unmet list must hold '$rid@$v' (or '$rid') as unbuilt"; set bad 1 }
                }
            }
        }
    }
    if {!$bad} { ok "$id: [expr {$built ? "built ($ev)" : "not built, on the unmet list"}]" }
}
dict for {id ln} $unmet_items {
    if {![dict exists $items $id]} { fail "$opt(-unmet):$ln: item '$id' is not in $dfile" }
}
# every planted fault the specification lists is an item
set in 0; set nf 0
foreach line $stext {
    if {!$in} { if {[string first "Planted faults:" $line] >= 0} { set in 1 }; continue }
    if {![string match "- *" $line]} break
    set t [string trim [string range $line 2 end]]
    incr nf
    set hit 0
    dict for {id it} $items { if {[string match fault:* $id] && [string first [lindex $it 0] $t] >= 0} { set hit 1 } }
    if {!$hit} { fail "planted fault '$t' of the specification: no fault: item carries its words" }
}
if {$nf == 0} { die 2 "$opt(-specification): no '- ' lines after 'Planted faults:'" }
puts ""
if {$fails} { puts "SPEC VS SPECIFICATION: FAIL ($fails)"; exit 1 }
puts "SPEC VS SPECIFICATION: PASS"
