#!/usr/bin/env tclsh
# mkgrid.tcl DIR ?EDIT ...? -- a synthetic corner sweep for tests/suite_sweep.sh: results.tsv files
# as flow/run_bench.tcl writes them, for the small grid of grid.txt, views schematic and extracted,
# the OTA's benches tb_gain, tb_current, tb_loop and the MDAC's tb_settle, tb_noise, tb_trim,
# tb_stage_current (read only by a spec table with MDAC rows: spec_mdac.tsv), under
# DIR/VIEW/BENCH-MOS.CAP.RES-TEMP/.
# Every figure has a default; the planted values below make known bounds:
#   gain      min at tt.typ.typ@27 (a named corner)               55.50 dB, both views
#   pm        min at sf.bcs.typ@85 (not named), extracted           60.00 deg; named worst ss@85 60.50
#   current   max at sf.bcs.typ@85 (not named), extracted           2.500 mA;  named worst ss@85 2.400
#   crossover min at ss.bcs.typ@27 (not named), schematic           150.0 MHz
#   MDAC rows (spec_mdac.tsv; corners_full.tsv gates none of the MDAC bounds below but
#   sf.bcs.typ@85, corners_mdac.tsv gates them all):
#   settling  max at tt.bcs.typ@85 (not named), schematic         0.4500 mV; gated worst ss@85 0.4400
#   noise     max at sf.bcs.typ@85 (gated), extracted             130.00 uVrms; named worst ss@85 125.00
#   trim_headroom min at ss.bcs.typ@85 (not named), schematic     30 codes; named worst ss@27 31
#   trim_residual max at tt.bcs.typ@85 (not named), extracted     0.080 %; named worst ss@85 0.070
#   stage_current/current max at sf.bcs.typ@85 (gated), schematic 2.850 mA
# EDIT: VIEW/BENCH/MOS.CAP.RES/TEMP/KEY=VALUE sets a figure (VALUE written as given, any text);
#       VIEW/BENCH/MOS.CAP.RES/TEMP/KEY=DELETE drops the line; VIEW/BENCH/MOS.CAP.RES/TEMP=MISSING
#       leaves the file out; VIEW/BENCH/MOS.CAP.RES/TEMP=LINE:text appends a raw line.
set here [file dirname [file normalize [info script]]]
lassign $argv dir
if {$dir eq ""} { puts stderr "usage: mkgrid.tcl DIR ?EDIT ...?"; exit 2 }
set f [open $here/grid.txt]; set g [read $f]; close $f
foreach line [split $g \n] { if {[regexp {^(\w+)\s+(.*)$} $line -> k v]} { set grid($k) $v } }
set def {tb_gain {gain_db 56.00 out_cm_err_mv 5.00 out_cm_v 0.605} tb_current {idd_a 0.0019 idd_total_a 0.0020}
         tb_loop {in_cm_v 0.35 in_cm_err_mv 0 dm_crossover_hz 2.0e8 dm_pm_deg 65.00 cm_crossover_hz 3e7 cm_pm_deg 70.00}
         tb_settle {settle_err_mv 0.3000 static_err_max_mv 1.0 drift_max_uv 3.0}
         tb_noise {noise_uv 120.00 noise_hold_uv 100.0 noise_ktc_uv 65.0}
         tb_trim {trim_code 64 trim_headroom 40 gain_err_trimmed_abs_pct 0.050 gain_err_trimmed_pct -0.050}
         tb_stage_current {idd_vdd_a 0.0027 idd_total_a 0.0028}}
set plant {
    schematic/tb_gain/tt.typ.typ/27/gain_db 55.50   extracted/tb_gain/tt.typ.typ/27/gain_db 55.50
    extracted/tb_loop/sf.bcs.typ/85/dm_pm_deg 60.00 extracted/tb_loop/ss.typ.typ/85/dm_pm_deg 60.50
    extracted/tb_current/sf.bcs.typ/85/idd_total_a 0.0025 extracted/tb_current/ss.typ.typ/85/idd_total_a 0.0024
    schematic/tb_loop/ss.bcs.typ/27/dm_crossover_hz 1.5e8
    schematic/tb_settle/tt.bcs.typ/85/settle_err_mv 0.4500 schematic/tb_settle/ss.typ.typ/85/settle_err_mv 0.4400
    extracted/tb_noise/sf.bcs.typ/85/noise_uv 130.00 extracted/tb_noise/ss.typ.typ/85/noise_uv 125.00
    schematic/tb_trim/ss.bcs.typ/85/trim_headroom 30 schematic/tb_trim/ss.typ.typ/27/trim_headroom 31
    extracted/tb_trim/tt.bcs.typ/85/gain_err_trimmed_abs_pct 0.080 extracted/tb_trim/ss.typ.typ/85/gain_err_trimmed_abs_pct 0.070
    schematic/tb_stage_current/sf.bcs.typ/85/idd_total_a 0.00285
}
set edits {}
foreach e [lrange $argv 1 end] {
    if {![regexp {^([^=]+)=(.*)$} $e -> k v]} { puts stderr "mkgrid: bad edit '$e'"; exit 2 }
    dict set edits $k $v
}
foreach view {schematic extracted} { foreach b {tb_gain tb_current tb_loop tb_settle tb_noise tb_trim tb_stage_current} {
foreach m $grid(mos) { foreach c $grid(cap) { foreach r $grid(res) { foreach t $grid(temps) {
    set id $view/$b/$m.$c.$r/$t
    if {[dict exists $edits $id] && [dict get $edits $id] eq "MISSING"} continue
    set d [dict get $def $b]
    foreach {k v} $d {
        if {[dict exists $plant $id/$k]} { dict set d $k [dict get $plant $id/$k] }
        if {[dict exists $edits $id/$k]} {
            if {[dict get $edits $id/$k] eq "DELETE"} { dict unset d $k } else { dict set d $k [dict get $edits $id/$k] }
        }
    }
    file mkdir $dir/$view/$b-$m.$c.$r-$t
    set f [open $dir/$view/$b-$m.$c.$r-$t/results.tsv w]
    dict for {k v} $d { puts $f "$k\t$v" }
    if {[dict exists $edits $id] && [string match LINE:* [dict get $edits $id]]} { puts $f [string range [dict get $edits $id] 5 end] }
    close $f
} } } } } }
