# oppipe-sg13 design record

The specification binds (the reference documents and their index lie in `../shared/reference/`; this
record cites them by title and section, never by file or line). Neither the specification nor the paper
is retyped here. The passages this record leans on: the paper, section 3, eq. 14-15 (OTA gain and GBW
constraints) and eq. 16-24 (the two-stage Miller OTA, its poles and the Rz zero), section 4, Table 2
(their OTA at corners); the specification, use case 1, binding rows (the table).

## Changes from the paper, and why

| item | paper (40 nm) | here (SG13G2) | reason |
|---|---|---|---|
| supply | 1.1 V | 1.2 V | SG13G2 low-voltage devices are rated 1.2 V |
| sample rate | 500 MS/s | 50 MS/s | the specification; 130 nm devices have ~10x lower fT |
| hold phase | ~1 ns | 8 ns | the specification (half of 20 ns, minus non-overlap) |
| full scale / Vref | 1.4 V differential Vref | 2 Vpp differential FS, Vref = 1 V differential | the specification |
| stage-1 residue range | +-Vref/2 | +-0.5 V differential, 0.25 V per side around 0.6 V | same SHA-less 2-bit, gain-2 plan (half-swing margin) |
| OTA DC gain | 46 dB typ, 41.8 dB worst (Table 2) | >= 50 dB at every corner | the specification's binding row |
| OTA topology | two-stage Miller, Rz, first-stage load with Rb in parallel (eq. 16) | the same, PMOS input pair, split first-stage load (current sources plus Rb self-biased NMOS loads), first-stage reset, neutralisation caps, class-AB PMOS second-stage load, CMFB | noise and large-step settling at 2.7 mA (issue 7); see "Stage-1 OTA" |
| sampling capacitance | 2 pF (sec. 2) | CS = 3.27 pF per side (4 units of 0.82 pF), CF = 1.49 pF + trim (1.62 pF at code 64) | kT/C for the 140 uV noise row at the hot, small-cap corners (issue 7: 2 pF left 103 uV of kT/C at cap_bcs/85 C); CF shrunk so the trim is centred ("Milestone 1") |
| C_F trim | 7-bit binary, 64 "F" total, start at 1000000 | 7-bit binary, unit = the smallest cap_cmim (2.17 fF, 0.145 %/code of gain) | no smaller MIM in this kit ("Milestone 1", trim) |
| stage-1 DAC | eq. 2, 4 caps | units 1-3 to +-Vref by the three comparators, unit 4 to VCM | residue 2 Vin - (Vref/2)(2k - 3) with 4 units and 3 decisions |

No limit of the specification's table has been changed ("Milestone 1" confirms each row): every row
stands at the specification's figure (`spec/spec.tsv`, columns `spec_limit` and `limit`), and the table is
fixed since that milestone (the specification, use case 1). `flow/spec_vs_brief.tcl` (run by `make gate`)
fails a binding row whose limit differs from the specification's figure at all, whatever reason stands
beside it, and this record may not record a changed limit.

## Milestone 1: the table from hand analysis, confirmed row by row

The specification's first milestone (use case 1): recompute the port from the paper's equations, then
confirm or revise each binding row once (by 2x at most, with its reason); after this section the table is
fixed. The paper's passages (nothing is retyped here): section 1, eq. 1 (the SHA-less aperture bound), the
2-bit first stage with its residue within +-Vref/2 and eq. 2 (the residue of the 4-unit MDAC), eq. 4-5
(finite gain, beta) and eq. 6 (third-order gain error); section 2, CS = 2 pF with CF shrunk for gain 2,
the 7-bit binary trim across CF with its LMS loop, and eq. 13 (segment offsets removed digitally);
section 3, eq. 14-15 (OTA gain and GBW). The six rows: the specification, use case 1, binding rows.

### Supply, reference, full scale
- VDD = 1.2 V (paper 1.1 V). Vref = VRP - VRN = 1.1 V - 0.1 V = 1 V differential (paper 1.4 V);
  full scale +-Vref = 2 Vpp differential (the specification), input CM 0.6 V, each side 0.1-1.1 V.
- 1 LSB (12 bits) = 2 V / 4096 = 0.488 mV; quantisation noise LSB/sqrt(12) = 141 uV rms.

### The 2-bit stage: DAC levels, residue range, comparator budget
- Eq. 2 with 4 unit caps CS (0.82 pF each since issue 7) and CF = 2 units: gain CS/CF = 2. Three comparators at
  -Vref/2, 0, +Vref/2 split the input into 4 segments k = 0..3 (thermometer D1..D3). In hold,
  unit i = 1..3 goes to +Vref (P side VRP, N side VRN) when Di = 1, else to -Vref; unit 4 goes to VCM:
  residue R = 2 Vin - (Vref/2)(2k - 3), i.e. DAC levels -1.5, -0.5, +0.5, +1.5 V; ideal R is within
  +-Vref/2 = +-0.5 V (paper line 84: half the swing kept as margin, line 179).
- Redundancy: the back end (stages 2-5 and the flash, 11 bits) digitises +-Vref, so a sub-ADC error
  e (input referred) moves R by 2e and is corrected digitally while |R| <= Vref. The OTA must settle
  and stay linear over that swing, so the budget is set by the OTA, not by the back end: the largest
  residue is +-0.75 V (0.375 V per side around 0.6 V); a 1.0 V residue drives M6-M8 out of saturation
  (issue 6's independent check). 0.75 V = 0.5 V + 2 x 110 mV (comparator error) + 30 mV (the MDAC's
  own output offset, design row `mc_offset`, measured by the Monte Carlo).
- Comparator budget (issue 8 designs to it), 110 mV input referred: offset 3 sigma <= 50 mV;
  SHA-less aperture error (eq. 1): the MDAC samples at its top-plate switch, the comparators at their
  own clock edge; a full-scale Nyquist input (25 MHz, 1 V peak) moves 0.157 V/ns, so a skew (clock
  and RC mismatch of the two paths) of 0.19 ns costs 30 mV; threshold (reference ladder) error and
  kickback <= 30 mV. Eq. 1 itself (2^M < 1/(2 pi f0 dt), M = 2) allows dt < 1.6 ns: the paper's
  bound is looser than the budget because it counts only the redundancy of one bit.

### Settling budget in the 8 ns hold phase (settling row)
- Period 20 ns (50 MS/s): P1E (top-plate switch, output short, CF reset) 0-10 ns, P1 (input gates)
  0-10.2 ns, gap 1 ns (comparator latch and DAC logic, issue 8), P2 (hold) 11-19 ns, gap 0.5 ns.
  The 8 ns are counted from the P2 edge at the block's pin (the clock buffers' delay is inside).
- Error <= 0.49 mV out of the largest 0.75 V step: ln(0.75/0.49e-3) = 7.3 time constants.
  Slewing: the second stage sinks or sources its current into CL + CF(1 - beta) and Cc (~4 pF per
  side with the issue-7 OTA); a class-A PMOS load sourcing 0.5 mA would need ~3 ns for the 0.375 V
  single-ended step, which is why the issue-7 OTA's PMOS load is class AB ("Stage-1 OTA"); DAC
  switch turn-on ~0.1 ns. Linear
  settling gets ~6.9 ns: tau <= 0.94 ns, loop crossover beta*GBW >= 170 MHz (phase margin >= 55 deg
  keeps the step response within a few % of one pole).
- Eq. 15 with N - M + 1 = 12 - 2 + 1 = 11 bits, t_s = 6.9 ns, beta = 1/3: f_u > 11 ln2 /
  (2 pi beta t_s) = 528 MHz, beta f_u = 176 MHz: the same bound. The OTA's measured loop crossover
  (tb_loop at beta = 1/3) is 169-313 MHz schematic, 154-276 MHz ota_rc ("Measured figures"); in
  the MDAC beta is lower (0.23-0.26 at 200 MHz, tb_noise beta_hf), so the real crossover is ~20 %
  lower: settling is the row that sizes the OTA's GBW.

### OTA gain from the gain-error equations (gain row)
- Eq. 4: the finite gain scales the residue by 1/(1 + 1/(A beta)). Eq. 14 without calibration
  (first-order error below one back-end LSB) would need A beta >= 2^11, A >= 76 dB at beta = 1/3:
  out of reach of a two-stage OTA at 1.2 V in this kit (the NMOS intrinsic gain is 22-27). The
  paper's way (eq. 14 text, line 200): the C_F trim removes the first-order error, so A only has to
  keep the error small and steady: at 50 dB and beta = 0.17 (the low-frequency beta, with the input
  pair's Miller capacitance, tb_noise beta_lf) 1/(A beta) = 1.9 %; measured static gain error
  at code 64: see "Stage-1 MDAC network". What calibration cannot remove is the change of A over the
  residue swing (eq. 6); that is counted by the INL row.
- Row "OTA DC gain >= 50 dB": confirmed (measured 53.7-58.3 dB; the trim covers 1/(A beta)).

### Sampling capacitance from kT/C, and the noise budget (noise row)
- Row limit 140 uV rms = the 12-bit quantisation noise (141 uV): thermal noise equal to it costs
  3 dB of SNR (71 dB instead of 74 dB).
- Sampled noise (kT/C), input referred, per side kT Ct / CS^2, differential 2 kT Ct / CS^2: the
  top-plate switch opens first and freezes the charge of the summing node, whose variance is kT Ct
  with Ct every capacitance on that node with its other plate at AC ground: CS (4 units), CF, all
  127 trim units (set ones reset with CF, clear ones on VCM), the OTA's input capacitance and the
  switch junctions. In hold the charge appears at the output as q/CF and at the input as q/CS.
- During sampling the OTA's first stage is reset (x1 tied to x2), so the input pair's Cgd is not
  multiplied by the first stage's gain (with the 4 um reset switch of the first draft it was, by
  gm1 R_on ~5: +0.3 pF); the switch's noise is sampled over the network's bandwidth (top-plate
  switch ~70 ohm, Ct ~5.5 pF: ~0.4 GHz), so Ct is taken at 100 MHz. Hand figure (issue 7):
  CS 3.27 pF + CF 1.49 pF + trim 0.28 pF + OTA input and neutralisation ~0.6 pF = 5.6 pF,
  kT/C = sqrt(2 kT 5.6 pF)/3.27 pF = 63 uV at 27 C, 69 uV at 85 C; at cap_bcs (CS 2.95 pF) and 85 C
  ~75 uV. Measured 50-78 uV (tb_noise, generated table below).
- Why CS grew from 2 pF (paper line 133, issue 6) to 3.27 pF (issue 7): with 2 pF, kT/C was 103 uV
  at cap_bcs and 85 C, which leaves sqrt(140^2 - 103^2) = 95 uV for the hold phase at the worst
  corner; the OTA reached ~100 uV there at the current the current row allows (2.7 mA). 3.27 pF cuts
  kT/C by ~25 %; the OTA's load grows by CF(1 - beta) (+0.45 pF), which the second stage's class-AB
  load absorbs. 3.5 pF was tried: 4 uV less noise, but the settling of the +-0.75 V steps at ss/85
  C with small caps failed.
- That leaves sqrt(140^2 - 78^2) = 116 uV for the hold phase at the worst corner.
- Measurement (tb_noise): hold-phase .noise of v(outp,outn) (transistor switches biased on,
  summing nodes held at 0.35 V by 1 MH), every noise generator's output density integrated over
  1 kHz-10 GHz (1 kHz: a 1 ms record) by flow/noise_budget.tcl, divided by the stage gain G
  measured in the same bench (AC through the DAC at 10 kHz); plus kT/C as above; total
  sqrt(hold^2 + kTC^2).
- Leakage shot noise and the reset (issue 7): the summing nodes float in hold and are reset every
  cycle. The shot noise of the DC leakage into them (the input pair's gate tunnelling current, the
  switches' junction leakage: the PSP generators igs, igd, igb, ibs, ibd) integrates on the summing
  node like a random walk; .noise, which knows no reset, counts it down to 1 kHz as a 1/f^2 output
  density: 17 uV of the hold figure at tt, 39 uV at ff/85 (the gate current grows with
  temperature and with the fast corner), 26 % of the hold-phase power at ff/85. In the circuit the walk
  restarts at every reset: the charge left after a time T is the current noise integrated over T,
  i.e. the density weighted by |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T). flow/noise_budget.tcl
  integrates those generators with that weight (T = 20 ns, a whole period: conservative) and the
  rest as .noise gives it; what remains of the leakage is ~1 uV. Both figures are printed
  (`noise_hold_dotnoise_uv`, `noise_leak_dotnoise_uv`, `noise_leak_reset_uv`). Check that the part
  taken out is that shot noise and nothing else: the bench predicts the leakage's output density at
  10 kHz from the DC current of its two 1 MH inductors (the summing nodes' DC leakage), 2qI through
  half the hold-phase transimpedance it measures (AC current into the summing nodes), and the
  post-processor fails the run unless the generators' density is 0.5-2x that (measured 1.01-1.10).
  The weighting itself is checked on a synthetic spectrum against its closed form
  (tests/suite_bench.sh: as .noise 15.81 uV, reset-weighted 0.3142 uV, each within 0.5 %).
- Row "<= 140 uV": confirmed; measured in both views, generated table below.

### Feedback factor with the OTA's input capacitance
- beta = CF_eff / Ct_hold: 1.62 pF over ~5.8 pF = 0.27-0.28 at 200 MHz (measured beta_hf), 0.27-0.31
  at 10 kHz (beta_lf): the neutralisation caps of the issue-7 OTA cancel most of the input pair's
  Miller term, which had pulled beta_lf to 0.15-0.19 in issue 6. The static gain error follows the
  low-frequency beta, the settling the high-frequency one. The loop-probe row (pm, at beta = 1/3:
  tb_loop with CF = 2 and CS = 4 of the MDAC's 0.82 pF units) stays as the specification states it; the
  MDAC's own loop is lower in beta and so more stable.

### C_F trim array: range and step
- Step: the smallest cap_cmim (1.15 um square: MIM.a 1.14 um, MIM.f 1.30 um^2) is 2.17 fF, 0.13 %
  of CF_eff (1.62 pF) per code by the cap ratio, 0.145 % of gain measured (tb_trim
  `trim_step_pct`: the finite-gain term grows with CF too); the binary array 1..64 units spans 127
  codes, +9 % (code 0) to -8 % (code 127) around gain 2 at code 64 (CF fixed part 2 x 22.2 um =
  1.49 pF, a little under CS/2 as the paper does, line 133, so that the finite-gain error is centred:
  the calibrated codes lie at 39-64).
- What it must cover: the finite-gain error over corners and temperature, CS/CF mismatch (MC below)
  and the area/perimeter ratio change of the cap corners: a few %, well inside; the design row
  `trim_headroom` (codes left at either end) is gated.
- Residual after trim: half a step, +-0.07 %, is a sawtooth of +-0.07 % x 0.25 V = +-0.18 mV
  (+-0.37 LSB) across each segment, the largest term of the INL budget (issue 6's 2 pF CS gave
  +-0.63 LSB); a finer LSB needs a series
  (bridge) cap or a digital residual-gain correction, to be decided with the calibration issue.

### Current budget (current row)
- Issue 7: OTA 2.32-2.71 mA static with its reference (tb_current; design row `ota_current` <= 2.75
  mA); in the clocked MDAC the class-AB second stage draws 0.04-0.06 mA more during the residue
  steps; switches, clock buffers and DAC logic 0.13-0.15 mA. The MDAC without comparators draws
  2.53-2.92 mA (tb_stage_current; it measured 50 uA high until issue 7: the reference current hung on
  VDD and was added once more). Issue 6's 0.35-0.52 mA of "switching" current was mostly the OTA
  carrying its previous conversion (see "Stage-1 MDAC network"): with the first-stage reset it went.
- That leaves 0.08 mA at the worst corner (ff/85) for the three comparators and their clocking.
  Reserved: 0.06 mA (design row `stage_current` <= 2.94 mA): issue 8's comparators must be dynamic
  latches without static current. Estimate: a StrongARM latch switching ~50 fF of internal nodes
  twice per cycle at 1.2 V and 50 MHz draws ~6 uA, its clock buffer ~5 uA: ~11 uA each, 33 uA for
  three; 0.06 mA is ~2x that.
- Row "<= 3 mA": confirmed.

### INL and calibration (INL row)
- Foreground calibration at power-up, at the operating temperature (paper fig. 6, lines 164-166 and
  179-185): stages 5 to 1, the trim code found by LMS on the measured stage gain (tb_trim finds
  the same code from the static gain at codes 0, 64 and 127, 1/G being linear in the code, and
  checks the gain at the code it picks), then the stage-1 segment offsets measured at the three
  transitions and subtracted digitally (eq. 13). With issue 7's OTA the calibrated code moves with
  temperature by up to 25 codes at the slow corner (ss: 39, 61, 64 at -40, 27, 85 C; ff: 62, 62, 61),
  ~0.4 code per degree from -40 to 27 C: at ss/-40 the settled residue is 2.2 % (0.5 V steps) to
  4.2 % (at the full-scale ends) smaller than ideal while the AC stage gain is 2.00 (tb_noise): a
  large-signal loss at the cold slow corner that is not the OTA's DC gain (53 dB). The trim removes
  the mean at the operating temperature; its input dependence is an INL term for the calibration
  issue to count, and the re-calibration trigger (a trim holds within half a step for ~1 C near
  ss/-40, ~10 C elsewhere) is set there.
- Counted: the 12-bit transfer curve after calibration, endpoint fit, |INL| <= 1 LSB at every code
  and no missing codes (DNL > -1 LSB), in the behavioural loop with extracted capacitor weights over
  40 fixed-seed Monte Carlo samples, plus the stage-1 segment transitions at transistor level.
- Row "|INL| <= 1 LSB": confirmed; on the unmet list until the comparators, the back end and the calibration
  exist.

### The rows
| row | specification | in force | decision |
|---|---|---|---|
| OTA DC gain | >= 50 dB | 50 dB | confirmed: the trim removes 1/(A beta); 50 dB keeps it near 2 % |
| loop PM at beta = 1/3 | >= 55 deg | 55 deg | confirmed: the step response of the settling budget |
| settling in 8 ns | <= 0.49 mV | 0.49 mV | confirmed: 1 LSB at the residue (0.5 LSB at the input) |
| noise | <= 140 uV | 140 uV | confirmed: the quantisation noise of 12 bits |
| stage-1 current | <= 3 mA | 3 mA | confirmed: OTA + switches + comparators as above |
| INL | <= 1 LSB | 1 LSB | confirmed |

No limit is changed. The table is fixed from here on.

### How each row is measured
- settling (tb_settle): per step, cycle 0 samples the input giving the opposite residue and holds it
  (the memory of the previous conversion), cycle 1 samples the step's input; outputs shorted and CF
  reset during sampling. Steps: the nominal +-0.5 V at Vin = 0 (segments 1 and 2) and at the full-scale
  ends Vin = -+1 V (segments 0 and 3), and the largest residue of the redundancy budget, +-0.75 V, in an
  inner (Vin = +-0.125 V) and an outer segment (Vin = -+0.375 V). Error = |V(8 ns after the P2 edge) -
  V(60 ns)|; the settled value must move less than 20 uV over its last 20 ns. The static error (settled
  against the ideal residue) is reported apart, per step. Figure: the largest error.
- noise (tb_noise): as above.
- current (tb_stage_current): average VDD current over the fourth 20 ns period, clocked, with the
  largest residue every cycle, plus IBIAS from its own source; reference currents printed apart.
- gain, pm: the OTA's benches (tb_gain, tb_loop) as before.
- INL: as above (later issues).

## Views, and what is not built yet (the unmet list)

The specification accepts a row when it holds at tt, ss and ff after extraction of the stage-1 MDAC:
the OTA, the sampling caps, the sub-ADC comparators and the C_F trim array, laid out as one block
(use case 1). Of that block only the OTA is laid out. So the gate reads three views:
- `schematic`: every bench on the schematic netlists;
- `ota_rc`: the OTA's own R+C extraction (its layout, `make pex`) in the schematic MDAC network; for
  the OTA's benches (gain, loop, current) this is the OTA after extraction, for the MDAC benches only a
  part of the block is extracted (no capacitor array, trim array, switches or wiring);
- `extracted`: the block after extraction, the view of the acceptance. No layout of the block
  exists, so no bench runs there and every row stands on the unmet list in that view as unbuilt.
The stage has no comparators yet: the current row (the stage-1 current) is not measured on the stage the
specification names, so it stands on the unmet list as unbuilt in every view (its figures are printed
as UNBUILT, never PASS); the design row `stage_current` (3 mA less 0.06 mA kept for the comparators)
gates the same figure meanwhile. `spec/deliverables.tsv` lists every block, layout, check, planted fault
and hand-over view that the specification names, with its words and the file that proves it built;
`flow/spec_vs_brief.tcl` fails when an item without its evidence is missing from the unmet list
(`spec/unmet.tsv`), or one that is built is still on it. A miss that is measured (kind miss) is listed
per row, view or corner/view cell; the gate fails such an entry once its whole scope passes.

## Stage-1 MDAC load on the OTA (what the OTA is sized against)

- Sampling capacitor CS (per side) from kT/C: CS = 4 units of 0.82 pF (cap_cmim
  23.3 um square, 1.5 fF/um^2) since issue 7 (2 pF before: "Milestone 1", noise). The sampled
  noise is 2kT Ct/CS^2 with Ct all the summing node's capacitance. CF = 1.49 pF + trim.
- Feedback factor: the OTA's loop rows use beta = 1/3 (tb_loop: CF = 2, CS = 4 of the MDAC's
  0.82 pF units, as the specification's PM row states); in the MDAC beta is 0.27-0.28 at the crossover
  and 0.27-0.31 at low frequency, measured by tb_noise.
- Load CL per side: stage-2 sampling capacitance 1 pF (stage 2 scaled by its
  interstage gain of 2) + 0.1 pF for stage-2 comparators and wiring = 1.1 pF
  (cap_cmim 27.08 um square in the benches).
- Effective output load in the hold phase: CL + CF(1 - beta) ~ 2.3 pF per side, plus Cc in
  the large steps.

## Stage-1 OTA (ota/ota.spice)

Topology (issue 7): fully differential two-stage Miller OTA with nulling resistors and CMFB, as
the specification asks, re-sized and completed for the noise row, with a first-stage reset for the MDAC's
sampling phase and a class-AB second stage for the large residue steps.
- First stage: PMOS pair M1/M2 (44 fingers of 10/0.18 um) on a 1.2 mA tail M0 (48 fingers of the
  25 uA vbp unit). L = 0.18 um: moderate inversion (gm/Id ~17) with the least gate capacitance per
  gm; a longer pair raised the summing-node capacitance (kT/C and beta) more than it lowered its
  noise (measured: L = 0.3 um gave 143.7 uV against 131.6 uV at 0.13 um, same current).
- Split load: M3B/M4B (17 fingers of 8/2 um, 425 uA per side) are current sources on the bias nb
  (MB4 diode fed by MB5 from vbp), with a low gm/Id (~7); M3/M4 (6 fingers of 8/0.8 um, ~175 uA)
  carry the rest and are self-biased in common mode through Rb (4 rppd units per side) bypassed by
  Cb, as before. The loads' noise current is 4kT gamma (gm3 + gm3B): with the whole current in a
  diode-like load (the previous OTA) gm3/gm1 was 0.73; split, (gm3 + gm3B)/gm1 is ~0.45.
  The cross-coupled pair is gone (it slowed the first stage's recovery, "Stage-1 MDAC network").
- First-stage reset: MR (20/0.13 um) shorts x1 to x2 while RST is high (the MDAC's P1E). The
  previous OTA carried ~1.7 % of the previous residue into the next conversion through x1 - x2
  (issue 6); with the reset the settling bench's worst step at ss/-40 went from 5.7 mV to 0.43 mV
  (same OTA otherwise, scratch what-if of issue 6 confirmed at transistor level). MR's on-resistance
  also keeps the pair's gate-drain (Miller) capacitance out of the sampled capacitance Ct: with a
  4 um switch Ct was 0.3 pF higher (gm1 R_on ~5 multiplies Cgd).
- Neutralisation: CN1 (x2 to INP) and CN2 (x1 to INN), 11 um cap_cmim (~0.18 pF), cancel the pair's
  Cgd Miller term on the summing nodes: beta at 200 MHz rises from 0.21 to 0.27 in the MDAC, which
  speeds the loop where beta is lowest (ss/-40) without more current.
- Miller compensation: Rz (rppd 1 x 1.03 um) in series with Cc (two cap_cmim units of 25.45 um per
  side, ~1.95 pF; every cap of the block is at most 30 um on a side, Magic's Slt.c). Cc is 2.7x
  the previous 0.73 pF: the pair's and the loads' noise at the output is ~2 kT gamma (1 + gm_load/gm1)
  / (beta Cc), so Cc is the first lever for the noise row; the tail current rose to keep gm1/Cc.
- Second stage: NMOS common source M6 (17 fingers of 8/0.8 um, ~520 uA per side at tt), mirrored
  from M3 in common mode (x's CM is M3's gate voltage). The PMOS load is class AB: M8 (13 fingers
  of 10/0.4 um) has its gate AC-coupled to x through CAB (30 um cap_cmim), DC-biased at vbp2 through
  16 rppd units (0.5 x 57.6 um, ~0.9 MOhm) and refreshed to vbp2 during RST by SAB (2/0.13 um).
  Why: with Cc ~2 pF the output must charge Cc as well as CL + CF(1 - beta) (~2.5 pF) in the large
  residue steps; a class-A PMOS load sourcing only its bias slewed at ~0.1 V/ns per side and the
  +-0.75 V steps missed by up to 15 mV at ss/85 (measured, same OTA without CAB). L = 0.4 um keeps
  M8's gate capacitance small against CAB (coupling ~0.75) and its gate leakage low: with L = 0.5 um
  the leakage at ff/85 made the settled output drift by 31 uV per 20 ns (the bench's drift check).
- vbp2 tracks the second stage: MB7 (8/0.8 um, gate on g3, the loads' CM gate) copies M3's current
  density into the PMOS diode MB6 (10/0.4 um), so M8 follows M6 over corners and temperature and the
  CMFB device M7 only trims the difference; with vbp2 from the reference current the output CM
  moved by up to 116 mV (ss/-40) because M6's current is M3's (tail/2 minus M3B), a difference of
  two mirrored currents that varies +-10 % over corners.
- CMFB: resistive CM sense (4 rppd units per side, bypassed by 12 um caps), reference VDD/2 from a
  4-unit divider of 0.5 x 57.6 um units (10 uA), NMOS error pair M9/M10 on a 50 uA tail M13, diode
  loads M11/M12 (10/0.5 um), e2 drives M7 (6 fingers of 9/0.5 um).
- Bias: IBIAS = 50 uA into MB1; MB2/MB3 make vbp at 25 uA (one 10 um finger: 25 uA per finger of M0,
  MB5); MB5/MB4 25 uA; MB7/MB6 ~30 uA.

Current: 50 (IBIAS) + 25 (vbp) + 25 (nb) + ~30 (vbp2) + 1200 (tail) + 2 x ~520 (second stage) + 50
(CMFB) + 10 (divider) = ~2.43 mA hand count; measured 2.53 mA at tt, 2.32-2.71 mA over the gated
corners ("Measured figures").

Noise: the budget per device, measured by integrating every device's output density (flow/
noise_budget.tcl), is in the generated block of "Stage-1 MDAC network" (tt/27 and the corner of the
largest noise). At tt the input pair is 48 % of the hold-phase power, the loads 16 % (M3B/M4B 11 %,
M3/M4 5.5 %), the second stage 15 % (M8 7.3 %, M6 6.6 %, M7 2.6 %), Rz 7 %, the MDAC's switches
~8 % (the feedback gates 5 %: they were doubled to 80 + 160 um for it).
Figure of merit (the issue's): worst-corner total noise squared times worst-corner OTA current,
generated per view in the same block; issue 6's OTA: 87.6e3 uV^2.mA (196 uV at 2.28 mA, with the
leakage counted as .noise gives it).

How it was sized (scratch searches, not committed: each candidate ran tb_noise, tb_settle with the
+-0.75 V and full-scale steps, tb_gain, tb_loop and tb_current at the corners that bound them):
1. noise: the hold-phase noise is ~1/(beta Cc); Cc and the tail grew together (gm1/Cc sets the
   loop crossover), the pair got shorter and the loads split, until kT/C and the hold phase were
   comparable (~63 and ~98 uV at tt).
2. the MDAC's CS grew to 3.27 pF ("Milestone 1", noise): kT/C at cap_bcs/85 C was 103 uV with
   2 pF, which leaves 95 uV for the OTA at the worst corner: not reachable at 2.7 mA. 3.5 pF gave
   4 uV less noise but missed the settling of the hot, small-cap corner; 3.0 pF left 2 uV of noise
   margin.
3. settling of the +-0.75 V steps at the extreme corners decided the rest: ss/-40 (slowest linear
   settling: beta lowest) against ss.bcs.bcs/85 (lowest phase margin: ringing after the slew). The
   class-AB load, the neutralisation and the tracking vbp2 came from there; Rz (1.03 um) balances
   the two corners.

## Stage-1 MDAC network (mdac/mdac.spice)

The network of eq. 2 around the OTA, per side (P shown; N mirrored), schematic view:
- CS: 4 unit cap_cmim (23.3 um, 0.818 pF at cap_typ; 18.26 um, 0.503 pF until issue 7), bottom-plate sampled. Top plates on the
  summing node (the OTA's inverting input for that side), held at VCMI (0.35 V) during P1E by an
  NMOS top-plate switch (20/0.13 um, ~70-85 ohm) that opens first; bottom plates on the input through
  CMOS transmission gates (NMOS 40 um + PMOS 80 um, no bootstrap: 100-150 ohm at mid-scale, 20-90 ohm at
  the ends) during P1, opened 0.2 ns later, so their charge injection does not reach the sampled charge.
- DAC in hold (P2): units 1-3 to VRP (PMOS 30/0.13 um, |Vgs| = 1.1 V, ~80-95 ohm) or VRN (NMOS
  10/0.13 um, ~70-85 ohm) by D1-D3; unit 4 to VCM through a transmission gate (30 + 60 um, ~140-200 ohm).
  The gating (NAND/NOR of P2 and Di) and the clock buffers are inside the block; D1-D3, the phases
  and the references come in at pins (the comparators come in issue 8).
- CF: 2 x cap_cmim 22.2 um (1.49 pF; 16.79 um, 0.851 pF until issue 7) from the summing node to the feedback plate fp, plus the trim
  array: bit k = 2^k units of 1.15 um (2.17 fF), far plates switched statically (trim code T0-T6) to
  fp (set) or VCM (clear). fp goes to VCM during P1E (CF reset) and to the output in hold through a
  transmission gate (80 + 160 um since issue 7, ~50-75 ohm: its noise was 6 % of the hold-phase power
  at ss.bcs.bcs/85 with 40 + 80 um). Outside hold OUTP and OUTN are shorted together (10 + 20 um).
  Why fp is switched, not the output: resetting the output to VCM with CF on it (the first draft) made
  the reset switch fight the OTA's drive, and the output left 0.12 V of the previous residue on CF
  (measured: a residue of 0.377 V for 0.5 V).
- Switch sizes from the milestone: every hold-phase switch's R times its capacitance is <= 0.15 ns,
  under a sixth of the 0.94 ns settling time constant; the sampling network (input gate + top
  plate switch, ~230 ohm, ~1.2 pF) settles in 0.3 ns, 35 time constants in the 10 ns of P1.
- Test pins SUMP/SUMN (the summing nodes) for the benches' DC paths and probes; left open in use.
- The OTA's RST pin is driven by the buffered P1E (p1ei): the first stage is reset and the class-AB
  bias refreshed while the top plates are held (issue 7).

<!-- mdac figures: begin (generated by flow/mdac_figures.tcl; `make mdac-figures` rewrites it, `make signoff` checks it) -->
Measured by the MDAC benches per gated corner (spec/corners.tsv) and view (ota_rc: the OTA's R+C extraction in the schematic MDAC network; the MDAC block itself is not laid out); trim code 64 unless said; `make mdac-figures` rewrites this block from the results and `make signoff` checks it.

View schematic:

| corner | settling, worst step (mV) | +0.5 V step at Vin 0 (mV) | static error, worst step (mV) | noise total (uV) | hold (uV) | kT/C (uV) | Ct 100 MHz (pF) | beta lf / hf | G code 64 | trim code | trimmed error (%) | current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt:27 | 0.047 | 0.010 | 1.1 | 120 | 100 | 66 | 5.59 | 0.292 / 0.278 | 1.9986 | 63 | +0.062 | 2.742 |
| ss:27 | 0.086 | 0.019 | 3.8 | 117 | 101 | 59 | 5.44 | 0.318 / 0.281 | 1.9917 | 61 | -0.020 | 2.585 |
| ff:27 | 0.042 | 0.009 | 2.7 | 124 | 102 | 71 | 5.29 | 0.267 / 0.272 | 1.9944 | 62 | -0.015 | 2.895 |
| ss:-40 | 0.409 | 0.111 | 21.1 | 112 | 100 | 50 | 4.95 | 0.314 / 0.270 | 1.9261 | 39 | +0.036 | 2.540 |
| ss:85 | 0.088 | 0.063 | 0.6 | 124 | 105 | 66 | 5.74 | 0.320 / 0.284 | 1.9996 | 64 | -0.020 | 2.628 |
| ff:-40 | 0.010 | 0.007 | 2.2 | 112 | 93 | 63 | 5.27 | 0.263 / 0.270 | 1.9954 | 62 | +0.039 | 2.880 |
| ff:85 | 0.122 | 0.070 | 3.6 | 134 | 109 | 78 | 5.29 | 0.270 / 0.273 | 1.9928 | 61 | +0.039 | 2.923 |
| ss.bcs.bcs:85 | 0.369 | 0.038 | 2.7 | 136 | 113 | 75 | 4.94 | 0.280 / 0.274 | 1.9947 | 62 | -0.000 | 2.623 |
| ss.bcs.bcs:-40 | 0.017 | 0.017 | 12.4 | 120 | 106 | 57 | 4.34 | 0.273 / 0.262 | 1.9550 | 49 | -0.079 | 2.534 |
| ss.wcs.bcs:85 | 0.359 | 0.257 | 0.7 | 123 | 103 | 66 | 5.74 | 0.320 / 0.284 | 1.9993 | 64 | -0.034 | 2.630 |
| fs.bcs.wcs:-40 | 0.035 | 0.020 | 1.5 | 116 | 98 | 61 | 5.02 | 0.272 / 0.271 | 1.9969 | 63 | -0.021 | 2.695 |
| ss.bcs.wcs:-40 | 0.063 | 0.027 | 12.3 | 123 | 109 | 57 | 4.34 | 0.273 / 0.262 | 1.9552 | 49 | -0.067 | 2.532 |
| ss.typ.bcs:85 | 0.492 | 0.158 | 1.5 | 129 | 108 | 70 | 5.35 | 0.301 / 0.280 | 1.9975 | 63 | +0.005 | 2.627 |
| ss.bcs.wcs:85 | 0.116 | 0.095 | 2.5 | 137 | 114 | 75 | 4.94 | 0.280 / 0.274 | 1.9950 | 62 | +0.015 | 2.621 |
| ff.wcs.bcs:85 | 0.106 | 0.057 | 1.2 | 121 | 100 | 69 | 6.27 | 0.306 / 0.284 | 1.9990 | 64 | -0.048 | 2.931 |
| ff.wcs.wcs:-40 | 0.294 | 0.113 | 0.4 | 105 | 89 | 56 | 6.21 | 0.301 / 0.281 | 2.0015 | 65 | -0.055 | 2.887 |

View ota_rc:

| corner | settling, worst step (mV) | +0.5 V step at Vin 0 (mV) | static error, worst step (mV) | noise total (uV) | hold (uV) | kT/C (uV) | Ct 100 MHz (pF) | beta lf / hf | G code 64 | trim code | trimmed error (%) | current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt:27 | 0.587 | 0.363 | 3.1 | 125 | 105 | 67 | 5.77 | 0.244 / 0.264 | 1.9946 | 62 | -0.006 | 2.754 |
| ss:27 | 1.282 | 0.691 | 5.0 | 122 | 106 | 60 | 5.63 | 0.264 / 0.267 | 1.9881 | 60 | -0.062 | 2.600 |
| ff:27 | 0.266 | 0.110 | 5.0 | 129 | 107 | 72 | 5.47 | 0.223 / 0.257 | 1.9897 | 60 | +0.015 | 2.904 |
| ss:-40 | 1.988 | 0.646 | 22.5 | 118 | 106 | 51 | 5.14 | 0.261 / 0.258 | 1.9225 | 38 | +0.021 | 2.558 |
| ss:85 | 0.887 | 0.071 | 2.3 | 128 | 109 | 67 | 5.92 | 0.267 / 0.270 | 1.9959 | 62 | +0.056 | 2.640 |
| ff:-40 | 0.239 | 0.050 | 4.4 | 118 | 100 | 64 | 5.46 | 0.220 / 0.255 | 1.9910 | 61 | -0.053 | 2.891 |
| ff:85 | 0.229 | 0.052 | 6.1 | 138 | 113 | 79 | 5.47 | 0.227 / 0.259 | 1.9877 | 59 | +0.048 | 2.930 |
| ss.bcs.bcs:85 | 0.298 | 0.287 | 5.1 | 139 | 116 | 76 | 5.13 | 0.231 / 0.259 | 1.9897 | 60 | +0.019 | 2.633 |
| ss.bcs.bcs:-40 | 0.374 | 0.053 | 14.1 | 124 | 110 | 58 | 4.54 | 0.225 / 0.248 | 1.9502 | 47 | -0.062 | 2.550 |
| ss.wcs.bcs:85 | 0.561 | 0.121 | 2.5 | 126 | 107 | 67 | 5.92 | 0.267 / 0.270 | 1.9956 | 62 | +0.041 | 2.641 |
| fs.bcs.wcs:-40 | 0.422 | 0.056 | 3.6 | 121 | 104 | 62 | 5.20 | 0.224 / 0.256 | 1.9928 | 61 | +0.039 | 2.709 |
| ss.bcs.wcs:-40 | 0.585 | 0.081 | 14.0 | 127 | 113 | 58 | 4.54 | 0.225 / 0.248 | 1.9504 | 47 | -0.048 | 2.549 |
| ss.typ.bcs:85 | 0.272 | 0.231 | 3.6 | 132 | 111 | 71 | 5.53 | 0.249 / 0.265 | 1.9932 | 61 | +0.057 | 2.637 |
| ss.bcs.wcs:85 | 0.330 | 0.330 | 5.0 | 140 | 118 | 76 | 5.13 | 0.231 / 0.259 | 1.9901 | 60 | +0.036 | 2.632 |
| ff.wcs.bcs:85 | 0.361 | 0.112 | 3.1 | 126 | 105 | 70 | 6.45 | 0.260 / 0.271 | 1.9952 | 62 | +0.025 | 2.939 |
| ff.wcs.wcs:-40 | 1.353 | 0.495 | 1.5 | 111 | 96 | 56 | 6.39 | 0.254 / 0.267 | 1.9982 | 63 | +0.041 | 2.901 |

Noise budget of the hold phase, schematic view, input referred (each device's output density integrated by flow/noise_budget.tcl, leakage shot noise at its reset value; % of the hold-phase power), at tt:27 and at ss.bcs.wcs:85 (the largest total noise):

| device | tt:27 (uV) | % | ss.bcs.wcs:85 (uV) | % |
|---|---|---|---|---|
| xota.xm1 | 49.1 | 24.2 | 56.1 | 24.1 |
| xota.xm2 | 49.1 | 24.2 | 56.1 | 24.1 |
| xota.xm3b | 23.3 | 5.4 | 25.7 | 5.1 |
| xota.xm4b | 23.3 | 5.4 | 25.7 | 5.1 |
| xota.xm8p | 19.1 | 3.7 | 22.6 | 3.9 |
| xota.xm8n | 19.1 | 3.7 | 22.5 | 3.9 |
| xota.xrz1 | 18.7 | 3.5 | 20.8 | 3.3 |
| xota.xrz2 | 18.6 | 3.5 | 20.7 | 3.3 |
| xota.xm6p | 18.1 | 3.3 | 20.9 | 3.3 |
| xota.xm6n | 18.1 | 3.3 | 20.9 | 3.3 |
| xota.xm3 | 16.6 | 2.8 | 18.4 | 2.6 |
| xota.xm4 | 16.6 | 2.8 | 18.4 | 2.6 |
| xsfbp.xp | 12.9 | 1.7 | 15.1 | 1.8 |
| xsfbn.xp | 12.9 | 1.7 | 15.1 | 1.7 |
| xota.xm7p | 11.5 | 1.3 | 13.8 | 1.5 |
| xota.xm7n | 11.5 | 1.3 | 13.8 | 1.5 |
| OTA (all its devices) | | 88.6 | | 87.8 |
| switches and gates of the MDAC | | 11.4 | | 12.2 |
| hold total / kT/C / total (uV) | 99.9 / 65.8 / 119.6 | | 114.2 / 75.0 / 136.6 | |

Figure of merit (issue 7): worst-corner total noise squared times worst-corner OTA current (tb_current, with its reference):

- schematic: 136.6 uV (ss.bcs.wcs:85) x 2.712 mA (ff:85) = 50.6e3 uV^2.mA
- ota_rc: 140.3 uV (ss.bcs.wcs:85) x 2.719 mA (ff:85) = 53.6e3 uV^2.mA
<!-- mdac figures: end -->

### What the benches found in issue 6, and the fix of issue 7
The settling and gain benches sample and hold a previous cycle first (the opposite residue). With
issue 6's OTA the first-stage differential node (x1 - x2) did not return to rest during the 10 ns
sampling phase: shorting the outputs at the end of hold kicked it through Cc, and with the output
held it relaxed only with R_I (Cc + Cx), ~10-20 ns. The +-0.75 V steps and the full-scale ends
missed by up to 5.7 mV (ss/-40), and ~1.7 % of the previous residue was carried into the next one.
Issue 7's OTA resets x1 to x2 while RST (P1E) is high: the same benches now settle every step at
every corner (generated table above).

## Measured figures, and the corners that bound them

`make signoff` sweeps every combination of the kit's corner sections (mos
tt/ss/ff/sf/fs x cap typ/bcs/wcs x res typ/bcs/wcs) at -40, 27 and 85 C, on the
schematic and the OTA's R+C extraction (view ota_rc; `make sweep`, one run folder each), and
`flow/corner_sweep.tcl` names the combination that bounds each row
(`run/sweep/bounds.tsv`). The named extremes ss (slow MOS, large C, large R)
and ff (the opposite) do not bound the phase margins or the crossover: the
differential margin is lowest with slow MOS and small C and R (ss.bcs.bcs at
85 C), the common-mode margin at the same sections at -40 C, the crossover
with slow MOS, large C and small R (ss.wcs.bcs at 85 C). With issue 7's OTA and its R+C
extraction two more bound the ota_rc view: the differential margin at fs.bcs.wcs/-40 C and
the common-mode margin at ss.bcs.wcs/-40 C (69.60 deg in issue 28's sweep). Issue 34's loop probe
(the break at the output pins, "Loop probe") moved the ota_rc differential bound to ff.wcs.wcs/-40 C
(60.20 deg; fs.bcs.wcs/-40 C 60.47) and the common-mode one stays at ss.bcs.wcs/-40 C (68.13 deg),
by a sweep of tb_loop alone in that view (tb_loop's schematic sweep was re-run too: its probe
netlist is unchanged there). The block below was rewritten after that by `corner_sweep.tcl -read
tb_loop design-update` (issue 34): the gated columns of every row from every bench run at the 16
gated corners (both views), the sweep columns of tb_loop's rows from that sweep, the other rows'
sweep columns as issue 28's full sweep left them (their benches, netlists and grid have not changed
since; tb_trim's job order changed in issue 33 with its figures equal to the last digit). `make
figures` rewrites the whole block from a whole sweep, and `make signoff` checks every column. Those combinations
are gated as corners in spec/corners.tsv beside tt, ss and ff, and the sweep fails when a
bound it finds is missing there. The block below is written from the results
(`make figures`); `make signoff` fails when it differs from them.

The MDAC's rows in the sweep (issue 28). Until then the sweep ran the OTA's benches only, and two
MDAC rows missed at combinations no gated corner held. Now it runs every row with a bench: in the
schematic view the MDAC's four benches (tb_settle, tb_noise, tb_trim, tb_stage_current) with the
OTA's three, in the ota_rc view tb_noise and tb_stage_current with the OTA's three (1620 runs, one
folder each). What it found, beyond the OTA's bounds above:
- settling (schematic): bounded at ss.typ.bcs/85 C (slow MOS, typical C, small R), 0.4917 mV on
  the -0.75 V inner step (+0.75 V: 0.4902), 0.0017 mV past the row: the only one of the 135
  combinations past 0.49 mV (next: ss/-40 C, 0.4094). A miss, gated and on the unmet list as the cell
  settling@schematic@ss.typ.bcs:85 (the schematic's thin margin in time at the hot slow corners,
  "Settling in the ota_rc view").
- noise: bounded at ss.bcs.wcs/85 C (slow MOS, small C, large R) in both views: 136.65 uV
  schematic, 140.33 uV ota_rc (hold 117.7 uV, kT/C 76.4 uV), 0.33 uV past the row: the only
  combination past 140 uV in that view (next: sf.bcs.wcs/85 C, 139.84). A miss, listed as the cell
  noise@ota_rc@ss.bcs.wcs:85. The named worst is ff/85 C (133.59 and 137.86 uV).
- stage current (stage_current and current rows, one figure): bounded at ff.wcs.bcs/85 C (fast MOS,
  large C, small R), 2.931 mA schematic and 2.939 mA ota_rc, 0.009 and 0.001 mA under the design
  row's 2.94 mA; ff/85 C gives 2.923 and 2.930. Gated since issue 28.
- trim (schematic): the least headroom 39 codes at ss/-40 C (limit 16), the largest residual after
  trimming 0.079 % at ss.bcs.bcs/-40 C (limit 0.125 %); both already gated.
- `flow/corner_sweep.tcl check` also fails when a bound lies past its row's limit but the gated
  corner that reaches it passes, or the unmet list holds no entry for that cell.

Not swept (each runs at the gated corners only, and the block names them): the settling and trim
rows in the ota_rc view. On the OTA's R+C netlist tb_settle and tb_trim take ~6 min per corner each
(8 transients; at tt/27 C 364 and 378 s, against 82 and 79 s in the schematic view; tb_noise 31 s
against 8 s, tb_stage_current 41 s against 7 s), ~14 CPU-hours each over the 135 combinations. The
settling row misses over that whole view already (unmet list, settling@ota_rc); a bound there would
only name the worst combination of a listed miss. The trim rows hold with wide margins in the
schematic sweep (above), and at the 16 gated corners the ota_rc view moves them little: its
calibrating code lies 1-2 codes below the schematic's (least headroom 38 codes at ss/-40 C, against
39), and the residual stays under half a trim step by the bench's search (steps 0.143-0.159 % per
code at those corners, 0.121-0.160 % over the schematic sweep: at most 0.080 %; measured at most
0.063 %, ss/27 C).
Neither are the Monte Carlo rows swept (40 seeds at tt/27 C), nor any row in the extracted view
(the block is not laid out).

<!-- figures: begin (generated by flow/corner_sweep.tcl: `make figures` rewrites it; `make signoff` and tests/suite_sweep.sh check it) -->
Measured figures of the stage-1 OTA and MDAC per view: the range over the gated corners (spec/corners.tsv, 16 corner-temperature pairs) and over the corner sweep (5 MOS x 3 CAP x 3 RES sections x 3 temperatures = 135 combinations), the sweep combination (MOS.CAP.RES@temperature) that bounds the row on its limit's side and the margin to the limit there (negative: a miss). Rounded to the last digit shown; the check allows one unit of that digit (trim codes: exact).
Not swept (gated corners only, see the text): settling (ota_rc), trim_headroom (ota_rc), trim_residual (ota_rc).

| row | limit | view | gated min | gated max | sweep min | sweep max | bound (sweep) | margin at bound |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | >= 50 | schematic | 50.82 | 53.28 | 50.82 | 53.28 | ff.bcs.bcs@85C | 0.82 |
| gain (dB) | >= 50 | ota_rc | 50.71 | 53.20 | 50.71 | 53.20 | ff.bcs.bcs@85C | 0.71 |
| pm (deg) | >= 55 | schematic | 64.46 | 72.78 | 64.46 | 74.04 | ss.bcs.bcs@85C | 9.46 |
| pm (deg) | >= 55 | ota_rc | 60.20 | 69.84 | 60.20 | 69.84 | ff.wcs.wcs@-40C | 5.20 |
| settling (mV) | <= 0.49 | schematic | 0.0100 | 0.4917 | 0.0094 | 0.4917 | ss.typ.bcs@85C | -0.0017 |
| noise (uVrms) | <= 140 | schematic | 104.58 | 136.65 | 102.27 | 136.65 | ss.bcs.wcs@85C | 3.35 |
| noise (uVrms) | <= 140 | ota_rc | 111.07 | 140.33 | 108.61 | 140.33 | ss.bcs.wcs@85C | -0.33 |
| current (mA) | <= 3 | schematic | 2.532 | 2.931 | 2.532 | 2.931 | ff.wcs.bcs@85C | 0.069 |
| current (mA) | <= 3 | ota_rc | 2.549 | 2.939 | 2.549 | 2.939 | ff.wcs.bcs@85C | 0.061 |
| stage_current (mA) | <= 2.94 | schematic | 2.532 | 2.931 | 2.532 | 2.931 | ff.wcs.bcs@85C | 0.009 |
| stage_current (mA) | <= 2.94 | ota_rc | 2.549 | 2.939 | 2.549 | 2.939 | ff.wcs.bcs@85C | 0.001 |
| cm_pm (deg) | >= 50 | schematic | 84.30 | 95.28 | 84.30 | 95.77 | ss.bcs.bcs@-40C | 34.30 |
| cm_pm (deg) | >= 50 | ota_rc | 68.13 | 84.19 | 68.13 | 84.47 | ss.bcs.wcs@-40C | 18.13 |
| out_cm (mV) | <= 30 | schematic | 4.78 | 17.99 | 4.78 | 17.99 | ff.bcs.bcs@85C | 12.01 |
| out_cm (mV) | <= 30 | ota_rc | 0.85 | 9.47 | 0.35 | 9.47 | ff.bcs.bcs@85C | 20.53 |
| ota_current (mA) | <= 2.75 | schematic | 2.320 | 2.712 | 2.320 | 2.712 | ff.bcs.bcs@85C | 0.038 |
| ota_current (mA) | <= 2.75 | ota_rc | 2.327 | 2.719 | 2.327 | 2.719 | ff.bcs.bcs@85C | 0.031 |
| trim_headroom (code) | >= 16 | schematic | 39 | 63 | 39 | 63 | ss.wcs.wcs@-40C | 23 |
| trim_residual (%) | <= 0.125 | schematic | 0.000 | 0.079 | 0.000 | 0.079 | ss.bcs.bcs@-40C | 0.046 |
| crossover (MHz) | - (settling row) | schematic | 157.3 | 295.7 | 157.3 | 308.6 | ss.wcs.bcs@85C | - |
| crossover (MHz) | - (settling row) | ota_rc | 155.5 | 296.7 | 155.5 | 310.4 | ss.wcs.bcs@85C | - |
<!-- figures: end -->

## Design rows beside the binding rows (spec/spec.tsv, kind "design")

- `cm_pm` >= 50 deg: common-mode loop phase margin (the specification binds only the
  differential loop). 50 deg rather than 55: the CM loop carries no signal
  whose settling is specified, and 50 deg keeps its step overshoot under
  ~20 %; the measured range is in "Measured figures" below.
- `out_cm` <= 30 mV: output common mode error; the residue swing of
  +-0.25 V per side leaves ~0.1 V of headroom to each output device at 30 mV.
- `stage_current` <= 2.94 mA: the MDAC without its comparators, the 3 mA row less the
  comparators' reserved 0.06 mA ("Milestone 1", current budget); same bench as the
  current row (tb_stage_current).
- `ota_current` <= 2.75 mA: the OTA's static share of `stage_current`, less the switches
  and clock buffers (0.15 mA) and the class-AB stage's dynamic excess (0.04 mA); issue 6
  had 2.4 mA with a 0.21 mA reserve for comparators and ~0.4 mA believed to be switching.
- `trim_headroom` >= 16 codes: after calibration at a corner, codes left to the
  nearer end of 0..127. The calibrated code moves by ~5 codes over the corners and
  temperatures, capacitor and device mismatch by sigma ~0.6 code (Monte Carlo gain
  error sigma / step); 16 codes (3.9 % of gain) leave room for both and for the
  ota_rc view's parasitics.
- `trim_residual` <= 0.125 %: |static gain error| at the calibrated code. Set in issue 6 as
  half a step (0.12-0.124 % at 0.24-0.25 %/code) plus 0.005 %; with issue 7's CF the step is
  0.145-0.16 %/code, so the limit is now less than one step (the code is picked from a
  linear fit of 1/G, measured worst 0.08 %); kept, not tightened, as the gate of issue 6.
- `mc_settle` <= 0.49 mV and `mc_offset` <= 30 mV: the worst of the Monte Carlo
  samples (tt/27, the kit's mismatch sections, fixed seeds 1..40 in sign-off, the
  first 8 in CI): settling of the nominal +-0.5 V steps, and the MDAC's output
  offset (its share of the redundancy, "Milestone 1"). The rows are gated at tt/27
  only (bench `tb_mc@tt:27`: the kit supports mismatch only around typical).

## Monte Carlo (mdac/bench/tb_mc.sp, flow/mc_stats.tcl, `make mc`)

One sample per run folder (`$(R)/sim/VIEW/tb_mc-tt-27/s<SEED>`), in both views, `setseed SEED`
then `mc_source`; the inputs and decisions are changed between the four transients
with `alter`, because `alterparam` + `reset` re-reads the deck and draws a new circuit
(measured: a drain current moved from 19.139 to 18.906 uA). The bench reads the drawn threshold
shifts of the two top-plate switches and the area scale of one sampling cap (devices of the MDAC
network, named alike in both views) before and after its transients and fails if they moved. The
same seed gives the same numbers, bit for bit.

A Monte Carlo that draws nothing is refused by two checks of its own (issue 35). The kit draws
mismatch (`agauss` per instance: MOS `delvto` and `factuo`, the cap_cmim area, the rppd sheet
resistance) only in its `*_mismatch` sections; its nominal sections give every instance its nominal
value. tb_mc therefore fails a sample, before any transient, when a drawn parameter it reads sits at
its nominal value (a threshold shift of 0, a cap scale of 1: measured with the nominal sections, and
with the nominal CAP section alone, whose cap scale stays 1), and prints the draws as figures
(`draw_*`). `flow/mc_stats.tcl` then refuses a set of samples that prints no draw, holds a nominal
draw, has two seeds with the same draws, or gives any figure the same value in every sample (sigma
0), and leaves no summary behind, so the gate finds no Monte Carlo figure and fails. Both are tested
on synthetic samples (each side) and by the planted patch `fault-mc-nominal-sections` (suite bench);
the shared case `c-mc-mismatch` plants the same damage in a copy of the project.

`flow/mc_stats.tcl` reads exactly seeds 1..N and fails on a missing or failed sample. In the
ota_rc view each OTA finger is its own instance and draws its own mismatch, so a seed is not the
same circuit in the two views, and a new extraction (another node numbering, another order of the
instances) changes which instance draws which value: the statistics are what compare. The settling
steps' drift limit is 20 uV in the schematic view and 100 uV in the ota_rc one (its settled values
move by up to ~20 uV per 20 ns at tt).

The tables below are written by `make mc-figures` from the Monte Carlo's own statistics and held
against the run by `make mc-figures-check` (issue 37: a table typed in by hand had gone stale after
an extraction change); the sign-off checks the 40-seed table, CI's short form the 6-seed one.

<!-- mc figures: begin -->
The Monte Carlo's statistics (tt/27, trim code 64; offsets output referred, input referred half; worst = the value of largest magnitude), per view (ota_rc: the R+C netlist that `make pex` extracts from this commit's layout; each OTA finger there draws its own mismatch, so a seed is not the same circuit in the two views). `make mc-figures` runs seeds 1..40 and rewrites this block; `make mc-figures-check` (in the sign-off and its short form) holds the table of the run's sample count against the run.

Seeds 1..6:

| figure | schematic mean / sigma / min / max / worst | ota_rc mean / sigma / min / max / worst |
|---|---|---|
| output offset (mV) | 0.47 / 2.46 / -2.34 / 4.17 / 4.17 | 0.69 / 1.88 / -1.38 / 3.11 / 3.11 |
| gain error at code 64 (%) | -0.176 / 0.068 / -0.300 / -0.104 / -0.300 | -0.417 / 0.097 / -0.551 / -0.293 / -0.551 |
| settling, nominal +-0.5 V steps (mV) | 0.014 / 0.007 / 0.004 / 0.023 / 0.023 | 0.427 / 0.045 / 0.364 / 0.494 / 0.494 |
| segment step error (mV) | -1.13 / 0.67 / -2.36 / -0.45 / -2.36 | -3.21 / 0.93 / -4.43 / -2.04 / -4.43 |
| drawn: XSTP threshold shift (mV) | -2.54 / 1.51 / -4.13 / -0.05 / -4.13 | 0.50 / 1.89 / -1.99 / 2.68 / 2.68 |
| drawn: XSTN threshold shift (mV) | -0.29 / 2.09 / -2.90 / 2.60 / -2.90 | -1.10 / 1.26 / -2.51 / 0.76 / -2.51 |
| drawn: XCSP1 capacitance (ppm off nominal) | -333 / 353 / -738 / 128 / -738 | -199 / 236 / -483 / 179 / -483 |

Seeds 1..40:

| figure | schematic mean / sigma / min / max / worst | ota_rc mean / sigma / min / max / worst |
|---|---|---|
| output offset (mV) | -0.07 / 2.52 / -5.56 / 4.94 / -5.56 | 0.09 / 1.64 / -3.40 / 4.31 / 4.31 |
| gain error at code 64 (%) | -0.169 / 0.068 / -0.309 / -0.011 / -0.309 | -0.389 / 0.071 / -0.551 / -0.244 / -0.551 |
| settling, nominal +-0.5 V steps (mV) | 0.016 / 0.008 / 0.004 / 0.037 / 0.037 | 0.431 / 0.037 / 0.332 / 0.505 / 0.505 |
| segment step error (mV) | -1.06 / 0.69 / -2.45 / 0.34 / -2.45 | -3.03 / 0.75 / -4.43 / -1.62 / -4.43 |
| drawn: XSTP threshold shift (mV) | -0.39 / 2.49 / -6.11 / 4.33 / -6.11 | -0.54 / 2.25 / -6.03 / 3.66 / -6.03 |
| drawn: XSTN threshold shift (mV) | 0.46 / 2.30 / -3.59 / 4.86 / 4.86 | -0.10 / 2.22 / -3.96 / 5.29 / 5.29 |
| drawn: XCSP1 capacitance (ppm off nominal) | -63 / 500 / -973 / 1300 / 1300 | -93 / 336 / -824 / 831 / 831 |

<!-- mc figures: end -->

mc_offset (30 mV) holds in both views with a wide margin (worst in the table). mc_settle holds in
the schematic view and misses in the ota_rc one: the nominal steps' settling at tt is already close
to the row without mismatch in that view ("Extraction", "Settling in the ota_rc view"); it stays on
the unmet list there.

## Layout (ota/layout/ota_layout.tcl)

A matched, mirror-symmetric layout drawn by Magic Tcl from the kit's device generators, every size
read from `ota/ota.spice` (a size it cannot draw stops it, naming the device and the value: finger
width off grid or above 10 um for PMOS, a finger count that does not fit its row's pattern, a cap
above 30 um, unequal twins, bias strings of odd length). The script holds no fault switch: the
tests' planted layout faults are patches to a copy of it (tests/faults/, "Planted faults"). The GDS
keeps the top cell's labels only: the kit generators label their leaf cells' terminals (C1/C2 on the
cap_cmim cells, R1/R2 on the rppd cells, on the metal text layers), and an LVS that flattens the
layout (the kit's KLayout deck in its default flat mode) joins those names to the top nets they touch
(`C2|INP`, `C1|R1|R2|x1`), so the pins no longer matched; `ll::write_gds` (flow/layout_lib.tcl)
removes them when the GDS is written. The extraction's rppd head calibration labels each head itself
("Extraction"). The port index of each pin (`port make`) sets the extracted layout's `.subckt` pin
order, which `make lvs` holds against the schematic's ("LVS: two tools").
Floorplan (x = 0 is the mirror axis; P side left, N side right; VDD plane on top, VSS at the bottom):

    top:   INP RST INN pins; switch row g8p [SAB1] vbp2 [SAB2] g8n
    sides: CAB over the RAP/RAN strings, the two Miller units CC1A/CC1B with RZ1 between them,
           Rb and Rs strings, the divider (mirrored on the right)
    core (NWell): CB | PM8: M8P MB6 M8N | CB ;  PM: M0 MB3 MB5 M0 (vbp mirror, shared sources)
           P7 [ntap ring: input pair rows IP1 ABBA.. / IP2 BAAB.., dummy finger at each row end] P7
           CN1/CN2 crossing to the pair's gates
    core (ptap): N6: M6P | M3/M4 mirrored units (not a common centroid), MB7 on the axis | M6N ;  M3B MR M4B ; NB | MB4 | EA
    bottom: channel (vcmr, IBIAS, g3, VDD, cms, OUTP|OUTN, x1|x2); pins OUTP, VSS, OUTN
    all of it inside a closed ptap ring on VSS

- Matching: the input pair is a 2-D common centroid (rows ABBA.../BAAB..., 2-finger units; the
  layout check holds it from the GDS, below) with a dummy finger at each row end, inside its own
  closed ntap guard ring; loads, second stage, M8/MB6
  and the CMFB loads are mirrored pairs with dummies at the row ends. Dummies are off transistors
  sharing their row's end diffusion: gate, source and bulk on the supply, drain on the row-end net
  (the kit's KLayout deck drops a device whose every terminal is on one net, netgen keeps it; both
  LVS tools see these dummies; they are in the schematic's dummy block, which the script checks).
- Channel order: g3 (the first-stage loads' gate, a high-impedance CM node) runs between IBIAS
  and VDD, away from cms and the outputs; cms beside VDD and OUTP|OUTN, not beside vcmr (the CMFB's
  two inputs). The first order (vcmr, VDD, cms, g3, OUTP|OUTN) coupled g3 to cms by 21.6 fF and to
  each output by 13.4 fF and cost the OTA's extracted CM loop half its margin ("Extraction").
- Twin nets (flow/net_caps.tcl on a flat Magic C extraction, limit 5 %): x1/x2 213.9/210.4 fF
  (1.6 %), z1/z2 13.1/12.9 fF (1.6 %), OUTP/OUTN 182.4/181.4 fF (0.5 %), INP/INN 66.1/65.4 fF
  (1.0 %), g8p/g8n 45.3/45.3 fF (0.0 %). The extraction is flattened first (top labels only): the
  hierarchical one it replaced put 1606 fF in all against the flat 1555 fF, and moved 4 % of z1's C
  to other nets when the leaf cells lost their generator labels (same geometry). OUTP/OUTN differ by what lies next to them (M11, the e1 diode, on
  the left only; MB6's vbp2 side faces M8N).
- Supplies: metal5 planes split into straps under 30 um, via3+via4 stacks every 1.2 um on the
  supply straps and via1-via4 stacks on the tap rings; the vbp mirror shares its source strap. The
  R+C extraction shows +0.8 % supply current against the schematic at tt (the previous layout lost
  ~18 % to IR drop on its rails).
- Area 150.3 x 105.7 um = 15 891 um^2, device fill 52 % (each finger (l + 0.38 um) x w, caps at their
  MIM area, rppd bodies); the previous OTA was 271 x 87 um with 19 % fill.
- Layout check (`make layout-check`, flow/layout_check.py, from the GDS through KLayout's API): (a) the
  outer ptap ring (Activ and pSD with Metal1 over it) is one closed ring on VSS and all 362 devices
  lie in its hole; (b) the smallest closed ntap ring around the PMOS fingers gated by INP/INN holds
  the 88 pair fingers and 4 fingers on VDD and nothing else; (c) each of the pair's rows has a
  dummy (gate on VDD) at both ends; (d) the input pair is a common centroid: INP and INN have equal
  finger counts and gate area (44 fingers, 79.2 um^2 each), their gate-area weighted centroids
  coincide in x and in y within 1 % of the finger pitch (0.56 um: 5.6 nm; measured 0.0000 um apart
  in both), and each row is drawn in 2-finger units in the order ABBA.../BAAB... (runs of at most 2
  units, no single unit inside a row; measured ABBAABBA..AB over BAABBAAB..BA, 22 units a row). The
  tolerance: the script draws the pair exact, and the smallest misplacement of whole units (one unit
  exchanged with its neighbour) parts the centroids by 8 pitches / ng, 0.10 um at ng = 44 per
  device, 18 times the tolerance; 1 % still catches it up to ng = 800, and passes a 5 nm grid step.
  The order is held as well as the centroid: a checkerboard ABAB.../BABA... also has its centroids
  together but is not the order drawn (each of its rows has its two centroids a unit apart, undone
  only by the other row). Planted (patches, tests/faults/): `fault-layout-no-dummy` (a row-end
  dummy left out), `fault-layout-no-ring` (the pair's ring left out), `fault-layout-ring-gap` (a 1 um
  gap in the outer ring), and the pair's unit pattern: `fault-layout-pair-aabb` (all M1 units, then
  all M2, in both rows: centroids 12.32 um apart in x, runs of 11 units), `-abab` (the checkerboard:
  centroids together, caught by its single units), `-noswap` (both rows ABBA..AB: 0.102 um apart in
  x), `-shift` (BBAA../AABB..: 10 and 12 units of M1 in the two rows, 1.045 um apart in y) each fail
  it, each in its own term, and each measured difference equals the one computed from the unit
  pattern alone (tests/suite_layout.sh). Not held by the check: the loads M3/M4 (mirrored units
  around MB7 in the floorplan above; the layout script called them a common centroid until issue 36). Measured the same way on the current GDS (fingers of
  gate g3 with drain x1 or x2) their centroids are 0.223 um apart in x (-0.112 and +0.112 um from the
  axis, 19 % of their 1.18 um finger pitch): the units balance by their position numbers from the
  axis (M3: 3 on one side against 1 and 2 on the other), but with MB7 between the halves the unit
  numbered k lies 2.36 k - 0.34 um from the axis, not in proportion to k, and each device has one
  unit on one side and two on the other, so the 0.34 um does not cancel (0.34 / 3 = 0.11 um each);
  the loads are a mirrored pair, not a common centroid within the input pair's tolerance.

## Extraction

`make pex` / the ota_rc view: Magic R and C, flat (flow/extract.sh mode rc, flow/extract.tcl:
extresist, recipes 8), post-processed by flow/rc_fix.tcl and reduced by flow/rc_reduce.tcl:
- Capacitance: extresist puts each net's coupling C to ground on its resistor nodes as well (recipes 8):
  rc_fix sets every net's ground C to its substrate C from a flat C-only extraction of the same cell,
  spread over the net's nodes in extresist's proportions, and takes the coupling C from that netlist;
  with every R shorted each net's C equals the C-only netlist's (tests/suite_pex.sh).
- rppd heads: extresist adds the poly-contact resistance that the rppd model already holds (5.0 ohm
  per head at w = 1 um, 15.0 ohm at w = 0.5 um, measured on each rppd cell extracted alone, from the
  device terminal to a label that the extraction puts on each head, R1 and R2 at the centre of its
  poly contacts, on metal1, where the generator had its own: the layout's leaf cells carry no
  labels, "Layout"; the cap_cmim cells get C1/C2 on their plates likewise); rc_fix
  subtracts it at each rppd terminal and checks, by an ngspice .op with a test current, that every
  rppd's DC resistance between its ends equals the model's within 0.5 ohm (Rz: 850.75 -> 840.75 ohm,
  the model's 840.75).
- cap_cmim: the top-plate-to-substrate double count of IHP-Open-PDK issue 802 is absent in this kit
  version; rc_fix checks each cap cell extracted alone (0.5-0.7 x the C of a bare TopMetal1 plate of
  its size, bound 2x; the double count would give 60-120x) and each top-plate node in the netlist
  (bound 10x) and fails past either bound.
- Deterministic: sorted, renumbered, 5 significant digits; Magic runs with address randomisation off
  in a fixed scratch folder: two extractions of the same GDS are byte-identical.
- Device counts per type against the schematic (MOS fingers, rppd, cap_cmim) and the pin list: a
  difference fails with both counts.
- Reduction for transients (flow/rc_reduce.tcl, RC_RSHORT = 2 ohm): the full network has 13 058 R and
  4 891 C (the VDD/VSS planes 7 700 R, the pair's tail net 2 400 R), and the MDAC's transients on it
  take ~15 min per step. Resistors below 2 ohm are shorted, series chains and dead ends merged (their
  C moved to the neighbours by their potential), device and pin nodes kept: 3 693 R, 1 946 C (2 016 after the fix below). At
  tt/27 against the full network (first layout, before the channel reorder): PM 68.33 vs 68.40 deg,
  crossover 202.3 vs 202.8 MHz, current 2.536 vs 2.548 mA, gain 52.01 vs 51.97 dB, CM PM 53.9 vs
  52.6 deg; the +0.75 V step settles to 0.50 mV against 0.56 mV (0.5 ohm instead of 2 gave 0.63 mV:
  the figure is sensitive to the R kept in the Miller loop's routes, below). A pin merged into a
  device terminal by a short keeps the pin's name (a test case; with RSHORT = 1000 ohm the pins had
  been renamed and floated), and two pins joined by a short stop the reduction.
- Reduction bug found and fixed in issue 7: a node removed in the same pass as a capacitor partner
  kept the capacitors moved onto it in that pass, so they were left on a node with no resistor or
  device, floating: on the OTA 10 named nodes (e1, e2, et, g8p, nb, vbp2, ...; vbp2 alone 27 fF of
  coupling to g8p, g8n and RST, in series through the floating node). A node is now removed only
  when none of its capacitor partners changed in the pass (tests/cases/pex/reduce_cap.spice), a
  check fails the reduction when it leaves a node held only by capacitors (the old rule, planted
  as tests/faults/fault-pex-reduce-nopartner.patch, is caught), and integer resistances weigh the moved C as reals (an
  integer division made them 0 in the test case). The reduced OTA now has 3 693 R and 2 016 C.
- Floating nodes Magic writes itself (in the C-only netlist too, so the twin-net C includes them):
  each rppd body (54 nodes, 5.4 fF to substrate for a 0.5 x 57.6 um unit, the body C the rppd model
  already holds through its ca/cp, plus 0.01-1 fF to its neighbours) and one metal5 island of the
  VSS plane at the block's left edge (x -75.1, y -96.8 um: 1.75 fF to OUTP, 1.58 fF to VSS), cut
  off between a cap's hole and the plane's edge (not traced further): 350 fF in all, kept (they load nothing; benches run with rshunt = 1e12) and allowed by
  the check. The island is a layout defect to remove with the plane's next change.
- What R adds (tt/27, full R+C against the schematic): the differential loop loses 2 deg of PM
  (68.4 vs 70.7; by the probe of that time, which shorted the output route: with issue 34's break at
  the output pins the reduced netlist gives 67.25 vs 70.73 deg, "Loop probe") and 3 % of crossover; the supply current +0.8 %; per net the R from the pin to the
  farthest node is 73 ohm on x1/x2, 55 ohm on OUTP/OUTN, ~60 ohm on INP/INN (the summing nodes), the
  tail net's 2 400 resistors degenerate the pair slightly. The common-mode loop lost most in the
  first layout (PM 90 -> 53 deg at tt, 38.7 deg at ss.bcs.wcs/-40): a routing coupling, next.

### The common-mode loop in the ota_rc view (found and fixed in issue 7)
The first R+C view put the CMFB loop at 38.7-45.5 deg at the cold corners (schematic 84-95 deg),
with the same crossover (~7-8 MHz, 10 dB of loop gain): extra phase, not less gain. What-ifs on the
extracted netlist (tb_loop at ss.bcs.wcs/-40, coupling capacitors removed one group at a time)
found it: g3, the first-stage loads' CM gate (a high-impedance node: 4 x 29 kOhm of RB per side,
CB 0.2 pF to x), coupled to cms by 21.6 fF and to OUTP/OUTN by 13.4 fF each, from channel C3 where
its track ran between the cms and the OUTP|OUTN tracks over ~140 um. Output CM up -> g3 up ->
M3/M4 sink more -> x CM down -> M6 sinks less -> output CM up: a positive inner loop. Without those
capacitors the margin is 80.4 deg (the cms part alone: 60.1, the outputs' alone: 65.4). An RC
low-pass on MB7's gate (the g3 -> vbp2 -> M8 path) had given 51-63 deg in an earlier what-if; the
coupling was the cause. Fix: channel C3 reordered (vcmr, IBIAS, g3, VDD, cms, OUTP|OUTN, x1|x2;
"Layout"): g3 to cms 2.3 fF, to each output 5.4 fF (the rest: the CB and CS lanes side by side),
cms to vcmr 0.7 fF (an order with vcmr beside cms gave 24 fF). CM margin in the R+C view now
70.9 deg (ss.bcs.wcs/-40) to 84.0 deg, and the settled values' drift after the largest steps fell
in tb_settle from up to 125 uV to up to 51 uV per 20 ns (ff/85; 20.5 uV at tt), in tb_trim from
up to 74 uV to up to 29 uV.

### Settling in the ota_rc view (open: on the unmet list)
- The OTA's own rows and the MDAC's noise, gain, trim and current hold in the R+C view at every
  gated corner (figures blocks above). Settling does not: it misses at 7 of the 16 gated corners, 0.56 mV
  (ss.wcs.bcs/85) to 1.99 mV (ss/-40); tt 0.59 mV; ff.wcs.wcs/-40 (gated since issue 34) 1.35 mV;
  it passes at ff/27, ff/85 and ff/-40 (0.23-0.27 mV),
  ss.bcs.bcs/85 (0.30), ss.bcs.bcs/-40 (0.37) and fs.bcs.wcs/-40 (0.42). The worst step is the
  -0.75 V residue in the inner segment (outputs at 0.6 -/+ 0.375 V). The schematic passes every
  corner (worst 0.41 mV at ss/-40). tb_settle and tb_trim run with DRIFT=1000 in this view, the
  Monte Carlo with 100 uV.
- Not the CM loop: with an ideal CMFB added in the bench (20 mS per side on the output CM), the
  -0.75 V step at tt stays at 0.63 mV and at ss/-40 goes from 0.88 to 0.80 mV.
- The signal routes' resistance in the Miller loop: with the R of x1/x2, z1/z2 and OUTP/OUTN
  shorted (C kept) the -0.75 V step at ss/-40 settles to 0.10 mV (schematic 0.085); x alone gives
  0.42, OUTP/OUTN alone 0.56, z alone 0.64 (from 0.88). The effective R from Rz's x end to the M6
  gates is 80 ohm, from the M6/M8 drains to the Cc plates 56-67 ohm, along z 30 ohm: ~170 ohm in
  series with Rz (840 ohm), on routes that run from the strips down to channel C3 and back up.
- Rz alone cannot trade it back: drawn Rz at 0.6-0.85 um (~520-710 ohm) settles the cold corners
  (ss/-40 0.42-0.53 mV) but the hot slow ones ring out (ss.bcs.bcs/85 0.75-2.2 mV); CAB 42 um
  with Rz 0.85 um gave 0.26-0.58 mV over tt, ss/-40, ss.bcs.bcs/85 and ss.wcs.bcs/85, still a miss
  at ss/-40; a triode NMOS as Rz (4.4/0.5 um, gate on VDD: ~640 ohm at tt, tracking 1/gm) missed at 13 of
  the 14 corner-view pairs tried (up to 14 mV). The schematic's
  own margin at the hot slow corners is thin in time: at ss.bcs.bcs/85 the post-slew overshoot is
  37 mV at 4 ns and 1.4 mV at 7 ns, 0.34 mV at 8 ns; the ring decays by ~4x per ns, so a 0.5 ns
  slower slew doubles the error.
- The route R is not the whole story: with it shorted (parasitic C kept) the cold and typical
  corners settle (ss/-40 0.10, tt 0.07-0.13 mV) but the hot slow ones ring out (ss.bcs.bcs/85 2.9,
  ss/85 1.8, ss.wcs.bcs/85 1.8 mV); removing also the C on x, OUTP and z leaves 1.1 mV at
  ss.bcs.bcs/85 (schematic 0.37). In the R+C view the route R happens to add the lead the hot
  corners need and costs the cold ones theirs: the settling at 8 ns has too little margin in time
  for the many small differences between the views.
- Next step (a later issue): more settling margin in time, not a re-tuned Rz: a floorplan with the
  Miller caps, Rz and CAB beside the second stage (today in the side strips: x and OUTP carry
  ~200 and ~180 fF and 55-80 ohm of routing each), and an OTA that ends its slew earlier or
  overshoots less at the hot slow corners (tail current, output stage headroom: the low output
  sits at 0.18-0.19 V during the -0.75 V step's overshoot).

## Planted faults (tests/faults/, tests/run.sh, tests/suite_*.sh)

Each planted fault is a patch, `tests/faults/fault-<check>-<what>.patch`, whose first lines say that it
is a deliberate test bug, what it breaks and which check must catch it. The product holds no fault
switch, variable or mode. A test copies the project's sources (`tests/faults/lib.sh`), applies the
patch there with `patch -p1` (no fuzz: a patch that no longer applies fails the test) and runs make or
the tool in the copy. A fault counts as caught only on a measured figure past its limit, or on the
check's own mismatch or violation report: a bench, deck or tool that gives no figure or report fails
the fault test (a crash proves nothing about the gate).

- `fault-pm-second-stage-half` (M6, M7 and M8 of both sides at half their total width, same finger
  count): the phase-margin gate (>= 55 deg) must fail on a measured margin, and every corner of the
  test runner's short form (tt/27, ss.bcs.bcs/85, ff/85) must give one; tests/run.sh section 7
  names the corners and figures where it fails.
- `fault-settling-cc-deleted` (the four Miller units XCC1A/B, XCC2A/B, in the MDAC): the settling
  gate fails on the measured figure of the nominal +-0.5 V steps at tt/27, ss/85 and ff/-40 while the
  intact MDAC passes the same check with a figure at each (section 7b; DRIFT=1000 so that the gate
  judges the figure).
- `fault-settle-half-load`, `fault-settle-p1-edge`, `fault-settle-least-step` (tb_settle with half the
  stage-2 load, its 8 ns point after P1's falling edge, the least step read for the largest): the
  settling cross-check pairs against xc_settle fail on measured figures at tt/27 (suite xcheck part F,
  "Cross-checks"). `fault-settle-min-step`, `-9ns`, `-static-signed`, `fault-xcsettle-least-step`,
  `-9ns`, `-static-signed`: the stand-in MDAC's closed forms catch them (suite bench).
- `fault-drc-m3e-space` widens e2's channel wire to 0.465 um at 0.235 um from e1 (M3.e 0.24 um):
  both DRC decks report M3.e (section 8).
- `fault-lvs-open-x1` (the x1 metal4 trunk cut), `fault-lvs-swap-inputs` / `-outputs` (two pins'
  labels swapped), `fault-lvs-short-x1-tail`: both LVS tools mismatch (section 9, tests/suite_lvs.sh).
  `fault-lvs-flat-generator-labels` (the leaf cells keep the generators' labels): the kit deck fails
  in flat mode alone, and that fails `make lvs`. `fault-lvs-layout-pin-order` (INN before INP in the
  layout's port order): the pin-order check fails it.
- `fault-layout-no-dummy`, `fault-layout-no-ring`, `fault-layout-ring-gap`: the layout check fails,
  each with its own message (tests/suite_layout.sh). `fault-layout-pair-aabb`, `-abab`, `-noswap`,
  `-shift` (the input pair's unit pattern): the layout check's common-centroid term (d) fails: on the
  centroid in x and the alternation (aabb), the alternation alone (abab), the centroid in x alone
  (noswap), the centroid in y alone (shift) ("Layout").
- `fault-mc-nominal-sections` (tb_mc loads the kit's nominal sections, not the `*_mismatch` ones):
  tb_mc refuses every seed (no mismatch drawn), suite bench ("Monte Carlo").
- `fault-pex-reduce-nopartner`: the reduction's check for nodes held only by capacitors stops it
  (tests/suite_pex.sh). `fault-flowcell-open` / `-narrow`: the flow test cell's LVS and DRC fail.
- The layout script refuses a size it cannot draw (naming the device and the value); the extraction
  refuses a GDS without the cell and fails with both counts on a device count that differs from the
  schematic (tests/suite_pex.sh).

## LVS: two tools

`make lvs` runs both and fails if either fails; both match on the OTA.

- KLayout (`flow/lvs.sh`): the kit's deck (run_lvs.py) against the M/C/R
  reference from `flow/spice2cdl.tcl`, run twice: in the deck's default
  flat mode (what an integrator's flat run of the block does) and in deep
  mode; both must match. In flat mode the generators' labels inside the
  leaf cells used to join the top nets' names and failed the OTA ("Layout":
  the GDS now keeps the top labels only; a planted patch that keeps them
  fails flat mode alone, and `make lvs` with it). run_lvs.py exits 0 on a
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
- Pin order: neither tool compares it (both match pins by name), and every
  user of the OTA (the benches, `mdac/mdac.spice`) connects by position. So
  `flow/lvs_netgen_check.tcl` also holds the layout's `.subckt` pin list
  (Magic's extraction writes the ports in the order of their `port make`
  index) against the schematic's `.subckt` line, position by position, and
  prints both orders on a difference. INP/INN or OUTP/OUTN swapped in the
  schematic's `.subckt` line alone (device lines unchanged), or INN before
  INP in the layout's port order, fail `make lvs` (tests/suite_lvs.sh).
- Measured (tests/suite_lvs.sh): pin swaps in and out, a 0.2 um short, a
  cut net, a finger short, W, L, cap and rppd +2 %: both tools fail; the
  generators' labels kept: KLayout's flat mode alone; the pin order
  swapped (layout or schematic): the pin-order check alone.
  Inside netgen's 1 % (W +0.5 %, +0.01 %, cap area +1.0 %, one chain unit
  +2.1 %): KLayout alone fails them. Finger short at equal W: netgen's
  finger count alone. An equivalent rewrite (the tail device as two
  parallel halves) passes both.
- Compared by neither tool alone: the `.subckt` pin order (recipes 7); the
  wrapper's pin-order check above covers it.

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
OTA's output pins: `flow/probe_split.tcl` puts each output's own node on a new
pin (DP/DN) inside the break, with everything on it as the netlist has it (the
second-stage drains, the Miller caps and, in the R+C netlist, the output route:
its resistors and parasitic C), and moves the other devices on the output net,
the CMFB's sense resistor and cap, to the pin outside the break, where CF and CL
hang. It works on the schematic and on the extracted netlist alike (by device
model and size, not by instance name). Every loop of the OTA through the MDAC
network or the CMFB passes that point: antisymmetric injection gives the
differential loop gain, symmetric injection the whole common-mode loop (CMFB
plus the common-mode path through CF and the input pair). T = (Tv*Ti - 1)/(Tv + Ti + 2) with
Tv = -v(A)/v(B), Ti = -i(A->B)/i(into B); the DC point is untouched.
`tests/` checks the formula against a circuit whose loop gain is known in
closed form.

Issue 34: until then the probe moved the drains and Miller caps themselves onto
the new pin. On the schematic that is the same netlist (one node per net); on the
R+C netlist the drains and Cc plates sit on the output route's sub-nodes, and
moving them onto one pin left the route (up to 55 ohm from the pin, the load's
side) hanging off the outer pin: the bench measured a circuit without the route
between the drains, the Miller caps and the load. Its margins were off by -0.5
to +4.4 deg in the ota_rc view (63.56 deg at fs.bcs.wcs/-40 where the circuit
has 60.47; 65.24 at ss/-40 against 61.80; 64.62 at ff.wcs.wcs/-40 against 60.20,
the sweep's bound now; hot corners read up to 0.5 deg low),
and the second method (double injection at the OTA's input pins, `xc_loop`)
read the crossover 2.3-5.5 % higher (16 gated corners). Found by what-ifs at fs.bcs.wcs/-40 on the
reduced netlist: with the OUTP/OUTN route's R shorted in the netlist both
methods read 63.48 and 63.60 deg; with the break at the output pin and the route
kept, Tian reads 60.47 deg and the input break 60.61. The sense devices lose
their route R (up to 55 ohm against their ~15 kOhm and ~200 fF), which the
cross-check bounds: the two methods now agree within 0.0007 dB, 0.26 % and
0.18 deg at every gated corner (Cross-checks). In the schematic view the figures
are unchanged. `tests/suite_pex.sh` holds the probe on the R+C netlist to "every
R, drain and Miller cap on its node", and the old probe is a planted fault
(tests/faults/fault-probe-route-shorted.patch) that it and `make xcheck` catch.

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
fail). Re-measured at the seven tt/ss/ff corners (before -> after the fix; ota_rc by
the probe of that time, which issue 34 replaced):
differential phase margin 67.4-72.2 -> 68.5-72.4 deg schematic, 62.5-66.6 ->
63.6-66.8 deg ota_rc; crossover 182-311 -> 182-313 MHz schematic, 164-274
-> 164-276 MHz ota_rc; common-mode margin 69.6-81.5 -> 73.3-81.9 deg
schematic, 58.5-72.7 -> 63.4-73.3 deg ota_rc (ff moved most: its inputs
sat 0.17-0.25 V high). The ranges over all gated corners are in "Measured
figures" above.

## Cross-checks (`make xcheck`, spec/xcheck.tsv, tests/suite_xcheck.sh)

Each figure of the sign-off benches is held against a second bench that
measures it another way, at tt/27, ff/85 (bounds gain, current and out_cm) and
ss.bcs.bcs/85 (bounds the differential margin in the schematic), schematic and ota_rc (the
MDAC's rows: schematic; its kT/C and stage current: both views; its settling
also ota_rc at tt/27, in the full sign-off);
`flow/xcheck.tcl` compares each pair with the tolerance of its row in
spec/xcheck.tsv (which also says why), and fails on a missing, NaN or Inf
figure. Every tolerance fails a factor of 2 and a swapped sign (the suite
plants both, in A and in B, plus each side of an abs and a rel row at and 1 %
past its tolerance).

| figure | method A | method B | tolerance | measured |B - A| |
|---|---|---|---|---|
| DC gain | tb_gain: AC at 1 Hz | xc_gain_dc: slope of a +-200 uV DC sweep at zero input (signed: a negative slope fails) | 0.1 dB | < 0.001 dB |
| supply current, with the reference | tb_current: current out of the sources | xc_current: sum of every VDD terminal's current through 0 V sense sources (`flow/xcheck_net.tcl sense`) plus the IBIAS current | 0.1 % | < 1e-5 |
| output CM and its error | tb_gain: .op | xc_outcm_tran: end of a 12 us power-up transient (must have settled to 50 uV; 3 us until issue 7, too short for the class-AB load's bias, ~1 us per e-fold) | 0.5 mV | < 0.1 mV |
| differential loop gain, crossover, PM | tb_loop: Tian at the OTA's output pins (the route inside the break, the CM sense outside: `flow/probe_split.tcl`) | xc_loop: double injection at the OTA inputs (plain netlist) | 0.2 dB, 2 %, 0.5 deg (both views) | < 0.0001 dB, <= 0.026 %, <= 0.011 deg schematic; <= 0.0007 dB, <= 0.26 %, 0.12-0.18 deg ota_rc (16 gated corners) |
| CM loop gain, crossover, PM | tb_loop: Tian at the output pins, symmetric | xc_loop: (1+Ta)(1+Tb) - 1, Ta at the M7 gates (`xcheck_net.tcl gate`), Tb (CM path through CF and the input pair, -20 dB, positive feedback) at the inputs with the M7 gates at AC ground | 0.1 dB; 2 %, 0.75 deg schematic; 7 %, 3 deg ota_rc | < 0.0001 dB, 0.5-1.2 %, 0.02-0.25 deg schematic; 0.031-0.039 dB, 3.8-5.2 %, 1.7-2.4 deg ota_rc (B lower) |
| MDAC settling error: the gated figure (largest step), the two inner +-0.75 V steps that bound it, the +0.5 V step at Vin 0; static error: the largest and the +0.5 V step's (signed) | tb_settle | xc_settle: its own deck on the MDAC netlist, sharing no line with tb_settle.sp (below) | 5 %, 5 %, 10 %; 1 %, 1 % (schematic; ota_rc at tt/27 in the full sign-off) | <= 1.7 %, <= 1.7 %, <= 2.6 %; <= 0.21 %, <= 0.06 % |
| MDAC hold noise (input referred) as .noise gives it, stage gain | tb_noise: .noise of the MDAC in hold, output density integrated (`noise_hold_dotnoise_uv`; the gated figure weights the leakage's shot noise for the reset, checked inside tb_noise against the shot noise of the measured DC leakage) | xc_noise: the same OTA in a plain cap_cmim network, each switch a resistor of its op gds | 10 %, 0.5 % | see `make xcheck` |
| MDAC static gain at code 64 | tb_trim: transient slope of the settled residue after 100 ns of sampling | xc_gain: AC in hold, (CS/CF_eff)/(1 + 1/(A0 beta)) with A0 and beta measured, caps from the model formula | 0.2 % (the finite-gain term is 0.7-1.2 %, a factor 2 moves G by >= 0.36 %) | 0.02-0.03 % (0.09 % at ss/-40) |
| MDAC sampled noise, kT/C (input referred) | tb_noise: sqrt(2 k T Ct)/CS, Ct and CS by AC admittance in the sampling state | xc_ktc: the charge the top-plate switches deliver (their current's .noise density over (2 pi f)^2, integrated 1 MHz-1 THz; each switch's VCMI terminal on its own pin, `xcheck_net.tcl chan`) over CS from the cap models | 16 % (half the power in A: +50 %, double: -22 %) | B +5.9 to +10.6 %, both views (below) |
| MDAC total noise (the gated figure) | tb_noise: hold (leakage at its reset value) and kT/C summed in power | xc_noise's hold part (its leakage taken out by the closed form of its DC current's shot noise, 2 pi^2 K^2 T at reset) and xc_ktc, summed by `flow/xc_rss.tcl`; schematic (xc_noise reads the OTA's device names) | 8 % (half the kT/C power in A: +13 to +15 %) | B +4.2 to +4.6 % |
| stage-1 current, with the reference and without | tb_stage_current: average of the supply source's current over the fourth period, plus the reference source's | xc_stage_current: the same period's charge integrated from the sum of every VDD terminal's branch current through the hierarchy (`xcheck_net.tcl sensetree`), plus the current in series with IBIAS, own transient | 0.25 % (the 50 uA reference is 1.7-1.9 %) | <= 0.05 %, both views |

Issue 27: the measured pairs (B - A, A and B), per corner:

| corner | view | kT/C A / B (uV) | total A / B (uV) | stage current A / B (mA) |
|---|---|---|---|---|
| tt/27 | schematic | 65.75 / 71.72 (+9.1 %) | 119.57 / 124.53 (+4.2 %) | 2.7417 / 2.7403 (-0.05 %) |
| ff/85 | schematic | 77.64 / 82.44 (+6.2 %) | 133.60 / 139.72 (+4.6 %) | 2.9229 / 2.9243 (+0.05 %) |
| ss.bcs.bcs/85 | schematic | 75.03 / 82.96 (+10.6 %) | 135.62 / 141.34 (+4.2 %) | 2.6234 / 2.6239 (+0.02 %) |
| tt/27 | ota_rc | 66.81 / 72.63 (+8.7 %) | - | 2.7538 / 2.7535 (-0.01 %) |
| ff/85 | ota_rc | 78.95 / 83.61 (+5.9 %) | - | 2.9296 / 2.9308 (+0.04 %) |
| ss.bcs.bcs/85 | ota_rc | 76.42 / 84.14 (+10.1 %) | - | 2.6331 / 2.6335 (+0.01 %) |

With the kT/C taken single-ended (half its power) the kT/C pairs read B - A = +50 to +56 % and the
total pairs +13 to +15 %; with the stage current's 50 uA reference left out the current pairs read
+1.8 to +2.0 %: `make xcheck` fails both (tests/faults/fault-noise-ktc-single-ended.patch,
fault-current-no-reference.patch; suite xcheck part D).
Why the sampled charge reads 6-11 % above the formula (both are kept; the gated figure is A): the
charge is what the kit's models give, the formula assumes each switch's channel noise is 4kT gds. The
kit's PMOS model scales its channel thermal noise by fnto = 1.85: one transmission gate (the input
gate's size) at 0.6 V on 5.6 pF leaves 1.44 kT C, its PMOS 1.89 x 4kT gds at vds = 0, its NMOS 1.03 x;
one NMOS top-plate switch alone leaves 1.04 kT C. The input gates and CF's reset gate carry ~1/3 of
the sampled charge (the top-plate switches 2/3). The rest is the island's capacitance below 100 MHz,
where Ct is taken: 5.87 pF at 1 MHz against 5.59 pF at 100 MHz (tt). By the second method the total
reaches 141.3 uV at ss.bcs.bcs/85 and 139.7 uV at ff/85 in the schematic view (A: 135.6 and 133.6),
at or over the noise row's 140 uV; ota_rc's A is ~3 uV higher still. The row's measurement is
"Milestone 1"'s (.noise plus kT/C from Ct); whether the switches' model excess belongs in it is open.
The benches' own reductions and time points (tb_settle's largest step error, its 8 ns point, the largest
|static error| and drift; xc_settle's the same; tb_trim's headroom to the nearer end and the code closer
to gain 2; tb_mc's larger step error and its 8 ns point; mc_stats' largest |x|) are held by tests on a
stand-in MDAC whose residue is known in closed form (tests/cases/bench/mdac_standin.spice, suite bench),
unequal inputs in both orders, each with a planted fault in tests/faults/ that the cases must catch.

Issue 34: the settling pairs' second method. Until issue 34 method B was tb_settle itself at a tighter
reltol and time step: it checked the integration, not the bench. With half the stage-2 load in
tb_settle.sp (the shared case c-settle-load) the gated figure fell from 0.0472 to 0.0196 mV at tt/27
and every pair still passed, since both sides ran the damaged deck; the stand-in tests of the
reductions drive the outputs ideally and never see the load either. Method B is now
`mdac/bench/xc_settle.sp`: the same figure (the definition of "Milestone 1": the previous cycle holds
the opposite residue, then the step; error = |V(8 ns after the P2 edge) - settled|, static = settled -
ideal) measured by a deck that shares nothing with tb_settle.sp but the MDAC netlist:
- its own stimulus: per step one transient from the operating point in the sampling state, clocks and
  data as piecewise-linear vectors set by its control script (period 20 ns, P1E 10.5 ns, P1 0.2 ns
  longer, 1 ns gap, P2 8 ns, 0.5 ns gap, 50 ps edges; the hold edge at 31.5 ns, tb_settle's at 31 ns);
  the input changes in the middle of the opposite cycle's hold and the decisions in the 1 ns gap before
  the step's hold edge, where a sub-ADC's would (tb_settle changes both in the 0.5 ns gap before the
  sampling phase);
- its own stage-2 load: 4 cap_cmim 13.49 um square per side, 1.5 fF/um^2 x 13.49^2 + 0.04 fF/um x
  4 x 13.49 = 0.2751 pF each, 1.1005 pF per side at cap_typ (tb_settle: one 27.08 um cap, 1.1043 pF);
  the cap corner scales both;
- its own time point: the start of the step's P2 ramp, found on the P2 waveform it drives (10 % and 90 %
  crossings extrapolated to the ramp's start; an edge more than 1 ps from where its stimulus put it is
  an error), the residue read where time - edge = 8 ns;
- its own settled value: the mean over 55-65 ns after the edge; drift = its move from the mean over
  35-45 ns (limit 20 uV, 1000 uV in ota_rc as tb_settle's);
- its own reduction: vecmax over vectors of the per-step figures, the eight steps of tb_settle's list in
  another order (its first step is tb_settle's last, its last tb_settle's first).
It fails when the transient stops early, the edge is not found where it belongs, or a settled value
drifts. Its integration: reltol 1e-4 and a 50 ps maximum step, within 1.2 % of reltol 1e-5 and 10 ps at
tt/27 per step (the figure 0.05 %, 149 s against 523 s); a 100 ps step would halve the time (73 s) but
moved the +-0.5 V steps at Vin 0 by 4 %.

Measured, schematic view (A = tb_settle, B = xc_settle; B - A relative to A; the static errors signed):

| corner | largest step A / B (mV) | +0.75 V inner A / B | -0.75 V inner A / B | +0.5 V at Vin 0 A / B | largest static A / B (mV) | +0.5 V static A / B |
|---|---|---|---|---|---|---|
| tt/27 | 0.0472 / 0.04678 (-0.9 %) | 0.0472 / 0.04678 (-0.9 %) | 0.0471 / 0.04662 (-1.0 %) | 0.0102 / 0.01004 (-1.6 %) | 1.082 / 1.0823 (+0.02 %) | -0.4629 / -0.4630 |
| ff/85 | 0.1217 / 0.1220 (+0.2 %) | 0.1217 / 0.1220 (+0.2 %) | 0.1211 / 0.1214 (+0.25 %) | 0.0695 / 0.06913 (-0.5 %) | 3.6391 / 3.6394 (+0.01 %) | -1.9619 / -1.9621 |
| ss.bcs.bcs/85 | 0.3692 / 0.3628 (-1.7 %) | 0.3674 / 0.3619 (-1.5 %) | 0.3692 / 0.3628 (-1.7 %) | 0.0377 / 0.03870 (+2.6 %) | 2.6576 / 2.6522 (-0.2 %) | -1.4488 / -1.4480 |
| tt/27, ota_rc | 0.5871 / 0.5898 (+0.5 %) | 0.4851 / 0.4884 (+0.7 %) | 0.5871 / 0.5898 (+0.5 %) | 0.3629 / 0.3634 (+0.1 %) | 3.0624 / 3.0628 (+0.01 %) | -1.8482 / -1.8484 |

Every other step agrees as well (schematic: within 1.6 % at tt/27 and 0.6 % at ff/85; at ss.bcs.bcs/85
the outer +-0.75 V steps, whose errors are small there (0.022-0.024 mV), read 6.6 and 8.2 % lower in B, the other
steps within 2.7 %). B's load is 0.35 % smaller than A's: tb_settle with xc_settle's load reads 0.0467,
0.0465 and 0.0100 mV for the two inner steps and the +0.5 V step at tt/27, within 0.4 % of xc_settle.
What the pairs catch (planted in tb_settle, tests/faults/, suite xcheck part F at tt/27; the other
corners run by hand):

| fault in tb_settle | largest step A (mV) and the pairs' verdict |
|---|---|
| half the stage-2 load (19.15 um caps, ~0.55 pF per side) | tt/27 0.0196 (B/A - 1 = +139 %), ff/85 0.0993 (+23 %), ss.bcs.bcs/85 0.0839 (+332 %): the figure and both inner steps fail at all three, the +0.5 V step too (+672 %, +117 %, -28 %) |
| the 8 ns point after P1's falling edge (38.2 ns instead of 39 ns) | tt/27 0.0711 (-34 %); the inner steps 0.0602 (-22 %), the +0.5 V step 0.0366 (-73 %): all fail |
| the least step read for the largest | tt/27 0.0101 (+363 %): the figure's pair fails; the per-step pairs pass (the steps are right) |

The least step would read 43 % (ff/85) to 94 % (ss.bcs.bcs/85) under the largest at the three corners,
so a min read for max fails the 5 % pair at each; a factor 2 or a swapped sign of a static error fails
its 1 % pair. The static pairs do not see the load (half the load moves them by <= 0.5 %).
What the definition leaves open, found on the way: the figure depends on the cycle before the opposite
cycle. Run as one sequence at tt/27 (each step's opposite cycle following another step's 66 ns hold
instead of the operating point), the +0.5 V step at Vin 0 read 21 % higher than tb_settle's and the two
inner 0.75 V steps 1.5 and 2.6 % lower. And changing the input and the decisions 0.25 ns after P2's
falling edge at the pin (before the buffered P2 inside has fallen: 50 % at 0.19 ns, 10 % at 0.31 ns)
moved the +0.5 V step at Vin 1 V by 6 % and its static error by 13 uV. Both benches start each step
from the operating point and change their data while the switches they drive are open.
Cost (one core, wall time from the run folder's wall_s.txt): tb_settle 122-159 s, xc_settle 133-152 s per
corner in the schematic view (the rerun of tb_settle it replaces took 201 s at tt/27 for three steps);
in the ota_rc view 568 s and 536 s at tt/27. So xc_settle runs at the three cross-check corners in the
schematic view in `make xcheck` (CI's too), and in the ota_rc view at tt/27 only in the full sign-off
(`make xcheck-rc`): in the test run it would add ~9 CPU-min to a budget of 60 minutes on 2 cores, and
the test runner's tb_settle runs four other steps in that view (EXT_STEPS_SHORT), so no pair would line up.

Issue 34: the loop pairs in both views. Until then xc_loop ran in the schematic view only, and its
input break read the ota_rc view's margin up to 3.3 deg below the gated figure (63.56 against 60.61 deg
at fs.bcs.wcs/-40, 65.24 against 61.95 at ss/-40): the probe then shorted the output route ("Loop
probe"). With the break at the output pins the differential pairs agree in both views, and
`make xcheck` holds them in ota_rc as in the schematic (same tolerances: 0.2 dB, 2 %, 0.5 deg).
xc_loop's CM part also measures a CM loop on the reduced R+C netlist now (issue 7 found none there,
before the reduction's floating-capacitor fix and before `xcheck_net.tcl gate` put the e2 pin on the
node the moved gates sat on; which of the two changed it was not traced), so the CM pairs run in ota_rc too,
with their own tolerances (7 % and 3 deg, below). Per gated corner (one run of each bench at the 16
corners of spec/corners.tsv, ota_rc; A = tb_loop, the gated figure; B = xc_loop; the lower PM in bold):

| corner | dm PM A / B (deg) | A by the old probe | crossover A / B (MHz) | CM PM A / B (deg) |
|---|---|---|---|---|
| tt/27 | **67.25** / 67.41 | 68.32 | 211.3 / 211.5 | 76.69 / **74.59** |
| ss/27 | **66.89** / 67.06 | 68.40 | 201.1 / 201.4 | 77.98 / **75.86** |
| ff/27 | **67.13** / 67.30 | 67.77 | 222.4 / 222.7 | 74.55 / **72.48** |
| ss/-40 | **61.80** / 61.95 | 65.24 | 261.9 / 262.5 | 75.62 / **73.48** |
| ss/85 | **68.02** / 68.19 | 68.35 | 165.8 / 165.9 | 81.23 / **79.10** |
| ff/-40 | **64.46** / 64.63 | 66.91 | 286.3 / 286.8 | 71.48 / **69.30** |
| ff/85 | **67.00** / 67.16 | 66.79 | 185.3 / 185.4 | 78.84 / **76.86** |
| ss.bcs.bcs/85 | **64.77** / 64.92 | 64.26 | 170.8 / 170.8 | 75.65 / **73.71** |
| ss.bcs.bcs/-40 | **63.85** / 64.03 | 65.30 | 255.8 / 256.2 | 68.85 / **66.89** |
| ss.wcs.bcs/85 | **67.70** / 67.87 | 67.22 | 155.5 / 155.6 | 82.84 / **81.13** |
| fs.bcs.wcs/-40 | **60.47** / 60.61 | 63.56 | 296.2 / 296.7 | 68.88 / **66.52** |
| ss.bcs.wcs/-40 | **61.33** / 61.49 | 63.88 | 276.1 / 276.6 | 68.13 / **65.81** |
| ss.typ.bcs/85 | **66.28** / 66.45 | 65.80 | 162.8 / 162.8 | 79.47 / **77.64** |
| ss.bcs.wcs/85 | **65.36** / 65.52 | 65.45 | 179.9 / 180.0 | 73.65 / **71.29** |
| ff.wcs.bcs/85 | **69.84** / 70.02 | 69.79 | 170.3 / 170.4 | 84.19 / **82.47** |
| ff.wcs.wcs/-40 | **60.20** / 60.32 | 64.62 | 296.7 / 297.5 | 77.56 / **75.30** |

The differential margin the gate judges (A) is the lower of the two methods at every gated corner,
by 0.12-0.18 deg; lowest 60.20 deg at ff.wcs.wcs/-40 (row 55), the bound of the corner sweep in
this view since the probe's fix (it was fs.bcs.wcs/-40; ff.wcs.wcs/-40 is gated since issue 34,
spec/corners.tsv; sweep range 60.20-69.84 deg). In the schematic view the two agree
within 0.011 deg (A again the lower or equal). The CM margin reads 1.7-2.4 deg lower by the second
method in ota_rc (0.02-0.25 deg in the schematic): the gated figure there is A, the higher; both
stay 15 deg or more above the cm_pm row (50 deg; lowest B 65.81 deg at ss.bcs.wcs/-40). Issue 6
traced that difference to route couplings from OUTP/OUTN to vbp (21 fF each), g3 and tail, which
close CM loops that neither of the two breaks cuts alone, so Bode's factorisation and the single
break count them differently (removing the vbp couplings alone took 0.5 deg of the then 1.7 deg);
not re-traced with the new probe. The pair's tolerances (7 % crossover, 3 deg) cover it and still
fail a factor of 2 and a swapped sign (suite xcheck plants both, and each side of the tolerance,
for each loop row of the ota_rc view). The old probe, planted as a fault, fails the
differential pairs at each cross-check corner (crossover 2.3-4.6 % low, PM 0.37-0.91 deg off).

The MDAC's static gain is taken after 100 ns of sampling for the comparison (issue 6: with 10 ns
the previous OTA had not recovered from the previous conversion; issue 7's OTA is reset during
sampling, and tt/27 gives 0.017 % between 10 and 100 ns of sampling).
