# ota_layout.tcl -- Magic Tcl layout of the stage-1 OTA (ota/ota.spice): a matched, mirror-symmetric
# analog layout drawn from the sizes in the netlist (every MOS w, l, ng; cap_cmim w, l; rppd w, l; the
# number of units of the class-AB bias strings RAP/RAN).
# Run in a fresh run folder (the Makefile's `layout` target does):
#   OUT_GDS=ota.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ota_layout.tcl
# Env: OUT_GDS (default ota.gds); OTA_SPICE (default ota/ota.spice next to this folder).
# The GDS holds the top cell's labels only (pins and net names): the generator labels inside the leaf
# cells are removed when it is written (flow/layout_lib.tcl ll::write_gds).
# The tests' planted layout faults are patches to a copy of this script (tests/faults/*.patch).
# A size it cannot draw stops it with the device and the value (exit 1): finger width w/ng off the
# 5 nm grid, below the kit minimum or 0.5 um, a PMOS finger above 10 um, an ng that does not split into
# the pattern of its row (input pair: common centroid over 2 rows of 2-finger units), a cap_cmim above
# 30 um on a side (its TopMetal1 plate would need slots, Slt.c: split it into units <= 30 um), twins of
# unequal size, bias strings RAP/RAN that are not equal chains of an even number of units, a dummy block
# in the netlist that differs from the dummies drawn (the expected block is written to dummies.spice in
# the run folder and printed).
#
# Floorplan (x = 0 is the mirror axis: P side left, N side right; top edge VDD, bottom edge VSS):
#
#  +------------------------------- outer ptap ring (VSS), closed --------------------------------+
#  | INP(M4) RST(M4) INN(M4)    VDD plane (metal5, pin strip on the top edge)                       |
#  |  RAP heads --- SW: g8p [SAB1] vbp2 [SAB2] g8n (gate RST); its g8p|g8n, vbp2 tracks --- RAN heads |
#  | +-strip L----+ : +--------------- NWell, ntap ring (VDD) ---------------+ : +-strip R----+ |
#  | | CAB1       | : | CB1  PM8: D M8P | MB6 | M8N D (g8p vbp2 g8n)     CB2 | : |       CAB2 | |
#  | | (x1/g8p)   | : |      PM : D M0 | MB3 MB5 | M0 D (gates vbp)          | : |            | |
#  | |  over      | : | P7L: D M11 M7P D [ring: IP1 D ABBA..AB D] D M7N M12 D P7R | : |  over    | |
#  | |  RAP1-n    | : | CN1 (x2/INP) --> [      IP2 D BAAB..BA D] <-- CN2 (x1/INN) | : |  RAN1-n  | |
#  | | CC1A       | : +-------------------------------------------------------+ : |       CC2A | |
#  | | (z1/OUTP)  | :   C1: e1, e2                                              : |            | |
#  | |--zone: RZ1 | : +-------------------- ptap ring (VSS) -------------------+ : |  zone: RZ2 | |
#  | | CC1B   RD1 | : | N6 : D M6P | M3 M4 .. MB7 .. M3 M4 | M6N D             | : | RD4   CC2B | |
#  | |  over  RD2 | : | CS1  NL2: D M3B | MR (RST) | M4B D                 CS2 | : | RD3   over | |
#  | |  RB1-4     | : | NB   NL : D M3B | MB4 | M4B D                      EA  | : |      RB5-8 | |
#  | |  RS1-4     | : |   C2: et                                              | : |      RS5-8 | |
#  | +------------+ : +-------------------------------------------------------+ : +------------+ |
#  | IBIAS(M3)  C3: vcmr, IBIAS, g3, VDD, cms across; OUTP|OUTN, x1|x2 to the strips and lanes       |
#  |            OUTP(M4)                   VSS strap (metal5) + pin                 OUTN(M4)        |
#  +-----------------------------------------------------------------------------------------------+
#  ":" lanes between the core and the strips (metal4 down to C3): CB's bottom plate (g3), CS's OUTP and
#  cms; CB's top plate joins CAB's (x1) by TopMetal2; x1 runs down each strip's inner edge from CAB's top
#  plate to C3 with RZ on it in the Miller caps' terminal zone (z1 to both units' top plates, their
#  bottom plates OUTP on down to C3); RD1 RD2 (RD4 RD3) are the divider's units on the strip's outer edge.
#
# Matching: the input pair is a 2-D common centroid (rows ABBA.../BAAB..., 2-finger units sharing
# their drain, units sharing the source tail) with a dummy finger at each row end in its own closed
# ntap guard ring; the vbp mirror (M0 MB3 MB5 M0) shares its diffusion and source straps, so MB3, M0 and
# MB5 see one VDD; the vbp2 mirror likewise (MB6 between M8P and M8N, one diffusion); the loads M3/M4
# are mirrored 2-finger units around MB7 (which copies their current density), placed to balance their
# position numbers: not a common centroid (MB7 between the halves leaves their centroids ~0.22 um apart
# in x, DESIGN.md "Layout"; the layout check holds the input pair's centroid only);
# second stage, loads and CMFB loads are mirrored pairs with dummies at the row ends; every twin net
# (x1/x2, z1/z2, OUTP/OUTN, INP/INN, g8p/g8n) is routed as a mirror image, the crossing neutralisation
# caps CN1 (x2-INP) and CN2 (x1-INN) sit beside the input pair's ring and take their nets straight off
# its straps and gate bars (mirror images). Dummies share the end column of their row (same diffusion);
# gate and outer column on the supply. Supplies: metal5 planes over each region (holes around the
# caps), via3+via4 stacks on every supply strap (1.2 um pitch) and via1..via4 stacks on the tap rings.
# The strips' caps lie over their resistors (poly under MIM): CAB and CC1A over the bias string RAP,
# CC1B over RB and RS, the Miller caps' outer edge over the divider's two units.
# Routing: flow/layout_lib.tcl (ll::np records every metal1..metal5 shape with its net; a shape that
# comes within the space rule of another net stops the script naming both).
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. flow layout_lib.tcl]
set out_gds [expr {[info exists env(OUT_GDS)] && $env(OUT_GDS) ne "" ? $env(OUT_GDS) : "ota.gds"}]
set spice [expr {[info exists env(OTA_SPICE)] && $env(OTA_SPICE) ne "" ? $env(OTA_SPICE) : [file join $here .. ota.spice]}]
if {[catch {
# ---------------------------------------------------------------- 1. the netlist and its sizes
proc fail {msg} { error "ota_layout: $msg" }
set nl [ll::read_subckt $spice ota]
set pins [dict get $nl .pins]; dict unset nl .pins
if {$pins ne {VDD VSS INP INN OUTP OUTN IBIAS RST}} { fail "$spice: .subckt ota pins are '$pins', expected 'VDD VSS INP INN OUTP OUTN IBIAS RST'" }
# the connections this floorplan is drawn for (ota/ota.spice): d g s b | plus minus | a b body
set topo {
  MB1 {n IBIAS IBIAS VSS VSS}  MB2 {n vbp IBIAS VSS VSS}  MB3 {p vbp vbp VDD VDD}  MB5 {p nb vbp VDD VDD}
  MB4 {n nb nb VSS VSS}        MB7 {n vbp2 g3 VSS VSS}    MB6 {p vbp2 vbp2 VDD VDD}
  M0 {p tail vbp VDD VDD}      M1 {p x1 INP tail VDD}     M2 {p x2 INN tail VDD}
  M3B {n x1 nb VSS VSS}        M4B {n x2 nb VSS VSS}      M3 {n x1 g3 VSS VSS}     M4 {n x2 g3 VSS VSS}
  MR {n x1 RST x2 VSS}
  M6P {n OUTP x1 VSS VSS}      M6N {n OUTN x2 VSS VSS}    M8P {p OUTP g8p VDD VDD} M8N {p OUTN g8n VDD VDD}
  M7P {p OUTP e2 VDD VDD}      M7N {p OUTN e2 VDD VDD}    SAB1 {n g8p RST vbp2 VSS} SAB2 {n g8n RST vbp2 VSS}
  M13 {n et IBIAS VSS VSS}     M9 {n e1 cms et VSS}       M10 {n e2 vcmr et VSS}
  M11 {p e1 e1 VDD VDD}        M12 {p e2 e2 VDD VDD}
  CB1 {c x1 g3} CB2 {c x2 g3} CN1 {c x2 INP} CN2 {c x1 INN} CAB1 {c x1 g8p} CAB2 {c x2 g8n}
  CC1A {c z1 OUTP} CC1B {c z1 OUTP} CC2A {c z2 OUTN} CC2B {c z2 OUTN} CS1 {c cms OUTP} CS2 {c cms OUTN}
  RB1 {r x1 b1 VSS} RB2 {r b1 b2 VSS} RB3 {r b2 b3 VSS} RB4 {r b3 g3 VSS}
  RB5 {r x2 b5 VSS} RB6 {r b5 b6 VSS} RB7 {r b6 b7 VSS} RB8 {r b7 g3 VSS}
  RZ1 {r x1 z1 VSS} RZ2 {r x2 z2 VSS}
  RS1 {r OUTP s1 VSS} RS2 {r s1 s2 VSS} RS3 {r s2 s3 VSS} RS4 {r s3 cms VSS}
  RS5 {r OUTN s5 VSS} RS6 {r s5 s6 VSS} RS7 {r s6 s7 VSS} RS8 {r s7 cms VSS}
  RD1 {r VDD d1 VSS} RD2 {r d1 vcmr VSS} RD3 {r vcmr d3 VSS} RD4 {r d3 VSS VSS}
}
# class-AB bias strings: XRAP1..XRAPn from vbp2 to g8p (nodes rap1..rap<n-1>), XRAN1..XRANn to g8n
set nab 0
while {[dict exists $nl RAP[expr {$nab+1}]]} { incr nab }
set nabn 0
while {[dict exists $nl RAN[expr {$nabn+1}]]} { incr nabn }
if {$nab == 0} { fail "$spice: no bias string XRAP1.. (vbp2 to g8p) found" }
if {$nab != $nabn} { fail "$spice: the bias strings differ in length: $nab units XRAP1..XRAP$nab, $nabn units XRAN1..XRAN$nabn (twins)" }
if {$nab % 2} { fail "$spice: the bias strings have $nab units: this layout draws an even number (a serpentine with both ends at the top)" }
foreach {s top end} {P p g8p N n g8n} {
    for {set k 1} {$k <= $nab} {incr k} {
        set a [expr {$k == 1 ? "vbp2" : "ra$top[expr {$k-1}]"}]
        set b [expr {$k == $nab ? $end : "ra$top$k"}]
        dict set topo RA$s$k [list r $a $b VSS]
    }
}
set models {n sg13_lv_nmos p sg13_lv_pmos c cap_cmim r rppd}
proc onGrid {v} { expr {abs($v*200.0 - round($v*200.0)) < 1e-6} }
# size of every device from the netlist, checked against what this layout can draw
array set cap {}; array set res {}
dict for {name info} $topo {
    if {![dict exists $nl $name]} { fail "$spice: device X$name is missing (this layout draws [join [dict keys $topo] { }])" }
    set d [dict get $nl $name]
    set kind [lindex $info 0]
    set want [dict get $models $kind]
    if {[dict get $d model] ne $want} { fail "$spice: X$name is '[dict get $d model]', expected $want" }
    if {[dict get $d nodes] ne [lrange $info 1 end]} { fail "$spice: X$name connects '[dict get $d nodes]', this layout draws '[lrange $info 1 end]'" }
    set par [dict get $d params]
    foreach k [expr {$kind in {n p} ? {w l ng m} : {w l m}}] {
        if {![dict exists $par $k]} { fail "$spice: X$name has no $k" }
    }
    if {[dict get $par m] ne "1"} { fail "$spice: X$name m=[dict get $par m]: only m=1 is drawn (put the fingers in ng, the units in devices of their own)" }
    set w [ll::spice_um [dict get $par w]]; set l [ll::spice_um [dict get $par l]]
    if {$w eq "" || $l eq ""} { fail "$spice: X$name w=[dict get $par w] l=[dict get $par l] is not a plain number" }
    if {![onGrid $l]} { fail "$spice: X$name l=$l um is not on the 0.005 um grid" }
    if {$kind in {n p}} {
        set ng [dict get $par ng]
        if {![string is integer -strict $ng] || $ng < 1} { fail "$spice: X$name ng=$ng is not a positive integer" }
        set wf [expr {$w/$ng}]
        if {![onGrid $wf]} { fail "$spice: X$name w/ng = $w/$ng = [format %.5g $wf] um per finger is not a multiple of the 0.005 um grid" }
        set wf [ll::snap $wf]
        if {$wf < 0.15} { fail "$spice: X$name finger width w/ng = $wf um is below the kit minimum 0.15 um" }
        if {$wf < 0.5} { fail "$spice: X$name finger width w/ng = $wf um is below 0.5 um, the narrowest finger this layout draws (contact column with via1)" }
        if {$kind eq "p" && $wf > 10.0} { fail "$spice: X$name PMOS finger width w/ng = $wf um is wider than 10 um" }
        if {$l < 0.13} { fail "$spice: X$name l=$l um is below the kit minimum 0.13 um" }
        lassign [lrange $info 1 end] dn gn sn bn
        set ll::mosdb($name) [dict create type $kind d $dn g $gn s $sn b $bn wf $wf l $l ng $ng w $w]
    } elseif {$kind eq "c"} {
        if {![onGrid $w] || ![onGrid $l]} { fail "$spice: X$name cap_cmim $w x $l um is not on the 0.005 um grid" }
        if {$w < 2.0 || $l < 2.0} { fail "$spice: X$name cap_cmim $w x $l um is below the kit generator's minimum 2 um" }
        # no DRC rule is waived: a TopMetal1 top plate wider than 30 um needs slots (Magic's Slt.c)
        if {$w > 30.0 || $l > 30.0} { fail "$spice: X$name cap_cmim $w x $l um is above 30 um on a side: its TopMetal1 plate would need slots (Slt.c, no waiver); split it into parallel units of at most 30 um" }
        set cap($name) [list $w $l]
    } else {
        if {![onGrid $w]} { fail "$spice: X$name w=$w um is not on the 0.005 um grid" }
        if {$w < 0.5 || $l < 0.5} { fail "$spice: X$name rppd $w x $l um is below the kit minimum 0.5 um" }
        set res($name) [list $w $l]
    }
}
# extra devices (other than the dummies) are not drawn: stop
foreach name [dict keys $nl] {
    if {![dict exists $topo $name] && ![string match MD* $name]} { fail "$spice: device X$name is not in this layout's floorplan" }
}
proc mos {dev key} { return [dict get $ll::mosdb($dev) $key] }
proc twinpair {a b} {
    foreach k {wf l ng} { if {[mos $a $k] != [mos $b $k]} { fail "X$a and X$b are a matched pair but differ in $k ([mos $a $k] vs [mos $b $k])" } }
}
foreach {a b} {M1 M2 M3 M4 M3B M4B M6P M6N M8P M8N M7P M7N M9 M10 M11 M12 SAB1 SAB2} { twinpair $a $b }
foreach {a b} {CB1 CB2 CC1A CC2A CC1B CC2B CS1 CS2 CN1 CN2 CAB1 CAB2} { if {$cap($a) ne $cap($b)} { fail "X$a and X$b are a matched pair but differ in size ($cap($a) vs $cap($b))" } }
if {$cap(CC1A) ne $cap(CC1B)} { fail "XCC1A and XCC1B are the two units of one Miller cap but differ in size ($cap(CC1A) vs $cap(CC1B))" }
set rtw {RZ1 RZ2 RB1 RB5 RB2 RB6 RB3 RB7 RB4 RB8 RS1 RS5 RS2 RS6 RS3 RS7 RS4 RS8}
for {set k 1} {$k <= $nab} {incr k} { lappend rtw RAP$k RAN$k }
foreach {a b} $rtw { if {$res($a) ne $res($b)} { fail "X$a and X$b are a matched pair but differ in size ($res($a) vs $res($b))" } }
for {set k 2} {$k <= $nab} {incr k} { if {$res(RAP$k) ne $res(RAP1)} { fail "XRAP$k and XRAP1 are units of one string but differ in size ($res(RAP$k) vs $res(RAP1))" } }
foreach u {RB2 RB3 RB4 RS1 RS2 RS3 RS4} { if {$res($u) ne $res(RB1)} { fail "X$u and XRB1 share the side strip's resistor pitch but differ in size ($res($u) vs $res(RB1))" } }
# P <-> N twins (nets and devices) for mirrored rows
set twin [dict create x1 x2 x2 x1 z1 z2 z2 z1 OUTP OUTN OUTN OUTP INP INN INN INP g8p g8n g8n g8p \
    M1 M2 M2 M1 M3 M4 M4 M3 M3B M4B M4B M3B M6P M6N M6N M6P M8P M8N M8N M8P M7P M7N M7N M7P \
    M11 M12 M12 M11 e1 e2 e2 e1 M9 M10 M10 M9 SAB1 SAB2 SAB2 SAB1]
# ---------------------------------------------------------------- 2. rows: finger sequences
set ND 1        ;# dummy fingers at each end of a row holding a matched pair
set NR_IP 2     ;# rows of the input pair (common centroid: ABBA... / BAAB...)
proc per {dev n what} {
    set ng [mos $dev ng]
    if {$ng % $n} { fail "X$dev ng=$ng cannot be split into $what ($n equal parts)" }
    return [expr {$ng/$n}]
}
# a row should end on a column that is not the supply (else its end dummy is all on the supply): the
# diffusion strip at that end, if it holds one device, is flipped (its source and drain columns swap)
proc end_off_supply {seq sup} {
    foreach end {0 1} {
        if {$end} { set seq [lreverse $seq] }
        if {[lindex $seq 0 1] eq $sup} {
            set k [lsearch -exact $seq {b}]
            set seg [expr {$k < 0 ? $seq : [lrange $seq 0 [expr {$k-1}]]}]
            set devs [lsort -unique [lmap e [lsearch -all -inline -index 0 $seg g] {lindex $e 1}]]
            set nets [lsort -unique [lmap e [lsearch -all -inline -index 0 $seg c] {lindex $e 1}]]
            if {[llength $devs] == 1 && [llength $nets] == 2} {
                lassign $nets n1 n2
                set seq [lmap e $seq {
                    if {[lindex $e 0] eq "b"} { set done 1 }
                    if {![info exists done] && [lindex $e 0] eq "c"} { lreplace $e 1 1 [expr {[lindex $e 1] eq $n1 ? $n2 : $n1}] } else { set e }
                }]
                unset -nocomplain done
            }
        }
        if {$end} { set seq [lreverse $seq] }
    }
    return $seq
}
# mirrored row: LEFT items from the outer end to the axis, CENTRE items on the axis, the right half the
# mirror image of the left with the P/N twins swapped
proc mirror_row {left centre {start ""}} {
    set l [ll::seq_resolve $left $start]
    lassign [ll::seq_end $l] cur curw
    set c [expr {[llength $centre] ? [ll::seq_resolve $centre "" $cur $curw] : {}}]
    return [ll::seq_join [concat $l $c] [ll::seq_mirror $l $::twin]]
}
# common-centroid items: 2U units of two fingers (drain shared inside a unit, source between units),
# ABBA ABBA ...; SWAP gives BAAB BAAB ...
proc cc_items {a b u swap} {
    set out {}
    for {set i 0} {$i < 2*$u} {incr i} {
        set isa [expr {($i % 4) in {0 3}}]
        if {$swap} { set isa [expr {!$isa}] }
        lappend out [expr {$isa ? $a : $b}] 2
    }
    return $out
}
# mirrored common centroid: the left half (outer to inner) of N 2-finger units of A and B whose twin
# mirror completes the row; unit positions N..1 from the axis go to the device with the smaller sum of
# positions so far, so that both centroids sit on the axis (exact when N(N+1)/2 is even)
proc cc_half {a b n} {
    set sa 0; set sb 0; set out {}
    for {set p $n} {$p >= 1} {incr p -1} {
        if {$sa <= $sb} { lappend out $a 2; incr sa $p } else { lappend out $b 2; incr sb $p }
    }
    return $out
}
set seqs [dict create]
# reset switches of the class-AB bias: g8p [SAB1] vbp2 [SAB2] g8n (no dummies: a switch pair)
dict set seqs SW [mirror_row [list SAB1 [mos SAB1 ng]] {} g8p]
# vbp2 mirror: M8P | MB6 | M8N, one diffusion; dummies on VDD
dict set seqs PM8 [ll::seq_dummies [end_off_supply [mirror_row [list M8P [mos M8P ng]] [list MB6 [mos MB6 ng]] OUTP] VDD] $ND VDD]
# vbp mirror: M0 | MB3 MB5 | M0, one diffusion; dummies on VDD
dict set seqs PM [ll::seq_dummies [end_off_supply [mirror_row [list M0 [per M0 2 "the two halves of the vbp mirror row"]] [list MB3 [mos MB3 ng] MB5 [mos MB5 ng]] tail] VDD] $ND VDD]
# input pair: common centroid over NR_IP rows of 2-finger units
set ng1 [mos M1 ng]
if {$ng1 % (2*$NR_IP)} { fail "XM1/XM2 ng=$ng1 cannot be split into the common-centroid pattern: ng must be a multiple of [expr {2*$NR_IP}] ($NR_IP rows of 2-finger units ABBA.../BAAB...)" }
set u [expr {$ng1/(2*$NR_IP)}]
for {set r 0} {$r < $NR_IP} {incr r} {
    dict set seqs IP[expr {$r+1}] [ll::seq_dummies [ll::seq_resolve [cc_items M1 M2 $u [expr {$r % 2}]]] $ND VDD]
}
# second-stage CMFB part and error-amplifier loads: M11 M7P left of the input pair (M7P's OUTP beside the
# OUTP trunk at the ring, the e1 diode's jumper outside CN1's terminal zone), M7N M12 right
set p7 [end_off_supply [ll::seq_resolve [list M11 [mos M11 ng] M7P [mos M7P ng]] e1] VDD]
dict set seqs P7L [ll::seq_dummies $p7 $ND VDD]
dict set seqs P7R [ll::seq_dummies [ll::seq_mirror $p7 $twin] $ND VDD]
# second stage M6P | loads M3/M4 (mirrored 2-finger units balanced by position, not a common centroid) with MB7 on the axis | M6N
set ng3 [mos M3 ng]
if {$ng3 % 2 == 0} {
    set left [concat [list M6P [mos M6P ng]] [cc_half M3 M4 [expr {$ng3/2}]]]
} else {
    set left [list M6P [mos M6P ng] M3 $ng3]
}
dict set seqs N6 [ll::seq_dummies [end_off_supply [mirror_row $left [list MB7 [mos MB7 ng]] OUTP] VSS] $ND VSS]
# current-source loads in two rows: M3B | MR (reset switch x1-x2) | M4B and M3B | MB4 | M4B
set n3b [mos M3B ng]
if {$n3b < 2} { fail "XM3B/XM4B ng=$n3b: the loads are drawn in two rows (ng >= 2)" }
set n3b2 [expr {$n3b/2}]
dict set seqs NL2 [ll::seq_dummies [end_off_supply [mirror_row [list M3B $n3b2] [list MR [mos MR ng]] x1] VSS] $ND VSS]
dict set seqs NL [ll::seq_dummies [end_off_supply [mirror_row [list M3B [expr {$n3b-$n3b2}]] [list MB4 [mos MB4 ng]] x1] VSS] $ND VSS]
# bias bank: MB2 | M13 | MB1 | M13 | MB2 (IBIAS mirror, symmetric about MB1; its centroids are not checked); a device with an odd finger
# count goes whole to the centre beside MB1
set nbside {}; set nbc [list MB1 [mos MB1 ng]]
foreach dv {MB2 M13} {
    if {[mos $dv ng] % 2 == 0} { lappend nbside $dv [expr {[mos $dv ng]/2}] } else { lappend nbc $dv [mos $dv ng] }
}
dict set seqs NB [expr {[llength $nbside] ? [mirror_row $nbside $nbc [mos [lindex $nbside 0] d]] : [ll::seq_resolve $nbc]}]
# error amplifier pair M9 M10 (common source et)
dict set seqs EA [ll::seq_dummies [ll::seq_resolve [list M9 [mos M9 ng] M10 [mos M10 ng]]] $ND VSS]
# every finger drawn exactly once
set drawn [dict create]
dict for {r s} $seqs { dict for {d n} [ll::seq_count $s] { dict incr drawn $d $n } }
foreach d [array names ll::mosdb] {
    set n [expr {[dict exists $drawn $d] ? [dict get $drawn $d] : 0}]
    if {$n != [mos $d ng]} { fail "X$d: $n fingers placed, ng=[mos $d ng]" }
}
set type [dict create SW n PM8 p PM p IP1 p IP2 p P7L p P7R p N6 n NL2 n NL n NB n EA n]
set opts [dict create SW {} PM8 {gside {vbp2 bot}} PM {} IP1 {gside {INP top INN bot}} IP2 {gside {INP top INN bot}} \
    P7L {} P7R {} N6 {} NL2 {gside {RST bot}} NL {} NB {} EA {}]
set rowlist {SW PM8 PM IP1 IP2 P7L P7R N6 NL2 NL NB EA}
set full_seqs $seqs
# ---------------------------------------------------------------- 8. the dummies against the netlist
# one schematic line per row end: d = inner column (shared), g = supply, s = supply, b = supply
set dum {}
foreach r $rowlist {
    set s [dict get $full_seqs $r]
    set sup [expr {[dict get $type $r] eq "p" ? "VDD" : "VSS"}]
    set model [expr {[dict get $type $r] eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set gi [lsearch -all -index 0 $s g]
    foreach end {left right} {
        set idx [expr {$end eq "left" ? $gi : [lreverse $gi]}]
        set n 0
        foreach i $idx { if {[lindex $s $i 1] eq "DUM"} { incr n } else break }
        if {!$n} continue
        set last [lindex $idx [expr {$n-1}]]
        set inner [lindex $s [expr {$end eq "left" ? $last+1 : $last-1}] 1]
        # a dummy with every terminal on the supply is dropped by the kit's KLayout LVS but kept by
        # netgen: each row starts and ends on a drain (or shared source) column of another net
        if {$inner eq $sup} { fail "row $r: the $end end dummy would have all terminals on $sup (KLayout's LVS drops such a device, netgen keeps it): start the row on another net" }
        lassign [lindex $s $last] t dv g l wf
        lappend dum [list $r $end $model $sup $sup $inner $sup [ll::snap [expr {$wf*$n}]] $l $n]
    }
}
set k 0; set want {}; set lines {}
foreach d $dum {
    lassign $d r end model dn gn sn bn w l n
    incr k
    # drain on the shared (inner) net, source on the supply
    lappend lines "XMD$k $sn $gn $dn $bn $model w=[format %g $w]u l=[format %g $l]u ng=$n m=1"
    lappend want [list $model [lsort [list $dn $sn]] $gn $bn [format %g $w] [format %g $l] $n]
}
set have {}
dict for {name d} $nl {
    if {![string match MD* $name]} continue
    lassign [dict get $d nodes] dn gn sn bn
    set p [dict get $d params]
    set w [ll::spice_um [dict get $p w]]; set l [ll::spice_um [dict get $p l]]
    lappend have [list [dict get $d model] [lsort [list $dn $sn]] $gn $bn [format %g $w] [format %g $l] [dict get $p ng]]
}
set fh [open dummies.spice w]
puts $fh "* ---- dummies (layout): begin"
foreach d $dum line $lines { puts $fh "* [lindex $d 0] [lindex $d 1] end\n$line" }
puts $fh "* ---- dummies (layout): end"
close $fh
if {[lsort $want] ne [lsort $have]} {
    fail "$spice: the dummy block does not match the dummies this layout draws ([llength $want] expected, [llength $have] in the netlist). Replace the lines between '* ---- dummies (layout): begin' and '... end' by [file normalize dummies.spice]:\n[join $lines \n]"
}
ll::start ota
proc geom {r x0 yc} { return [ll::row_geom [dict get $::type $r] $x0 $yc [dict get $::seqs $r] [dict get $::opts $r]] }
proc width {r} { return [ll::seq_width [dict get $::seqs $r]] }
proc up {r} { set g [geom $r 0 0]; return [dict get $g ytop] }
proc dn {r} { set g [geom $r 0 0]; return [expr {-[dict get $g ybot]}] }
# draw row R centred on x=XC (snapped) with its top edge at YTOP; returns its bottom edge
proc put {r xc ytop} {
    set x0 [ll::snap [expr {$xc - [width $r]/2.0}]]
    set yc [ll::snap [expr {$ytop - [up $r]}]]
    set row [ll::row_draw $r [dict get $::type $r] $x0 $yc [dict get $::seqs $r] [dict get $::opts $r]]
    return [dict get $row ybot]
}
set RW 0.64        ;# tap ring width (two contact columns)
set TP $ll::tpitch
# ---------------------------------------------------------------- 3. floorplan (x = 0 is the mirror axis)
# the neutralisation caps beside the input pair's ring: plate, then their terminal zone (4.6 um) towards
# the ring; the CMFB loads above them
lassign $cap(CN1) cnw cnl
set cnpw [expr {$cnw + 1.2}]; set cnpl [expr {$cnl + 1.2}]
# the bypass caps CB1/CB2 beside the vbp2 mirror PM8 and the CMFB caps CS1/CS2 beside the loads NL2,
# on the core's outer edge, terminals outward into the lanes between the core and the strips
lassign $cap(CB1) cbw cbl; lassign $cap(CS1) csw csl
set cbpw [expr {$cbw+1.2}]; set cbpl [expr {$cbl+1.2}]
set cspw [expr {$csw+1.2}]; set cspl [expr {$csl+1.2}]
set ip_x [expr {[width IP1]/2.0 + 0.45 + $RW}]
set side_ip [expr {1.2 + max([width P7L], 4.6 + $cnpw)}]
set gapnb 1.5                                          ;# NB | NL | EA spacing
set Wcore [expr {max([width PM8] + 2*($cbpw + 1.3), [width PM], [width N6], [width NL2] + 2*($cspw + 1.3), \
    [width NL] + 2*(max([width NB], [width EA]) + $gapnb), 2*($ip_x + $side_ip))}]
set Xc [ll::snap [expr {$Wcore/2.0 + 0.3}]]
# lanes (metal4, down to channel C3) between the core's rows and the strips: CS1's terminals at
# xL-0.4 (OUTP) and xL-3.4 (cms), CB1's bottom plate (g3) at xL+0.2; CB1's top plate (x1) joins CAB1's
# (TopMetal2)
set xL [expr {-($Xc + 0.3)}]
# vertical stack: top edge y = 0; the switch row SW outside the NWell just below the outer ring
set y_edge 0.0
set y [expr {$y_edge - $RW - 0.7}]
set y_sw_bot [put SW 0 $y]
set nw_top [expr {$y_sw_bot - 1.0}]
set ntap_top [expr {$nw_top - 0.5}]                   ;# PMOS ntap ring (VDD) inside the NWell
set y [expr {$ntap_top - $RW - 0.5}]
set ycb [expr {$y - $cbpl/2.0}]
set y [expr {min([put PM8 0 $y], $y - $cbpl) - 0.6}]
set y [expr {[put PM 0 $y] - 0.6}]
# input pair in its own ntap ring; M7P/M11 left of it (top), CN1 below them; M12/M7N, CN2 right
set ip_top $y
set y [expr {$ip_top - $RW - 0.45}]
set y [expr {[put IP1 0 $y] - 0.6}]
set y [expr {[put IP2 0 $y] - 0.45}]
set ip_bot [expr {$y - $RW}]
set p7x [expr {$ip_x + 1.2 + [width P7L]/2.0}]
set y_p7bot [put P7L [expr {-$p7x}] $ip_top]
put P7R $p7x $ip_top
# CN plates centred on IP2's centre line, below the CMFB loads
set ycn [dict get $ll::rows(IP2) yc]
set ycn [expr {min($ycn, $y_p7bot - 0.8 - $cnpl/2.0)}]
set xcn [expr {$ip_x + 1.2 + 4.6 + $cnpw/2.0}]
set ntap_bot [expr {min($ip_bot, $ycn - $cnpl/2.0 - 0.4) - 0.5}]
set nw_bot [expr {$ntap_bot - $RW - 0.5}]
# channel C1 (e1, e2 across), then the NMOS region in its ptap ring
# (0.7 um pitch: 0.32 um between the e1 and e2 wires, so that the planted DRC fault's widened e2,
# tests/faults/fault-drc-m3e-space.patch, misses only M3.e, the wide-line space, by 5 nm)
set c1 [list [expr {$nw_bot - 1.0}] [expr {$nw_bot - 1.7}] [expr {$nw_bot - 2.4}]]
set ptn_top [expr {[lindex $c1 end] - 1.0}]
set y [expr {$ptn_top - $RW - 0.5}]
set y [expr {[put N6 0 $y] - 0.7}]
set ycs [expr {$y - max([up NL2] + [dn NL2], $cspl)/2.0}]
set y [expr {min([put NL2 0 [expr {$ycs + [up NL2]}]], $ycs - $cspl/2.0) - 0.7}]
# bias bank left, loads NL on the axis, error amplifier right: top edges aligned
set nbl [expr {max([up NB], [up EA], [up NL])}]
set xnb [expr {-($Xc - [width NB]/2.0)}]
set xea [expr {$Xc - [width EA]/2.0}]
set b1 [put NB $xnb [expr {$y - $nbl + [up NB]}]]
set b2 [put EA $xea [expr {$y - $nbl + [up EA]}]]
set b3 [put NL 0 [expr {$y - $nbl + [up NL]}]]
set y [expr {min($b1,$b2,$b3) - 0.4}]
# channel C2 (et across)
set c2 [list [ll::snap [expr {$y - 0.3}]]]
set y [expr {[lindex $c2 end] - 0.6}]
set ptn_bot [expr {$y - $RW}]
# ---- side strips (left; the right is its mirror), from the inner edge u=0 outward:
#  RAP1..RAPn (serpentine, both ends on top: RAPn at u=0.6 (g8p), RAP1 outermost (vbp2)); over them
#  CAB1 (terminals: g8p up, x1 down at u=2) and CC1A (u >= 4.5); below CC1A a terminal zone (Miller
#  caps' z1 and OUTP, RZ1) and CC1B (terminals up into the zone); under CC1B RS1-4 RB1-4 RD1 RD2
#  (bottom heads down to channel C3); x1 in a lane at u=2 from CAB1 down to C3
lassign $res(RAP1) rapw rapl
set RPA [expr {max(1.2, $rapw + 0.7)}]                 ;# string pitch (EXTB.b: 0.3 between EXTBlocks)
lassign $res(RS1) rsw rsl
set RP [expr {max(1.2, $rsw + 0.7)}]
lassign $cap(CAB1) cabw cabl; lassign $cap(CC1A) ccw ccl
set cabpw [expr {$cabw+1.2}]; set cabpl [expr {$cabl+1.2}]
set ccpw [expr {$ccw+1.2}]; set ccpl [expr {$ccl+1.2}]
set u_cc 4.5                                            ;# inner edge of the CC plates
set u_res [expr {$u_cc + 0.6}]                          ;# first RS/RB unit (under CC1B)
lassign $res(RD1) rdw rdl
set RPD [expr {max(1.2, $rdw + 0.7, ($rdw + $rapw)/2.0 + 0.7)}]
# the divider's two units on the strip's outer edge, beside the string (any length: bottom heads at C3)
set stripw [expr {max(1.2 + ($nab-1)*$RPA, $cabpw, $u_cc + $ccpw, 0.6 + ($nab-1)*$RPA + 2*$RPD + 0.6)}]
set u_rd [list [expr {$stripw - 0.6 - $RPD}] [expr {$stripw - 0.6}]]
if {$u_res + 8*$RP + 1.5 > $u_cc + $ccpw} { fail "side strip: 8 resistor units (pitch $RP um) and CC1B's bottom-plate lane do not fit under CC1B ($ccw um)" }
set xs_in [expr {$Xc + 4.2}]
set xs_out [expr {$xs_in + $stripw}]
# vertical: the string's top heads just below the SW tracks; CAB1 and CC1A over it
set sw_tracks [dict get $ll::rows(SW) tracks]
set yab_head [expr {[lindex $sw_tracks end] - 1.3}]     ;# centre of the string's top heads
set yab_c [expr {$yab_head - $rapl/2.0 - 0.28}]
set yab_bot [expr {$yab_c - $rapl/2.0 - 0.28}]          ;# bottom heads
set e_cab [expr {$yab_head - 1.2}]                      ;# top edge of CAB1's plate
set ycab [expr {$e_cab - $cabpl/2.0}]
set e_ccA [expr {$e_cab - $cabpl - 0.8}]                ;# top edge of CC1A's plate
set yccA [expr {$e_ccA - $ccpl/2.0}]
set z_top [expr {$e_ccA - $ccpl}]                       ;# the Miller caps' terminal zone (TM1.b)
set z_bot [expr {$z_top - 5.4}]
set yccB [expr {$z_bot - $ccpl/2.0}]
set yr_top [expr {$z_bot - 0.5}]                        ;# RS/RB/RD top heads
set yr_c [expr {$yr_top - $rsl/2.0 - 0.28}]
set yr_bot [expr {$yr_c - $rsl/2.0 - 0.28}]
# channel C3 below the NMOS region and the strips
set y_c3top [expr {min($ptn_bot - 0.7, $yr_bot - 0.9, $z_bot - $ccpl - 0.9)}]
set c3 {}
for {set i 0} {$i < 7} {incr i} { lappend c3 [ll::snap [expr {$y_c3top - $i*$TP}]] }
set y_c3bot [expr {[lindex $c3 end] - 0.4}]
# channel track of each net (index into c1, c2, c3)
array set trk {}
foreach {n i} {e1 0 e2 1} { set trk($n,C1) [lindex $c1 $i] }
set trk(et,C2) [lindex $c2 0]
# (x1|x2 at the bottom, beside OUTP|OUTN only: the nets that are not twins, vcmr and VDD, stay off them;
# g3, the loads' CM gate, between IBIAS and VDD, away from cms and OUTP|OUTN: 21.6 fF to cms and 13.4 fF
# to each output put a positive inner loop into the CM loop, DESIGN.md "Extraction"; vcmr not beside cms)
foreach {n i} {vcmr 0 IBIAS 1 g3 2 VDD 3 cms 4 OUTP 5 OUTN 5 x1 6 x2 6} { set trk($n,C3) [lindex $c3 $i] }
# ---------------------------------------------------------------- routing helpers
proc R {row key} { return [dict get $ll::rows($row) $key] }
proc xpick {net y1 y2 x0 lo hi {twin ""}} {
    set x [ll::vfree $net metal4 [expr {min($y1,$y2)-0.5}] [expr {max($y1,$y2)+0.5}] [ll::xs_near $x0 $lo $hi] 0.3 $twin]
    if {$x eq ""} {
        set c [ll::occ_clash metal4 $net [expr {$x0-0.15}] [expr {min($y1,$y2)-0.5}] [expr {$x0+0.15}] [expr {max($y1,$y2)+0.5}]]
        fail "no room for a metal4 trunk of net $net at x $lo..$hi, y [format %.2f $y1]..[format %.2f $y2] (at x=$x0: [lindex $c 4] {[lrange $c 0 3]})"
    }
    return $x
}
proc reserve {net x y1 y2} { ll::vwire $net metal4 $x [expr {min($y1,$y2)-0.15}] [expr {max($y1,$y2)+0.15}] 0.3 }
proc landall {net x ys} { foreach y $ys { ll::land $net $x $y } }
# landings of NET at x=X in each row of ROWS: every row must offer one (a strap or a gate bar)
proc landrows {net x rows} {
    set ys {}
    foreach r $rows {
        set l [ll::row_lands $r $net $x]
        if {![llength $l]} { fail "trunk of net $net at x=[format %.3f $x] has nothing of $net to land on in row $r" }
        lappend ys {*}$l
    }
    return $ys
}
# the metal3 of NET's gate bar on SIDE of ROW reaches x=X (a metal3 run from the bar's end)
proc bar_reach {row net side x} {
    set bars [dict get $ll::rows($row) bars]
    foreach b $bars { if {[lindex $b 0] eq $side && [lindex $b 1] eq $net} { set bar $b } }
    if {![info exists bar]} { fail "row $row has no $side gate bar of $net" }
    lassign $bar sd n a b yp y1 y2
    if {$x - 0.145 >= $a && $x + 0.145 <= $b} return
    set na [expr {min($a, $x-0.2)}]; set nb [expr {max($b, $x+0.2)}]
    ll::np metal3 $net $na $y1 $nb $y2
    dict set ll::rows($row) bars [concat $bars [list [list $side $net $na $nb $yp $y1 $y2]]]
}
proc bar_y {row net {side ""}} {
    foreach b [R $row bars] { if {[lindex $b 1] eq $net && ($side eq "" || [lindex $b 0] eq $side)} { return [lindex $b 4] } }
    fail "row $row has no gate bar of $net"
}
# horizontal wire of NET in a channel (first free track of the list YS), spanning X1..X2
proc wire {net ys x1 x2} {
    set a [expr {min($x1,$x2)-0.2}]; set b [expr {max($x1,$x2)+0.2}]
    set y [ll::hfree $net metal3 $a $b $ys]
    if {$y eq ""} { fail "no free channel track for net $net from x=[format %.2f $a] to [format %.2f $b] (tracks $ys)" }
    ll::hwire $net metal3 $y $a $b
    return $y
}
# metal4 jumper from (X,Y1) to (X,Y2), via3 at both ends onto NET's metal3
proc jump {net x y1 y2} {
    ll::vwire $net metal4 $x [expr {min($y1,$y2)-0.15}] [expr {max($y1,$y2)+0.15}] 0.3
    ll::land $net $x $y1; ll::land $net $x $y2
}
# metal3 pad + via3 at (X,Y) on metal2 of NET (a resistor head): via2, metal3
proc head_up {net x y} { ll::via $net 2 $x $y; ll::np metal3 $net [expr {$x-0.25}] [expr {$y-0.145}] [expr {$x+0.25}] [expr {$y+0.145}] }
proc span {row net} {
    set xs [ll::row_cols $row $net]
    if {![llength $xs]} { fail "row $row has no column of $net" }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc barspan {row net side} {
    foreach b [R $row bars] { lassign $b s n a c; if {$s eq $side && $n eq $net} { return [list $a $c] } }
    fail "row $row has no $side gate bar of $net"
}
proc ymin {l} { return [tcl::mathfunc::min {*}$l] }
proc ymax {l} { return [tcl::mathfunc::max {*}$l] }
# ---------------------------------------------------------------- 4. passives
# cap NAME X Y DM AM DP AP PLUS MINUS: cap_cmim centred on (X,Y). The bottom plate (MINUS, metal5) leaves
# on side DM (up|dn|lt|rt) at AM along that edge through a metal5 tab and a via4 0.4 um past the plate
# edge (Magic's MIM.i: via4 0.81 um from the MIM); the top plate (PLUS, TopMetal1) on side DP at AP
# through TopVia2 on the plate, a TopMetal2 strap over the edge, TopVia2 to a TopMetal1 pad 1.9 um past
# the edge (TM1.b 1.64 from the plate), TopVia1 + metal5 + via4 3.4 um past the edge (no TopMetal1
# leaves the plate: Magic's MIM.e). Returns {xm ym xp yp}: the metal4 landing points of MINUS and PLUS.
# The plate and terminal zone are recorded in ::capzone (holes of the supply planes).
proc capP {vert a n} { expr {$vert ? [list $a $n] : [list $n $a]} }
proc capR {layer net vert a1 n1 a2 n2} {
    if {$vert} { set r [list $a1 $n1 $a2 $n2] } else { set r [list $n1 $a1 $n2 $a2] }
    if {$net eq ""} { ll::rect $layer {*}$r } else { ll::np $layer $net {*}$r }
}
proc cap {name x y dm am dp ap plus minus} {
    lassign $::cap($name) w l
    ll::place $name cap_cmim $x $y [list w $w l $l]
    lassign [ll::term $name C2 5] x1 y1 x2 y2
    lappend ll::devarea [list $name [expr {$x-$w/2.0}] [expr {$y-$l/2.0}] [expr {$x+$w/2.0}] [expr {$y+$l/2.0}]]
    ll::occ_add metal5 $minus $x1 $y1 $x2 $y2
    set zone [list $x1 $y1 $x2 $y2]
    # side D: outward sign S, edge coordinate E; P A N -> {x y} (A along the edge, N across it)
    foreach {d a} [list $dm $am $dp $ap] {
        if {$d eq "none"} continue
        switch -- $d {
            up { set s 1;  set e $y2 } dn { set s -1; set e $y1 }
            rt { set s 1;  set e $x2 } lt { set s -1; set e $x1 }
            default { fail "cap $name: terminal side '$d' (up dn lt rt)" }
        }
        set vert [expr {$d in {up dn}}]
        lappend sides [list $d $s $e $vert $a]
    }
    # minus: metal5 tab and via4
    lassign [lindex $sides 0] d s e vert a
    set nm [expr {$e + $s*0.4}]
    capR metal5 $minus $vert [expr {$a-0.3}] [expr {min($e-$s*0.1, $nm+$s*0.3)}] [expr {$a+0.3}] [expr {max($e-$s*0.1, $nm+$s*0.3)}]
    lassign [capP $vert $a $nm] xm ym
    ll::via $minus 4 $xm $ym
    ll::np metal4 $minus [expr {$xm-0.15}] [expr {$ym-0.25}] [expr {$xm+0.15}] [expr {$ym+0.25}]
    set zone [ll::bbox_of [list $zone [list [expr {$xm-0.3}] [expr {$ym-0.3}] [expr {$xm+0.3}] [expr {$ym+0.3}]]]]
    # plus: TopVia2 on the plate and on the TopMetal1 pad, TopMetal2 strap, TopVia1, metal5, via4
    # (DP none: the caller joins the top plate itself)
    if {$dp eq "none"} { lappend ::capzone $zone; return [list $xm $ym "" ""] }
    lassign [lindex $sides 1] d s e vert a
    set nt [expr {$e - $s*2.0}]; set nq [expr {$e + $s*1.9}]; set np [expr {$e + $s*3.4}]
    foreach nv [list $nt $nq] {
        capR via6 "" $vert [expr {$a-0.95}] [expr {$nv-0.95}] [expr {$a+0.95}] [expr {$nv+0.95}]
    }
    capR metal7 "" $vert [expr {$a-1.0}] [expr {min($nt,$nq)-1.0}] [expr {$a+1.0}] [expr {max($nt,$nq)+1.0}]
    capR metal6 "" $vert [expr {$a-0.82}] [expr {min($nq, $np-$s*0.82)}] [expr {$a+0.82}] [expr {max($nq, $np-$s*0.82)}]
    capR metal6 "" $vert [expr {$a-0.82}] [expr {min($nq, $np+$s*0.82)}] [expr {$a+0.82}] [expr {max($nq, $np+$s*0.82)}]
    lassign [capP $vert $a $np] xp yp
    ll::via $plus 5 $xp $yp
    ll::np metal5 $plus [expr {$xp-0.5}] [expr {$yp-0.5}] [expr {$xp+0.5}] [expr {$yp+0.5}]
    ll::via $plus 4 $xp $yp
    ll::np metal4 $plus [expr {$xp-0.15}] [expr {$yp-0.25}] [expr {$xp+0.15}] [expr {$yp+0.25}]
    set zone [ll::bbox_of [list $zone [list [expr {$xp-0.82}] [expr {$yp-0.82}] [expr {$xp+0.82}] [expr {$yp+0.82}]]]]
    lappend ::capzone $zone
    return [list $xm $ym $xp $yp]
}
set capzone {}
# res NAME X YC: rppd unit (vertical) centred on (X,YC), generator defects fixed (ll::rppd_fix); returns
# {xtop ytop xbot ybot}: centres of its two head pads (metal2)
proc res {name x yc} {
    lassign $::res($name) w l
    ll::place $name rppd $x $yc [list w $w l $l m 1 guard 0]
    ll::rppd_fix $name
    lappend ll::devarea [list $name [expr {$x-$w/2.0}] [expr {$yc-$l/2.0}] [expr {$x+$w/2.0}] [expr {$yc+$l/2.0}]]
    lassign [ll::center [ll::term $name R1 2]] xt yt
    lassign [ll::center [ll::term $name R2 2]] xb yb
    return [list $xt $yt $xb $yb]
}
# a resistor head joined to NET: the head's metal2 pad recorded as NET
proc head {name which net} {
    lassign $::rh($name) xt yt xb yb
    if {$which eq "top"} { set x $xt; set y $yt } else { set x $xb; set y $yb }
    ll::occ_add metal2 $net [expr {$x-0.18}] [expr {$y-0.235}] [expr {$x+0.18}] [expr {$y+0.235}]
    return [list $x $y]
}
proc bridge {net a wa b wb} {
    lassign [head $a $wa $net] xa ya
    lassign [head $b $wb $net] xb yb
    ll::np metal2 $net [expr {min($xa,$xb)-0.18}] [expr {$ya-0.235}] [expr {max($xa,$xb)+0.18}] [expr {$ya+0.235}]
}
array set rh {}
# OUTP trunk: just outside the input pair's ring (between it and the CMFB loads / CN1), from the vbp2
# mirror's M8P down to the bottom edge (pin); OUTN its mirror image
set xo [xpick OUTP $y_edge [expr {$y_c3bot - 5.0}] [expr {-($ip_x + 0.6)}] [expr {-($ip_x + 1.05)}] [expr {-($ip_x + 0.3)}] OUTN]
# ---- side strips
proc sx {s u} { return [expr {$s*($::xs_in + $u)}] }
foreach s {-1 1} str {P N} {
    # bias string: unit k at u = 0.6 + (n-k)*RPA, serpentine (odd k: bottom bridge to k+1, even k: top)
    for {set k 1} {$k <= $nab} {incr k} {
        set rh(RA$str$k) [res RA$str$k [ll::snap [sx $s [expr {0.6 + ($nab-$k)*$RPA}]]] $yab_c]
    }
    set t [expr {$s < 0 ? "p" : "n"}]
    for {set k 1} {$k < $nab} {incr k} {
        bridge ra$t$k RA$str$k [expr {$k % 2 ? "bot" : "top"}] RA$str[expr {$k+1}] [expr {$k % 2 ? "bot" : "top"}]
    }
}
# CAB over the string (g8p up to the switches' track, x1 down into the lane u=2); the Miller cap's two
# units CC1A (over the string) and CC1B, terminals into the zone between them: z1 at u_p (their TopMetal1
# pads merge), OUTP at u_m (one metal4 bar, on down to C3); Rz in the zone between the x1 lane and z1
set u_p [expr {$u_cc + 2.0}]; set u_m [expr {$u_res + 8*$RP}]
lassign $res(RZ1) rzw rzl
set u_rz [expr {(2.15 + $u_cc)/2.0}]
if {$rzw + 0.4 > $u_cc - 2.15 - 0.2} { fail "XRZ1 w=$rzw um: too wide for the lane between the x1 lane (u=2) and the Miller caps (u=$u_cc)" }
if {$rzl + 0.56 + 0.6 > $z_top - $z_bot - 1.0} { fail "XRZ1 l=$rzl um: too long for the Miller caps' terminal zone ([expr {$z_top-$z_bot}] um)" }
set z_mid [expr {($z_top + $z_bot)/2.0}]
set capx [dict create]
foreach s {-1 1} {
    lassign [expr {$s < 0 ? {CAB1 CC1A CC1B RZ1 x1 g8p z1 OUTP} : {CAB2 CC2A CC2B RZ2 x2 g8n z2 OUTN}}] cab ca cb rz nx ng nz nout
    dict set capx $cab [cap $cab [sx $s [expr {$cabpw/2.0}]] $ycab up [sx $s 2.0] dn [sx $s 2.0] $nx $ng]
    dict set capx $ca [cap $ca [sx $s [expr {$u_cc + $ccpw/2.0}]] $yccA dn [sx $s $u_m] dn [sx $s $u_p] $nz $nout]
    dict set capx $cb [cap $cb [sx $s [expr {$u_cc + $ccpw/2.0}]] $yccB up [sx $s $u_m] up [sx $s $u_p] $nz $nout]
    set rh($rz) [res $rz [ll::snap [sx $s $u_rz]] $z_mid]
}
# under CC1B: RB1-4 RS1-4 RD1 RD2 (left), their twins and RD4 RD3 mirrored; every chain ends at the bottom
set units {RB1 RB2 RB3 RB4 RS1 RS2 RS3 RS4}
set twinu {RB1 RB5 RB2 RB6 RB3 RB7 RB4 RB8 RS1 RS5 RS2 RS6 RS3 RS7 RS4 RS8 RD1 RD4 RD2 RD3}
foreach un $units i {0 1 2 3 4 5 6 7} {
    set u [expr {$u_res + $i*$RP}]
    set rh($un) [res $un [ll::snap [sx -1 $u]] $yr_c]
    set rh([dict get $twinu $un]) [res [dict get $twinu $un] [ll::snap [sx 1 $u]] $yr_c]
}
set yrd_c [expr {$yr_bot + $rdl/2.0 + 0.28}]
if {$yrd_c + $rdl/2.0 + 0.28 > $yab_head - 1.0} { fail "XRD1 l=$rdl um: the divider units do not fit in the strip's height" }
foreach un {RD1 RD2} u $u_rd {
    set rh($un) [res $un [ll::snap [sx -1 $u]] $yrd_c]
    set rh([dict get $twinu $un]) [res [dict get $twinu $un] [ll::snap [sx 1 $u]] $yrd_c]
}
foreach {chain nets} {{RS1 RS2 RS3 RS4} {s1 s2 s3} {RB1 RB2 RB3 RB4} {b1 b2 b3} {RS5 RS6 RS7 RS8} {s5 s6 s7} {RB5 RB6 RB7 RB8} {b5 b6 b7}} {
    lassign $chain a b c d; lassign $nets n1 n2 n3
    bridge $n1 $a top $b top
    bridge $n2 $b bot $c bot
    bridge $n3 $c top $d top
}
# divider VDD - RD1 - d1 - RD2 - vcmr (left strip) - RD3 - d3 - RD4 - VSS (right strip)
bridge d1 RD1 top RD2 top
bridge d3 RD3 top RD4 top
# ---- CB1 beside PM8 (its top plate x1 joined to CAB1's by TopMetal2, its bottom plate g3 into the
# lane at xL+0.2); CS1 beside NL2 (OUTP into the lane at xL-0.4, cms at xL-3.4); mirrored
foreach s {-1 1} {
    lassign [expr {$s < 0 ? {CB1 CS1 x1 cms OUTP lt} : {CB2 CS2 x2 cms OUTN rt}}] cb cs nx ncm nout d
    set xcb [expr {$s*(-$xL - 0.6 - $cbpw/2.0)}]
    dict set capx $cb [cap $cb $xcb $ycb $d $ycb none 0 $nx g3]
    # TopVia2 on both top plates (2 um inside their facing edges), a TopMetal2 bar between them
    set xa [expr {$s*(-$xL - 0.6 - 2.0)}]; set xb [expr {$s*($xs_in + 2.0)}]
    foreach xv [list $xa $xb] {
        ll::setbox [expr {$xv-0.95}] [expr {$ycb-0.95}] [expr {$xv+0.95}] [expr {$ycb+0.95}]
        paint via6
    }
    ll::rect metal7 [expr {min($xa,$xb)-1.0}] [expr {$ycb-1.0}] [expr {max($xa,$xb)+1.0}] [expr {$ycb+1.0}]
    set xcs [expr {$s*(-$xL - $cspw/2.0)}]
    dict set capx $cs [cap $cs $xcs $ycs $d [expr {$ycs + 2.5}] $d [expr {$ycs - 1.5}] $ncm $nout]
}
# ---- neutralisation caps beside the input pair's ring, terminals towards it: CN1 (x2 on IP2's
# innermost x2 strap track, INP on IP2's INP gate bar), CN2 the mirror (x1, INN)
set ipt [R IP2 tracks]
set cnx [dict create]
# (the strap order of the pair is set below: x1 on the first three tracks, x2 on the last three)
set y_x1cn [lindex $ipt 2]; set y_x2cn [lindex $ipt end-2]
set yinpb [bar_y IP2 INP top]; set yinnb [bar_y IP2 INN bot]
foreach {nm a} [list yinpb $yinpb yinnb $yinnb y_x1cn $y_x1cn y_x2cn $y_x2cn] {
    if {abs($a - $ycn) > $cnpl/2.0 - ($nm in {y_x1cn y_x2cn} ? 2.0 : 0.4)} { fail "CN1/CN2 ($cnw x $cnl um) too small for their terminals at IP2's $nm (y=$a, plate centre $ycn)" }
}
dict set cnx CN1 [cap CN1 [expr {-$xcn}] $ycn rt $yinpb rt $y_x2cn x2 INP]
dict set cnx CN2 [cap CN2 $xcn $ycn lt $yinnb lt $y_x1cn x1 INN]
# block outline: the outer ptap ring's outer edge
set Xh [expr {$xs_out + 1.2 + $RW}]
set y_bot [expr {$y_c3bot - 0.4 - $RW}]
# ---------------------------------------------------------------- 5. signal routing
# metal3 runs horizontally (straps in the rows, wires in the channels C1 C2 C3), metal4 vertically
# (trunks between rows, jumpers into the channels); twin nets (x1/x2, OUTP/OUTN, INP/INN, z1/z2,
# g8p/g8n) are drawn as mirror images about x = 0; self-symmetric nets (tail, g3) as mirrored pairs.
set yTop $y_edge
# ---- A. strap orders (top to bottom, one entry per track; {} = unused)
proc rep {pat n} { set o {}; for {set i 0} {$i < $n} {incr i} { lappend o {*}$pat }; return $o }
set ord(SW) {{g8p g8n} vbp2}
set ord(PM8) [concat [rep {VDD {OUTP OUTN}} 7] {VDD vbp2}]
set ord(PM) [concat [rep {VDD tail} 7] {vbp nb}]
# input pair: drains x1 at the top (beside INP's gate bar), x2 at the bottom (beside INN's), the
# sources between: each column's metal2 reaches only its own net's tracks (little x-to-tail coupling)
set ord(IP1) {x1 x1 x1 tail tail tail tail tail tail tail tail tail tail x2 x2 x2}
set ord(IP2) $ord(IP1)
set ord(P7L) [rep {VDD OUTP e1} 4]
set ord(P7R) [rep {VDD OUTN e2} 4]
# x1 and x2 each between an output track and a VSS track (mirror-equal neighbours); MB7's drain vbp2
# (its column on the axis) between two VSS tracks
set ord(N6) [concat {VSS vbp2 VSS {OUTP OUTN} x1 VSS x2 {OUTP OUTN}} [rep {VSS {OUTP OUTN} x1 VSS x2} 1]]
# the reset switch's x1/x2 columns (narrower) on the tracks nearest the centre line
set ord(NL2) {VSS VSS VSS VSS x1 x2 x1 x2 VSS VSS VSS VSS VSS}
set ord(NL) {VSS {x1 x2} nb VSS VSS}
set ord(NB) [rep {VSS vbp et IBIAS} 2]
set ord(EA) [concat [rep {et {e1 e2} VSS} 2] {et {e1 e2}}]
foreach r [array names ord] {
    set n [llength [R $r tracks]]
    if {[llength $ord($r)] > $n} { set ord($r) [lrange $ord($r) 0 [expr {$n-1}]] }
}
# track y of NET in ROW (all tracks of the net in the order)
proc tys {row net} {
    set ys {}
    foreach nets $::ord($row) y [lrange [R $row tracks] 0 [expr {[llength $::ord($row)]-1}]] { if {$net in $nets} { lappend ys $y } }
    return $ys
}
array set ext {}
# ---- B. trunks (metal4) first: the axis, then pairs from the most constrained
# RST: the axis, from the top edge over the switches SW to the reset switch MR's gate bar (NL2, bottom)
set y_rst_bar [bar_y NL2 RST bot]
reserve RST 0.0 $y_rst_bar $yTop
# OUTP/OUTN: from PM8 down to CC1A's bottom-plate tab
reserve OUTP $xo [ymax [tys PM8 OUTP]] $y_bot
reserve OUTN [expr {-$xo}] [ymax [tys PM8 OUTN]] $y_bot
foreach r {PM8 N6} { lappend ext($r,OUTP) $xo; lappend ext($r,OUTN) [expr {-$xo}] }
lappend ext(P7L,OUTP) $xo; lappend ext(P7R,OUTN) [expr {-$xo}]
# inputs: from the lowest gate bar of the pair to the top edge, INP left, INN right
set yinp [bar_y IP2 INP top]
set yinn [bar_y IP2 INN bot]
lassign [barspan IP1 INP top] a b
set xin [xpick INP $yinn $yTop -3.0 [expr {$a+0.3}] -0.6 INN]
# (INP's trunk runs down as far as INN's: equal length, equal capacitance)
reserve INP $xin [expr {min($yinp,$yinn)}] $yTop
reserve INN [expr {-$xin}] $yinn $yTop
# error amplifier gates: cms (M9) and vcmr (M10) bars down to channel C3
lassign [barspan EA cms top] a b
set ycmsb [bar_y EA cms top]
set xcm [xpick cms $trk(cms,C3) $ycmsb [expr {($a+$b)/2.0}] [expr {$a+0.15}] [expr {$b-0.15}]]
reserve cms $xcm $ycmsb $trk(cms,C3)
lassign [barspan EA vcmr top] a b
set yvcb [bar_y EA vcmr top]
set xvc [xpick vcmr $trk(vcmr,C3) $yvcb [expr {($a+$b)/2.0}] [expr {$a+0.15}] [expr {$b-0.15}]]
reserve vcmr $xvc $yvcb $trk(vcmr,C3)
# vbp2: MB7's drain (N6, on the axis) up over PM8 (MB6) to the switches' vbp2 track
lassign [span N6 vbp2] a b
set xv2 [xpick vbp2 [lindex $sw_tracks 1] [ymin [tys N6 vbp2]] [expr {$a}] 0.45 [expr {$a+1.5}]]
reserve vbp2 $xv2 [ymin [tys N6 vbp2]] [lindex $sw_tracks 1]
lappend ext(N6,vbp2) $xv2; lappend ext(PM8,vbp2) $xv2
# x1/x2: inside the pair's ring, over M6P's gate bar, from the input pair down to channel C3
lassign [barspan N6 x1 top] a b
set lo [expr {max($a+0.2, -($ip_x - $RW - 0.6))}]; set hi [expr {min($b-0.2, -0.6)}]
if {$lo > $hi} { fail "x1 trunk: M6P's gate bar ($a..$b) does not reach under the input pair's ring (inner edge [expr {-($ip_x-$RW)}])" }
set xx1 [xpick x1 [ymax [tys IP1 x1]] $trk(x1,C3) [expr {($lo+$hi)/2.0}] $lo $hi x2]
reserve x1 $xx1 [ymax [tys IP1 x1]] $trk(x1,C3)
reserve x2 [expr {-$xx1}] [ymax [tys IP1 x2]] $trk(x2,C3)
foreach r [list IP1 IP2 N6 NL2 NL] { lappend ext($r,x1) $xx1; lappend ext($r,x2) [expr {-$xx1}] }
# tail: four mirrored pairs between the M0 straps and the input pair's sources
set lim 1e9
foreach r {PM IP1 IP2} { lassign [span $r tail] a b; set lim [expr {min($lim, -$a, $b)}] }
set lim [expr {$lim - 0.05}]
set xtail {}
foreach x0 [list [expr {$lim*0.25}] [expr {$lim*0.5}] [expr {$lim*0.75}] $lim] {
    set x [xpick tail [ymax [tys PM tail]] [ymin [tys IP2 tail]] $x0 0.6 $lim tail]
    reserve tail $x [ymax [tys PM tail]] [ymin [tys IP2 tail]]
    reserve tail [expr {-$x}] [ymax [tys PM tail]] [ymin [tys IP2 tail]]
    lappend xtail $x [expr {-$x}]
}
# g3: a mirrored pair from the loads' gate bar (N6 centre) down to channel C3
lassign [barspan N6 g3 top] a b
set yg3 [bar_y N6 g3 top]
set xg3 [xpick g3 $yg3 $trk(g3,C3) [expr {$b*0.6}] 0.6 [expr {$b-0.2}] g3]
reserve g3 $xg3 $yg3 $trk(g3,C3)
reserve g3 [expr {-$xg3}] $yg3 $trk(g3,C3)
# vbp: PM's gate bar down to the bias bank (its vbp strap), on the bank's axis side
lassign [span NB vbp] a b
set yvbp [bar_y PM vbp top]
set xvbp [xpick vbp $yvbp [ymin [tys NB vbp]] [expr {$b - 0.6}] [expr {$a+0.2}] [expr {$b+1.0}]]
reserve vbp $xvbp $yvbp [ymin [tys NB vbp]]
lappend ext(PM,vbp) $xvbp; lappend ext(NB,vbp) $xvbp
# nb: PM's nb strap (MB5) down to the loads' gate bars and MB4 (NL centre)
lassign [span NL nb] an bn
set lo [expr {$an - 3.0}]; set hi [expr {$an + 3.0}]
set xnbt [xpick nb [ymax [tys PM nb]] [ymin [tys NL nb]] $an $lo $hi]
reserve nb $xnbt [ymax [tys PM nb]] [ymin [tys NL nb]]
lappend ext(PM,nb) $xnbt; lappend ext(NL,nb) $xnbt
# e1/e2: channel C1 down to the error amplifier's drains
lassign [span EA e1] a b
set xe1 [xpick e1 $trk(e1,C1) [ymin [tys EA e1]] $a [expr {$a-1.5}] [expr {$b+1.5}]]
reserve e1 $xe1 $trk(e1,C1) [ymin [tys EA e1]]
lassign [span EA e2] a b
set xe2 [xpick e2 $trk(e2,C1) [ymin [tys EA e2]] $b [expr {$a-1.5}] [expr {$b+2.5}]]
reserve e2 $xe2 $trk(e2,C1) [ymin [tys EA e2]]
lappend ext(EA,e1) $xe1; lappend ext(EA,e2) $xe2
# VDD of the divider: from PM's VDD straps down to RD1's head
set xvd [xpick VDD [ymax [tys PM VDD]] $trk(VDD,C3) [expr {-$Xc*0.2}] [expr {-$Xc*0.35}] -2.6]
reserve VDD $xvd [ymax [tys PM VDD]] $trk(VDD,C3)
# its mirror image (a second VDD feed): the twins x1/x2 pass the same supply metal
if {[ll::vfree VDD metal4 [expr {$trk(VDD,C3)-0.5}] [expr {[ymax [tys PM VDD]]+0.5}] [list [expr {-$xvd}]]] eq ""} { fail "no room for the mirror of the divider's VDD trunk at x=[expr {-$xvd}]" }
reserve VDD [expr {-$xvd}] [ymax [tys PM VDD]] $trk(VDD,C3)
# g8p/g8n: jumpers from the switches' g8p|g8n track down to M8P's (M8N's) gate bar
lassign [barspan PM8 g8p top] a b
set y8 [bar_y PM8 g8p top]
set xg8 [xpick g8p [lindex $sw_tracks 0] $y8 [expr {($a+$b)/2.0}] [expr {$a+0.2}] [expr {$b-0.2}] g8n]
reserve g8p $xg8 $y8 [lindex $sw_tracks 0]
reserve g8n [expr {-$xg8}] $y8 [lindex $sw_tracks 0]
# the strips' g8p (RAPn head, CAB1's bottom plate) and vbp2 (RAP1 head) join the switches' tracks
lassign $rh(RAP$nab) xgh ygh; lassign $rh(RAP1) xvh yvh
lassign [dict get $capx CAB1] xcabm ycabm
foreach s {1 -1} n {g8p g8n} n2 {vbp2 vbp2} {
    lappend ext(SW,$n) [expr {$s*$xg8}] [expr {$s*$xgh}] [expr {$s*$xcabm}]
    lappend ext(SW,$n2) [expr {$s*$xvh}]
}
lappend ext(SW,vbp2) $xv2
# CMFB loads beside the input pair: jumpers from M7P's gate bar (e2) and from M11 (e1 diode: its drain
# strap reaches the gate bar's jumper) down to channel C1; mirrored on the right (M7N, M12: e2)
set ytopP7 [bar_y P7L e2 top]
lassign [barspan P7L e2 top] a b
set xj7 [xpick e2 $trk(e2,C1) $ytopP7 [expr {($a+$b)/2.0}] [expr {$a+0.2}] [expr {$b-0.2}] e2]
reserve e2 $xj7 $trk(e2,C1) $ytopP7; reserve e2 [expr {-$xj7}] $trk(e2,C1) $ytopP7
lassign [barspan P7L e1 top] a b
set xj11 [xpick e1 $trk(e1,C1) $ytopP7 [expr {($a+$b)/2.0}] [expr {$a+0.15}] [expr {$b-0.15}] e2]
reserve e1 $xj11 $trk(e1,C1) $ytopP7; reserve e2 [expr {-$xj11}] $trk(e2,C1) $ytopP7
lappend ext(P7L,e1) $xj11; lappend ext(P7R,e2) [expr {-$xj11}]
# ---- C. straps
foreach r $rowlist {
    set e {}
    foreach k [array names ext $r,*] { dict set e [lindex [split $k ,] 1] $ext($k) }
    ll::row_straps $r $ord($r) $e
}
# ---- D. landings
landall RST 0.0 [list $y_rst_bar [bar_y SW RST top]]
landall OUTP $xo [landrows OUTP $xo {PM8 P7L N6}]; landall OUTN [expr {-$xo}] [landrows OUTN [expr {-$xo}] {PM8 P7R N6}]
landall INP $xin [landrows INP $xin {IP1 IP2}]; landall INN [expr {-$xin}] [landrows INN [expr {-$xin}] {IP1 IP2}]
foreach s {1 -1} n {x1 x2} {
    landall $n [expr {$s*$xx1}] [landrows $n [expr {$s*$xx1}] {IP1 IP2 N6 NL2 NL}]
}
foreach x $xtail { landall tail $x [landrows tail $x {PM IP1 IP2}] }
foreach x [list $xg3 [expr {-$xg3}]] { landall g3 $x [landrows g3 $x N6] }
bar_reach PM vbp top $xvbp
landall vbp $xvbp [landrows vbp $xvbp {PM NB}]
bar_reach NL2 nb top $xnbt
bar_reach NL nb top $xnbt
landall nb $xnbt [landrows nb $xnbt {PM NL2 NL}]
landall e1 $xe1 [landrows e1 $xe1 EA]; landall e2 $xe2 [landrows e2 $xe2 EA]
landall VDD $xvd [landrows VDD $xvd PM]; landall VDD [expr {-$xvd}] [landrows VDD [expr {-$xvd}] PM]
bar_reach PM8 vbp2 bot $xv2
landall vbp2 $xv2 [concat [landrows vbp2 $xv2 {N6 PM8}] [list [lindex $sw_tracks 1]]]
foreach s {1 -1} n {g8p g8n} {
    landall $n [expr {$s*$xg8}] [list $y8 [lindex $sw_tracks 0]]
}
# ---- E. channel C1: e1 and e2 across, from the CMFB loads beside the input pair to the error amplifier
foreach {n x r} [list e2 $xj7 P7L e2 [expr {-$xj7}] P7R e1 $xj11 P7L e2 [expr {-$xj11}] P7R] {
    set ys [ll::row_lands $r $n $x]
    if {![llength $ys]} { fail "e1/e2: no landing for $n at x=$x in $r" }
    landall $n $x $ys
}
set ye1 [wire e1 $trk(e1,C1) $xj11 $xe1]
set ye2 [wire e2 $trk(e2,C1) $xj7 [expr {max(-$xj7, $xe2)}]]
foreach {n x} [list e2 $xj7 e2 [expr {-$xj7}] e1 $xj11 e2 [expr {-$xj11}] e1 $xe1 e2 $xe2] {
    ll::land $n $x [expr {$n eq "e1" ? $ye1 : $ye2}]
}
# ---- F. channel C2: et across (bias bank to the error amplifier)
lassign [span NB et] a b
set xet1 [xpick et $trk(et,C2) [ymax [tys NB et]] $b $a $b]
lassign [span EA et] a b
set xet2 [xpick et $trk(et,C2) [ymax [tys EA et]] $a $a $b]
set yet [wire et $trk(et,C2) $xet1 $xet2]
foreach {x r} [list $xet1 NB $xet2 EA] {
    ll::vwire et metal4 $x [expr {$yet-0.15}] [expr {[ymax [tys $r et]]+0.15}]
    landall et $x [concat [ll::row_lands $r et $x] [list $yet]]
}
# ---- G. channel C3 (below the core and the strips): IBIAS to its pin on the left edge; vcmr, g3, VDD,
# cms across; OUTP|OUTN and x1|x2 out to the strips
lassign [span NB IBIAS] a b
set xib [xpick IBIAS $trk(IBIAS,C3) [ymax [tys NB IBIAS]] [expr {($a+$b)/2.0}] [expr {$a-0.3}] [expr {$b+0.3}]]
set yib [wire IBIAS $trk(IBIAS,C3) [expr {-$Xh + 0.2}] $xib]
set ysib [concat [list $yib] [ll::row_lands NB IBIAS $xib]]
ll::vwire IBIAS metal4 $xib [expr {[ymin $ysib]-0.15}] [expr {[ymax $ysib]+0.15}]
landall IBIAS $xib $ysib
# the strips' chain ends (bottom heads) and the lanes' x on the left
proc hx {u} { return [lindex $::rh($u) 2] }
lassign [dict get $capx CS1] xcsm ycsm xcsp ycsp
lassign [dict get $capx CB1] xcbm ycbm
lassign [dict get $capx CAB1] xabm yabm xabp yabp
set xccm [sx -1 $u_m]
set yvct [wire vcmr $trk(vcmr,C3) [hx RD2] [hx RD3]]
set yvdt [wire VDD $trk(VDD,C3) [hx RD1] [expr {-$xvd}]]
set ycmst [wire cms $trk(cms,C3) [expr {min($xcsp,[hx RS4])}] [expr {-min($xcsp,[hx RS4])}]]
set yg3t [wire g3 $trk(g3,C3) [expr {min($xcbm,[hx RB4])}] [expr {-min($xcbm,[hx RB4])}]]
set youtt [wire OUTP $trk(OUTP,C3) [expr {min($xccm,[hx RS1],$xcsm)}] $xo]
ll::hwire OUTN metal3 $youtt [expr {-$xo-0.2}] [expr {-min($xccm,[hx RS1],$xcsm)+0.2}]
set yxt [wire x1 $trk(x1,C3) [expr {min($xabp,[hx RB1])}] $xx1]
ll::hwire x2 metal3 $yxt [expr {-$xx1-0.2}] [expr {-min($xabp,[hx RB1])+0.2}]
foreach x [list $xg3 [expr {-$xg3}]] { ll::land g3 $x $yg3t }
ll::land OUTP $xo $youtt; ll::land OUTN [expr {-$xo}] $youtt
ll::land x1 $xx1 $yxt; ll::land x2 [expr {-$xx1}] $yxt
ll::land VDD $xvd $yvdt; ll::land VDD [expr {-$xvd}] $yvdt
jump cms $xcm $ycmsb $ycmst
jump vcmr $xvc $yvcb $yvct
# per side: the lanes (CS's OUTP and cms, CB's g3) down to C3; CAB's top plate down the x1 lane to C3,
# Rz on it; the Miller caps' z1 and OUTP in their zone, OUTP on down to C3; the chain ends down to C3
foreach s {-1 1} {
    lassign [expr {$s < 0 ? {CAB1 CC1A CC1B RZ1 CB1 CS1 x1 z1 OUTP RS1 RS4 RB1 RB4 RD1 VDD RD2} : {CAB2 CC2A CC2B RZ2 CB2 CS2 x2 z2 OUTN RS5 RS8 RB5 RB8 RD4 VSS RD3}}] \
        cab ca cb rz ccb ccs nx nz nout u1 u4 u5 u8 rd1 nd rd2
    lassign [dict get $capx $ccs] xm ym xp yp
    foreach {x y n yt} [list $xm $ym $nout $youtt $xp $yp cms $ycmst] {
        ll::vwire $n metal4 $x [expr {$yt-0.15}] [expr {$y+0.15}]
        ll::land $n $x $yt
    }
    lassign [dict get $capx $ccb] xm ym
    ll::vwire g3 metal4 $xm [expr {$yg3t-0.15}] [expr {$ym+0.15}]
    ll::land g3 $xm $yg3t
    # x1 lane
    lassign [dict get $capx $cab] xm ym xp yp
    ll::vwire $nx metal4 $xp [expr {$yxt-0.15}] [expr {$yp+0.15}]
    ll::land $nx $xp $yxt
    # the zone: z1 bar (the two units' top plates), OUTP bar (bottom plates) on down to C3
    lassign [dict get $capx $ca] xma yma xpa ypa
    lassign [dict get $capx $cb] xmb ymb xpb ypb
    lassign $rh($rz) xt yt xb yb
    ll::vwire $nz metal4 $xpa [expr {min($ypa,$ypb,$yb)-0.25}] [expr {max($ypa,$ypb,$yb)+0.15}]
    ll::vwire $nout metal4 $xma [expr {$youtt-0.15}] [expr {$yma+0.15}]
    ll::land $nout $xma $youtt
    # Rz: top head (x1) to the x1 lane, bottom head (z1) to the z1 bar
    head $rz top $nx; head $rz bot $nz
    foreach {n y x2} [list $nx $yt $xp $nz $yb $xpa] {
        ll::via $n 2 $xt $y
        ll::hwire $n metal3 $y [expr {min($xt,$x2)-0.2}] [expr {max($xt,$x2)+0.2}] 0.3
        ll::land $n $x2 $y
    }
    # chain ends: RS (OUTP, cms), RB (x1, g3), the divider (VDD or VSS, vcmr)
    foreach {u n yt} [list $u1 $nout $youtt $u4 cms $ycmst $u5 $nx $yxt $u8 g3 $yg3t $rd1 $nd [expr {$nd eq "VDD" ? $yvdt : ""}] $rd2 vcmr $yvct] {
        lassign [head $u bot $n] x y
        head_up $n $x $y
        if {$yt ne ""} { jump $n $x $y $yt; continue }
        # RD4's VSS: down to the outer ring's bottom side
        set yr [expr {$y_bot + $RW/2.0}]
        ll::vwire VSS metal4 $x [expr {$yr-0.25}] [expr {$y+0.15}]
        ll::land VSS $x $y
        ll::stack VSS 1 4 $x $yr
    }
}
# ---- I. the strips' top: bias string ends and CAB's bottom plate up to the switches' tracks
foreach s {-1 1} str {P N} n {g8p g8n} cab {CAB1 CAB2} {
    lassign $rh(RA$str$nab) xt yt
    head RA$str$nab top $n
    head_up $n $xt $yt
    jump $n $xt $yt [lindex $sw_tracks 0]
    lassign $rh(RA${str}1) xt yt
    head RA${str}1 top vbp2
    head_up vbp2 $xt $yt
    jump vbp2 $xt $yt [lindex $sw_tracks 1]
    lassign [dict get $capx $cab] xm ym
    ll::vwire $n metal4 $xm [expr {$ym-0.15}] [expr {[lindex $sw_tracks 0]+0.15}]
    ll::land $n $xm [lindex $sw_tracks 0]
}
# ---- J. neutralisation caps: straight off the pair's row IP2 (x2 strap and INP bar to CN1, x1 strap
# and INN bar to CN2)
foreach {cn nx nin side yx} [list CN1 x2 INP top $y_x2cn CN2 x1 INN bot $y_x1cn] {
    lassign [dict get $cnx $cn] xm ym xp yp
    bar_reach IP2 $nin $side $xm
    ll::land $nin $xm $ym
    lassign [span IP2 $nx] a b
    if {$xp < 0} { ll::hwire $nx metal3 $yx [expr {$xp-0.2}] [expr {$a+0.145}] $ll::tw } \
    else { ll::hwire $nx metal3 $yx [expr {$b-0.145}] [expr {$xp+0.2}] $ll::tw }
    ll::land $nx $xp $yp
}
# ---------------------------------------------------------------- 6. wells, taps, rings, supplies
# NWell over the PMOS region; its ntap ring (VDD); the input pair's own ntap ring (VDD); the NMOS
# region's ptap ring (VSS); the outer ptap ring (VSS) around the whole block
set xnw [expr {$Xc + 0.5 + $RW + 0.5}]
ll::rect nwell [expr {-$xnw}] $nw_bot $xnw $nw_top
set rings {}
lappend rings [list ntap VDD [expr {-($Xc+0.5+$RW)}] [expr {$ntap_bot-$RW}] [expr {$Xc+0.5+$RW}] $ntap_top]
lappend rings [list ntap VDD [expr {-$ip_x}] $ip_bot $ip_x $ip_top]
lappend rings [list ptap VSS [expr {-($Xc+0.5+$RW)}] $ptn_bot [expr {$Xc+0.5+$RW}] $ptn_top]
lappend rings [list ptap VSS [expr {-$Xh}] $y_bot $Xh $y_edge]
foreach r $rings {
    lassign $r t n a b c d
    ll::tap_ring $t $n $a $b $c $d $RW
}
# the input pair's end dummies: outer column tied on metal1 to the guard ring beside it (VDD)
foreach r {IP1 IP2} {
    set yc [R $r yc]
    foreach c [list [lindex [R $r cols] 0] [lindex [R $r cols] end]] {
        lassign $c cx n wf
        if {$n ne "VDD"} continue
        set xr [expr {$cx < 0 ? -$ip_x + $RW - 0.1 : $ip_x - $RW + 0.1}]
        ll::np metal1 VDD [expr {min($cx,$xr)}] [expr {$yc-0.3}] [expr {max($cx,$xr)}] [expr {$yc+0.3}]
    }
}
# supply planes on metal5: VDD over the PMOS region (its top strip is the VDD pin), VSS over the NMOS
# region and across the block, with a strap down the axis between the Miller caps to the VSS pin; each
# with a hole (0.8 um clear) around every cap's plate and terminals
set holes {}
foreach z $capzone { lassign $z a b c d; lappend holes [list [expr {$a-0.8}] [expr {$b-0.8}] [expr {$c+0.8}] [expr {$d+0.8}]] }
set vdd_plane [list [expr {-$xnw}] $nw_bot $xnw $y_edge]
ll::plane VDD metal5 {*}$vdd_plane 25.0 $holes
set vss_plane [list [expr {-$Xh}] $ptn_bot $Xh $ptn_top]
ll::plane VSS metal5 {*}$vss_plane 25.0 $holes
set vss_strap [list -2.2 $y_bot 2.2 $ptn_bot]
ll::np metal5 VSS {*}$vss_strap
# stacks: metal3 strap of a supply -> via3 -> metal4 pad -> via4 -> plane, wherever metal4 is free
proc supply_stacks {net row pitch {mirror ""}} {
    # MIRROR: the row whose straps mirror ROW's about x = 0 (itself for a mirror-symmetric row): a
    # stack goes in only where its mirror image fits too, so twin nets see the same supply metal
    set n 0
    foreach s [dict get $::ll::rows($row) straps] {
        lassign $s sn y a b
        if {$sn ne $net} continue
        for {set x [expr {$a + 0.3}]} {$x <= $b - 0.3} {set x [expr {$x + $pitch}]} {
            set x [ll::snap $x]
            if {$mirror ne "" && $mirror eq $row && $x < 0} continue
            if {$mirror ne "" && $mirror eq $row && $x > 0.01 && $x < 0.4} continue
            set pts [list $x]
            if {$mirror ne "" && abs($x) > 0.01} { lappend pts [expr {-$x}] }
            set ok 1
            foreach xx $pts {
                if {![ll::stack_ok $net 3 5 $xx $y] || ![ll::occ_has metal5 $net [expr {$xx-0.2}] [expr {$y-0.3}] [expr {$xx+0.2}] [expr {$y+0.3}]]} { set ok 0 }
            }
            if {!$ok} continue
            foreach xx $pts { ll::stack $net 3 5 $xx $y; incr n }
        }
    }
    return $n
}
set nst 0
foreach r {PM8 PM} { incr nst [supply_stacks VDD $r 1.2 $r] }
incr nst [supply_stacks VDD P7L 1.2 P7R]
foreach r {N6 NL2 NL} { incr nst [supply_stacks VSS $r 1.2 $r] }
foreach r {NB EA} { incr nst [supply_stacks VSS $r 1.2] }
# tap rings: metal1 -> via1..via4 -> the plane above, every PITCH along the ring's centre line
proc ring_stacks {net x1 y1 x2 y2 rw pitch} {
    set h [expr {$rw/2.0}]
    set pts {}
    for {set x [expr {$x1+1.0}]} {$x <= $x2-1.0} {set x [expr {$x+$pitch}]} {
        lappend pts [list $x [expr {$y1+$h}]] [list $x [expr {$y2-$h}]]
    }
    for {set y [expr {$y1+1.0}]} {$y <= $y2-1.0} {set y [expr {$y+$pitch}]} {
        lappend pts [list [expr {$x1+$h}] $y] [list [expr {$x2-$h}] $y]
    }
    set n 0
    foreach p $pts {
        lassign $p x y
        set x [ll::snap $x]; set y [ll::snap $y]
        if {$x < -0.01 || ($x > 0.01 && $x < 0.4)} continue
        set pts [list $x]; if {$x > 0.01} { lappend pts [expr {-$x}] }
        set ok 1
        foreach xx $pts {
            if {![ll::occ_has metal5 $net [expr {$xx-0.2}] [expr {$y-0.3}] [expr {$xx+0.2}] [expr {$y+0.3}]] || ![ll::stack_ok $net 1 5 $xx $y]} { set ok 0 }
        }
        if {!$ok} continue
        foreach xx $pts { ll::stack $net 1 5 $xx $y; incr n }
    }
    return $n
}
foreach r $rings {
    lassign $r t n a b c d
    incr nst [ring_stacks $n $a $b $c $d $RW 2.0]
}
# ---------------------------------------------------------------- 7. pins, net labels
proc label_at {net layer x y} { ll::setbox $x $y $x $y; label $net c $layer }
set pinr [dict create \
    VDD   [list metal5 [expr {-$xnw}] [expr {$y_edge-2.0}] $xnw $y_edge] \
    VSS   [list metal5 -2.2 $y_bot 2.2 [expr {$y_bot+2.0}]] \
    INP   [list metal4 [expr {$xin-0.15}] [expr {$y_edge-1.0}] [expr {$xin+0.15}] $y_edge] \
    INN   [list metal4 [expr {-$xin-0.15}] [expr {$y_edge-1.0}] [expr {-$xin+0.15}] $y_edge] \
    OUTP  [list metal4 [expr {$xo-0.15}] $y_bot [expr {$xo+0.15}] [expr {$y_bot+1.0}]] \
    OUTN  [list metal4 [expr {-$xo-0.15}] $y_bot [expr {-$xo+0.15}] [expr {$y_bot+1.0}]] \
    IBIAS [list metal3 [expr {-$Xh}] [expr {$yib-0.19}] [expr {-$Xh+1.0}] [expr {$yib+0.19}]] \
    RST   [list metal4 -0.15 [expr {$y_edge-1.0}] 0.15 $y_edge]]
# the IBIAS wire reaches the left edge
ll::hwire IBIAS metal3 $yib [expr {-$Xh}] [expr {-$Xh+1.0}]
# the port index sets the .subckt pin order of the extracted layout (held against the schematic's by
# make lvs, flow/lvs_netgen_check.tcl)
set idx 1
foreach p {VDD VSS INP INN OUTP OUTN IBIAS RST} {
    ll::pin $p {*}[dict get $pinr $p] $idx
    incr idx
}
# internal nets named for extraction and the net-pair check (twins at mirror positions)
label_at x1 metal4 $xx1 [lindex $c1 1]
label_at x2 metal4 [expr {-$xx1}] [lindex $c1 1]
label_at tail metal4 [lindex $xtail 0] $ip_top
label_at g3 metal3 0.0 $yg3t
label_at cms metal3 0.0 $ycmst
label_at vcmr metal3 $xvc $yvct
label_at e1 metal3 [expr {($xj11+$xe1)/2.0}] $ye1
label_at e2 metal3 0.0 $ye2
label_at et metal3 [expr {($xet1+$xet2)/2.0}] $yet
label_at vbp metal4 $xvbp [expr {($nw_bot+$ptn_top)/2.0}]
label_at nb metal4 $xnbt [expr {($nw_bot+$ptn_top)/2.0}]
label_at vbp2 metal4 $xv2 [expr {($nw_bot+$ptn_top)/2.0}]
label_at g8p metal4 $xg8 [expr {([lindex $sw_tracks 0]+$y8)/2.0}]
label_at g8n metal4 [expr {-$xg8}] [expr {([lindex $sw_tracks 0]+$y8)/2.0}]
foreach {c n} {CC1A z1 CC2A z2} {
    lassign [dict get $capx $c] xm ym xp yp
    label_at $n metal4 $xp [expr {$yp + 0.5}]
}
# ---------------------------------------------------------------- 9. check and write
select top cell
lassign [list [expr {-$Xh}] $y_bot $Xh $y_edge] bx1 by1 bx2 by2
set W [expr {$bx2-$bx1}]; set H [expr {$by2-$by1}]
# device area: the union of the device rectangles (caps lie over the bias strings: counted once)
proc union_area {rects} {
    set ys {}
    foreach r $rects { lassign $r a b c d; lappend ys $b $d }
    set ys [lsort -real -unique $ys]
    set tot 0.0
    for {set i 0} {$i < [llength $ys]-1} {incr i} {
        set y1 [lindex $ys $i]; set y2 [lindex $ys $i+1]
        set iv {}
        foreach r $rects { lassign $r a b c d; if {$b <= $y1 && $d >= $y2} { lappend iv [list $a $c] } }
        set iv [lsort -real -index 0 $iv]
        set len 0.0; set cs ""; set ce ""
        foreach v $iv {
            lassign $v a c
            if {$cs eq ""} { set cs $a; set ce $c } elseif {$a > $ce} { set len [expr {$len+$ce-$cs}]; set cs $a; set ce $c } else { set ce [expr {max($ce,$c)}] }
        }
        if {$cs ne ""} { set len [expr {$len+$ce-$cs}] }
        set tot [expr {$tot + $len*($y2-$y1)}]
    }
    return $tot
}
set all {}; set nd {}; set sum 0.0
foreach d $ll::devarea {
    lassign $d n a b c e
    lappend all [list $a $b $c $e]
    if {$n ne "DUM"} { lappend nd [list $a $b $c $e] }
    set sum [expr {$sum + ($c-$a)*($e-$b)}]
}
set dev [union_area $all]; set devnd [union_area $nd]
puts [format "OTA_BBOX %.3f %.3f %.3f %.3f" $bx1 $by1 $bx2 $by2]
puts [format "OTA_AREA %.2f x %.2f um = %.0f um2; device area %.0f um2 (without dummies %.0f): fill %.1f %% (%.1f %%); sum of device areas %.0f um2 (caps over the bias strings)" \
    $W $H [expr {$W*$H}] $dev $devnd [expr {100*$dev/($W*$H)}] [expr {100*$devnd/($W*$H)}] $sum]
puts "OTA_STACKS $nst"
drc style drc(full)
drc check
drc catchup
puts "MAGIC_DRC ota (in session): [drc list count total]"
# the generator labels inside the leaf cells go (ll::write_gds): only the pins and net labels stay
puts "OTA_LEAF_LABELS removed [ll::write_gds $out_gds]"
puts "WROTE $out_gds"
} err]} {
    puts "ota_layout.tcl ERROR: $err"
    puts $::errorInfo
    flush stdout
    exit 1
}
quit -noprompt
