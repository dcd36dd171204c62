# drccases.tcl -- DRC gate cases just past and exactly at their limits, drawn with Magic (5 nm grid).
# Run (in a fresh run folder; tests/suite_drc.sh does it):
#   FLOW_DIR=<repo>/flow magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc drccases.tcl
# Writes one GDS per case, CASE.gds with top cell CASE (dots in the case name become 'p'),
# and cases.tsv: case, cell, expected gate verdict (fail/pass), rule, what the shape is.
# Rule figures are the kit's (KLayout deck rule_decks/sg13g2_tech_default.json: Mn_a 0.20, Mn_b 0.21,
# Mn_e 0.24 with Mn_e_w 0.39 and Mn_e_cr 1.0, Vn_c1 0.05; Magic tech: MIM.i via4 0.81 from MIM).
if {[catch {
    source [file join $env(FLOW_DIR) layout_lib.tcl]
    set cases {}
    # newcase NAME EXPECT RULE TEXT: a fresh top cell for the case
    proc newcase {name expect rule text} {
        set cell [string map {. p - _} $name]
        if {[file exists $cell.mag]} { error "stale $cell.mag in [pwd]" }
        load $cell -silent
        select top cell
        edit
        lappend ::cases [list $name $cell $expect $rule $text]
        return $cell
    }
    units microns
    if {[tech name] ne "ihp-sg13g2"} { error "technology is [tech name], not ihp-sg13g2 (rcfile?)" }
    set ll::tmpdir [file join [pwd] ll_cells]; file mkdir $ll::tmpdir

    # ---- metal3 space between two lines 3 um long: narrow (0.2 wide, M3.b 0.21) and wide
    # (0.4 wide > 0.39, parallel run 3 um > 1.0: M3.e 0.24); wide beside narrow (M3.e as well).
    foreach {kind w1 w2 rule lim} {narrow 0.2 0.2 M3.b 0.21  wide 0.4 0.4 M3.e 0.24  widenarrow 0.4 0.2 M3.e 0.24} {
        foreach s [list [expr {$lim - 0.005}] $lim] {
            set sx [format %.3f $s]
            set ex [expr {$s < $lim - 1e-9 ? "fail" : "pass"}]
            set rk [string map {. {} M m} $rule]
            newcase "$rk-$kind-space-$sx" $ex $rule "metal3 lines $w1 and $w2 um wide, 3 um parallel run, space $sx um (rule $lim)"
            ll::rect metal3 0 0 3 $w1
            ll::rect metal3 0 [expr {$w1 + $s}] 3 [expr {$w1 + $s + $w2}]
        }
    }
    # ---- metal3 width (M3.a 0.20): one line 3 um long
    foreach w {0.195 0.200} {
        newcase "m3a-width-$w" [expr {$w < 0.2 ? "fail" : "pass"}] M3.a "one metal3 line $w um wide, 3 um long (rule 0.20)"
        ll::rect metal3 0 0 3 $w
    }
    # ---- enclosure: Metal3 endcap enclosure of Via3 (V3.c1 0.05, the cut 0.19 in Magic's 0.2 via area).
    # A vertical metal3 line 0.2 wide (side enclosure 0.005, V3.c) ends on the via; the line end
    # reaches E beyond the cut. Metal4 leaves the via sideways with a 0.05 endcap.
    foreach e {0.045 0.050} {
        newcase "v3c1-endcap-$e" [expr {$e < 0.05 ? "fail" : "pass"}] V3.c1 "metal3 line end $e um beyond a via3 cut (rule 0.05), sides 0.005"
        ll::setbox -0.1 -0.1 0.1 0.1
        paint via3
        ll::rect metal3 -0.1 [expr {-0.095 - $e}] 0.1 3.0
        ll::rect metal4 -0.145 -0.1 3.0 0.1
    }
    # ---- MIM bottom-plate via4 (Magic MIM.i: via4 at least 0.81 from the MIM; not in the KLayout deck)
    # cap_cmim 8 um; via4 on a metal5 tab below the plate, its near edge D from the MIM edge.
    foreach d {0.805 0.810} {
        newcase "mimi-via4-space-$d" [expr {$d < 0.81 ? "fail" : "pass"}] MIM.i "via4 on the cap bottom plate, $d um outside the MIM edge (Magic rule 0.81)"
        ll::place C1 cap_cmim 0 0 {w 8 l 8}
        lassign [ll::term C1 C2 5] x1 y1 x2 y2
        set ym [expr {$y1 + 0.6 - $d - 0.1}]
        ll::rect metal5 [expr {$x1+0.9}] [expr {$ym-0.3}] [expr {$x1+1.5}] [expr {$y1+0.1}]
        ll::via_stack 4 5 [expr {$x1+1.2}] $ym 0
        ll::rect metal4 [expr {$x1+1.055}] [expr {$ym-1.0}] [expr {$x1+1.345}] [expr {$ym+0.145}]
    }
    # ---- the shapes the decks disagree on, as drawn in the OTA before issue 5 (expected: the gate fails)
    newcase "mim-via4-straddle" fail MIM.i "via4 on the cap bottom plate centred on the MIM edge (the old OTA cap)"
    ll::place C1 cap_cmim 0 0 {w 8 l 8}
    lassign [ll::term C1 C2 5] x1 y1 x2 y2
    ll::via_stack 4 5 [expr {$x1+1.2}] [expr {$y1+0.6}] 0
    ll::rect metal4 [expr {$x1+1.055}] [expr {$y1-0.6}] [expr {$x1+1.345}] [expr {$y1+0.745}]
    newcase "mim-tm1-strap" fail MIM.e "TopMetal1 strap (1.64 um) from the cap top plate down past the MIM (same net; the old OTA cap)"
    ll::place C1 cap_cmim 0 0 {w 8 l 8}
    lassign [ll::term C1 C2 5] x1 y1 x2 y2
    lassign [ll::term C1 C1 6] a b c d
    set xp [expr {$x2 - 1.6}]; set yp [expr {$y1 - 1.6}]
    ll::rect metal6 [expr {$xp-0.82}] [expr {$yp-0.82}] [expr {$xp+0.82}] [expr {($b+$d)/2.0}]
    newcase "rppd-head-no-m1" fail CntB.h1 "rppd (w 0.5, l 2) as the generator draws it: head metal1 not 0.05 beyond the contact bar"
    ll::place R1 rppd 0 0 {w 0.5 l 2 m 1 guard 0}
    ll::extblock R1
    foreach t {R1 R2} {
        lassign [ll::term R1 $t 2] x1 y1 x2 y2
        ll::rect metal2 $x1 [expr {$y1-0.05}] $x2 [expr {$y2+0.05}]
    }
    newcase "rppd-head-m1" pass CntB.h1 "the same rppd with the head metal1 grown 0.05 um (ll::rppd_fix)"
    ll::place R1 rppd 0 0 {w 0.5 l 2 m 1 guard 0}
    ll::rppd_fix R1

    # every case also placed in one cell, drccases (30 um grid, 4 columns), so that each deck reads
    # them in one run; cases.tsv gives each case's region there (its bbox grown by 2 um).
    foreach c $cases {
        lassign $c name cell
        load $cell -silent
        select top cell
        gds write $cell.gds
    }
    load drccases -silent
    select top cell
    edit
    set fh [open cases.tsv.tmp w]
    puts $fh "# case\tcell\texpect\trule\tshape\tregion in drccases (x1 y1 x2 y2, um)"
    set i 0
    foreach c $cases {
        lassign $c name cell
        set ox [expr {($i % 4) * 30.0}]; set oy [expr {($i / 4) * 30.0}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [ll::um $ox] [ll::um $oy]
        lassign [ll::cell_bbox $cell] x1 y1 x2 y2
        puts $fh [join [concat $c [list [format "%.3f %.3f %.3f %.3f" [expr {$ox+$x1-2}] [expr {$oy+$y1-2}] [expr {$ox+$x2+2}] [expr {$oy+$y2+2}]]]] \t]
        incr i
    }
    close $fh
    select top cell
    # Magic's count in this session, for the suite to hold the GDS read back against it
    drc style drc(full)
    drc check
    drc catchup
    puts "MAGIC_DRC_SESSION [drc list count total]"
    gds write drccases.gds
    file rename -force cases.tsv.tmp cases.tsv
    puts "DRCCASES [llength $cases]"
} err]} {
    puts "drccases.tcl ERROR: $err\n$::errorInfo"
    flush stdout
    exit 1
}
quit -noprompt
