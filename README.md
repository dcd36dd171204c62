# oppipe-sg13

A 12-bit, 50 MS/s pipeline ADC on the open IHP SG13G2 kit (1.2 V CMOS), ported from the
paper in `../shared/reference/` to the customer's brief (`../shared/reference/brief.md`).
`DESIGN.md` records every change from the paper and why.

Block signed off so far: the stage-1 OTA (`ota/`): fully differential two-stage
Miller OTA with nulling resistors, CMFB and bias, from sg13_lv_nmos, sg13_lv_pmos,
cap_cmim and rppd only.

## Two commands (fresh machine with the chip image: ngspice, Magic, KLayout, the kit in $PDK_ROOT)

    make signoff     # main job: OTA layout -> KLayout DRC -> KLayout LVS -> Magic extraction
                     # -> benches (schematic and extracted, 7 corners) -> spec table and pending list
    make test        # the tests (what .ci/run runs): flow checks, sign-off, planted faults, nokit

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
| `ota/bench/tb_loop.sp` | loop gain and phase margin at beta = 1/3 (cap_cmim CF/CS/CL), Tian double injection, differential and common-mode loops |
| `ota/bench/tb_current.sp` | supply current (with the reference current) |
| `ota/layout/ota_layout.tcl` | Magic Tcl layout from the kit's device generators; `OTA_FAULT=m3space|open` plants the CI faults |
| `spec/spec.tsv` | spec table: every binding row of the brief (figure, limit in force, unit, bench) plus design rows |
| `spec/pending.tsv` | the one pending list (rows not yet measured or met); CI prints it |
| `flow/` | shared flow scripts: `run_bench.tcl`, `specgate.tcl`, `drc.sh`, `lvs.sh` (+ `lvsdb_check.py`), `extract.sh`/`extract.tcl`, `spice2cdl.tcl`, `probe_split.tcl`, `layout_lib.tcl`, `kitcheck.tcl`, `setup.sh` |
| `tests/run.sh` | the test runner (ends with `N passed, N failed`) |
| `tests/cases/` | test inputs the project writes itself (flow test cell, loop-probe check, spec-gate cases) |
| `tests/fixtures/` | files taken from elsewhere (none yet) |

## Make targets
`make layout | drc | lvs | pex | sim-schematic | sim-extracted | gate`; `CORNERS_SHORT=1` runs
three corners only (quick loop while editing).
