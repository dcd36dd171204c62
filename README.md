# oppipe-sg13

A 12-bit, 50 MS/s pipeline ADC on the open IHP SG13G2 kit (1.2 V CMOS), ported from the paper
("Design research of 500 MS/s 12 bit pipeline ADC") to the customer's specification; both lie in
`../shared/reference/`, whose index names them by title. `DESIGN.md` records every change from the
paper and why.

Block laid out and checked: the stage-1 OTA (`ota/`): fully differential two-stage Miller OTA
with nulling resistors, class-AB second stage, first-stage reset, CMFB and bias, from sg13_lv_nmos,
sg13_lv_pmos, cap_cmim and rppd only; matched mirror-symmetric layout (Magic Tcl from the netlist's
sizes; the input pair a 2-D common centroid, held from the GDS by the layout check), DRC (two decks)
and LVS (two tools) clean, Magic R+C extraction.

In progress: the stage-1 MDAC network at transistor level (`mdac/`): sampling caps, bottom-plate
CMOS switches, hold-phase DAC, C_F with its 7-bit trim array, around the OTA; settling, noise,
gain/trim, current and Monte Carlo benches. DESIGN.md "Milestone 1" confirms the spec table (it is
fixed: every binding limit is the specification's figure) and says how each row is measured.

Views the gate reads: `schematic`; `ota_rc`, the OTA's own R+C extraction in the schematic MDAC
network; `extracted`, the stage-1 MDAC block after extraction, the view in which the specification
accepts every row.

**Which phase margin is gated:** in both views the pm row (and the design row cm_pm) judges
`tb_loop`'s figure: Tian's double injection at the OTA's output pins (`flow/probe_split.tcl`: the
output node with the second-stage drains, the Miller caps and, in `ota_rc`, the extracted output
route inside the break; the CMFB's sense devices outside). `make xcheck` holds it in both views
against a second method, `xc_loop`: double injection at the OTA's input pins on the plain netlist
(0.5 deg, at the cross-check corners tt/27, ff/85 and ss.bcs.bcs/85). Measured once at all 16
gated corners, the gated differential margin is the lower of the two at each: by at most
0.011 deg in the schematic view, by 0.12-0.18 deg in `ota_rc` (lowest 60.20 deg at
ff.wcs.wcs/-40, the second method 60.32; row 55 deg), so no corner needs the second method's
figure in its place. Until issue 34 the probe moved the drains and Miller caps themselves onto the
break, which on the R+C netlist shorted the output route: the `ota_rc` margin read up to 4.4 deg
high (up to 3.4 deg at the corners gated then) and the second method, not run in that view,
did not compare it (DESIGN.md "Loop probe"). The common-mode margin reads 1.7-2.4 deg lower by its
second method in `ota_rc` (lowest 65.81 deg against the gated 68.13 at ss.bcs.wcs/-40; row 50 deg):
there the gated figure is the higher one, within the pair's 3 deg tolerance, whose reason
spec/xcheck.tsv gives (DESIGN.md "Cross-checks").

**Not built yet, so not met** (the unmet list, `spec/unmet.tsv`, which CI prints with the worst figure
of each entry): the sub-ADC comparators; the MDAC block's layout (capacitor array with its dummy ring,
trim array, switches, leaf cells) and so every row in the `extracted` view (no row has been measured
after extraction of the block the specification accepts; the `ota_rc` figures are the OTA's
extraction only); the array's layout check; the planted fault "opening one stage-1 unit capacitor";
the INL row (no bench); the hand-over views (symbol, LEF, Verilog-A, datasheet). The current row is
not judged while the stage has no comparators (its figures print as UNBUILT; the design row
`stage_current` gates the figure without them). Measured misses: settling and the Monte Carlo
settling in the `ota_rc` view, and the cells the corner sweep finds (e.g. settling at ss.typ.bcs/85
in the schematic view). No release is cut while the list holds an entry.

**Open on the noise row:** the gated figure is the specification's definition, .noise plus kT/C
(`2 k T Ct / CS^2`, Ct measured). The second method (`mdac/bench/xc_ktc.sp`: the charge the kit's
switch models actually leave on the summing nodes) reads 6-11 % above the kT/C term, mostly because the
kit's PMOS model scales its channel thermal noise by 1.85 even at zero drain voltage (thermal
equilibrium, where a conductance's noise is 4kTG); with that charge the total would be 141.3 uV at
ss.bcs.bcs/85 and 139.7 uV at ff/85 in the schematic view, at or over the 140 uV row (DESIGN.md
"Cross-checks").

**CI's time on 2 cores is over its 60 minutes (issue 33, not mended):** the specification's CI
rule and the project's own ask `.ci/run` to end within 60 minutes on 2 cores; it does not. Measured
(`CI=true taskset -c 0,1 bash .ci/run` on a clean clone, the other six cores busy with other runs):
before issue 33, 4119-4551 s; after its changes, 35 minutes into the run the short sign-off had
finished its schematic view and the queue beside it its faults and two shared cases, with the
short sign-off's ota_rc view (the Monte Carlo's 6 seeds, tb_settle and tb_trim on the OTA's R+C
netlist, ~4000 CPU-s) still to run: well over 60 minutes in all. Issue 33's changes: the short
form's corners are typical and two extremes (tt/27, ss.bcs.bcs/85, ff/85; ss.bcs.bcs/-40 stays in
the full sign-off), held by a test; tb_trim's short form measures one end of its code range; the
Monte Carlo bench uses ngspice's KLU solver (figures equal to the table's digits); the short sign-off
runs as one make graph and the independent sections run beside it; the KLayout DRC runs one thread
per worker. What remains costly: every bench of the MDAC in the ota_rc view (each transient ~75 s
on the R+C netlist) and each run of the kit's KLayout DRC deck (416 CPU-s measured on the OTA, ~50
rule tables each started anew; the tests run it several times: the flow cell twice, the sign-off,
the planted DRC fault, the DRC suite). Nothing was dropped to gain time: every gate, planted
fault, shared case and the short Monte Carlo still run. The runner prints each job's wall time.

## Two commands (fresh machine with the chip image: ngspice, Magic, KLayout, the kit in $PDK_ROOT)

    make signoff     # main job: OTA layout -> DRC (KLayout and Magic) -> LVS (KLayout and netgen) ->
                     # layout check (rings, dummies, input-pair centroid) -> twin-net C -> Magic R+C extraction -> benches
                     # (OTA and MDAC, schematic and ota_rc, the corners of spec/corners.tsv; MDAC
                     # Monte Carlo, 40 fixed seeds, tt/27, both views) -> spec table and unmet list ->
                     # DESIGN.md's generated tables -> cross-checks -> corner sweep (bounds)
    make test        # the tests (what .ci/run runs): flow checks, the sign-off's short form
                     # (make signoff-short CORNERS_SHORT=1 MC_N=6), planted faults, nokit, shared
                     # cases, suites; the sign-off's short form on all cores, the rest beside it

Both install what they need: `flow/setup.sh` uses `$PYTHON_EXE` when it has the klayout
module, else makes `.venv` with the pinned `requirements.txt`; `flow/kitcheck.tcl` checks the
kit and tools (it prints `nokit` and fails when `$PDK_ROOT/ihp-sg13g2` is absent).
Parallel runs: `make -j$(nproc) signoff`; every ngspice run uses one thread and its own folder.
Everything built (GDS, extraction, waveforms, logs) goes under `run/` (git-ignored).

## Layout of the repository

| path | what |
|---|---|
| `ota/ota.spice` | the OTA schematic, the one source: simulation netlist; `flow/spice2cdl.tcl` makes the LVS reference from it |
| `ota/bench/tb_gain.sp` | open-loop differential DC gain, CMFB closed; output common mode |
| `ota/bench/tb_loop.sp` | loop gain and phase margin at beta = 1/3 (cap_cmim CF/CS/CL), Tian double injection at the OTA's output pins (`flow/probe_split.tcl`), differential and common-mode loops |
| `ota/bench/tb_current.sp` | supply current (with the reference current) |
| `ota/bench/xc_*.sp` | second methods for each figure (DC-sweep gain, branch-sum current, transient output CM, loop gain broken at other nodes); `flow/xcheck.tcl` holds each pair to `spec/xcheck.tsv` |
| `mdac/mdac.spice` | the stage-1 MDAC network (schematic, one source): CS units, bottom-plate CMOS switches, DAC, CF and its 7-bit trim array, clock buffers, the OTA |
| `mdac/bench/tb_settle.sp` | residue settling in the 8 ns hold phase, every step of DESIGN.md "Milestone 1" (both signs), static error apart; PARAMs RESID, SEGS, CODE, TMAX, RELTOL |
| `mdac/bench/tb_noise.sp` | input-referred noise: hold-phase .noise, every generator's density integrated by `flow/noise_budget.tcl` (leakage shot noise at its value for a node reset every cycle; per-device budget), plus kT/C from the measured summing-node capacitance; stage gain, beta, A0 |
| `mdac/bench/tb_trim.sp` | static stage gain against the trim code and the code that calibrates it (range check) |
| `mdac/bench/tb_stage_current.sp` | supply current of the clocked stage-1 network with its reference current |
| `mdac/bench/tb_mc.sp` | one Monte Carlo sample (tt/27, the kit's mismatch sections, fixed SEED): offset, gain error, settling error; `flow/mc_stats.tcl` sums up the seeds |
| `mdac/bench/xc_*.sp` | second methods for the MDAC figures (hold noise in a plain-cap network, gain from A0 and beta, kT/C as the charge through the top-plate switches (`xc_ktc`), the stage current as a branch sum of every VDD terminal plus the reference (`xc_stage_current`); the total noise's parts summed by `flow/xc_rss.tcl`; the settling figure by its own deck, `xc_settle`: the MDAC netlist with its own clocks and data, its own 1.1 pF load, the 8 ns point found on its own P2 waveform, its own settled value and reduction, tb_settle's steps in another order, sharing no line with tb_settle.sp (within 1.7 % of tb_settle's figure at the cross-check corners, DESIGN.md "Cross-checks")) |
| `ota/layout/ota_layout.tcl` | Magic Tcl layout from the kit's device generators, every size read from `ota/ota.spice`; the GDS keeps the top cell's labels only (the generators' leaf-cell labels are removed, so the kit's LVS deck matches in flat and deep mode); its port order is the schematic's pin order (held by `make lvs`) |
| `flow/layout_check.py` | from the GDS: the guard rings present and closed around their devices, the dummies at the ends of the input pair's rows, the input pair's common centroid (equal finger counts and gate area; the gate-area centroids of the INP and INN fingers within 1 % of the finger pitch of each other in x and in y, 5.6 nm on the OTA, where they coincide; each row in 2-finger units ABBA../BAAB..: no run over 2 units, no single unit inside a row); DESIGN.md "Layout" |
| `flow/net_caps.tcl` | twin nets (x1/x2, z1/z2, OUTP/OUTN, INP/INN, g8p/g8n) within 5 % of each other's extracted C |
| `flow/extract.sh`, `flow/rc_fix.tcl`, `flow/rc_reduce.tcl` | Magic extraction: C only, or R+C (extresist; C rescaled, rppd heads removed, deterministic, device counts checked), reduced for transients |
| `spec/spec.tsv` | spec table: every binding row of the specification (its line text, figure, limit in force = the specification's figure, unit, valid range, bench) plus design rows; format in `flow/spectab.tcl` |
| `spec/corners.tsv` | the gated corners: tt, ss, ff and the section combinations that bound a row in the corner sweep (mos/cap/res sections, temperature, why) |
| `spec/xcheck.tsv` | cross-check pairs (figure, method A, method B, tolerance, why) |
| `spec/unmet.tsv` | the one unmet list: rows, corner/view cells (`ID`, `ID@VIEW`, `ID@VIEW@NAME:TEMP`) and deliverables not built or not met, kind `miss` or `unbuilt`, with the reason and best figure; CI prints it |
| `spec/deliverables.tsv` | every block, layout, check, planted fault and hand-over view the specification names, its words, and the file that proves it built (or `-`) |
| `flow/specgate.tcl` | the spec gate: every figure against `spec/spec.tsv` (PASS, FAIL, pend-miss, UNBUILT; exit 0 pass, 1 a miss, 2 malformed input: NaN, Inf, impossible figure, bad row or results file), then the unmet list with each entry's worst figure of the run |
| `flow/spec_vs_brief.tcl` | holds spec/ against the specification (found through `../shared/reference/INDEX.md` by its title): every binding row's sense, unit and limit (equal to the specification's figure), `spec/corners.tsv` against the kit's corner libraries, the gated views, and `spec/deliverables.tsv` against the unmet list; run by `make gate` |
| `flow/corner_sweep.tcl` | the corner sweep's reporter: the combination that bounds each row (`$(R)/sweep/bounds.tsv`), the check that spec/corners.tsv gates it, and DESIGN.md's generated figures block |
| `flow/` | shared flow scripts: `run_bench.tcl`, `specgate.tcl`, `spectab.tcl`, `spec_vs_brief.tcl`, `drc.sh` (KLayout) + `magic_drc.sh` (+ `magic_drc.tcl`, Magic drc(full)), `lvs.sh` (+ `lvsdb_check.py`), `lvs_netgen.sh` (+ `lvs_netgen_check.tcl`), `extract.sh`/`extract.tcl` (modes pex and lvs), `spice2cdl.tcl`, `probe_split.tcl`, `layout_lib.tcl`, `kitcheck.tcl`, `setup.sh`; cross-checks: `xcheck.tcl`, `xcheck_net.tcl` (the second methods' netlists), `xc_rss.tcl` |
| `tests/run.sh` | the test runner (ends with `N passed, N failed`); `bash tests/run.sh SUITE` runs one suite; section 10b runs the shared cases `../shared/cases/*/run.sh` |
| `tests/faults/` | the planted faults, one patch each (`fault-<check>-<what>.patch`, its first lines say it is a deliberate test bug and what must catch it), applied to a copy of the project by `lib.sh`; the product holds no fault switch |
| `tests/cases/` | test inputs the project writes itself (flow test cell, loop-probe check, spec-gate cases, planted corner tables in `spec_vs_brief/`, a tiny deck for the bench-parameter checks and a stand-in MDAC whose residue is known in closed form, for the benches' reductions and 8 ns point, in `bench/`) |
| `tests/suite_*.sh` | one suite per gate: `drc` (each rule at and 5 nm past its limit, both decks), `lvs` (pin swaps, pin order, short, open, the generators' labels in flat mode, device sizes against both tools), `spec` (spec gate at and just past each limit, malformed figures, the unmet list's kinds, cells and worst figures; spec/ against the specification (eased or tightened limits fail), the kit's corners and the deliverables), `sweep` (corner-sweep reporter, DESIGN.md figures), `xcheck` (cross-checks and their tolerances; tb_settle with half its load, its 8 ns point on P1's edge or its least step for the largest must fail the settling pairs), `bench` (bench parameters and bad stimulus: trim code, DAC select, residue step outside the full scale, a truncated transient; the noise post-processor), `layout` (layout check and twin-net C, faults no-dummy, no-ring, ring-gap and the input pair's unit pattern (AA..BB, ABAB, no row swapped, shifted by one unit), the centroid verdict at and just past its tolerance, undrawable sizes), `pex` (R+C extraction checks and the reduction) |
| `tests/fixtures/` | files taken from elsewhere (none yet) |

## Make targets
`make layout | drc | lvs | layout-check | net-caps | pex | sim-schematic | sim-ota_rc | sim-mdac | gate | mc | mdac-figures | mc-figures`
(`make mc MC_N=6`: the short Monte Carlo the tests run, seeds 1..6 (MC_N_SHORT); sign-off takes 40
seeds; `make mc-figures` writes DESIGN.md's Monte Carlo tables of 6 and 40 seeds, `make
mc-figures-check` holds the run's against them); `CORNERS_SHORT=1` runs typical and two extremes only
(tt/27, ss.bcs.bcs/85, ff/85; `flow/short_corners.tcl` and suite spec hold the list to typical plus a
slow and a fast extreme). `make sweep`: every corner-section combination
(5 MOS x 3 CAP x 3 RES x 3 temperatures, both views) for every row with a bench, the OTA's and the
MDAC's (settling, noise, trim, stage current), and the combination that bounds each row with its
margin (`flow/corner_sweep.tcl`; fails when spec/corners.tsv lacks one, when a bound past its limit
is not on spec/unmet.tsv, or when DESIGN.md's figures block is stale); `make figures` rewrites that
block. Not covered by the sweep (each runs at the gated corners of spec/corners.tsv only): in the
ota_rc view the settling row and the two trim rows (tb_settle and tb_trim take about 6 min per
corner each on the OTA's R+C netlist, ~14 CPU-hours each for the 135 combinations; settling already
misses over that whole view, spec/unmet.tsv settling@ota_rc; the trim rows are swept in the
schematic view, DESIGN.md "Measured figures, and the corners that bound them"), the Monte Carlo
rows (40 seeds at tt/27 only), the INL row (no bench) and every row in the extracted view (the
block is not laid out). `make xcheck`: the cross-checks (`make xcheck-rc`: the settling pairs in the
ota_rc view at tt/27, ~9 min, in the full sign-off only). `make signoff` runs drc, lvs, layout-check,
net-caps, sim, gate, mdac-figures-check, mc-figures-check, xcheck, xcheck-rc and sweep; `make
signoff-short` the same at the short form's corners, as one make graph (every run at once), without
the sweep, xcheck-rc and the per-corner table check.
