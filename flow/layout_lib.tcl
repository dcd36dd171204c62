# layout_lib.tcl -- small Magic Tcl helper library for scripted analog layout
# NOTE: call Magic commands unqualified (box, not ::box): Magic looks commands up by the
# name typed, so "::box" fails silently with an empty error. No ll:: proc may shadow a Magic command.
# on IHP SG13G2 (Magic with the kit's ihp-sg13g2.magicrc).
#
# Usage (inside a Magic script):  source /path/to/flow/layout_lib.tcl
#   ll::start CELL                 ;# fresh top cell (errors if tech is not ihp-sg13g2)
#   set bb [ll::place MN1 sg13_lv_nmos 0 0 {w 1 l 0.13 nf 2 guard 1 conn_gates 1}]
#   set t  [ll::terminals MN1]     ;# dict: D0 S1 D2 G B ... -> {m1 bbox m2 bbox}
#   ll::via_stack 1 3 x y          ;# via1+via2 centred on (x,y)
#   ll::wire metal3 0.2 x1 y1 x2 y2 ;# straight or L-shaped wire
#   ll::pin OUT metal3 x1 y1 x2 y2 2
# All coordinates and sizes are in microns, in the coordinates of the top cell.
# Devices are placed unrotated; (x,y) is the generator cell's origin (its centre).
#
# Generator terminal geometry (kit 0.3.0, Magic 8.3, found by reading the cells):
#  - sg13_lv_nmos/pmos: one diffusion-contact column per S/D (nf+1 columns), pitch
#    0.51 um for l=0.13, centred on x=0. Each column: metal1 over the contacts, a
#    via1 and a metal2 stub 0.2 um wide x (w-0.27) um tall centred on y=0. Columns
#    are labelled D0,S1,D2,S3,... (nf>1) or D,S (nf=1) as point labels; the LAST
#    column (index nf) is not labelled: ll::terminals names it by parity.
#    Drains are NOT tied together by the generator: route them yourself.
#    Gate contacts at y = +-(w/2+0.22) (topc/botc); conn_gates 1 ties them with a
#    metal1+metal2 strap 0.21 um tall (m2 0.29 at the via) across the gates.
#    guard 1: contact ring (ptap for nmos, ntap for pmos) with metal1 0.16 um wide,
#    label B on its bottom side.
#  - rppd: head contacts at y = +-(l/2+0.28), labels R1 (top) R2 (bottom), each
#    with metal1, via1 and a metal2 pad 0.36 um wide.
#  - cap_cmim: Metal5 bottom plate (w+1.2 square) label C2; top plate contact
#    (TopMetal1 = metal6) label C1 at the centre.

namespace eval ll {
    variable inst       ;# inst(NAME) = {cellname x y}
    array set inst {}
    variable tmpdir ""
    # Magic layers that carry each metal level (contact types include both levels)
    variable levels
    array set levels {
        1 {metal1 m1 ndiffc pdiffc polycont psubdiffcont nsubdiffcont via1 v1}
        2 {metal2 m2 via1 v1 via2 v2}
        3 {metal3 m3 via2 v2 via3 v3}
        4 {metal4 m4 via3 v3 via4 v4}
        5 {metal5 m5 via4 v4 via5 v5}
        6 {metal6 m6 via5 v5 mimcapcontact via6 v6}
        7 {metal7 m7 via6 v6}
    }
}

# ll::um V -- format a micron value for Magic ("1.235um"), snapped to 5 nm.
proc ll::um {v} {
    return "[format %.3f [expr {round($v*200.0)/200.0}]]um"
}

# ll::setbox X1 Y1 X2 Y2 -- set Magic's box to a rectangle in microns (any corner order).
proc ll::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [ll::um $x1] [ll::um $y1] [ll::um $x2] [ll::um $y2]
}

# ll::start CELL -- check the technology, create/load a fresh cell CELL and make it the edit cell.
proc ll::start {cell} {
    if {[tech name] ne "ihp-sg13g2"} {
        error "layout_lib: technology is \"[tech name]\", not ihp-sg13g2 (rcfile missing? use -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc)"
    }
    if {[file exists $cell.mag]} {
        error "layout_lib: stale $cell.mag in [pwd]; delete it or use a fresh run folder"
    }
    units microns

    load $cell -silent
    select top cell
    edit
    set ll::tmpdir [file join [pwd] ll_cells]
    file mkdir $ll::tmpdir
}

# ll::place NAME DEVICE X Y PARAMS -- make a kit generator cell (sg13g2::DEVICE, PARAMS as
# a dict of generator parameters in plain microns), place its origin at (X,Y), name the
# instance NAME; returns the instance bounding box {x1 y1 x2 y2} in microns.
proc ll::place {name device x y params} {
    set top [cellname list self]
    if {[info commands ::sg13g2::${device}_draw] eq ""} {
        error "layout_lib: unknown generator sg13g2::$device"
    }
    set c [magic::gencell_makecell sg13g2::$device {*}$params]
    if {$c eq ""} {error "layout_lib: generator sg13g2::$device failed for {$params}"}
    # gencell_makecell can leave another cell in the edit window: come back to the top cell
    load $top -silent
    select top cell
    edit
    box values 0 0 0 0
    getcell $c child 0 0 parent [ll::um $x] [ll::um $y]
    identify $name
    set ll::inst($name) [list $c $x $y]
    select clear
    return [ll::inst_bbox $name]
}

# ll::inst_bbox NAME -- bounding box {x1 y1 x2 y2} (microns) of a placed instance.
proc ll::inst_bbox {name} {
    set top [cellname list self]
    lassign $ll::inst($name) c x y
    set bb [ll::cell_bbox $c]
    lassign $bb x1 y1 x2 y2
    return [list [expr {$x1+$x}] [expr {$y1+$y}] [expr {$x2+$x}] [expr {$y2+$y}]]
}

# ll::cell_bbox CELL -- bounding box (microns) of a cell definition, from its .mag dump.
proc ll::cell_bbox {c} {
    set d [ll::read_cell $c]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach {lay rects} [dict get $d rects] {
        if {$lay eq "checkpaint"} continue
        foreach r $rects {
            lassign $r a b cc dd
            if {$a < $x1} {set x1 $a}; if {$b < $y1} {set y1 $b}
            if {$cc > $x2} {set x2 $cc}; if {$dd > $y2} {set y2 $dd}
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# ll::read_cell CELL -- write CELL's .mag into ll_cells/ and parse it; returns a dict
# {rects {layer {{x1 y1 x2 y2} ...}} labels {{text layer x y} ...}} in microns (cell coords).
proc ll::read_cell {c} {
    variable cache
    if {[info exists cache($c)]} {return $cache($c)}
    set here [pwd]
    cd $ll::tmpdir
    set err [catch {writeall force $c} msg]
    cd $here
    set f [file join $ll::tmpdir $c.mag]
    if {$err || ![file exists $f]} {error "layout_lib: could not dump cell $c: $msg"}
    set cache($c) [ll::parse_mag $f]
    return $cache($c)
}

# ll::parse_mag FILE -- parse a Magic .mag file; returns a dict
# {rects {layer {{x1 y1 x2 y2} ...}} labels {{text layer x y} ...}} in microns (cell coords).
# Needs no Magic session (flow/magic_drc.tcl uses it too).
proc ll::parse_mag {f} {
    set fh [open $f]; set txt [read $fh]; close $fh
    set scale 0.01 ;# magscale 1 2 -> internal unit 0.005 um; lambda 0.01 um
    set rects [dict create]; set labels {}
    set lay ""
    foreach line [split $txt \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} {
            set scale [expr {0.01*$a/double($b)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> lay]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> a b cc dd]} {
            dict lappend rects $lay [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$cc*$scale}] [expr {$dd*$scale}]]
        } elseif {[regexp {^rlabel\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+\s+(\S+)} $line -> ll a b cc dd txt2]} {
            lappend labels [list $txt2 $ll [expr {($a+$cc)*$scale/2.0}] [expr {($b+$dd)*$scale/2.0}]]
        }
    }
    return [dict create rects $rects labels $labels]
}

# ll::component RECTS SEEDS -- the rects of RECTS connected (touching) to any rect in SEEDS.
proc ll::component {rects seeds} {
    set in {}
    set todo $seeds
    set rest $rects
    while {[llength $todo]} {
        set r [lindex $todo 0]; set todo [lrange $todo 1 end]
        lappend in $r
        lassign $r a b c d
        set keep {}
        foreach q $rest {
            lassign $q e f g h
            if {$e <= $c && $g >= $a && $f <= $d && $h >= $b} {lappend todo $q} else {lappend keep $q}
        }
        set rest $keep
    }
    return $in
}

# ll::bbox_of RECTS -- bounding box of a list of rects.
proc ll::bbox_of {rects} {
    if {![llength $rects]} {return {}}
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ll::level_rects D LEVEL -- all rects of the cell dump D that carry metal LEVEL.
proc ll::level_rects {d lev} {
    set out {}
    foreach lay $ll::levels($lev) {
        if {[dict exists $d rects $lay]} {lappend out {*}[dict get $d rects $lay]}
    }
    return $out
}

# ll::terminals NAME -- terminals of placed generator instance NAME, as a dict
# TERM -> dict {mN {x1 y1 x2 y2} ...}: for each metal level N reached from the terminal's
# label through the cell's own vias, the bbox of that connected shape (parent microns).
# MOS: D0 S1 D2 ... (or D S for nf=1; the unlabelled last column is named by parity), G, B.
# rppd: R1 R2; cap_cmim: C1 (metal6 top plate) C2 (metal5 bottom plate).
# A label that occurs twice (G at top and bottom gate straps) gives G and G_2.
proc ll::terminals {name} {
    lassign $ll::inst($name) c ox oy
    set d [ll::read_cell $c]
    set result [dict create]
    set used {}
    set seen_diff {}
    foreach lab [dict get $d labels] {
        lassign $lab txt lay x y
        # level of the label's layer
        set lev 0
        foreach l {1 2 3 4 5 6 7} {
            if {[lsearch -exact $ll::levels($l) $lay] >= 0} {set lev $l; break}
        }
        if {$lev == 0} continue
        set comp [ll::terminal_levels $d $lev $x $y]
        if {![dict size $comp]} continue
        set k $txt; set i 2
        while {[dict exists $result $k]} {set k ${txt}_$i; incr i}
        dict set result $k [ll::shift_levels $comp $ox $oy]
        if {$lay in {ndiffc pdiffc}} {lappend seen_diff $x}
    }
    # unlabelled diffusion columns (generator labels nf of the nf+1 columns)
    set cols {}
    foreach lay {ndiffc pdiffc} {
        if {[dict exists $d rects $lay]} {
            foreach r [dict get $d rects $lay] {
                set cx [expr {([lindex $r 0]+[lindex $r 2])/2.0}]
                set cy [expr {([lindex $r 1]+[lindex $r 3])/2.0}]
                set dup 0
                foreach q $cols {if {abs([lindex $q 0]-$cx) < 0.05} {set dup 1}}
                if {!$dup} {lappend cols [list $cx $cy]}
            }
        }
    }
    set cols [lsort -real -index 0 $cols]
    for {set i 0} {$i < [llength $cols]} {incr i} {
        lassign [lindex $cols $i] cx cy
        set known 0
        foreach x $seen_diff {if {abs($x-$cx) < 0.05} {set known 1}}
        if {$known} continue
        set nm [expr {$i % 2 ? "S" : "D"}]
        if {[llength $cols] > 2} {append nm $i}
        dict set result $nm [ll::shift_levels [ll::terminal_levels $d 1 $cx $cy] $ox $oy]
    }
    return $result
}

# helper: from point (x,y) on metal LEV, follow connected metal and the cell's vias up and down.
proc ll::terminal_levels {d lev x y} {
    set out [dict create]
    set seeds {}
    foreach r [ll::level_rects $d $lev] {
        lassign $r a b c e
        if {$x >= $a && $x <= $c && $y >= $b && $y <= $e} {lappend seeds $r}
    }
    if {![llength $seeds]} {return $out}
    set comp [ll::component [ll::level_rects $d $lev] $seeds]
    dict set out m$lev [ll::bbox_of $comp]
    # walk up and down through vias inside the component
    foreach dir {1 -1} {
        set cur $comp; set l $lev
        while {1} {
            set nl [expr {$l+$dir}]
            if {$nl < 1 || $nl > 7} break
            set shared {}
            foreach r [ll::level_rects $d $nl] {
                if {[lsearch -exact $cur $r] >= 0} {lappend shared $r}
            }
            if {![llength $shared]} break
            set cur [ll::component [ll::level_rects $d $nl] $shared]
            dict set out m$nl [ll::bbox_of $cur]
            set l $nl
        }
    }
    return $out
}

proc ll::r3 {v} {return [expr {round($v*1000.0)/1000.0}]}

proc ll::shift_levels {levs ox oy} {
    set out [dict create]
    dict for {k bb} $levs {
        lassign $bb a b c d
        dict set out $k [list [ll::r3 [expr {$a+$ox}]] [ll::r3 [expr {$b+$oy}]] [ll::r3 [expr {$c+$ox}]] [ll::r3 [expr {$d+$oy}]]]
    }
    return $out
}

# ll::term NAME TERM ?LEVEL? -- bbox of terminal TERM of instance NAME on metal LEVEL (default
# the highest level the generator brought it to); errors listing the known terminals.
proc ll::term {name term {lev ""}} {
    set t [ll::terminals $name]
    if {![dict exists $t $term]} {error "layout_lib: $name has no terminal $term (has: [dict keys $t])"}
    set levs [dict get $t $term]
    if {$lev eq ""} {set lev [lindex [lsort [dict keys $levs]] end]} else {set lev m$lev}
    if {![dict exists $levs $lev]} {error "layout_lib: $name.$term not on $lev (on: [dict keys $levs])"}
    return [dict get $levs $lev]
}

# ll::center BBOX -- centre {x y} of a bbox.
proc ll::center {bb} {
    lassign $bb a b c d
    return [list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]]
}

# ll::rect LAYER X1 Y1 X2 Y2 -- paint a rectangle of LAYER (Magic name: metal1..metal7, ...).
proc ll::rect {layer x1 y1 x2 y2} {
    ll::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# ll::erase_rect LAYER X1 Y1 X2 Y2 -- erase LAYER in a rectangle.
proc ll::erase_rect {layer x1 y1 x2 y2} {
    ll::setbox $x1 $y1 $x2 $y2
    erase $layer
}

# ll::via_stack FROM TO X Y ?PAD? ?DIR? -- vias from metal FROM up to metal TO (1..6) centred on
# (X,Y). Cut areas 0.2 um (Via1-4: one 0.19 cut) and 0.62 um (TopVia1, plus TopMetal1 1.64 um
# square); each metal encloses a cut by 0.05 in one direction (V*.c1): the lower metal in x, the
# upper in y, as the kit's sg13g2::viaN_draw do. Levels strictly between FROM and TO get a pad
# 0.29 x PAD um (default 0.5, meets Mn.d min area; 0 = none) along DIR: v (vertical, default), h.
# FROM and TO get only the via enclosure: the terminal / the wire you draw provides the rest.
proc ll::via_stack {from to x y {pad 0.5} {dir v}} {
    if {$from > $to} {lassign [list $to $from] from to}
    if {$from < 1 || $to > 6 || $from == $to} {error "layout_lib: via_stack levels must be 1..6 with from != to"}
    set h 0.1
    for {set l $from} {$l < $to} {incr l} {
        if {$l < 5} {
            ll::setbox [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
            paint via$l
            ll::rect metal$l      [expr {$x-$h-0.045}] [expr {$y-$h-0.005}] [expr {$x+$h+0.045}] [expr {$y+$h+0.005}]
            ll::rect metal[expr {$l+1}] [expr {$x-$h-0.005}] [expr {$y-$h-0.045}] [expr {$x+$h+0.005}] [expr {$y+$h+0.045}]
        } else {
            # TopVia1: 0.42 cut in a 0.62 area, Metal5 encl. 0.1, TopMetal1 min width 1.64
            ll::setbox [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
            paint via5
            ll::rect metal6 [expr {$x-0.82}] [expr {$y-0.82}] [expr {$x+0.82}] [expr {$y+0.82}]
        }
    }
    if {$pad > 0} {
        set p [expr {$pad/2.0}]
        for {set l [expr {$from+1}]} {$l < $to && $l <= 4} {incr l} {
            if {$dir eq "h"} {
                ll::rect metal$l [expr {$x-$p}] [expr {$y-0.145}] [expr {$x+$p}] [expr {$y+0.145}]
            } else {
                ll::rect metal$l [expr {$x-0.145}] [expr {$y-$p}] [expr {$x+0.145}] [expr {$y+$p}]
            }
        }
    }
}

# ll::wire LAYER WIDTH X1 Y1 X2 Y2 ?hv|vh? -- wire of WIDTH from (X1,Y1) to (X2,Y2); straight if
# aligned, else L-shaped (hv: horizontal first, default; vh: vertical first). Ends extend by WIDTH/2.
proc ll::wire {layer width x1 y1 x2 y2 {mode hv}} {
    set h [expr {$width/2.0}]
    if {$x1 == $x2 || $y1 == $y2} {
        ll::rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
        return
    }
    if {$mode eq "hv"} {
        ll::wire $layer $width $x1 $y1 $x2 $y1
        ll::wire $layer $width $x2 $y1 $x2 $y2
    } elseif {$mode eq "vh"} {
        ll::wire $layer $width $x1 $y1 $x1 $y2
        ll::wire $layer $width $x1 $y2 $x2 $y2
    } else {
        error "layout_lib: wire mode must be hv or vh"
    }
}

# ll::pin NAME LAYER X1 Y1 X2 Y2 INDEX -- paint LAYER over the rect, put label NAME over the
# whole rect, and make it port INDEX (INDEX sets the .subckt pin order).
proc ll::pin {name layer x1 y1 x2 y2 index} {
    ll::rect $layer $x1 $y1 $x2 $y2
    ll::setbox $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
}

# ll::write_gds FILE -- write the top cell (the edit cell) and its hierarchy to FILE, after removing
# every label inside the cells below it. The kit's generators label their cells' terminals (D0 S1 G B
# on MOS, R1 R2 on rppd heads, C1 C2 on cap_cmim plates) and Magic writes those labels as text on the
# metal text layers; an LVS that flattens the layout (the kit's KLayout deck in its default flat mode)
# joins them to the names of the top nets they touch (C2|INP, R1|R2|x1): the block's pins and nets no
# longer match by name. Only the top cell's labels (pins and net names) stay. Call it last: the
# terminal finder (ll::terminals) reads the generator labels, from its own dumps in ll_cells/.
# Returns the number of leaf labels removed.
proc ll::write_gds {file} {
    set top [cellname list self]
    set todo [cellname list children $top]
    set seen {}
    set n 0
    while {[llength $todo]} {
        set c [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {$c in $seen} continue
        lappend seen $c
        load $c -silent
        foreach k [cellname list children $c] { lappend todo $k }
        select top cell
        lassign [select bbox] x1 y1 x2 y2
        select clear
        ll::setbox [expr {$x1-1}] [expr {$y1-1}] [expr {$x2+1}] [expr {$y2+1}]
        select area labels
        incr n [llength [lindex [what -list] 1]]
        select clear
        erase labels
    }
    load $top -silent
    select top cell
    edit
    select clear
    gds write $file
    return $n
}

# ll::guard_ring TYPE X1 Y1 X2 Y2 ?PARAMS? -- contact ring (TYPE ptap: p+ ring on substrate;
# ntap: n+ ring in nwell) whose inner edge is the rect, using the kit's sg13g2::guard_ring.
proc ll::guard_ring {type x1 y1 x2 y2 {params {}}} {
    if {$type eq "ptap"} {
        set p [dict create plus_diff_type psd plus_contact_type psc sub_type pwell guard_sub_type pwell]
    } elseif {$type eq "ntap"} {
        set p [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell guard_sub_surround 1]
    } else {error "layout_lib: guard ring type must be ptap or ntap"}
    set p [dict merge $p $params]
    ll::setbox $x1 $y1 $x2 $y2
    pushbox
    set r [sg13g2::guard_ring [expr {$x2-$x1}] [expr {$y2-$y1}] $p]
    popbox
    return $r
}

# ll::fill_gate_straps NAME -- paint metal2 over the full bbox of the MOS gate strap(s) (top and,
# mirrored about the device origin, bottom): the strap's metal2 has via bumps that leave notches
# (M2.b when you add a via between them) and an unwired strap is below min area (M2.d).
proc ll::fill_gate_straps {name} {
    lassign $ll::inst($name) c ox oy
    lassign [ll::term $name G 2] x1 y1 x2 y2
    ll::rect metal2 $x1 $y1 $x2 $y2
    set d [ll::read_cell $c]
    set p [dict get [dict get $d rects] polycont]
    set bot 0
    foreach r $p {if {[lindex $r 3] < 0} {set bot 1}}
    if {$bot} {
        ll::rect metal2 $x1 [expr {2*$oy-$y2}] $x2 [expr {2*$oy-$y1}]
    }
}

# ll::rppd_fix NAME -- fix the rppd generator defects for KLayout sign-off: EXTBlock (see
# ll::extblock), Metal1 over each head grown 0.05 um in y (CntB.h1), metal2 head pads grown to
# min area (M2.d).
proc ll::rppd_fix {name} {
    ll::extblock $name
    foreach t {R1 R2} {
        lassign [ll::term $name $t 1] x1 y1 x2 y2
        ll::rect metal1 $x1 [expr {$y1-0.05}] $x2 [expr {$y2+0.05}]
        lassign [ll::term $name $t 2] x1 y1 x2 y2
        ll::rect metal2 $x1 [expr {$y1-0.05}] $x2 [expr {$y2+0.05}]
    }
}

# ll::extblock NAME -- fix the rppd generator defect: the kit's cifout derives pSD (14/0) and
# EXTBlock (111/0) with "bloat-all pres poly", which gives nothing here, so the GDS lacks both and
# the KLayout LVS silently drops the resistor (rppd = PolyRes & EXTBlock & pSD & SalBlock).
# Sets MASKHINTS_PSD and MASKHINTS_EXTBLOCK on the rppd cell = its whole poly (body + heads) grown
# by 0.18 um, as the cifout rules intend. Write the GDS in the same Magic session (mask hints do not
# survive a .mag reload).
proc ll::extblock {name} {
    lassign $ll::inst($name) c ox oy
    set d [ll::read_cell $c]
    set polys {}
    foreach lay {poly polycont ppolyres pres} {
        if {[dict exists $d rects $lay]} {lappend polys {*}[dict get $d rects $lay]}
    }
    if {![llength $polys]} {error "layout_lib: $name ($c) has no poly"}
    lassign [ll::bbox_of $polys] a b cc dd
    set hint "[expr {$a-0.18}] [expr {$b-0.18}] [expr {$cc+0.18}] [expr {$dd+0.18}]"
    set top [cellname list self]
    load $c -silent
    set cu [units]
    units microns
    property MASKHINTS_EXTBLOCK $hint
    property MASKHINTS_PSD $hint
    units {*}$cu
    load $top -silent
    select top cell
    edit
}

# =====================================================================================================
# Analog rows, rings and net-tagged routing (ota/layout/ota_layout.tcl). Everything below is in microns,
# top-cell coordinates, drawn flat with Magic's layers (no generator cells for MOS):
#  - ll::np LAYER NET X1 Y1 X2 Y2 paints a net-tagged rectangle; on metal1..metal5 it is first checked
#    against the shapes of OTHER nets already drawn (space below the layer's rule, or overlap = a short):
#    a clash stops the script with both nets and places named. The same record answers "is this spot
#    free" (ll::hfree, ll::vfree), so routes are placed by search, never by luck.
#  - MOS rows (ll::seq_*, ll::row_draw): a row is a sequence of contact columns and gate fingers on one
#    or more diffusion strips. ll::seq_resolve orients the fingers of each device so that neighbours
#    share a column where their nets agree (a break in the diffusion where they do not);
#    ll::seq_mirror gives the mirror image with P/N twins swapped; ll::seq_dummies adds dummy fingers at
#    both ends (gate and outer column on the supply, inner column shared with the end device).
#    Finger geometry follows the kit generator's rules (sg13g2::mos_device, ruleset of ihp-sg13g2.tcl):
#    contact column pitch l + 0.38 (gate to contact centre 0.19), contact 0.16 wide, diffusion 0.07
#    around it, poly contact 0.30 beyond the diffusion, gate 0.18 past it on the other side.
#  - per column: metal1 0.29 wide over the contacts, a via1 strip and a metal2 stub; per gate side: a
#    metal1/metal2/metal3 bar over the poly contacts of each run of equal gate nets (via1+via2 on every
#    contact); inside the row, metal3 straps on tracks at 0.6 um pitch (ll::row_straps) with via2 onto
#    each column of their net; metal4 trunks (ll::trunk) drop via3 onto straps, bars and channel wires.
# =====================================================================================================
namespace eval ll {
    variable occ            ;# occ(LAYER,BX,BY) = list of {x1 y1 x2 y2 net}
    array set occ {}
    variable bin 4.0
    variable space
    array set space {metal1 0.18 metal2 0.21 metal3 0.21 metal4 0.21 metal5 0.21}
    variable rows           ;# rows(NAME) = dict (ll::row_draw)
    array set rows {}
    variable devarea {}     ;# {name x1 y1 x2 y2}: device areas (MOS diffusion of each finger, caps, rppd)
    # finger geometry (kit ruleset values, see above)
    variable g2c 0.19       ;# gate edge to contact centre
    variable cbrk 0.51      ;# contact centre to contact centre across a diffusion break (0.15+0.21+0.15)
    variable gcy 0.30       ;# poly contact centre beyond the widest diffusion of the row
    variable tpitch 0.6     ;# metal3 track pitch (0.38 wide: not a wide line, space 0.22)
    variable tw 0.38
}

proc ll::snap {v} { return [expr {round($v*200.0)/200.0}] }

# ---- net-tagged painting and the occupancy record ---------------------------------------------------
proc ll::occ_bins {x1 y1 x2 y2} {
    set b $ll::bin
    set out {}
    for {set i [expr {int(floor($x1/$b))}]} {$i <= int(floor($x2/$b))} {incr i} {
        for {set j [expr {int(floor($y1/$b))}]} {$j <= int(floor($y2/$b))} {incr j} { lappend out $i,$j }
    }
    return $out
}
# ll::occ_clash LAYER NET X1 Y1 X2 Y2 ?SPACE? -- first shape closer than SPACE without touching (of
# another net, or of NET itself: a gap below the rule is an error whatever the nets), or ""
proc ll::occ_clash {layer net x1 y1 x2 y2 {s ""}} {
    if {$s eq ""} { set s $ll::space($layer) }
    set e 0.0005
    foreach k [ll::occ_bins [expr {$x1-$s}] [expr {$y1-$s}] [expr {$x2+$s}] [expr {$y2+$s}]] {
        if {![info exists ll::occ($layer,$k)]} continue
        foreach r $ll::occ($layer,$k) {
            lassign $r a b c d n
            set gx [expr {max($a-$x2, $x1-$c)}]
            set gy [expr {max($b-$y2, $y1-$d)}]
            # same net: touching or overlapping shapes merge; apart, the space rule holds as well
            if {$n eq $net && $gx <= $e && $gy <= $e} continue
            if {$gx < $s - $e && $gy < $s - $e} {
                # same net bridged by a third shape of it over the gap: one polygon, no space to check
                if {$n eq $net} {
                    set bx1 [expr {min($x2,$c)}]; set bx2 [expr {max($x1,$a)}]
                    set by1 [expr {min($y2,$d)}]; set by2 [expr {max($y1,$b)}]
                    if {$gx <= $e} { set bx1 [expr {max($x1,$a)}]; set bx2 [expr {min($x2,$c)}] }
                    if {$gy <= $e} { set by1 [expr {max($y1,$b)}]; set by2 [expr {min($y2,$d)}] }
                    if {[ll::occ_has $layer $net $bx1 $by1 $bx2 $by2]} continue
                }
                return $r
            }
        }
    }
    return ""
}
# ll::occ_has LAYER NET X1 Y1 X2 Y2 -- 1 if a shape of NET covers the rectangle
proc ll::occ_has {layer net x1 y1 x2 y2} {
    set e 0.0005
    foreach k [ll::occ_bins $x1 $y1 $x2 $y2] {
        if {![info exists ll::occ($layer,$k)]} continue
        foreach r $ll::occ($layer,$k) {
            lassign $r a b c d n
            if {$n eq $net && $a <= $x1+$e && $b <= $y1+$e && $c >= $x2-$e && $d >= $y2-$e} { return 1 }
        }
    }
    return 0
}
# ll::occ_add LAYER NET X1 Y1 X2 Y2 -- record a shape of NET drawn by other means (a generator cell)
proc ll::occ_add {layer net x1 y1 x2 y2} {
    foreach k [ll::occ_bins $x1 $y1 $x2 $y2] { lappend ll::occ($layer,$k) [list $x1 $y1 $x2 $y2 $net] }
}
# ll::np LAYER NET X1 Y1 X2 Y2 -- paint a rectangle of NET (checked on metal1..metal5)
proc ll::np {layer net x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set x1 [ll::snap $x1]; set y1 [ll::snap $y1]; set x2 [ll::snap $x2]; set y2 [ll::snap $y2]
    if {[info exists ll::space($layer)]} {
        set c [ll::occ_clash $layer $net $x1 $y1 $x2 $y2]
        if {$c ne ""} {
            error "clash on $layer: net '$net' at {$x1 $y1 $x2 $y2} comes within $ll::space($layer) um of [expr {[lindex $c 4] eq $net ? "its own shape" : "net '[lindex $c 4]'"}] at {[lrange $c 0 3]}"
        }
        foreach k [ll::occ_bins $x1 $y1 $x2 $y2] { lappend ll::occ($layer,$k) [list $x1 $y1 $x2 $y2 $net] }
    }
    ll::rect $layer $x1 $y1 $x2 $y2
}
# ll::occ_forget LAYER NET X1 Y1 X2 Y2 -- drop the record of NET's shapes inside the rectangle (a planted
# fault erases metal on purpose)
proc ll::occ_forget {layer net x1 y1 x2 y2} {
    foreach k [ll::occ_bins $x1 $y1 $x2 $y2] {
        if {![info exists ll::occ($layer,$k)]} continue
        set keep {}
        foreach r $ll::occ($layer,$k) {
            lassign $r a b c d n
            if {$n eq $net && $a >= $x1 && $c <= $x2 && $b >= $y1 && $d <= $y2} continue
            lappend keep $r
        }
        set ll::occ($layer,$k) $keep
    }
}
# ll::via NET N X Y -- one via N (1..4: 0.2 um area; the kit writes one 0.19 cut) centred on (X,Y)
# with the enclosures the kit's via drawers use: the lower metal 0.045 beyond in x, the upper in y
# (V*.c1), 0.005 the other way. N 5 = TopVia1 (0.62 area; metal5 pad 0.82, TopMetal1 1.64 square).
proc ll::via {net n x y} {
    if {$n == 5} {
        ll::setbox [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
        paint via5
        ll::np metal5 $net [expr {$x-0.41}] [expr {$y-0.41}] [expr {$x+0.41}] [expr {$y+0.41}]
        ll::rect metal6 [expr {$x-0.82}] [expr {$y-0.82}] [expr {$x+0.82}] [expr {$y+0.82}]
        return
    }
    ll::setbox [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    paint via$n
    ll::np metal$n $net [expr {$x-0.145}] [expr {$y-0.105}] [expr {$x+0.145}] [expr {$y+0.105}]
    ll::np metal[expr {$n+1}] $net [expr {$x-0.105}] [expr {$y-0.145}] [expr {$x+0.105}] [expr {$y+0.145}]
}
# ll::stack NET FROM TO X Y ?DIR? -- vias FROM..TO-1 stacked at (X,Y); metal levels strictly between
# get a 0.29 x 0.5 pad (min area Mn.d) along DIR (v or h)
proc ll::stack {net from to x y {dir v}} {
    for {set n $from} {$n < $to} {incr n} { ll::via $net $n $x $y }
    for {set l [expr {$from+1}]} {$l < $to && $l <= 5} {incr l} {
        if {$dir eq "h"} { ll::np metal$l $net [expr {$x-0.25}] [expr {$y-0.145}] [expr {$x+0.25}] [expr {$y+0.145}] } \
        else { ll::np metal$l $net [expr {$x-0.145}] [expr {$y-0.25}] [expr {$x+0.145}] [expr {$y+0.25}] }
    }
}
# ll::stack_ok NET FROM TO X Y ?DIR? -- 1 if ll::stack would draw nothing that clashes
proc ll::stack_ok {net from to x y {dir v}} {
    set rs {}
    for {set n $from} {$n < $to && $n < 5} {incr n} {
        lappend rs [list metal$n [expr {$x-0.145}] [expr {$y-0.105}] [expr {$x+0.145}] [expr {$y+0.105}]]
        lappend rs [list metal[expr {$n+1}] [expr {$x-0.105}] [expr {$y-0.145}] [expr {$x+0.105}] [expr {$y+0.145}]]
    }
    for {set l [expr {$from+1}]} {$l < $to && $l <= 5} {incr l} {
        if {$dir eq "h"} { lappend rs [list metal$l [expr {$x-0.25}] [expr {$y-0.145}] [expr {$x+0.25}] [expr {$y+0.145}]] } \
        else { lappend rs [list metal$l [expr {$x-0.145}] [expr {$y-0.25}] [expr {$x+0.145}] [expr {$y+0.25}]] }
    }
    foreach r $rs {
        lassign $r l a b c d
        if {[ll::occ_clash $l $net [ll::snap $a] [ll::snap $b] [ll::snap $c] [ll::snap $d]] ne ""} { return 0 }
    }
    return 1
}
# ll::hwire NET LAYER Y X1 X2 ?W? / ll::vwire NET LAYER X Y1 Y2 ?W? -- straight wires (ends not extended)
proc ll::hwire {net layer y x1 x2 {w 0.38}} { ll::np $layer $net $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc ll::vwire {net layer x y1 y2 {w 0.3}} { ll::np $layer $net [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# ll::hfree NET LAYER X1 X2 YS ?W? -- first y of the list YS where a horizontal wire X1..X2 of width W
# would clash with no other net ("" if none)
proc ll::hfree {net layer x1 x2 ys {w 0.38}} {
    foreach y $ys {
        if {[ll::occ_clash $layer $net $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]] eq ""} { return $y }
    }
    return ""
}
# ll::vfree NET LAYER Y1 Y2 XS ?W? ?TWIN? -- first x of XS where a vertical wire is free; with TWIN, the
# mirror wire at -x for net TWIN must be free too (a symmetric pair)
proc ll::vfree {net layer y1 y2 xs {w 0.3} {twin ""}} {
    foreach x $xs {
        if {[ll::occ_clash $layer $net [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2] ne ""} continue
        if {$twin ne "" && [ll::occ_clash $layer $twin [expr {-$x-$w/2.0}] $y1 [expr {-$x+$w/2.0}] $y2] ne ""} continue
        return $x
    }
    return ""
}
# ll::xs_near X0 LO HI ?STEP? -- candidate positions in [LO,HI], nearest X0 first
proc ll::xs_near {x0 lo hi {step 0.05}} {
    set out {}
    if {$x0 >= $lo && $x0 <= $hi} { lappend out [ll::snap $x0] }
    for {set k 1} {$k < 100000} {incr k} {
        set more 0
        foreach s {-1 1} {
            set v [expr {$x0 + $s*$k*$step}]
            if {$v >= $lo - 1e-9 && $v <= $hi + 1e-9} { lappend out [ll::snap $v]; set more 1 }
        }
        if {!$more && ($x0 - $k*$step < $lo) && ($x0 + $k*$step > $hi)} break
    }
    return $out
}

# ---- netlist ------------------------------------------------------------------------------------------
# ll::spice_um TOK -- a SPICE length (480u, 0.2u, 1e-6) in microns; "" if not a number
proc ll::spice_um {tok} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munpf])?$} $tok -> v s]} { return "" }
    set k [dict get {"" 1e6 meg 1e12 m 1e3 u 1.0 n 1e-3 p 1e-6 f 1e-9} [string tolower $s]]
    return [expr {$v*$k}]
}
# ll::read_subckt FILE CELL -- the X instances of .subckt CELL as a dict NAME -> dict {model nodes
# params line} (params: lower-case key -> raw value); '+' continuations joined. Errors name the file.
proc ll::read_subckt {file cell} {
    if {![file readable $file]} { error "netlist '$file' not found or not readable" }
    set fh [open $file]; set txt [read $fh]; close $fh
    set lines {}
    foreach l [split $txt \n] {
        set l [string trimright $l "\r"]
        if {[regexp {^\s*\+(.*)$} $l -> rest] && [llength $lines]} { lset lines end "[lindex $lines end] $rest" } \
        else { lappend lines $l }
    }
    set in 0; set seen 0; set out [dict create]; set n 0
    foreach l $lines {
        incr n
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $l -> c pins]} {
            set in [string equal -nocase $c $cell]
            if {$in} { set seen 1; dict set out .pins [regexp -all -inline {\S+} $pins] }
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $l]} { set in 0; continue }
        if {!$in || ![regexp {^\s*([Xx]\S*)\s+(.*)$} $l -> name rest]} continue
        set pos {}; set par [dict create]
        foreach t [regexp -all -inline {\S+} $rest] {
            if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $t -> k v]} { dict set par [string tolower $k] $v } else { lappend pos $t }
        }
        set name [string toupper [string range $name 1 end]]
        dict set out $name [dict create model [string tolower [lindex $pos end]] nodes [lrange $pos 0 end-1] params $par line $l]
    }
    if {!$seen} { error "netlist '$file' has no .subckt $cell" }
    return $out
}

# ---- MOS finger sequences -----------------------------------------------------------------------------
# A sequence is a list of {c NET WF} (contact column), {g DEV GATE L WF} (gate finger) and {b} (break in
# the diffusion). ll::mos NL DEV: dict {type d g s wf l ng} of a MOS of the netlist dict NL (ll::mosinfo
# in the block script fills ll::mosdb).
namespace eval ll { variable mosdb; array set mosdb {} }
proc ll::seq_resolve {items {start ""} {cur ""} {curw ""}} {
    set seq {}
    # START: net of the first column when the first finger has it (orients that finger)
    if {$start ne "" && $cur eq ""} {
        set m $ll::mosdb([lindex $items 0])
        if {$start in [list [dict get $m d] [dict get $m s]]} { lappend seq [list c $start [dict get $m wf]]; set cur $start; set curw [dict get $m wf] }
    }
    foreach {dev n} $items {
        if {![info exists ll::mosdb($dev)]} { error "sequence: unknown device '$dev'" }
        set m $ll::mosdb($dev)
        set d [dict get $m d]; set g [dict get $m g]; set s [dict get $m s]
        set wf [dict get $m wf]; set l [dict get $m l]
        for {set k 0} {$k < $n} {incr k} {
            if {$cur eq ""} {
                lappend seq [list c $s $wf]; set cur $s
            } elseif {($cur ne $s && $cur ne $d) || $curw != $wf} {
                set nc [expr {$cur eq $d && $curw != $wf ? $d : $s}]
                lappend seq [list b] [list c $nc $wf]; set cur $nc
            }
            set o [expr {$cur eq $s ? $d : $s}]
            lappend seq [list g $dev $g $l $wf] [list c $o $wf]
            set cur $o; set curw $wf
        }
    }
    return $seq
}
# last column of a sequence: {NET WF}
proc ll::seq_end {seq} { lassign [lindex $seq end] t n w; return [list $n $w] }
# ll::seq_mirror SEQ TWIN -- reversed, devices and nets mapped through the dict TWIN (P <-> N)
proc ll::seq_mirror {seq twin} {
    set out {}
    foreach e [lreverse $seq] {
        set t [lindex $e 0]
        if {$t eq "c"} {
            set n [lindex $e 1]; if {[dict exists $twin $n]} { set n [dict get $twin $n] }
            lappend out [list c $n [lindex $e 2]]
        } elseif {$t eq "g"} {
            lassign $e t dev g l wf
            if {[dict exists $twin $dev]} { set dev [dict get $twin $dev] }
            # the gate net is the twin device's own (M7P's e2 stays e2 on M7N); else mapped
            if {[info exists ll::mosdb($dev)]} { set g [dict get $ll::mosdb($dev) g] } \
            elseif {[dict exists $twin $g]} { set g [dict get $twin $g] }
            lappend out [list g $dev $g $l $wf]
        } else { lappend out $e }
    }
    return $out
}
# ll::seq_join A B -- A then B, sharing the column where the nets and widths agree, else a break
proc ll::seq_join {a b} {
    if {![llength $a]} { return $b }
    if {![llength $b]} { return $a }
    if {[lindex $a end] eq [lindex $b 0]} { return [concat $a [lrange $b 1 end]] }
    return [concat $a [list [list b]] $b]
}
# ll::seq_dummies SEQ ND SUPPLY -- ND dummy fingers at each end (device name DUM, gate SUPPLY, outer
# column SUPPLY, length and width of the end finger); returns the new sequence
proc ll::seq_dummies {seq nd sup} {
    lassign [lindex $seq 0] t n0 w0
    set g0 [lsearch -inline -index 0 $seq g]
    set l0 [lindex $g0 3]
    set ge [lindex [lsearch -all -inline -index 0 $seq g] end]
    set le [lindex $ge 3]
    lassign [lindex $seq end] t ne we
    set front {}; set back {}
    for {set i 0} {$i < $nd} {incr i} {
        lappend front [list c $sup $w0] [list g DUM $sup $l0 $w0]
        lappend back [list g DUM $sup $le $we] [list c $sup $we]
    }
    return [concat $front $seq $back]
}
# ll::seq_count SEQ -- dict DEV -> number of gate fingers
proc ll::seq_count {seq} {
    set c [dict create]
    foreach e $seq { if {[lindex $e 0] eq "g"} { dict incr c [lindex $e 1] } }
    return $c
}
# ll::seq_width SEQ -- diffusion-to-diffusion width of the drawn row
proc ll::seq_width {seq} {
    set x 0.0
    foreach e $seq {
        switch [lindex $e 0] {
            g { set x [expr {$x + [lindex $e 3] + 2*$ll::g2c}] }
            b { set x [expr {$x + $ll::cbrk}] }
        }
    }
    return [expr {$x + 0.30}]
}

# ---- drawing a row ------------------------------------------------------------------------------------
# ll::row_geom TYPE X0 YC SEQ ?OPTS? -- the row's geometry without drawing: dict {x1 x2 yc wmax cols gates
# segs bars ytop ybot}. cols {x net wf}, gates {x dev gate l wf side}, segs {x1 x2 wf}, bars {side net x1
# x2 ycontact y1 y2} (a bar per run of gate contacts of one net on one side; dummies get none).
# OPTS: gside (dict gate net -> top|bot, default top), dumside (side of the dummies' contacts, bot).
proc ll::row_geom {type x0 yc seq {opts {}}} {
    set gside [expr {[dict exists $opts gside] ? [dict get $opts gside] : {}}]
    set dumside [expr {[dict exists $opts dumside] ? [dict get $opts dumside] : "bot"}]
    set g2c $ll::g2c
    set x [expr {$x0 + 0.15}]
    set cols {}; set gates {}; set segs {}; set seg0 $x; set segw ""
    set wmax 0.0
    foreach e $seq { if {[lindex $e 0] ne "b"} { set wmax [expr {max($wmax, [lindex $e end])}] } }
    foreach e $seq {
        switch [lindex $e 0] {
            c { lassign $e t net wf; lappend cols [list [ll::snap $x] $net $wf]; set segw $wf }
            g {
                lassign $e t dev g l wf
                set side [expr {$dev eq "DUM" ? $dumside : ([dict exists $gside $g] ? [dict get $gside $g] : "top")}]
                lappend gates [list [ll::snap [expr {$x + $g2c + $l/2.0}]] $dev $g $l $wf $side]
                set x [expr {$x + $l + 2*$g2c}]
            }
            b {
                lappend segs [list [ll::snap [expr {$seg0-0.15}]] [ll::snap [expr {$x+0.15}]] $segw]
                set x [expr {$x + $ll::cbrk}]; set seg0 $x
            }
        }
    }
    lappend segs [list [ll::snap [expr {$seg0-0.15}]] [ll::snap [expr {$x+0.15}]] $segw]
    # gate bars: per side, runs of contacts of one net (contacts of the other side do not break a run)
    set bars {}
    foreach side {top bot} {
        set sg [expr {$side eq "top" ? 1 : -1}]
        set yp [expr {$yc + $sg*($wmax/2.0 + $ll::gcy)}]
        set run {}; set rnet ""
        set list {}
        foreach g $gates { if {[lindex $g 5] eq $side} { lappend list $g } }
        lappend list {}
        foreach g $list {
            if {$g ne {} && [lindex $g 2] eq $rnet && [lindex $g 1] ne "DUM"} { lappend run $g; continue }
            if {[llength $run]} { lappend bars [ll::bar_geom $run $rnet $side $yp] }
            set run {}; set rnet ""
            if {$g eq {}} break
            if {[lindex $g 1] ne "DUM"} { set run [list $g]; set rnet [lindex $g 2] }
        }
    }
    set ytop [expr {$yc + $wmax/2.0 + $ll::gcy + 0.15}]; set ybot [expr {$yc - $wmax/2.0 - $ll::gcy - 0.15}]
    foreach b $bars { set ytop [expr {max($ytop, [lindex $b 6])}]; set ybot [expr {min($ybot, [lindex $b 5])}] }
    return [dict create x1 [ll::snap $x0] x2 [ll::snap [expr {$x+0.15}]] yc $yc wmax $wmax cols $cols \
        gates $gates segs $segs bars $bars ytop $ytop ybot $ybot]
}
# bar over the contacts RUN (gate records) of net NET at contact height YP: {side net x1 x2 yp y1 y2};
# it reaches 0.05 past the end vias (V1.c1: one direction 0.045) and a short bar grows away from the
# row to the min area (Mn.d 0.144 um^2)
proc ll::bar_geom {run net side yp} {
    set a 1e9; set b -1e9
    foreach g $run {
        lassign $g gx dev gn l
        set cw [expr {max(max($l-0.14,0.16)/2.0 + 0.05, 0.15)}]
        set a [expr {min($a, $gx-$cw)}]; set b [expr {max($b, $gx+$cw)}]
    }
    set h [expr {max(0.26, 0.16/($b-$a))}]
    if {$side eq "top"} { set y1 [expr {$yp-0.13}]; set y2 [expr {$yp-0.13+$h}] } \
    else { set y2 [expr {$yp+0.13}]; set y1 [expr {$yp+0.13-$h}] }
    return [list $side $net [ll::snap $a] [ll::snap $b] [ll::snap $yp] [ll::snap $y1] [ll::snap $y2]]
}
# ll::row_draw NAME TYPE X0 YC SEQ ?OPTS? -- draw the row (ll::row_geom) with its left diffusion edge at
# X0 and centre line at YC; TYPE p|n. Records ll::rows(NAME) (plus tracks: the y of its metal3 strap
# tracks, straps: the straps drawn by ll::row_straps).
proc ll::row_draw {name type x0 yc seq {opts {}}} {
    set r [ll::row_geom $type $x0 $yc $seq $opts]
    dict with r {}
    lassign [expr {$type eq "p" ? {pdiff pdc pfet} : {ndiff ndc nfet}}] diff dc fet
    set g2c $ll::g2c
    foreach s $segs {
        lassign $s a b wf
        ll::rect $diff $a [expr {$yc-$wf/2.0}] $b [expr {$yc+$wf/2.0}]
    }
    foreach c $cols {
        lassign $c cx net wf
        set h [expr {$wf/2.0-0.07}]
        ll::rect $dc [expr {$cx-0.08}] [expr {$yc-$h}] [expr {$cx+0.08}] [expr {$yc+$h}]
        ll::np metal1 $net [expr {$cx-0.145}] [expr {$yc-$h}] [expr {$cx+0.145}] [expr {$yc+$h}]
    }
    foreach g $gates {
        lassign $g gx dev gn l wf side
        set hl [expr {$l/2.0}]
        set sg [expr {$side eq "top" ? 1 : -1}]
        set yp [expr {$yc + $sg*($wmax/2.0 + $ll::gcy)}]
        set ye [expr {$yc - $sg*($wf/2.0 + 0.18)}]
        ll::rect poly [expr {$gx-$hl}] [expr {min($yp,$ye)}] [expr {$gx+$hl}] [expr {max($yp,$ye)}]
        set pw [expr {max($l,0.30)/2.0}]
        ll::rect poly [expr {$gx-$pw}] [expr {$yp-0.15}] [expr {$gx+$pw}] [expr {$yp+0.15}]
        set cw [expr {max($l-0.14,0.16)/2.0}]
        ll::rect pc [expr {$gx-$cw}] [expr {$yp-0.08}] [expr {$gx+$cw}] [expr {$yp+0.08}]
        ll::rect $fet [expr {$gx-$hl}] [expr {$yc-$wf/2.0}] [expr {$gx+$hl}] [expr {$yc+$wf/2.0}]
        lappend ll::devarea [list $dev [expr {$gx-$hl-$g2c}] [expr {$yc-$wf/2.0}] [expr {$gx+$hl+$g2c}] [expr {$yc+$wf/2.0}]]
        if {$dev eq "DUM"} { ll::dummy_tie $g $cols $side $yp $yc }
    }
    foreach bar $bars {
        lassign $bar side net a b yp y1 y2
        foreach m {metal1 metal2 metal3} { ll::np $m $net $a $y1 $b $y2 }
        foreach g $gates {
            lassign $g gx dev gn l wf gs
            if {$gs ne $side || $gn ne $net || $gx < $a || $gx > $b || $dev eq "DUM"} continue
            foreach v {via1 via2} {
                ll::setbox [expr {$gx-0.1}] [expr {$yp-0.1}] [expr {$gx+0.1}] [expr {$yp+0.1}]
                paint $v
            }
        }
    }
    # in-row metal3 tracks, centred: centres within +-(wmax/2 - 0.23)
    set hmax [expr {$wmax/2.0 - 0.23}]
    set n [expr {int(floor(2*$hmax/$ll::tpitch + 1e-6)) + 1}]
    set tr {}
    for {set i 0} {$i < $n} {incr i} { lappend tr [ll::snap [expr {$yc + ($n-1)*$ll::tpitch/2.0 - $i*$ll::tpitch}]] }
    dict set r type $type
    dict set r tracks $tr
    dict set r straps {}
    set ll::rows($name) $r
    return $r
}
# a dummy finger's gate contact tied on metal1 to the supply column on its outer side
proc ll::dummy_tie {g cols side yp yc} {
    lassign $g gx dev gn l wf
    set cw [expr {max($l-0.14,0.16)/2.0 + 0.05}]
    # the column beside the dummy whose net is the gate's (supply): the outer one
    set best ""
    set xm [expr {([lindex $cols 0 0] + [lindex $cols end 0])/2.0}]
    foreach c $cols {
        lassign $c cx net w
        if {$net eq $gn && abs($cx-$gx) < $l/2.0 + $ll::g2c + 0.01} {
            if {$best eq "" || abs($cx-$xm) > abs([lindex $best 0]-$xm)} { set best $c }
        }
    }
    if {$best eq ""} { error "dummy at x=$gx: no $gn column beside it" }
    lassign $best cx net w
    set h [expr {$w/2.0-0.07}]
    set yend [expr {$side eq "top" ? $yc+$h : $yc-$h}]
    ll::np metal1 $gn [expr {min($cx-0.145, $gx-$cw)}] [expr {$yp-0.13}] [expr {max($cx+0.145, $gx+$cw)}] [expr {$yp+0.13}]
    ll::np metal1 $gn [expr {$cx-0.145}] [expr {min($yp,$yend)}] [expr {$cx+0.145}] [expr {max($yp,$yend)}]
}

# ll::row_nets ROW NET -- x of the columns of NET in row ROW
proc ll::row_cols {row net} {
    set xs {}
    foreach c [dict get $ll::rows($row) cols] { if {[lindex $c 1] eq $net} { lappend xs [lindex $c 0] } }
    return $xs
}
# ll::track_fits ROWDICT NET Y -- 1 if a strap track at Y lies inside the diffusion of every column of NET
proc ll::track_fits {r net y} {
    foreach c [dict get $r cols] {
        lassign $c cx cn wf
        if {$cn eq $net && abs($y-[dict get $r yc]) > $wf/2.0 - 0.23 + 1e-6} { return 0 }
    }
    return 1
}
# ll::row_straps ROW ORDER ?EXT? -- metal3 straps on the row's tracks, top to bottom: ORDER is a list,
# one entry per track, each a list of nets sharing that track (their spans must not overlap). A net's
# strap spans its columns and the x positions listed for it in the dict EXT (trunk landings); via2 on
# each of its columns. Errors name the row, the net and the reason.
proc ll::row_straps {row order {ext {}}} {
    set r $ll::rows($row)
    set tr [dict get $r tracks]
    if {[llength $order] > [llength $tr]} { error "row $row: [llength $order] strap tracks asked, [llength $tr] fit in its diffusion ([dict get $r wmax] um)" }
    set yc [dict get $r yc]
    set straps [dict get $r straps]
    # a track outside the diffusion of some column of a net is not that net's (mixed widths in a row)
    set order2 {}
    foreach nets $order y [lrange $tr 0 [expr {[llength $order]-1}]] {
        lappend order2 [lmap n $nets { if {[ll::track_fits $r $n $y]} { set n } else continue }]
    }
    foreach n [lsort -unique [concat {*}$order]] {
        if {[lsearch -exact [concat {*}$order2] $n] < 0} { error "row $row: no strap track fits every column of $n (the diffusion widths of its columns differ too much)" }
    }
    set order $order2
    # each column: a metal2 stub (via1 strip to its metal1) only over the tracks of its own net, so
    # that columns of different nets face each other on metal1 only (less drain-source coupling)
    array set tys {}
    foreach nets $order y [lrange $tr 0 [expr {[llength $order]-1}]] { foreach n $nets { lappend tys($n) $y } }
    foreach c [dict get $r cols] {
        lassign $c cx cn wf
        if {![info exists tys($cn)]} continue
        set a [expr {[tcl::mathfunc::min {*}$tys($cn)] - 0.19}]; set b [expr {[tcl::mathfunc::max {*}$tys($cn)] + 0.19}]
        if {$b - $a < 0.6} { set m [expr {($a+$b)/2.0}]; set a [expr {$m-0.3}]; set b [expr {$m+0.3}] }
        set h [expr {$wf/2.0-0.07}]
        set a [expr {max($a, $yc-$h)}]; set b [expr {min($b, $yc+$h)}]
        ll::np metal2 $cn [expr {$cx-0.145}] $a [expr {$cx+0.145}] $b
        ll::setbox [expr {$cx-0.1}] [expr {$a+0.045}] [expr {$cx+0.1}] [expr {$b-0.045}]
        paint via1
    }
    foreach nets $order y [lrange $tr 0 [expr {[llength $order]-1}]] {
        set spans {}
        foreach net $nets {
            set xs [ll::row_cols $row $net]
            if {[dict exists $ext $net]} { lappend xs {*}[dict get $ext $net] }
            if {![llength $xs]} { error "row $row: net $net has no column and no landing" }
            set a [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]; set b [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
            # min area (M3.d 0.144 um^2 at 0.38 um): a short strap grows away from the row's middle
            if {$b - $a < 0.4} {
                if {($a+$b)/2.0 < ([dict get $r x1]+[dict get $r x2])/2.0} { set a [expr {$b-0.4}] } else { set b [expr {$a+0.4}] }
            }
            foreach s $spans { lassign $s n2 a2 b2; if {$a < $b2 + 0.22 && $b > $a2 - 0.22} { error "row $row: nets $net and $n2 share a strap track but their spans overlap" } }
            lappend spans [list $net $a $b]
            # the via2 must sit inside the column's metal2 stub
            foreach c [dict get $r cols] {
                lassign $c cx cn wf
                if {$cn ne $net} continue
                if {abs($y-$yc) > $wf/2.0 - 0.23 + 1e-6} { error "row $row: strap track y=$y is outside the $wf um diffusion of $net's column at x=$cx" }
            }
            ll::hwire $net metal3 $y $a $b $ll::tw
            foreach c [dict get $r cols] {
                lassign $c cx cn
                if {$cn ne $net} continue
                ll::setbox [expr {$cx-0.1}] [expr {$y-0.1}] [expr {$cx+0.1}] [expr {$y+0.1}]
                paint via2
            }
            lappend straps [list $net $y $a $b]
        }
    }
    dict set ll::rows($row) straps $straps
    return $straps
}
# ll::land NET X Y -- via3 from NET's metal3 at (X,Y) to the metal4 above (the metal3 must be there)
proc ll::land {net x y} {
    if {![ll::occ_has metal3 $net [expr {$x-0.145}] [expr {$y-0.105}] [expr {$x+0.145}] [expr {$y+0.105}]]} {
        error "land: no metal3 of net $net under a via3 at ($x,$y)"
    }
    ll::via $net 3 $x $y
}
# ll::row_lands ROW NET X -- the y of every metal3 of NET in ROW (straps, gate bars) that covers x=X
proc ll::row_lands {row net x} {
    set ys {}
    set r $ll::rows($row)
    foreach s [dict get $r straps] { lassign $s n y a b; if {$n eq $net && $x-0.145 >= $a-1e-6 && $x+0.145 <= $b+1e-6} { lappend ys $y } }
    foreach s [dict get $r bars] { lassign $s side n a b yp; if {$n eq $net && $x-0.145 >= $a-1e-6 && $x+0.145 <= $b+1e-6} { lappend ys $yp } }
    return $ys
}
# ll::trunk NET X YS ?W? -- metal4 trunk at x=X spanning the landings YS (each gets a via3 on NET's
# metal3); returns {y1 y2}
proc ll::trunk {net x ys {w 0.3}} {
    if {![llength $ys]} { error "trunk $net at x=$x: nothing to land on" }
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    ll::vwire $net metal4 $x [expr {$y1-0.15}] [expr {$y2+0.15}] $w
    foreach y $ys { ll::land $net $x $y }
    return [list $y1 $y2]
}

# ll::plane NET LAYER X1 Y1 X2 Y2 ?HMAX? ?HOLES? ?LPITCH? -- a supply plane as horizontal straps at most
# HMAX tall (1 um apart) joined across the gaps by 2 um links at both ends and about every LPITCH um
# between: no solid part wider than 30 um (Slt.c: slits needed above). HOLES: rectangles {x1 y1 x2 y2}
# left free (e.g. caps' plates and terminals, already grown by their clearance). Every inner edge (strap,
# gap, link, hole grown outward) lies on a 1 um grid from (X1,Y1), and a hole within 1 um of the plane's
# edge reaches past it, so no piece is thinner than 1 um and pieces touch or stay >= 1 um apart.
proc ll::plane {net layer x1 y1 x2 y2 {hmax 25.0} {holes {}} {lpitch 10.0}} {
    set gh {}
    foreach hole $holes {
        lassign $hole a b c d
        set a [expr {$x1 + floor($a - $x1 + 1e-6)}]; set b [expr {$y1 + floor($b - $y1 + 1e-6)}]
        set c [expr {$x1 + ceil($c - $x1 - 1e-6)}]; set d [expr {$y1 + ceil($d - $y1 - 1e-6)}]
        if {$a < $x1 + 1.0} { set a [expr {$x1 - 1.0}] }
        if {$b < $y1 + 1.0} { set b [expr {$y1 - 1.0}] }
        if {$c > $x2 - 1.0} { set c [expr {$x2 + 1.0}] }
        if {$d > $y2 - 1.0} { set d [expr {$y2 + 1.0}] }
        lappend gh [list $a $b $c $d]
    }
    set n [expr {int(ceil(($y2-$y1+1.0)/($hmax+1.0)))}]
    set h [expr {floor(($y2-$y1-($n-1)*1.0)/$n)}]
    set parts {}
    set m [expr {max(1, int(floor(($x2-$x1-2.0)/$lpitch)))}]
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$y1 + $i*($h+1.0)}]
        set t [expr {$i == $n-1 ? $y2 : $a+$h}]
        lappend parts [list $x1 $a $x2 $t]
        if {$i == $n-1} break
        # links across the gap above this strap
        for {set k 0} {$k <= $m} {incr k} {
            set lx [expr {$x1 + floor($k*($x2-$x1-2.0)/$m + 1e-6)}]
            lappend parts [list $lx $t [expr {$lx+2.0}] [expr {$t+1.0}]]
        }
    }
    foreach hole $gh {
        set next {}
        foreach r $parts { lappend next {*}[ll::rect_sub $r $hole] }
        set parts $next
    }
    foreach r $parts {
        lassign $r a b c d
        if {$c - $a < 0.999 || $d - $b < 0.999} { error "ll::plane: a piece {$r} of $net's plane is thinner than 1 um" }
        ll::np $layer $net $a $b $c $d
    }
}
# ll::rect_sub R H -- rectangle R minus rectangle H: a list of up to four rectangles (below, above,
# left, right of H)
proc ll::rect_sub {r hole} {
    lassign $r x1 y1 x2 y2; lassign $hole a b c d
    if {$a >= $x2 || $c <= $x1 || $b >= $y2 || $d <= $y1} { return [list $r] }
    set out {}
    if {$b > $y1} { lappend out [list $x1 $y1 $x2 $b] }
    if {$d < $y2} { lappend out [list $x1 $d $x2 $y2] }
    set yb [expr {max($y1,$b)}]; set yt [expr {min($y2,$d)}]
    if {$a > $x1} { lappend out [list $x1 $yb $a $yt] }
    if {$c < $x2} { lappend out [list $c $yb $x2 $yt] }
    return $out
}
# ---- taps and rings -------------------------------------------------------------------------------------
# ll::tap_rect TYPE NET X1 Y1 X2 Y2 -- a tap strip (ptap: psd/psc; ntap: nsd/nsc) with metal1 over it;
# the contact area is the strip shrunk by 0.07 (diffusion enclosure), metal1 the strip shrunk by 0.02
proc ll::tap_rect {type net x1 y1 x2 y2} {
    lassign [expr {$type eq "ptap" ? {psd psc} : {nsd nsc}}] d c
    ll::rect $d $x1 $y1 $x2 $y2
    ll::rect $c [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    ll::np metal1 $net [expr {$x1+0.02}] [expr {$y1+0.02}] [expr {$x2-0.02}] [expr {$y2-0.02}]
}
# ll::tap_ring TYPE NET X1 Y1 X2 Y2 ?W? -- closed tap ring of width W whose OUTER edge is the rectangle
proc ll::tap_ring {type net x1 y1 x2 y2 {w 0.64}} {
    set parts [list [list $x1 $y1 $x2 [expr {$y1+$w}]] [list $x1 [expr {$y2-$w}] $x2 $y2] \
                    [list $x1 $y1 [expr {$x1+$w}] $y2] [list [expr {$x2-$w}] $y1 $x2 $y2]]
    # draw the sides without overlapping contact areas at the corners twice (Magic merges them anyway)
    foreach p $parts { ll::tap_rect $type $net {*}$p }
}
