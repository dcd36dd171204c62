# magic_drc.tcl -- Magic full DRC (drc style drc(full)) of one cell of a GDS; run by flow/magic_drc.sh
# in its run folder (fresh Magic, the kit's magicrc):
#   MAGIC_DRC_GDS=/abs/x.gds MAGIC_DRC_TOP=cell magic -dnull -noconsole -rcfile <kit magicrc> magic_drc.tcl
# Prints machine lines for the wrapper:
#   MAGIC_DRC_RESULT <regions> <tiles> <count total>   then per rule   MAGIC_DRC_RULE <regions> <tiles> <why text>
#   MAGIC_DRC_NOCELL <cell> <file> (exit 64) | MAGIC_DRC_ERROR <text> (exit 2)
# and writes magic_drc.rpt (every error box, microns, top-cell coordinates).
# A region is a set of touching error boxes of one rule (Magic cuts one error into several boxes).
#
# cap_cmim read back from GDS: the kit's cifin rebuilds the MIM top-plate contact (mimcc) from the
# Vmim cut array (grow 0.42, shrink 0.06), which lies up to 0.57 um inside the generator's contact, and
# turns the rest of the TopMetal1 plate into plain metal6 over the MIM. Magic's MIM.e check ("metal6
# not connected to mimcc, grown 0.6, and mimcap"; its connection test does not see metal6 touching
# mimcc) then flags the ring of every cap, on a layout that is clean in the session that drew it (a bare
# generator cap: 0 in session, 4 MIM.e regions read back). So, in each cell that holds a top-plate contact,
# TopMetal1 over MIM in that same cell is given back to the contact (mimcc), as the generator drew it.
# TopMetal1 of another cell (a strap drawn in the parent) is left alone and still checked. The count of
# such repairs is printed (MAGIC_DRC_MIMFIX).
proc fail {code msg} { puts "MAGIC_DRC_ERROR $msg"; flush stdout; exit $code }

set gds $env(MAGIC_DRC_GDS)
set top $env(MAGIC_DRC_TOP)
if {[tech name] ne "ihp-sg13g2"} { fail 2 "technology is '[tech name]', not ihp-sg13g2 (rcfile?)" }
units microns
if {[catch {gds read $gds} msg]} { fail 2 "gds read $gds failed: $msg" }
set cells [cellname list allcells]
if {[lsearch -exact $cells $top] < 0} {
    puts "MAGIC_DRC_NOCELL $top $gds"
    flush stdout
    exit 64
}

# ---- dump the cells (microns) to find the MIM top plates to restore (ll::parse_mag)
source [file join [file dirname [file normalize [info script]]] layout_lib.tcl]
set dump [file join [pwd] mag_dump]
file delete -force $dump
file mkdir $dump
set here [pwd]
cd $dump
if {[catch {writeall force} msg]} { cd $here; fail 2 "cannot dump the cells read: $msg" }
cd $here
set nfix 0
foreach c $cells {
    set f [file join $dump $c.mag]
    if {![file exists $f]} continue
    set r [dict get [ll::parse_mag $f] rects]
    if {![dict exists $r mimcapcontact] || ![dict exists $r mimcap] || ![dict exists $r metal6]} continue
    set boxes {}
    foreach m [dict get $r metal6] {
        lassign $m a b cc d
        foreach p [dict get $r mimcap] {
            lassign $p e f g h
            set x1 [expr {max($a,$e)}]; set y1 [expr {max($b,$f)}]
            set x2 [expr {min($cc,$g)}]; set y2 [expr {min($d,$h)}]
            if {$x2 > $x1 + 1e-6 && $y2 > $y1 + 1e-6} { lappend boxes [list $x1 $y1 $x2 $y2] }
        }
    }
    if {![llength $boxes]} continue
    load $c -silent
    edit
    foreach bx $boxes {
        lassign $bx x1 y1 x2 y2
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint mimcc
        incr nfix
    }
}
file delete -force $dump
puts "MAGIC_DRC_MIMFIX $nfix"

# ---- the check
load $top -silent
select top cell
set bb [box values]
lassign $bb bx1 by1 bx2 by2
if {$bx2 - $bx1 <= 0.01 || $by2 - $by1 <= 0.01} { fail 2 "cell $top read from $gds is empty (bbox $bb)" }
drc style drc(full)
drc check
drc catchup
set total [drc list count total]
if {![string is integer -strict $total]} { fail 2 "drc list count total gave '$total'" }
# `drc listall why` lists only the errors inside the box, and an error box can lie outside the cell's
# bbox (a too-narrow line is marked beside it): list over the bbox grown by 50 um.
box values [expr {$bx1-50}] [expr {$by1-50}] [expr {$bx2+50}] [expr {$by2+50}]
set why [drc listall why]

# regions: touching boxes of one rule merged (union-find over the boxes)
proc regions {boxes} {
    set n [llength $boxes]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    proc findr {arr i} { upvar $arr p; while {$p($i) != $i} { set p($i) $p($p($i)); set i $p($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $boxes $i] a b c d
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $boxes $j] e f g h
            if {$e <= $c + 1e-6 && $g >= $a - 1e-6 && $f <= $d + 1e-6 && $h >= $b - 1e-6} {
                set ri [findr p $i]; set rj [findr p $j]
                if {$ri != $rj} { set p($ri) $rj }
            }
        }
    }
    set roots {}
    for {set i 0} {$i < $n} {incr i} { lappend roots [findr p $i] }
    return [llength [lsort -unique $roots]]
}
set rpt [open magic_drc.rpt.tmp w]
puts $rpt "# Magic drc(full) of $top in $gds: one line per error box (microns, $top coordinates)"
set nreg 0; set ntile 0; set lines {}
foreach {w boxes} $why {
    set nr [regions $boxes]
    incr nreg $nr; incr ntile [llength $boxes]
    lappend lines "MAGIC_DRC_RULE $nr [llength $boxes] $w"
    foreach bx $boxes { puts $rpt "[join $bx { }]\t$w" }
}
close $rpt
file rename -force magic_drc.rpt.tmp magic_drc.rpt
puts "MAGIC_DRC_RESULT $nreg $ntile $total"
foreach l $lines { puts $l }
flush stdout
quit -noprompt
