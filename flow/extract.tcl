# extract.tcl -- Magic extraction of a GDS cell, in one of three named modes:
#   pex: parasitic C (substrate and coupling) for re-simulation with ngspice -> <top>_pex.spice
#   lvs: devices and connectivity only, for netgen LVS (flow/lvs_netgen.sh)  -> <top>_lvs.spice
#   rc:  parasitic R and C (flat, extresist; recipes section 8), raw      -> <top>_rc_raw.spice,
#        plus the flat C-only netlist of the same flattened cell (the reference of the C rescale)
#        <top>_rc_c.spice and the calibration extractions listed in <top>_rc_cal.tsv (each rppd
#        generator cell of the GDS alone, R only: its head resistance; each cap_cmim cell alone and
#        a bare TopMetal1 plate of each cap_cmim size, C only: the top plate's C to substrate).
#        flow/rc_fix.tcl turns these into <top>_rc.spice.
# Run:  EXTRACT_GDS=x.gds EXTRACT_TOP=cell EXTRACT_RUNDIR=dir [EXTRACT_MODE=pex|lvs|rc] [EXTRACT_FLAT=1] \
#         PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flow/extract.tcl
# Devices come out as X... sg13_lv_nmos / rppd / cap_cmim calls of the kit models (`ext2spice lvs`
# naming; one X line per MOS finger). pex is hierarchical unless EXTRACT_FLAT=1 (the cell flattened
# first with `flatten -dotoplabels`, top labels only, one flat subckt, device names X0..Xn); lvs and
# rc are always flat. Pins in port order.
# rc: the cell is flattened with `flatten -dotoplabels` (only the top cell's labels: one label per net;
# generator labels would become extra drive points that extresist ties together, shorting a net's
# branches), then `extract do capacitance/coupling`, NOT `extract do resistance` (it runs its own
# extresist pass and raises ground C), `ext2sim labels on`, `extresist tolerance 10`, `extresist all`,
# `ext2spice extresist on`, cthresh/rthresh 0, subcircuit top on, hierarchy off.
# Prints "EXTRACT <top>: OK <file>" or "EXTRACT: ERROR ..."; exit 0 ok, 2 failure, 3 nokit, 64 usage/input.
proc ex_fail {code msg} {
    puts "EXTRACT: ERROR $msg"
    # flush, then leave Magic with the code (quit would exit 0)
    flush stdout
    exit $code
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts "nokit"; flush stdout; exit 3
}
if {[tech name] ne "ihp-sg13g2"} {
    ex_fail 2 "technology is \"[tech name]\" (technology \"minimum\" = rcfile not loaded): run with -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
}
foreach v {EXTRACT_GDS EXTRACT_TOP EXTRACT_RUNDIR} {
    if {![info exists env($v)] || $env($v) eq ""} {
        ex_fail 64 "usage: EXTRACT_GDS=file.gds EXTRACT_TOP=cell EXTRACT_RUNDIR=dir magic -dnull -noconsole -rcfile ... extract.tcl ($v not set)"
    }
}
set mode [expr {[info exists env(EXTRACT_MODE)] && $env(EXTRACT_MODE) ne "" ? $env(EXTRACT_MODE) : "pex"}]
if {$mode ni {pex lvs rc}} { ex_fail 64 "EXTRACT_MODE '$mode' is not pex, lvs or rc" }
set flat [expr {$mode in {lvs rc} || ([info exists env(EXTRACT_FLAT)] && $env(EXTRACT_FLAT) eq "1")}]
set gds [file normalize $env(EXTRACT_GDS)]
set top $env(EXTRACT_TOP)
set rundir [file normalize $env(EXTRACT_RUNDIR)]
if {![file readable $gds]} {ex_fail 64 "GDS file '$env(EXTRACT_GDS)' not found"}
file mkdir $rundir
cd $rundir
# results of an earlier call must not stand for this one
set outs [list ${top}_${mode}.spice]
if {$mode eq "rc"} { set outs [list ${top}_rc_raw.spice ${top}_rc_c.spice ${top}_rc_cal.tsv] }
foreach f [concat [glob -nocomplain *.ext *.mag *.sim *.nodes *.res.ext cal_*.spice] $outs] {file delete $f}
if {[catch {
    gds readonly true
    gds read $gds
} e]} {ex_fail 64 "$env(EXTRACT_GDS): gds read failed: $e"}
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    ex_fail 64 "cell '$top' not in $env(EXTRACT_GDS) (top cells: [cellname list topcells])"
}
load $top -silent
select top cell

# ext2spice settings shared by the modes
proc ex_spice_setup {mode flat} {
    ext2spice lvs
    ext2spice format ngspice
    if {$mode in {pex rc}} {
        ext2spice cthresh 0
        ext2spice rthresh 0
    }
    ext2spice subcircuit top on
    if {$flat} {ext2spice hierarchy off}
}

if {$mode in {pex lvs}} {
    set out [file join $rundir ${top}_${mode}.spice]
    if {[catch {
        if {$mode eq "pex" && $flat} {
            # flat pex: flattened before extraction, top labels only (as mode rc): a hierarchical
            # extraction spreads the C between parent and leaf cells differently whether the leaf
            # nets are labelled or not (4 % of z1's C moved when the generator labels went)
            flatten -dotoplabels ${top}__pexflat
            load ${top}__pexflat -silent
            cellname delete $top
            cellname rename ${top}__pexflat $top
            load $top -silent
            select top cell
        }
        extract style ngspice()
        if {$mode eq "pex"} {
            extract do capacitance
            extract do coupling
        } else {
            extract no all
        }
        extract all
        ex_spice_setup $mode $flat
        ext2spice -o $out
    } e]} {ex_fail 2 "extraction failed: $e"}
    if {![file exists $out] || [file size $out] == 0} {ex_fail 2 "no netlist written ($out)"}
    puts "EXTRACT $top: OK $out"
    quit -noprompt
}

# ---------------------------------------------------------------- rc
# the leaf cells that hold an rppd body (ppolyres) or a MIM (mimcap): the calibration cells
set rcells {}
set mcells {}
foreach c [lsort [cellname list allcells]] {
    if {$c eq $top || [string match "(*" $c] || [llength [cellname list children $c]] > 0} continue
    load $c -silent
    select top cell
    select clear
    select area
    set lays [lindex [what -list] 0]
    if {[lsearch -exact $lays ppolyres] >= 0} { lappend rcells $c }
    if {[lsearch -exact $lays mimcap] >= 0} { lappend mcells $c }
    select clear
}
load $top -silent
set raw [file join $rundir ${top}_rc_raw.spice]
set cref [file join $rundir ${top}_rc_c.spice]
if {[catch {
    # flatten; the flat copy takes the cell's name (net and file names stay those of the cell)
    flatten -dotoplabels ${top}__rcflat
    load ${top}__rcflat -silent
    cellname delete $top
    cellname rename ${top}__rcflat $top
    load $top -silent
    select top cell
    extract style ngspice()
    extract do adjust
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ex_spice_setup rc 1
    # the C-only netlist of the same flat extraction (no R): the reference of the C rescale
    ext2spice extresist off
    ext2spice -o $cref
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -o $raw
    ext2spice extresist off
} e]} {ex_fail 2 "R+C extraction failed: $e"}
foreach f [list $raw $cref] {
    if {![file exists $f] || [file size $f] == 0} {ex_fail 2 "no netlist written ($f)"}
}
# calibration 1: each rppd cell (a leaf cell) alone, R only
# The layout's leaf cells carry no labels (flow/layout_lib.tcl ll::write_gds removes the generator's:
# a flat LVS would join them to the top nets' names), so each head gets its label here as the generator
# drew it (R1 on the top head, R2 on the bottom one, on metal1 at the centre of the head's poly
# contacts): extresist measures the head's resistance from the device terminal to that point. Labels
# the cell already has are replaced. A cell whose halves do not hold one head each stops the run.
proc rppd_head_labels {c} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase labels
    set ym [expr {($y1+$y2)/2.0}]
    foreach {nm lo hi half} [list R1 $ym $y2 top R2 $y1 $ym bottom] {
        box ${x1}um ${lo}um ${x2}um ${hi}um
        select clear
        select area polycont
        if {[lsearch -exact [lindex [what -list] 0] polycont] < 0} { error "rppd cell '$c': no poly contact (head $nm) in its $half half" }
        lassign [select bbox] a b cc d
        select clear
        set x [expr {($a+$cc)/2.0}]; set y [expr {($b+$d)/2.0}]
        box ${x}um ${y}um ${x}um ${y}um
        # sticky (-metal1): on metal1, not moved to the via above it (that adds the via's R)
        label $nm s -metal1
    }
}
set cal {}
set i 0
foreach c $rcells {
    incr i
    set cf [file join $rundir cal_rppd_$i.spice]
    if {[catch {
        load $c -silent
        rppd_head_labels $c
        select top cell
        extract style ngspice()
        extract no capacitance
        extract no coupling
        extract no resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist all
        ex_spice_setup rc 1
        ext2spice extresist on
        ext2spice -o $cf
        ext2spice extresist off
    } e]} {ex_fail 2 "calibration extraction of rppd cell '$c' failed: $e"}
    lappend cal [list rppd $c [file tail $cf]]
}
# The plates get the generator's names back (C1 the top plate, at the centre of its contact to
# TopMetal1; C2 the Metal5 bottom plate, in its margin beside the MIM), so that the netlist names them
# as before the layout lost its leaf labels (rppd_head_labels above).
proc cmim_plate_labels {c} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase labels
    foreach {nm lay} {C1 mimcapcontact C2 metal5} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        select clear
        select area $lay
        if {[lsearch -exact [lindex [what -list] 0] $lay] < 0} { error "cap_cmim cell '$c': no $lay (plate $nm)" }
        lassign [select bbox] a b cc d
        select clear
        if {$nm eq "C1"} {
            set x [expr {($a+$cc)/2.0}]; set y [expr {($b+$d)/2.0}]
            box ${x}um ${y}um ${x}um ${y}um
            label C1 s -metal6
        } else {
            set x [expr {$cc-0.3}]; set y [expr {($b+$d)/2.0}]
            box ${x}um ${y}um ${x}um ${y}um
            label C2 s -metal5
        }
    }
}
# calibration 2: each cap_cmim cell (a leaf cell) alone, C only: its top plate's C to substrate
# (IHP-Open-PDK issue 802 added the whole MIM C there). `extract do adjust` is needed: without it
# (e.g. after `extract no all`) Magic 8.3.629 extracts the MIM area as a C1-C2 parasitic (683 fF for
# 22 x 22 um) and no top-plate C.
set i 0
foreach c $mcells {
    incr i
    set cf [file join $rundir cal_cmim_$i.spice]
    if {[catch {
        load $c -silent
        cmim_plate_labels $c
        select top cell
        extract style ngspice()
        extract do adjust
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        ex_spice_setup rc 1
        ext2spice -o $cf
    } e]} {ex_fail 2 "calibration extraction of cap_cmim cell '$c' failed: $e"}
    lappend cal [list cmim $c [file tail $cf]]
}
# calibration 3: a bare TopMetal1 (metal6) plate of each cap_cmim size of the netlist, C only
set f [open $raw]; set text [read $f]; close $f
set sizes {}
foreach line [split $text \n] {
    if {[regexp -nocase {^x\S*\s.*\scap_cmim\s} $line]
        && [regexp -nocase {\sw=([0-9.eE+-]+)u} $line -> w] && [regexp -nocase {\sl=([0-9.eE+-]+)u} $line -> l]} {
        if {[lsearch -exact $sizes [list $w $l]] < 0} { lappend sizes [list $w $l] }
    }
}
set i 0
foreach s [lsort $sizes] {
    lassign $s w l
    incr i
    set cf [file join $rundir cal_plate_$i.spice]
    if {[catch {
        cellname create hrc_cal_plate_$i
        load hrc_cal_plate_$i -silent
        box 0um 0um ${w}um ${l}um
        paint metal6
        label P c metal6
        select top cell
        extract style ngspice()
        extract do adjust
        extract do capacitance
        extract no coupling
        extract no resistance
        extract all
        ex_spice_setup rc 1
        ext2spice -o $cf
    } e]} {ex_fail 2 "calibration extraction of a ${w}x${l} um TopMetal1 plate failed: $e"}
    lappend cal [list plate "w=${w}u l=${l}u" [file tail $cf]]
}
set f [open ${top}_rc_cal.tsv w]
puts $f "# kind\tkey\tnetlist (extract.tcl rc calibration: rppd = an rppd cell alone, R only; cmim = a cap_cmim cell alone, C only; plate = bare TopMetal1 plate, C only)"
foreach r $cal { puts $f [join $r \t] }
close $f
puts "EXTRACT $top: OK $raw"
quit -noprompt
