# extract.tcl -- Magic extraction of a GDS cell, in one of two named modes:
#   pex: parasitic C (substrate and coupling) for re-simulation with ngspice -> <top>_pex.spice
#   lvs: devices and connectivity only, for netgen LVS (flow/lvs_netgen.sh)  -> <top>_lvs.spice
# Run:  EXTRACT_GDS=x.gds EXTRACT_TOP=cell EXTRACT_RUNDIR=dir [EXTRACT_MODE=pex|lvs] [EXTRACT_FLAT=1] \
#         PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flow/extract.tcl
# Devices come out as X... sg13_lv_nmos / rppd / cap_cmim calls of the kit models (`ext2spice lvs`
# naming; one X line per MOS finger). pex is hierarchical unless EXTRACT_FLAT=1 (one flat subckt,
# device names X0..Xn); lvs is always flat. Pins in port order.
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
if {$mode ni {pex lvs}} { ex_fail 64 "EXTRACT_MODE '$mode' is not pex or lvs" }
set flat [expr {$mode eq "lvs" || ([info exists env(EXTRACT_FLAT)] && $env(EXTRACT_FLAT) eq "1")}]
set gds [file normalize $env(EXTRACT_GDS)]
set top $env(EXTRACT_TOP)
set rundir [file normalize $env(EXTRACT_RUNDIR)]
if {![file readable $gds]} {ex_fail 64 "GDS file '$env(EXTRACT_GDS)' not found"}
file mkdir $rundir
cd $rundir
# results of an earlier call must not stand for this one
foreach f [glob -nocomplain *.ext *.mag *.sim *.nodes *.res.ext ${top}_${mode}.spice] {file delete $f}
if {[catch {
    gds readonly true
    gds read $gds
} e]} {ex_fail 64 "$env(EXTRACT_GDS): gds read failed: $e"}
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    ex_fail 64 "cell '$top' not in $env(EXTRACT_GDS) (top cells: [cellname list topcells])"
}
load $top -silent
select top cell
set out [file join $rundir ${top}_${mode}.spice]
if {[catch {
    extract style ngspice()
    if {$mode eq "pex"} {
        extract do capacitance
        extract do coupling
    } else {
        extract no all
    }
    extract all
    ext2spice lvs
    ext2spice format ngspice
    if {$mode eq "pex"} {
        ext2spice cthresh 0
        ext2spice rthresh 0
    }
    ext2spice subcircuit top on
    if {$flat} {ext2spice hierarchy off}
    ext2spice -o $out
} e]} {ex_fail 2 "extraction failed: $e"}
if {![file exists $out] || [file size $out] == 0} {ex_fail 2 "no netlist written ($out)"}
puts "EXTRACT $top: OK $out"
quit -noprompt
