#!/usr/bin/env tclsh
# kitcheck.tcl -- is the IHP SG13G2 kit and every tool the sign-off uses here?
# Prints "nokit" and exits 3 when $PDK_ROOT/ihp-sg13g2 is missing; exits 2
# (naming the tool) when a tool is missing; 0 otherwise.
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
    set r [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(unset)"}]
    puts "nokit: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT=$r)"
    exit 3
}
set kit $::env(PDK_ROOT)/ihp-sg13g2
foreach f [list libs.tech/ngspice/.spiceinit libs.tech/magic/ihp-sg13g2.magicrc \
        libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py \
        libs.tech/netgen/ihp-sg13g2_setup.tcl] {
    if {![file exists $kit/$f]} { puts "nokit: $kit/$f missing"; exit 3 }
}
foreach t {ngspice magic netgen} {
    if {[auto_execok $t] eq ""} { puts stderr "kitcheck: tool '$t' not on PATH"; exit 2 }
}
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $py -c "import klayout.db"} e]} {
    puts stderr "kitcheck: $py has no klayout module ($e)"; exit 2
}
