# flowcell.tcl -- tiny test cell for the sign-off flow scripts, drawn with flow/layout_lib.tcl.
# Run (in a fresh run folder):
#   PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flowcell.tcl
# Env: FLOW_DIR (the repo's flow/), FLOWCELL_GDS (output GDS, default flowcell.gds).
# The faulty variants (OUT opened, an M3 space narrowed) are patches to a copy of this file
# (tests/faults/fault-flowcell-*.patch), applied by run.sh.
# Circuit (flowcell.spice): inverter MN/MP (IN -> OUT), rppd R1 A->IN, cap_cmim C1 OUT->VSS.
if {[catch {
    source [file join $env(FLOW_DIR) layout_lib.tcl]
    set gds [expr {[info exists env(FLOWCELL_GDS)] ? $env(FLOWCELL_GDS) : "flowcell.gds"}]

    ll::start flowcell
    ll::place MN sg13_lv_nmos 0 0   {w 1 l 0.13 nf 2 m 1 guard 1 conn_gates 1}
    ll::place MP sg13_lv_pmos 0 4.5 {w 1 l 0.13 nf 1 m 1 guard 1 conn_gates 1}
    ll::place R1 rppd -4.5 3        {w 0.5 l 2 m 1 guard 0}
    ll::place C1 cap_cmim 7 1       {w 5 l 5}
    ll::rppd_fix R1
    ll::fill_gate_straps MN
    ll::fill_gate_straps MP

    # terminal centres (metal2 of the S/D columns and gate straps)
    lassign [ll::center [ll::term MN D0 2]] xd0 yd0
    lassign [ll::center [ll::term MN D2 2]] xd2 yd2
    lassign [ll::center [ll::term MN S1 2]] xs1 ys1
    lassign [ll::center [ll::term MN G 2]]  xgn ygn
    lassign [ll::center [ll::term MP D 2]]  xdp ydp
    lassign [ll::center [ll::term MP S 2]]  xsp ysp
    lassign [ll::center [ll::term MP G 2]]  xgp ygp
    lassign [ll::center [ll::term R1 R1 2]] xr1 yr1
    lassign [ll::center [ll::term R1 R2 2]] xr2 yr2
    lassign [ll::term MN B 1] bx1 by1 bx2 by2
    lassign [ll::term MP B 1] px1 py1 px2 py2
    lassign [ll::term C1 C2 5] cx1 cy1 cx2 cy2

    # OUT on metal3: MN drains, MP drain, cap top plate
    set yb 2.2
    ll::via_stack 2 3 $xd0 $yd0 0
    ll::via_stack 2 3 $xd2 $yd2 0
    ll::via_stack 2 3 $xdp $ydp 0
    ll::wire metal3 0.2 $xd0 $yd0 $xd0 $yb
    ll::wire metal3 0.2 $xd2 $yd2 $xd2 $yb
    ll::wire metal3 0.2 $xd0 $yb $xd2 $yb
    ll::wire metal3 0.2 $xdp $yb $xdp $ydp
    # cap top plate: TopMetal1 strap from the plate to a TopVia1 stack beside the cap
    set xc 2.9; set yc 1.0
    ll::via_stack 3 6 $xc $yc
    lassign [ll::term C1 C1 6] tx1 ty1 tx2 ty2
    ll::rect metal6 [expr {$xc-0.82}] [expr {$yc-0.82}] [expr {($tx1+$tx2)/2.0}] [expr {$yc+0.82}]
    ll::wire metal3 0.2 $xd2 $yb $xc $yb
    ll::wire metal3 0.2 $xc $yb $xc $yc

    # IN on metal4: both gates, bus at x=-2.5, rppd top head
    set xin -2.5
    ll::via_stack 2 4 $xgn $ygn
    ll::via_stack 2 4 $xgp $ygp
    ll::via_stack 2 4 $xr1 $yr1
    ll::wire metal4 0.2 $xgn $ygn $xin $ygn
    ll::wire metal4 0.2 $xgp $ygp $xin $ygp
    ll::wire metal4 0.2 $xin $ygn $xin $ygp
    ll::wire metal4 0.2 $xr1 $yr1 $xin $yr1
    # a plain (non-port) label names the net in extraction (else it is called e.g. MP/G)
    ll::setbox $xin 2.5 $xin 2.5
    label IN c metal4

    # VSS: metal1 rail, MN source (m3 down), MN ptap ring, cap bottom plate
    set yv -2.6
    ll::via_stack 2 3 $xs1 $ys1 0
    ll::wire metal3 0.2 $xs1 $ys1 $xs1 $yv
    ll::via_stack 1 3 $xs1 $yv
    ll::wire metal1 0.3 -0.8 [expr {($by1+$by1+0.16)/2.0}] -0.8 $yv
    ll::rect metal5 6.7 $yv 7.3 [expr {$cy1+0.1}]
    ll::via_stack 1 5 7 $yv
    ll::pin VSS metal1 -1.5 [expr {$yv-0.25}] 7.5 [expr {$yv+0.25}] 4

    # VDD: metal4 rail at y=7, MP source, MP ntap ring
    set yd 7.0
    ll::via_stack 2 4 $xsp $ysp
    ll::wire metal4 0.2 $xsp $ysp 1.6 $ysp
    ll::wire metal4 0.2 1.6 $ysp 1.6 $yd
    ll::wire metal1 0.3 -0.6 [expr {$py2-0.08}] -0.6 $yd
    ll::via_stack 1 4 -0.6 $yd
    ll::pin VDD metal4 -1.0 [expr {$yd-0.25}] 2.0 [expr {$yd+0.25}] 3

    # A: rppd bottom head, metal2 down to a pin
    ll::wire metal2 0.36 $xr2 $yr2 $xr2 0.6
    ll::pin A metal2 [expr {$xr2-0.18}] 0.2 [expr {$xr2+0.18}] 0.6 1
    # OUT pin over the metal3 bar
    ll::pin OUT metal3 [expr {$xd0-0.1}] [expr {$yb-0.1}] [expr {$xd2+0.1}] [expr {$yb+0.1}] 2

    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "MAGIC_DRC flowcell: [drc list count total]"
    puts "FLOWCELL_LEAF_LABELS removed [ll::write_gds $gds]"
    puts "WROTE $gds"
} err]} {
    puts "flowcell.tcl ERROR: $err\n$::errorInfo"
    flush stdout
    exit 1
}
quit -noprompt
