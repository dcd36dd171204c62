# oppipe-sg13 design record

The brief (`../shared/reference/brief.md`) binds; the paper is
`../shared/reference/000_bb5ae8205b02bbe9.txt`. Neither is retyped here: the
commands below print the passages this record leans on.

    sed -n 200,210p ../shared/reference/000_bb5ae8205b02bbe9.txt   # eq. 14-15: OTA gain and GBW constraints
    sed -n 214,250p ../shared/reference/000_bb5ae8205b02bbe9.txt   # eq. 16-24: two-stage Miller OTA, poles and the Rz zero
    sed -n 260,275p ../shared/reference/000_bb5ae8205b02bbe9.txt   # their OTA at corners (Table 2)
    grep -n "Binding rows" -A7 ../shared/reference/brief.md        # the binding spec table

## Changes from the paper, and why

| item | paper (40 nm) | here (SG13G2) | reason |
|---|---|---|---|
| supply | 1.1 V | 1.2 V | SG13G2 low-voltage devices are rated 1.2 V |
| sample rate | 500 MS/s | 50 MS/s | brief; 130 nm devices have ~10x lower fT |
| hold phase | ~1 ns | 8 ns | brief (half of 20 ns, minus non-overlap) |
| full scale / Vref | 1.4 V differential Vref | 2 Vpp differential FS, Vref = 1 V differential | brief |
| stage-1 residue range | +-Vref/2 | +-0.5 V differential, 0.25 V per side around 0.6 V | same SHA-less 2-bit, gain-2 plan (half-swing margin) |
| OTA DC gain | 46 dB typ, 41.8 dB worst (Table 2) | >= 50 dB at every corner | brief's binding row |
| OTA topology | two-stage Miller, Rz, first-stage load with Rb in parallel (eq. 16) | the same, PMOS input pair, Rb self-biased NMOS loads bypassed by Cb, cross-coupled pair for gain, second-stage CMFB | see "Stage-1 OTA" |
| sampling capacitance | 2 pF (sec. 2) | CS = 2 pF per side (4 units of 0.5 pF), CF = 1 pF | kT/C for the 140 uV noise row (below) |

No limit of the brief's table has been changed: every row stands at the
brief's figure (`spec/spec.tsv`, columns `brief_limit` and `limit`). A limit
that is changed gets its reason here as a line
``- `ID` limit BRIEF -> LIMIT UNIT: reason``; `flow/spec_vs_brief.tcl` (run
by `make gate`) fails a changed limit without one, or one changed by more
than 2x (6 dB, 10 deg).

## Stage-1 MDAC load on the OTA (what the OTA is sized against)

- Sampling capacitor CS (per side) from kT/C: differential sampled noise is
  2kT/CS. With CS = 2 pF it is 64 uV rms, leaving sqrt(140^2 - 64^2) = 125 uV
  rms for the OTA and switch noise in the hold phase. CS = 4 units of 0.5 pF
  (cap_cmim 18.26 um square, 1.5 fF/um^2): the unit the CF trim array and the
  segment caps are built from. CF = 2 units = 1 pF for gain 2.
- Feedback factor beta = CF/(CF + CS + Cin) = 1/3 nominal (Cin, the PMOS
  input gate capacitance, lowers it to ~0.30; the benches include it).
- Load CL per side: stage-2 sampling capacitance 1 pF (stage 2 scaled by its
  interstage gain of 2) + 0.1 pF for stage-2 comparators and wiring = 1.1 pF
  (cap_cmim 27.08 um square in the benches).
- Effective output load in the hold phase: CL + CF(1 - beta) ~ 1.8 pF per side.

## Stage-1 OTA (ota/ota.spice)

Topology: fully differential two-stage Miller OTA.
- First stage: PMOS pair M1/M2 (L = 0.3 um, 180 um) on a 600 uA tail M0;
  PMOS input so that the OTA input common mode is low (0.35 V) and the NMOS
  bottom-plate switches of the MDAC get a full gate drive.
- First-stage loads M3/M4 (NMOS, L = 0.5 um) take their gate from the centre
  of two Rb strings (4 rppd units each, 60 kOhm): the paper's R_b (eq. 16).
  In common mode they are diodes, so the first stage needs no CMFB of its
  own. Cb (0.2 pF) across each Rb keeps the loads diode-connected above the
  Rb-Cgs pole (~9 MHz without it); without Cb the common-mode loop had
  1.7 deg of phase margin.
- Cross-coupled NMOS pair M5A/M5B (2/1 um) cancels about 45 % of the
  first-stage output conductance (the NMOS intrinsic gain in this kit is only
  22-27 at L = 0.5-1 um, which capped the plain two-stage at 51 dB). Its
  g_m stays below the conductance it cancels at every corner (no latch; the
  gain at the corners is in "Measured figures" below); the Monte Carlo bench
  (later issue) must keep that true.
- Second stage: NMOS common source M6 (64/0.5) with PMOS loads M8 (fixed,
  7 x 50 uA) plus M7 (CMFB-controlled, ~190 uA). The mirror M3 -> M6 (1:2)
  sets the second-stage current to 2 x 316 uA.
- Compensation: Rz (rppd 1x3 um, ~850 Ohm) in series with Cc (cap_cmim
  22 um square, 0.73 pF), eq. 24: Rz > 1/g_m6 (150 Ohm) moves the zero into
  the left half plane near p2; tuned for phase margin with the 1.8 pF load.
- CMFB: resistive output-CM sense (2 x 60 kOhm, bypassed by 96 fF),
  reference VDD/2 from an rppd divider inside the block (so the block takes
  one reference, the current IBIAS), NMOS error pair M9/M10 (10/0.5 um),
  diode loads M11/M12, e2 drives M7. The error pair was halved from 20 um
  after extraction: the e2 node (M7 gates plus ~100 um of route) cost the
  common-mode loop ~10 deg, and a smaller pair lowers its crossover from
  35 to 31 MHz; CM loop gain is then 13-16 dB, enough to hold the output
  common mode near VDD/2 at every corner (out_cm in "Measured figures" below).
- Bias: IBIAS = 50 uA into the NMOS diode MB1; MB2/MB3 make vbp for M0, M8.

Hand sizing, then checked by the benches (`make sim`):
- Gain: A = g_m1/(g_ds1 + g_ds3 + 1/Rb - g_m5) * g_m6/(g_ds6 + g_ds7 + g_ds8 + 1/Rs).
  First stage ~17 without M5, ~35 with it; second stage ~20.
- Settling (residue row, 8 ns hold): 0.49 mV out of a 0.5 V step is
  ln(1020) = 6.9 time constants. Allowing ~1 ns for slewing (I_tail/Cc =
  0.8 V/ns, I_2/C_eff ~ 0.35 V/ns for a 0.25 V single-ended step) and ~1 ns of
  non-overlap leaves 6 ns, so tau <= 0.87 ns: loop crossover
  beta*GBW >= 180 MHz (eq. 15 with N - M + 1 = 12 bits gives the same order,
  ~200 MHz). The measured crossover and phase margin of the loop at the
  corners are in "Measured figures" below (generated from the benches).
- Noise (noise row): OTA thermal noise in the hold phase, output-referred,
  is ~2kT(1 + g_m3/g_m1)gamma/(beta Cc); referred to the input through the
  gain of 2 it is ~70-110 uV for Cc = 0.73 pF. A first .noise run of the
  closed loop (1 MHz-10 GHz) gave 72 uV input-referred; with 64 uV of kT/C
  the total is ~97 uV against 140 uV. The row stays pending until the MDAC
  bench with its switches measures it.
- Current: 600 uA (first stage) + 2 x 640 uA (second) + 100 uA (CMFB) + 100 uA
  (bias) + 20 uA (divider) = 2.1 mA; the 3 mA row leaves ~0.8 mA for the
  three dynamic comparators and their preamps.

## Measured figures, and the corners that bound them

`make signoff` sweeps every combination of the kit's corner sections (mos
tt/ss/ff/sf/fs x cap typ/bcs/wcs x res typ/bcs/wcs) at -40, 27 and 85 C, on the
schematic and the extracted OTA (`make sweep`, one run folder each), and
`flow/corner_sweep.tcl` names the combination that bounds each row
(`run/sweep/bounds.tsv`). The named extremes ss (slow MOS, large C, large R)
and ff (the opposite) do not bound the phase margins or the crossover: the
differential margin is lowest with slow MOS and small C and R (ss.bcs.bcs at
85 C), the common-mode margin at the same sections at -40 C, the crossover
with slow MOS, large C and small R (ss.wcs.bcs at 85 C). Those combinations
are gated as corners in spec/corners.tsv beside tt, ss and ff, and the sweep
fails when a bound it finds is missing there. The block below is written from the results
(`make figures`); `make signoff` fails when it differs from them.

<!-- figures: begin (generated by flow/corner_sweep.tcl: `make figures` rewrites it; `make signoff` and tests/suite_sweep.sh check it) -->
Measured figures of the stage-1 OTA per view: the range over the gated corners (spec/corners.tsv, 10 corner-temperature pairs) and over the corner sweep (5 MOS x 3 CAP x 3 RES sections x 3 temperatures = 135 combinations), and the sweep combination (MOS.CAP.RES@temperature) that bounds the row on its limit's side. Rounded to the last digit shown; the check allows one unit of that digit.

| row | limit | view | gated min | gated max | sweep min | sweep max | bound (sweep) |
|---|---|---|---|---|---|---|---|
| gain (dB) | >= 50 | schematic | 53.67 | 58.29 | 53.67 | 58.29 | ff.bcs.bcs@85C |
| gain (dB) | >= 50 | extracted | 53.67 | 58.29 | 53.67 | 58.29 | ff.bcs.bcs@85C |
| pm (deg) | >= 55 | schematic | 67.07 | 72.36 | 67.07 | 73.08 | ss.bcs.bcs@85C |
| pm (deg) | >= 55 | extracted | 61.98 | 66.81 | 61.98 | 67.89 | ss.bcs.bcs@85C |
| current (mA) | <= 3 | schematic | 2.021 | 2.280 | 2.021 | 2.280 | ff.bcs.bcs@85C |
| current (mA) | <= 3 | extracted | 2.021 | 2.280 | 2.021 | 2.280 | ff.bcs.bcs@85C |
| cm_pm (deg) | >= 50 | schematic | 73.14 | 81.87 | 73.14 | 81.87 | ss.bcs.bcs@-40C |
| cm_pm (deg) | >= 50 | extracted | 62.77 | 73.21 | 62.77 | 73.24 | ss.bcs.bcs@-40C |
| out_cm (mV) | <= 30 | schematic | 2.49 | 9.86 | 2.38 | 9.86 | ff.typ.typ@85C |
| out_cm (mV) | <= 30 | extracted | 2.49 | 9.86 | 2.38 | 9.86 | ff.typ.wcs@85C |
| crossover (MHz) | - (settling row) | schematic | 169.4 | 313.4 | 169.4 | 356.7 | ss.wcs.bcs@85C |
| crossover (MHz) | - (settling row) | extracted | 154.5 | 276.1 | 154.5 | 304.9 | ss.wcs.bcs@85C |
<!-- figures: end -->

## Design rows beside the brief's (spec/spec.tsv, kind "design")

- `cm_pm` >= 50 deg: common-mode loop phase margin (the brief binds only the
  differential loop). 50 deg rather than 55: the CM loop carries no signal
  whose settling is specified, and 50 deg keeps its step overshoot under
  ~20 %; the measured range is in "Measured figures" below.
- `out_cm` <= 30 mV: output common mode error; the residue swing of
  +-0.25 V per side leaves ~0.1 V of headroom to each output device at 30 mV.

## Layout (ota/layout/ota_layout.tcl)

Two device rows around one routing channel: PMOS and the six caps above,
NMOS and the 22 rppd resistors below; VDD and VSS metal3 rails outside the
rows, a ptap guard ring (tied to VSS) around the whole OTA, and each MOS in
its own generator guard ring. Each terminal is strapped on metal3 inside its
device; a metal4 drop takes it to its net's metal3 track (a small occupancy
search keeps drops of different nets 0.6 um apart). Generator defects fixed
in the script: the gate strap of `conn_gates 1` fails M2.b against the S/D
stubs (gates are strapped on metal3 instead), short-L devices get undersized
gate pads (grown to M2.d), rppd lacks EXTBlock and pSD (mask hints, from
flow/layout_lib.tcl). Area 271 x 87 um; the spine favours a clean script over
density, and matching-critical placement (common centroid of the input pair)
comes with the MDAC issue.

## Extraction

Magic, parasitic C only (flat, `flow/extract.sh`): ~330 capacitors to
substrate and coupling. R extraction ran on the flow's test cell but is not
used: Magic's extresist adds ~24 Ohm to each rppd head that the rppd model
already holds (a 3 % error on Rz) and its coupling-cap order changes run to
run, which would make the same command give different numbers.
Post-layout the differential phase margin drops by ~5 deg (C at x1/x2 and
at the outputs), the common-mode margin by ~10 deg (e2 node); gain and
current are unchanged.

## Planted faults (tests/run.sh)

- Second stage at half width (M6, M7 and M8 together, i.e. half the
  second-stage device width and current): p2 halves, phase margin falls to
  51.7-57.8 deg and the phase-margin gate fails at ff/27, ss/85 and ff/85.
  Halving M6 alone does not reach the PM gate: M6 then cannot sink the
  fixed M8 current, the CMFB turns M7 off and the output common mode
  leaves its range (measured: 1.06 V, 462 mV off, and 39.7 dB of gain at
  tt: the out_cm and gain gates fail), so the fault is planted on the
  whole stage as the brief's wording ("second-stage width") reads.
- The e2 metal3 track widened to 0.235 um from the cms track, both wider than
  0.39 um over 144 um (M3.e 0.24, rule minus 5 nm): the DRC gate fails on
  Magic's M3.e; the kit's KLayout deck reports 0 ("DRC: two decks").
- The x1 track cut open: LVS mismatch (both tools). The other LVS faults
  (pin swaps, a short, device parameters) are in tests/suite_lvs.sh: see
  "LVS: two tools".

## LVS: two tools

`make lvs` runs both and fails if either fails; both match on the OTA.

- KLayout (`flow/lvs.sh`): the kit's deck (run_lvs.py, deep mode) against
  the M/C/R reference from `flow/spice2cdl.tcl`. run_lvs.py exits 0 on a
  mismatch, so `flow/lvsdb_check.py` reads three things and fails on any:
  the cross-reference statuses (anything but Match, including
  MatchWithWarning), the database's log entries (any error or warning;
  the comparer's per-circuit log is read from the .lvsdb text because
  KLayout 0.30's Python API does not give it through `xref()`), and
  run_lvs.py's `Status` line. A pin swap shows only in the last two:
  every xref pair says Match, the log says `Port mismatch 'INN' vs. 'INP'`.
  Tolerances: the kit's deck sets none for MOS, rppd or cap_cmim (only
  for inductors and diodes). It combines fingers, and series/parallel
  rppd, into one device; a MOS W change of 0.01 % fails, and every L, cap
  and rppd change tried failed (smallest: cap area +1.0 %, rppd chain
  +0.52 %). It does not see ng: a device with a finger fewer but the same
  total W matches.
- netgen (`flow/lvs_netgen.sh`): Magic's flat `ext2spice lvs` netlist
  (`flow/extract.tcl` in mode lvs, one device per finger) against the X-form
  schematic `ota/ota.spice`, with the kit's setup file where it lies.
  netgen exits 0 whatever it finds; `flow/lvs_netgen_check.tcl` requires
  `Final result: Circuits match uniquely.`, no property error (netgen can
  print that final line followed by `Property errors were found.`), no
  `**Mismatch**` in a pin table, no `Netlists do not match`. Tolerances of
  the kit setup: MOS w and l 1 % (fingers merged in parallel, W added; ng
  deleted), rppd w and l 1 % after series merging (l added: a 2.1 % change
  of one unit of a 4-unit chain is 0.52 % of the chain and passes),
  cap_cmim area and perimeter 1 % (w +1.0 % passes, +1.5 % fails; netgen's
  delta is relative to the mean of the two values). Because both tools
  drop ng, the wrapper also counts MOS fingers per (model, L) on both
  sides (schematic sum of ng*m against extracted devices): a finger short
  at the same total W fails there.
- Measured (tests/suite_lvs.sh): pin swaps in and out, a 0.2 um short, a
  cut net, a finger short, W, L, cap and rppd +2 %: both tools fail.
  Inside netgen's 1 % (W +0.5 %, +0.01 %, cap area +1.0 %, one chain unit
  +2.1 %): KLayout alone fails them. Finger short at equal W: netgen's
  finger count alone. An equivalent rewrite (the tail device as two
  parallel halves) passes both.
- Not compared by either: the `.subckt` pin order (recipes 7).

## DRC: two decks

`make drc` runs the kit's KLayout deck (`flow/drc.sh`: main + maximal, flat,
`--mp=$(DRC_MP)`, default 2 workers) and Magic's `drc(full)` with the kit's
Magic tech (`flow/magic_drc.sh`) on the same GDS; the gate fails if either
reports anything. The OTA: KLayout 0, Magic 0.

Where the decks disagree, measured on the cases of `tests/cases/drc/`
(`tests/suite_drc.sh`) and on the OTA (counts are markers / error boxes):

| rule | shape | KLayout | Magic |
|---|---|---|---|
| M3.e: 0.24 um between lines, one wider than 0.39 um, run > 1 um | two 0.4 um metal3 lines, 3 um run, 0.235 apart | 0 | 2 |
| M3.e | the same at 0.24 | 0 | 0 |
| M3.e | 0.4 um line beside a 0.2 um line, 0.235 apart | 1 | 1 |
| M3.e | OTA fault `m3space`: e2 and cms tracks (0.4 um) 0.235 apart over 144 um | 0 | 2 |
| MIM.i (Magic only: via4 at least 0.81 um from the MIM) | via4 on the bottom plate centred on the MIM edge (the cap before issue 5) | 0 | 4 |
| MIM.i | via4 0.805 / 0.810 um outside the MIM edge | 0 / 0 | 2 / 0 |
| MIM.e: TopMetal1 0.6 um from MIM | TopMetal1 strap (1.64 um) leaving the top plate, same net (the cap before issue 5) | 0 | 2 |

The KLayout M3.e compares each line with the wide part of the layer
(`sep` against `sized(-0.195).sized(0.195)`) and reports nothing between two
wide lines. Magic's MIM.e exempts TopMetal1 "connected to the MIM contact",
but that test does not see metal6 touching the contact, so any plain
TopMetal1 within 0.6 um of the MIM is flagged, same net or not; KLayout
checks only TopMetal1 outside the MIM. The decks agree on M3.b (0.205 fails,
0.21 passes, 0.2 um lines), M3.a (0.195 / 0.20), the Metal3 endcap
enclosure of Via3 V3.c1 (0.045 / 0.05), and CntB.h1 on an rppd head as the
generator draws it (2 and 2; with `ll::rppd_fix` 0 and 0): Magic catching
CntB.h1 here does not agree with recipes section 2.

The OTA's caps (the `cap` proc) were changed for Magic, not the rule: the
bottom-plate via4 sits 0.9 um outside the MIM on a metal5 tab; the top plate
leaves through a TopVia2 on the plate and a 2 um TopMetal2 strap down past
the cap to a TopVia2 on a TopMetal1 pad 1.75 um from the plate (TM1.b
1.64 um), then TopVia1, metal5 and via4 to the metal4 drop. No TopMetal1
crosses the MIM edge. Before: Magic 36 boxes (24 MIM.i, 12 MIM.e, 6 caps),
KLayout 0.

Magic reading a GDS: the kit's cifin rebuilds the MIM contact of cap_cmim
from the Vmim cut array, up to 0.57 um inside the contact the generator
drew, and leaves a ring of plain TopMetal1 over the MIM, which its MIM.e
then flags (a bare 8 um generator cap: 0 in the session that drew it, 4
boxes read back). `flow/magic_drc.tcl` gives TopMetal1 over MIM back to the
contact, in each cell that holds a MIM contact (TopMetal1 drawn in another
cell, e.g. a strap in the parent, is not touched and is still checked); with
that the OTA before the change read back gives the same 36 boxes as the
session that drew it, box for box. `gds flatglob *` is no way round: it
reads an empty top cell (0 errors); the wrapper fails on an empty cell.
`drc listall why` lists only the errors inside the box, and a width error is
marked outside the shape (a lone 0.195 um line: `drc list count total` 1,
listed nothing): the wrapper lists over the cell's bbox grown by 50 um and
fails when Magic's count and its list disagree on clean / not clean.
One run of the KLayout deck costs about a minute on 2 workers whatever the
cell (about 40 rule tables); the suite checks its 16 cases in one cell and
assigns each marker to its case's region.

## Loop probe

`ota/bench/tb_loop.sp` breaks the loop with Tian's double injection
(a series voltage source and a shunt current source, two AC runs each) at the
second-stage drains: `flow/probe_split.tcl` moves the MOS drains and the Miller
caps of OUTP/OUTN onto new pins, on the schematic and on the extracted
netlist alike (by device model and size, not by instance name). Every loop of
the OTA passes that point: antisymmetric injection gives the differential loop
gain, symmetric injection the whole common-mode loop (CMFB plus the common-mode
path through CF and the input pair). T = (Tv*Ti - 1)/(Tv + Ti + 2) with
Tv = -v(A)/v(B), Ti = -i(A->B)/i(into B); the DC point is untouched.
`tests/` checks the formula against a circuit whose loop gain is known in
closed form.

The floating summing nodes get their DC through 1 MH to vcmi (0.35 V): a short
at DC, so the input pair's gate current cannot move them. The 1e9 ohm path
used before let 36-437 pA of gate current pull them to 0.38-0.60 V (ff the
highest), i.e. the margins were measured at a bias the MDAC never has. With
~3.3 pF per summing node (CF + CS + Cin) the inductor resonates at ~90 Hz; at
1 kHz, the lowest AC frequency, it takes < 1 % of the feedback current
(measured 0.04 dB on the loop gain at 1 kHz against 1e12 H), at the 10 kHz
gain point < 0.01 %. The bench prints the input common mode it ran at
(`in_cm_v`, `in_cm_err_mv`) and fails when it is more than 2 mV off 0.35 V
(tests/suite_xcheck.sh: 1.95 mV passes, 2.05 mV and the old 1e9 ohm path
fail). Re-measured at the seven tt/ss/ff corners (before -> after the fix):
differential phase margin 67.4-72.2 -> 68.5-72.4 deg schematic, 62.5-66.6 ->
63.6-66.8 deg extracted; crossover 182-311 -> 182-313 MHz schematic, 164-274
-> 164-276 MHz extracted; common-mode margin 69.6-81.5 -> 73.3-81.9 deg
schematic, 58.5-72.7 -> 63.4-73.3 deg extracted (ff moved most: its inputs
sat 0.17-0.25 V high). The ranges over all gated corners are in "Measured
figures" above.

## Cross-checks (`make xcheck`, spec/xcheck.tsv, tests/suite_xcheck.sh)

Each figure of the sign-off benches is held against a second bench that
measures it another way, at tt/27, ff/85 (bounds gain, current and out_cm) and
ss.bcs.bcs/85 (bounds the differential margin), schematic and extracted;
`flow/xcheck.tcl` compares each pair with the tolerance of its row in
spec/xcheck.tsv (which also says why), and fails on a missing, NaN or Inf
figure. Every tolerance fails a factor of 2 and a swapped sign (the suite
plants both, in A and in B, plus each side of an abs and a rel row at and 1 %
past its tolerance).

| figure | method A | method B | tolerance | measured |B - A| |
|---|---|---|---|---|
| DC gain | tb_gain: AC at 1 Hz | xc_gain_dc: slope of a +-200 uV DC sweep at zero input (signed: a negative slope fails) | 0.1 dB | < 0.001 dB |
| supply current, with the reference | tb_current: current out of the sources | xc_current: sum of every VDD terminal's current through 0 V sense sources (`flow/xcheck_net.tcl sense`) plus the IBIAS current | 0.1 % | < 1e-5 |
| output CM and its error | tb_gain: .op | xc_outcm_tran: end of a 3 us power-up transient (must have settled to 50 uV) | 0.5 mV | < 0.1 mV |
| differential loop gain, crossover, PM | tb_loop: Tian at the second-stage drains | xc_loop: double injection at the OTA inputs (plain netlist) | 0.2 dB, 2 %, 0.5 deg | 0.03 dB, 0.73 %, 0.09 deg (extracted) |
| CM loop gain, crossover, PM | tb_loop: Tian at the drains, symmetric | xc_loop: (1+Ta)(1+Tb) - 1, Ta at the M7 gates (`xcheck_net.tcl gate`), Tb (CM path through CF and the input pair, -20 dB, positive feedback) at the inputs with the M7 gates at AC ground | 0.1 dB; 2 %, 0.75 deg schematic; 7 %, 2.5 deg extracted | 0.0001 dB; 0.75 %, 0.40 deg; 4.4 %, 1.75 deg |

The extracted CM loop is the one pair that differs by more than rounding:
route couplings from OUTP/OUTN to vbp (21 fF each), g3 and tail close loops
through the output break that neither gate break cuts, so Bode's
factorisation leaves them out (removing the vbp couplings alone takes 0.5 deg
of the 1.7 deg). Method B gives the lower margin (64.4 deg at ff/85 against
66.2), still 14 deg above the cm_pm row.
