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

# ll::erase_rect LAYER X1 Y1 X2 Y2 -- erase LAYER in a rectangle (used e.g. to break a wire on purpose).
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
