# lvs_extract.tcl -- Magic device/connectivity extraction of a GDS cell for netgen LVS (no parasitics).
# Run (flow/lvs_netgen.sh does):
#   LVSX_GDS=x.gds LVSX_TOP=cell LVSX_DIR=dir magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flow/lvs_extract.tcl
# Writes LVSX_DIR/<top>_lvs.spice: `extract style ngspice()`, `ext2spice lvs`, flat (one .subckt,
# one X line per MOS finger, rppd / cap_cmim as X calls of the kit's models), pins in port order.
# Prints "LVSX <top>: OK <file>" or "LVSX: ERROR ..."; exit 0 ok, 2 failure, 3 nokit, 64 usage/input.
proc lx_fail {code msg} {
    puts "LVSX: ERROR $msg"
    flush stdout
    exit $code
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts "nokit"; flush stdout; exit 3
}
if {[tech name] ne "ihp-sg13g2"} {
    lx_fail 2 "technology is \"[tech name]\" (technology \"minimum\" = rcfile not loaded)"
}
foreach v {LVSX_GDS LVSX_TOP LVSX_DIR} {
    if {![info exists env($v)] || $env($v) eq ""} { lx_fail 64 "usage: $v not set" }
}
set gds [file normalize $env(LVSX_GDS)]
set top $env(LVSX_TOP)
set dir [file normalize $env(LVSX_DIR)]
if {![file readable $gds]} {lx_fail 64 "GDS file '$env(LVSX_GDS)' not found"}
file mkdir $dir
cd $dir
foreach f [glob -nocomplain *.ext *.mag *.spice] {file delete $f}
if {[catch {
    gds readonly true
    gds read $gds
} e]} {lx_fail 64 "$env(LVSX_GDS): gds read failed: $e"}
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    lx_fail 64 "$env(LVSX_GDS): no cell '$top' (top cells: [cellname list topcells])"
}
load $top -silent
select top cell
if {[catch {
    extract style ngspice()
    extract no all
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice hierarchy off
    ext2spice -o ${top}_lvs.spice
} e]} {lx_fail 2 "extraction failed: $e"}
set out [file join $dir ${top}_lvs.spice]
if {![file exists $out] || [file size $out] == 0} {lx_fail 2 "no netlist written ($out)"}
puts "LVSX $top: OK $out"
quit -noprompt
