# ota_layout.tcl -- Magic Tcl layout of the stage-1 OTA (ota/ota.spice), drawn from the
# kit's device generators with flow/layout_lib.tcl.
# Run in a fresh run folder (the Makefile's `layout` target does):
#   OUT_GDS=ota.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ota_layout.tcl
# Env: OUT_GDS (default ota.gds); OTA_FAULT (planted faults for CI, on a copy):
#   m3space -> the e2 track widened to 0.235 um from cms: M3.e (wide lines, 0.24) just past (DRC must fail)
#   open    -> the x1 track cut in the middle (LVS must fail)
#   swap_in  -> the INP and INN pin labels on each other's tracks (LVS must fail: pin swap)
#   swap_out -> the OUTP and OUTN pin labels on each other's tracks (LVS must fail: pin swap)
#   short    -> a 0.2 um metal3 strip bridges the adjacent x1 and tail tracks (LVS must fail: short)
#
# Floorplan: two device rows around one horizontal routing channel.
#   top row   : caps (Cc, Cb, Cs) left | PMOS (bias, second-stage loads, CMFB loads, pair, tail) | caps right
#   bottom row: NMOS (bias, CMFB pair, second stage, loads, cross pair) | rppd array (Rz, Rb, Rs, divider)
#   VDD rail (metal3) above the top row, VSS rail (metal3) below the bottom row.
# Routing: each device terminal gets a metal3 strap inside the device; a metal4 drop runs from
# the strap to the net's metal3 track in the channel (or to a rail). Drops are placed by a small
# occupancy search so that no two metal4 drops of different nets come closer than 0.6 um.
# Pins (label over the whole shape): VDD VSS rails, INP INN OUTP OUTN IBIAS tracks.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. flow layout_lib.tcl]
set out_gds [expr {[info exists env(OUT_GDS)] ? $env(OUT_GDS) : "ota.gds"}]
set fault [expr {[info exists env(OTA_FAULT)] ? $env(OTA_FAULT) : ""}]
if {$fault ni {"" m3space open swap_in swap_out short}} { puts "ota_layout: unknown OTA_FAULT '$fault'"; exit 2 }

if {[catch {
ll::start ota

# ---------------------------------------------------------------- placement
set GAP 3.5        ;# space between device bounding boxes in a row
set CH_PITCH 0.9   ;# metal3 track pitch in the channel
set CH_W 0.4       ;# metal3 track width
# channel nets, bottom to top
set chnets {VSS IBIAS et e1 e2 cms vcmr g3 z1 x1 tail INP INN x2 z2 vbp OUTP OUTN VDD}
set i 0
foreach n $chnets { set track($n) [expr {1.0 + $i*$CH_PITCH}]; incr i }
set ch_top [expr {1.0 + $i*$CH_PITCH + 0.5}]
set y_top_base [expr {$ch_top + 3.0}]   ;# bottom edge of the top row
set y_bot_base -3.0                     ;# top edge of the bottom row

# put NAME DEV PARAMS XLEFT SIDE -> right edge; SIDE above: bottom edge on y_top_base,
# below: top edge on y_bot_base.
proc put {name dev params xleft side} {
    global y_top_base y_bot_base
    set top [cellname list self]
    set c [magic::gencell_makecell sg13g2::$dev {*}$params]
    if {$c eq ""} { error "generator sg13g2::$dev failed for {$params}" }
    load $top -silent; select top cell; edit
    lassign [ll::cell_bbox $c] x1 y1 x2 y2
    set ox [expr {round(($xleft - $x1)*100)/100.0}]
    if {$side eq "above"} { set oy [expr {round(($y_top_base - $y1)*100)/100.0}] } \
    else { set oy [expr {round(($y_bot_base - $y2)*100)/100.0}] }
    box values 0 0 0 0
    getcell $c child 0 0 parent [ll::um $ox] [ll::um $oy]
    identify $name
    set ll::inst($name) [list $c $ox $oy]
    select clear
    return [expr {$ox + $x2}]
}

set mos_p {m 1 guard 1 conn_gates 0}
# top row, left to right: {name device w_per_finger l nf} or {name cap_cmim side}
set toprow {
    {CC1 cap 22} {CB1 cap 11.5} {CS1 cap 8}
    {MB3 p 15 1 2} {M8P p 15 1 14} {M7P p 7.5 0.5 6} {M11 p 7.5 0.5 1}
    {M1 p 15 0.3 12} {M0 p 15 1 24} {M2 p 15 0.3 12}
    {M12 p 7.5 0.5 1} {M7N p 7.5 0.5 6} {M8N p 15 1 14}
    {CS2 cap 8} {CB2 cap 11.5} {CC2 cap 22}
}
set botrow {
    {MB1 n 5 1 2} {MB2 n 5 1 2} {M13 n 5 1 4} {M9 n 5 0.5 2} {M10 n 5 0.5 2}
    {M6P n 8 0.5 8} {M3 n 8 0.5 4} {M5A n 2 1 1} {M5B n 2 1 1} {M4 n 8 0.5 4} {M6N n 8 0.5 8}
}
set x 0.0
set gaps_top {}
foreach d $toprow {
    lassign $d nm t a b c
    if {$t eq "cap"} {
        set xr [put $nm cap_cmim [list w $a l $a] $x above]
    } else {
        set xr [put $nm sg13_lv_pmos [concat [list w $a l $b nf $c] $mos_p] $x above]
    }
    lappend gaps_top [expr {$xr + $GAP/2.0}]
    set x [expr {$xr + $GAP}]
}
set x_right $xr
set x 0.0
set gaps_bot {}
foreach d $botrow {
    lassign $d nm t a b c
    set xr [put $nm sg13_lv_nmos [concat [list w $a l $b nf $c] $mos_p] $x below]
    lappend gaps_bot [expr {$xr + $GAP/2.0}]
    set x [expr {$xr + $GAP}]
}
# rppd array: Rz (w=1, l=3) then the chains of 28.8 um units (w=0.5)
set rpitch 2.0
set x [expr {$x + 1.0}]
set resistors {}
foreach nm {RZ1 RZ2} {
    put $nm rppd {w 1 l 3 m 1 guard 0} $x below
    lappend resistors $nm
    set x [expr {$x + 3.0}]
}
foreach nm {RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RD1 RD2 RD3 RD4} {
    put $nm rppd {w 0.5 l 28.8 m 1 guard 0} $x below
    lappend resistors $nm
    set x [expr {$x + $rpitch}]
}
set x_right [expr {max($x_right, $x)}]
foreach r $resistors { ll::rppd_fix $r }

# ---------------------------------------------------------------- terminals
# Each terminal: {net x1 x2 y dir} -- a metal3 point/strap spanning x1..x2 at y; the metal4 drop
# goes to the net's track (dir ch) or rail (dir up: VDD rail, dn: VSS rail).
set terms {}
proc addterm {net x1 x2 y {lev 3}} { lappend ::terms [list $net $x1 $x2 $y $lev] }
# metal3 shapes already drawn, with their nets: {x1 y1 x2 y2 net}
set m3obs {}
proc m3rect {net x1 y1 x2 y2} { ll::rect metal3 $x1 $y1 $x2 $y2; lappend ::m3obs [list $x1 $y1 $x2 $y2 $net] }

# MOS source/drain strap: join the columns whose label starts with CLS (D or S) on metal3 at y.
proc mos_strap {name cls y net {extl 0.3} {extr 0.3}} {
    set t [ll::terminals $name]
    set xs {}
    dict for {k v} $t {
        if {[regexp "^${cls}\[0-9\]*\$" $k]} { lappend xs [lindex [ll::center [dict get $v m2]] 0] }
    }
    if {![llength $xs]} { error "$name has no $cls columns" }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - $extl}]; set x2 [expr {[lindex $xs end] + $extr}]
    m3rect $net $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    foreach xc $xs { ll::via_stack 2 3 $xc $y 0 }
    addterm $net [expr {$x1+0.15}] [expr {$x2-0.15}] $y
}
# MOS gate: the generator (conn_gates 0; its own gate strap fails M2.b against the S/D stubs)
# leaves one metal1/metal2 contact pad per finger above the device: a metal3 strap ties them,
# one via2 on each pad.
proc mos_gate {name net} {
    set t [ll::terminals $name]
    lassign $ll::inst($name) c ox oy
    set groups [dict create]
    dict for {k v} $t {
        if {[regexp {^G[0-9_]*$} $k]} {
            set pd [dict get $v m2]
            # pads above the device origin and pads below it are strapped separately
            dict lappend groups [expr {[lindex $pd 1] > $oy ? "top" : "bot"}] $pd
        }
    }
    if {![dict size $groups]} { error "$name has no gate pads" }
    dict for {side pads} $groups {
        lassign [ll::bbox_of $pads] x1 y1 x2 y2
        set y [expr {($y1+$y2)/2.0}]
        # a single-finger gate strap reaches 2 um into the gap right of the device: room to drop
        if {[llength $pads] == 1} { set x2 [expr {$x2+2.0}] }
        m3rect $net $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
        foreach pd $pads {
            lassign $pd a b cc d
            # grow each pad away from the S/D stubs to the metal2 minimum area (M2.d)
            set grow [expr {0.17/($cc-$a)}]
            if {$side eq "top"} { ll::rect metal2 $a $b $cc [expr {max($d, $b + $grow)}] } \
            else { ll::rect metal2 $a [expr {min($b, $d - $grow)}] $cc $d }
            ll::via_stack 2 3 [expr {($a+$cc)/2.0}] $y 0
        }
        addterm $net [expr {$x1+0.15}] [expr {$x2-0.15}] $y
    }
    # unlabelled gate contacts on the other side (generator, short L): their metal2 pads are
    # below the minimum area (M2.d); grow them away from the stubs. They are tied by the poly.
    set d [ll::read_cell $c]
    set m2 [concat [ll::level_rects $d 2]]
    foreach pd [dict get $groups [lindex [dict keys $groups] 0]] {
        lassign $pd a b cc dd
        set mb [expr {2*$oy - $dd}]; set mt [expr {2*$oy - $b}]
        set hit 0
        foreach r $m2 {
            lassign $r ra rb rc rd
            set ra [expr {$ra+$ox}]; set rc [expr {$rc+$ox}]; set rb [expr {$rb+$oy}]; set rd [expr {$rd+$oy}]
            if {$ra < $cc - 0.01 && $rc > $a + 0.01 && $rb < $mt - 0.01 && $rd > $mb + 0.01} { set hit 1; break }
        }
        if {$hit} {
            set grow [expr {0.17/($cc-$a)}]
            if {$mb > $oy} { ll::rect metal2 $a $mb $cc [expr {max($mt, $mb + $grow)}] } \
            else { ll::rect metal2 $a [expr {min($mb, $mt - $grow)}] $cc $mt }
        }
    }
}

# guard ring to its rail: via stack on the ring's corner part of the edge facing the rail.
proc ring_to_rail {name side raily} {
    lassign [ll::term $name B 1] x1 y1 x2 y2
    set x [expr {$x1 + 0.2}]
    set y [expr {$side eq "up" ? $y2 - 0.08 : $y1 + 0.08}]
    ll::via_stack 1 3 $x $y 0.5
    ll::wire metal3 0.3 $x $y $x $raily
    lappend ::m3obs [list [expr {$x-0.15}] [expr {min($y,$raily)-0.15}] [expr {$x+0.15}] [expr {max($y,$raily)+0.15}] [expr {$side eq "up" ? "VDD" : "VSS"}]]
}
# MOS: D, G, S nets; PMOS source to VDD (up), NMOS source to VSS (dn)
proc mos {name d g s} {
    lassign $ll::inst($name) c ox oy
    set t [ll::terminals $name]
    set dk [lindex [lsearch -all -inline -regexp [dict keys $t] {^D[0-9]*$}] 0]
    lassign [dict get $t $dk m2] a b cc dd
    set h [expr {($dd-$b)/2.0}]
    set yc [expr {($b+$dd)/2.0}]
    set q [expr {min($h/2.0, $h-0.35)}]
    # drain strap nearer the channel, source strap nearer the rail
    if {$oy > 0} { set yd [expr {$yc-$q}]; set ys [expr {$yc+$q}] } else { set yd [expr {$yc+$q}]; set ys [expr {$yc-$q}] }
    if {[llength [lsearch -all -regexp [dict keys $t] {^[DS][0-9]*$}]] == 2} {
        # single finger: reach into the gaps beside the device for room to drop
        mos_strap $name D $yd $d 2.2 0.3
        mos_strap $name S $ys $s 0.3 2.2
    } else {
        mos_strap $name D $yd $d
        mos_strap $name S $ys $s
    }
    mos_gate $name $g
}
# rppd head to a net: via2 on the head pad; a metal3 jog of JOG um to the right for the drop.
proc rhead {name head net {jog 0}} {
    lassign [ll::center [ll::term $name $head 2]] x y
    ll::via_stack 2 3 $x $y 0
    m3rect $net [expr {$x-0.2}] [expr {$y-0.25}] [expr {$x+0.2}] [expr {$y+0.25}]
    if {$jog != 0} {
        m3rect $net $x [expr {$y-0.2}] [expr {$x+$jog}] [expr {$y+0.2}]
        addterm $net [expr {$x+$jog-0.1}] [expr {$x+$jog-0.1}] $y
    } else {
        addterm $net $x $x $y
    }
}
# metal2 bridge between two rppd heads (snake of a chain)
proc rbridge {r1 h1 r2 h2} {
    lassign [ll::center [ll::term $r1 $h1 2]] xa ya
    lassign [ll::center [ll::term $r2 $h2 2]] xb yb
    ll::wire metal2 0.36 $xa $ya $xb $yb
}
# cap_cmim: bottom plate (metal5, MINUS) via4 near its lower edge; top plate (TopMetal1, PLUS)
# strapped down past the plate to a TopVia1 + via4 stack below the cap.
set m4obs {}
proc cap {name plus minus} {
    # C2: the metal5 bottom plate, 0.6 um beyond the MIM on each side (MIM edge at y1 + 0.6).
    lassign [ll::term $name C2 5] x1 y1 x2 y2
    # MINUS: via4 wholly outside the MIM, 0.9 um below its edge (Magic MIM.i: via4 >= 0.81 um from
    # MIM), on a metal5 tab hanging from the plate. (A via4 straddling the MIM edge passes KLayout.)
    set xm [expr {$x1 + 1.2}]; set ym [expr {$y1 - 0.4}]
    ll::rect metal5 [expr {$xm-0.3}] [expr {$ym-0.3}] [expr {$xm+0.3}] [expr {$y1+0.1}]
    ll::via_stack 4 5 $xm $ym 0
    addterm $minus $xm $xm $ym 4
    # PLUS: no TopMetal1 leaves the plate (Magic flags any metal6 within 0.6 um of the MIM, same net
    # or not: MIM.e). TopVia2 on the top plate, a TopMetal2 strap (2 um) down past the cap, TopVia2 to
    # a TopMetal1 pad 1.75 um clear of the top plate (TM1.b 1.64), TopVia1 + metal5 + via4 below it.
    set xp [expr {$x2 - 2.0}]; set yt [expr {$y1 + 2.0}]; set yq [expr {$y1 - 1.9}]; set yp [expr {$y1 - 3.4}]
    foreach yv [list $yt $yq] {
        ll::setbox [expr {$xp-0.95}] [expr {$yv-0.95}] [expr {$xp+0.95}] [expr {$yv+0.95}]
        paint via6
    }
    ll::rect metal7 [expr {$xp-1.0}] [expr {$yq-1.0}] [expr {$xp+1.0}] [expr {$yt+1.0}]
    ll::rect metal6 [expr {$xp-0.82}] [expr {$yp-0.82}] [expr {$xp+0.82}] [expr {$yq}]
    ll::via_stack 5 6 $xp $yp 0
    ll::rect metal5 [expr {$xp-0.5}] [expr {$yp-0.5}] [expr {$xp+0.5}] [expr {$yp+0.5}]
    ll::via_stack 4 5 $xp $yp 0
    addterm $plus $xp $xp $yp 4
}

# ---- device connections (ota/ota.spice)
mos MB3 vbp vbp VDD
mos M8P OUTP vbp VDD
mos M7P OUTP e2 VDD
mos M11 e1 e1 VDD
mos M1 x1 INP tail
mos M0 tail vbp VDD
mos M2 x2 INN tail
mos M12 e2 e2 VDD
mos M7N OUTN e2 VDD
mos M8N OUTN vbp VDD
mos MB1 IBIAS IBIAS VSS
mos MB2 vbp IBIAS VSS
mos M13 et IBIAS VSS
mos M9 e1 cms et
mos M10 e2 vcmr et
mos M6P OUTP x1 VSS
mos M3 x1 g3 VSS
mos M5A x1 x2 VSS
mos M5B x2 x1 VSS
mos M4 x2 g3 VSS
mos M6N OUTN x2 VSS
cap CC1 z1 OUTP
cap CC2 z2 OUTN
cap CB1 x1 g3
cap CB2 x2 g3
cap CS1 cms OUTP
cap CS2 cms OUTN
# resistors: Rz top head x1/x2, bottom head z1/z2 (jog to the gap for its drop)
rhead RZ1 R1 x1
rhead RZ1 R2 z1 1.3
rhead RZ2 R1 x2
rhead RZ2 R2 z2 1.3
# chains: snake with bridges; ends on the top heads (channel side)
proc chain {rs a b} {
    lassign $rs r1 r2 r3 r4
    rbridge $r1 R2 $r2 R2
    rbridge $r2 R1 $r3 R1
    rbridge $r3 R2 $r4 R2
    rhead $r1 R1 $a
    rhead $r4 R1 $b
}
chain {RB1 RB2 RB3 RB4} x1 g3
chain {RB5 RB6 RB7 RB8} x2 g3
chain {RS1 RS2 RS3 RS4} OUTP cms
chain {RS5 RS6 RS7 RS8} OUTN cms
chain {RD1 RD2 RD3 RD4} VDD VSS
# the divider's middle node: RD2 R1 (vcmr) is bridged to RD3 R1 by the chain; tap it
rhead RD2 R1 vcmr 0

# ---------------------------------------------------------------- rails
set top_max -1e9; set bot_min 1e9
foreach n [array names ll::inst] {
    lassign [ll::inst_bbox $n] a b c d
    set top_max [expr {max($top_max, $d)}]; set bot_min [expr {min($bot_min, $b)}]
}
set y_vdd [expr {$top_max + 2.0}]
set y_vss [expr {$bot_min - 2.0}]
set rail_x1 -1.0; set rail_x2 [expr {$x_right + 1.0}]
ll::rect metal3 $rail_x1 [expr {$y_vdd-1.0}] $rail_x2 [expr {$y_vdd+1.0}]
ll::rect metal3 $rail_x1 [expr {$y_vss-1.0}] $rail_x2 [expr {$y_vss+1.0}]
foreach d $toprow { lassign $d nm t; if {$t eq "p"} { ring_to_rail $nm up $y_vdd } }
foreach d $botrow { lassign $d nm t; ring_to_rail $nm dn $y_vss }

# ---------------------------------------------------------------- drops and tracks
# target y of a terminal: rail for VDD/VSS sources in the rows, else its track
proc target {net y} {
    global track y_vdd y_vss ch_top
    if {$net eq "VDD" && $y > $ch_top} { return $y_vdd }
    if {$net eq "VSS" && $y < 0} { return $y_vss }
    if {![info exists track($net)]} { error "net $net has no track" }
    return $track($net)
}
# occupancy search for a metal4 drop x in [x1,x2] (nearest the middle)
proc free_x {x1 x2 ylo yhi {net ""}} {
    global m4obs
    set mid [expr {($x1+$x2)/2.0}]
    set cands [list $mid]
    for {set k 1} {$k < 400} {incr k} {
        foreach s {-1 1} {
            set xc [expr {$mid + $s*$k*0.05}]
            if {$xc >= $x1 - 1e-6 && $xc <= $x2 + 1e-6} { lappend cands $xc }
        }
    }
    foreach xc $cands {
        set ok 1
        foreach o $m4obs {
            lassign $o a b c d onet
            if {$onet eq $net && abs($xc - ($a+$c)/2.0) < 0.001} continue
            if {$xc + 0.45 > $a && $xc - 0.45 < $c && $yhi + 0.3 > $b && $ylo - 0.3 < $d} { set ok 0; break }
        }
        if {$ok} { return [expr {round($xc*200)/200.0}] }
    }
    return ""
}
# narrow terminals first
set order [lsort -command {apply {{a b} {
    set wa [expr {[lindex $a 2]-[lindex $a 1]}]; set wb [expr {[lindex $b 2]-[lindex $b 1]}]
    expr {$wa < $wb ? -1 : ($wa > $wb ? 1 : 0)}
}}} $terms]
# cap stacks are metal4 obstacles of their own net: record them first (as drops of zero length)
array set trk_x {}
foreach t $order {
    lassign $t net x1 x2 y lev
    set ty [target $net $y]
    set ylo [expr {min($y,$ty)}]; set yhi [expr {max($y,$ty)}]
    set xd [free_x $x1 $x2 $ylo $yhi $net]
    if {$xd eq "" && $lev == 3} {
        # no room above the strap: extend it on metal3 sideways (up to 4 um) to a free x
        for {set k 0.5} {$k <= 4.0 && $xd eq ""} {set k [expr {$k+0.5}]} {
            foreach {ea eb} [list [expr {$x1-$k}] [expr {$x1-$k+0.5}] [expr {$x2+$k-0.5}] [expr {$x2+$k}]] {
                set cand [free_x $ea $eb $ylo $yhi $net]
                if {$cand eq ""} continue
                set ra [expr {min($cand,$x1)-0.15}]; set rb [expr {max($cand,$x2)+0.15}]
                set clash 0
                foreach o $::m3obs {
                    lassign $o a b c d onet
                    if {$onet ne $net && $rb + 0.3 > $a && $ra - 0.3 < $c && $y + 0.15 + 0.3 > $b && $y - 0.15 - 0.3 < $d} { set clash 1; break }
                }
                if {!$clash} { m3rect $net $ra [expr {$y-0.15}] $rb [expr {$y+0.15}]; set xd $cand; break }
            }
        }
    }
    if {$xd eq ""} {
        foreach o $m4obs { lassign $o a b c d onet; if {$c > $x1-1 && $a < $x2+1} { puts "  obstacle $o" } }
        error "no room for the metal4 drop of $net at x $x1..$x2 y $y -> $ty"
    }
    if {$lev == 3} { ll::via_stack 3 4 $xd $y 0 }
    ll::via_stack 3 4 $xd $ty 0
    ll::wire metal4 0.3 $xd $y $xd $ty
    lappend m4obs [list [expr {$xd-0.15}] [expr {$ylo-0.15}] [expr {$xd+0.15}] [expr {$yhi+0.15}] $net]
    if {$ty != $y_vdd && $ty != $y_vss} { lappend trk_x($net) $xd }
}
# tie the VDD and VSS tracks to their rails through a free gap of each row
foreach {net rail gaps} [list VDD $y_vdd $gaps_top VSS $y_vss $gaps_bot] {
    set ty $track($net)
    set ylo [expr {min($ty,$rail)}]; set yhi [expr {max($ty,$rail)}]
    set xd ""
    foreach g $gaps {
        set xd [free_x [expr {$g-0.3}] [expr {$g+0.3}] $ylo $yhi $net]
        if {$xd ne ""} break
    }
    if {$xd eq ""} { error "no gap for the $net tie" }
    ll::via_stack 3 4 $xd $ty 0
    ll::via_stack 3 4 $xd $rail 0
    ll::wire metal4 0.3 $xd $ty $xd $rail
    lappend m4obs [list [expr {$xd-0.15}] [expr {$ylo-0.15}] [expr {$xd+0.15}] [expr {$yhi+0.15}] $net]
    lappend trk_x($net) $xd
}
# tracks: metal3 from the leftmost to the rightmost drop of the net
foreach net $chnets {
    if {![info exists trk_x($net)]} { error "net $net has no terminal" }
    set xs [lsort -real $trk_x($net)]
    set a [expr {[lindex $xs 0] - 0.3}]; set b [expr {[lindex $xs end] + 0.3}]
    set y $track($net)
    if {$fault eq "open" && $net eq "x1"} {
        # planted fault: cut the x1 track between its two leftmost drops
        set xm [expr {([lindex $xs 0] + [lindex $xs 1])/2.0}]
        ll::rect metal3 $a [expr {$y-$CH_W/2}] [expr {$xm-0.5}] [expr {$y+$CH_W/2}]
        ll::rect metal3 [expr {$xm+0.5}] [expr {$y-$CH_W/2}] $b [expr {$y+$CH_W/2}]
    } else {
        ll::rect metal3 $a [expr {$y-$CH_W/2}] $b [expr {$y+$CH_W/2}]
    }
    set trk_span($net) [list $a $b]
}
if {$fault eq "m3space"} {
    # planted fault (m3space = the wide-track space M3.e just past its rule): widen the e2 track
    # towards the cms track where both run (144 um), leaving 0.235 um of metal3 between two lines
    # wider than 0.39 um (M3.e 0.24 um: rule minus 5 nm). The kit's KLayout deck misses this shape
    # (wide beside wide); Magic's drc(full) flags it, so the two-deck DRC gate must fail.
    set a [expr {max([lindex $trk_span(e2) 0], [lindex $trk_span(cms) 0])}]
    set b [expr {min([lindex $trk_span(e2) 1], [lindex $trk_span(cms) 1])}]
    if {$b - $a < 2.0} { error "m3space fault: e2 and cms tracks run side by side for less than 2 um" }
    ll::rect metal3 $a $track(e2) $b [expr {$track(cms) - $CH_W/2 - 0.235}]
}

# ---------------------------------------------------------------- outer guard ring (ptap, VSS)
set gx1 [expr {$rail_x1 - 2.0}]; set gx2 [expr {$rail_x2 + 2.0}]
set gy1 [expr {$y_vss - 3.0}];   set gy2 [expr {$y_vdd + 3.0}]
set rw 0.6
foreach r [list [list $gx1 $gy1 $gx2 [expr {$gy1+$rw}]] [list $gx1 [expr {$gy2-$rw}] $gx2 $gy2] \
               [list $gx1 $gy1 [expr {$gx1+$rw}] $gy2] [list [expr {$gx2-$rw}] $gy1 $gx2 $gy2]] {
    lassign $r a b c d
    ll::rect psd $a $b $c $d
    ll::rect psc [expr {$a+0.12}] [expr {$b+0.12}] [expr {$c-0.12}] [expr {$d-0.12}]
    ll::rect metal1 [expr {$a+0.05}] [expr {$b+0.05}] [expr {$c-0.05}] [expr {$d-0.05}]
}
# ring to the VSS rail: metal1 straps up from the bottom side, via stacks onto the rail
foreach xr [list [expr {$rail_x1 + 1.0}] [expr {($rail_x1+$rail_x2)/2.0}] [expr {$rail_x2 - 1.0}]] {
    ll::wire metal1 0.5 $xr [expr {$gy1+0.3}] $xr $y_vss
    ll::via_stack 1 3 $xr $y_vss 0.5
}

# ---------------------------------------------------------------- pins
if {$fault eq "short"} {
    # planted fault: a minimum-width (0.2 um) metal3 strip between the adjacent x1 and tail tracks
    set xa [expr {max([lindex $trk_span(x1) 0], [lindex $trk_span(tail) 0])}]
    set xb [expr {min([lindex $trk_span(x1) 1], [lindex $trk_span(tail) 1])}]
    if {$xb - $xa < 0.2} { error "short fault: x1 and tail tracks do not overlap" }
    set xm [expr {round(($xa+$xb)*10)/20.0}]
    ll::rect metal3 [expr {$xm-0.1}] $track(x1) [expr {$xm+0.1}] $track(tail)
}
# planted faults swap_in / swap_out: a pin's label goes on the other pin's track (same port index)
set pin_trk [dict create INP INP INN INN OUTP OUTP OUTN OUTN IBIAS IBIAS]
if {$fault eq "swap_in"}  { dict set pin_trk INP INN; dict set pin_trk INN INP }
if {$fault eq "swap_out"} { dict set pin_trk OUTP OUTN; dict set pin_trk OUTN OUTP }
ll::pin VDD metal3 $rail_x1 [expr {$y_vdd-1.0}] $rail_x2 [expr {$y_vdd+1.0}] 1
ll::pin VSS metal3 $rail_x1 [expr {$y_vss-1.0}] $rail_x2 [expr {$y_vss+1.0}] 2
set idx 3
foreach p {INP INN OUTP OUTN IBIAS} {
    set t [dict get $pin_trk $p]
    lassign $trk_span($t) a b
    ll::pin $p metal3 $a [expr {$track($t)-$CH_W/2}] $b [expr {$track($t)+$CH_W/2}] $idx
    incr idx
}
# plain labels name the internal nets in extraction
foreach n {x1 x2 g3 z1 z2 tail vbp e1 e2 et cms vcmr} {
    lassign $trk_span($n) a b
    ll::setbox [expr {($a+$b)/2.0}] $track($n) [expr {($a+$b)/2.0}] $track($n)
    label $n c metal3
}

select top cell
puts "OTA_BBOX [ll::um $gx1] [ll::um $gy1] [ll::um $gx2] [ll::um $gy2]"
drc style drc(full)
drc check
drc catchup
puts "MAGIC_DRC ota: [drc list count total]"
gds write $out_gds
puts "WROTE $out_gds"
} err]} {
    puts "ota_layout.tcl ERROR: $err\n$::errorInfo"
    flush stdout
    exit 1
}
quit -noprompt
