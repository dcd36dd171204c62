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
| sampling capacitance | 2 pF (sec. 2) | CS = 2 pF per side (4 units of 0.5 pF), CF = 0.85 pF + trim (0.99 pF at code 64) | kT/C for the 140 uV noise row; CF shrunk so the trim is centred ("Milestone 1") |
| C_F trim | 7-bit binary, 64 "F" total, start at 1000000 | 7-bit binary, unit = the smallest cap_cmim (2.17 fF, 0.22 %/code) | no smaller MIM in this kit ("Milestone 1", trim) |
| stage-1 DAC | eq. 2, 4 caps | units 1-3 to +-Vref by the three comparators, unit 4 to VCM | residue 2 Vin - (Vref/2)(2k - 3) with 4 units and 3 decisions |

No limit of the brief's table has been changed ("Milestone 1" confirms each row): every row stands at the
brief's figure (`spec/spec.tsv`, columns `brief_limit` and `limit`). A limit
that is changed gets its reason here as a line
``- `ID` limit BRIEF -> LIMIT UNIT: reason``; `flow/spec_vs_brief.tcl` (run
by `make gate`) fails a changed limit without one, or one changed by more
than 2x (6 dB, 10 deg).

## Milestone 1: the table from hand analysis, confirmed row by row

The brief's first milestone: recompute the port from the paper's equations, then confirm or revise
each binding row once (by 2x at most, with its reason); after this section the table is fixed.
The paper's passages (print them; nothing is retyped here):

    sed -n 72,76p ../shared/reference/000_bb5ae8205b02bbe9.txt    # eq. 1: SHA-less aperture bound
    sed -n 84p ../shared/reference/000_bb5ae8205b02bbe9.txt       # 2-bit stage 1, residue within +-Vref/2
    sed -n 86,92p ../shared/reference/000_bb5ae8205b02bbe9.txt    # eq. 2: residue of the 4-unit MDAC
    sed -n 102,108p ../shared/reference/000_bb5ae8205b02bbe9.txt  # eq. 4-5: finite gain, beta
    sed -n 110,112p ../shared/reference/000_bb5ae8205b02bbe9.txt  # eq. 6: third-order gain error
    sed -n 133p ../shared/reference/000_bb5ae8205b02bbe9.txt      # CS = 2 pF, CF shrunk for gain 2
    sed -n 164,166p ../shared/reference/000_bb5ae8205b02bbe9.txt  # 7-bit binary trim across CF, LMS
    sed -n 179,181p ../shared/reference/000_bb5ae8205b02bbe9.txt  # eq. 13: segment offsets removed digitally
    sed -n 200,212p ../shared/reference/000_bb5ae8205b02bbe9.txt  # eq. 14-15: OTA gain and GBW
    grep -n "Binding rows" -A7 ../shared/reference/brief.md         # the six rows

### Supply, reference, full scale
- VDD = 1.2 V (paper 1.1 V). Vref = VRP - VRN = 1.1 V - 0.1 V = 1 V differential (paper 1.4 V);
  full scale +-Vref = 2 Vpp differential (brief), input CM 0.6 V, each side 0.1-1.1 V.
- 1 LSB (12 bits) = 2 V / 4096 = 0.488 mV; quantisation noise LSB/sqrt(12) = 141 uV rms.

### The 2-bit stage: DAC levels, residue range, comparator budget
- Eq. 2 with 4 unit caps CS (0.5 pF each) and CF = 2 units: gain CS/CF = 2. Three comparators at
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
  Slewing: the second stage sinks or sources 0.64 mA per side into ~1.8 pF (CL + CF(1 - beta)),
  0.36 V/ns, about 1 ns for the 0.375 V single-ended step; DAC switch turn-on ~0.1 ns. Linear
  settling gets ~6.9 ns: tau <= 0.94 ns, loop crossover beta*GBW >= 170 MHz (phase margin >= 55 deg
  keeps the step response within a few % of one pole).
- Eq. 15 with N - M + 1 = 12 - 2 + 1 = 11 bits, t_s = 6.9 ns, beta = 1/3: f_u > 11 ln2 /
  (2 pi beta t_s) = 528 MHz, beta f_u = 176 MHz: the same bound. The OTA's measured loop crossover
  (tb_loop at beta = 1/3) is 169-313 MHz schematic, 154-276 MHz extracted ("Measured figures"); in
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
- The OTA's input pair has a gain of ~30 to the opposite first-stage drain, so its Cgd adds ~2 pF to
  the summing node below ~5 MHz (Miller). The switch's noise is sampled over the network's bandwidth
  (top-plate switch ~70 ohm, Ct ~3.6 pF: ~0.6 GHz), where that extra capacitance is gone (it spans
  ~1 % of the band), so Ct is taken at 100 MHz. Hand figure: CS 2.01 pF + CF 0.85 pF + trim
  0.28 pF + OTA input ~0.5 pF = 3.6 pF, kT/C = sqrt(2 kT 3.6 pF)/2.01 pF = 86 uV at 27 C, 94 uV at
  85 C. Ct at 1 MHz (5.1-6.4 pF) is printed beside it as an upper bound (91-125 uV).
- That leaves sqrt(140^2 - 94^2) = 104 uV for the hold phase (OTA and switches), input referred,
  i.e. 208 uV at the output. CS = 2 pF (paper line 133) is kept: doubling it halves the kT/C power but
  doubles the OTA's load and current for the same settling; the OTA's hold noise is the larger term
  (measured below) and is what the next issue re-sizes.
- Measurement (tb_noise): hold-phase .noise of v(outp,outn) (transistor switches biased on,
  summing nodes held at 0.35 V by 1 MH), the output density integrated over 1 kHz-10 GHz (1 kHz: a
  1 ms record; the parts below 1 MHz and above 1 GHz are printed), divided by the stage gain G
  measured in the same bench (AC through the DAC at 10 kHz); plus kT/C as above; total
  sqrt(hold^2 + kTC^2).
- Row "<= 140 uV": confirmed. It is missed today (the OTA's first stage: below); it stays pending
  with its measured value until the OTA is re-sized.

### Feedback factor with the OTA's input capacitance
- beta = CF_eff / Ct = 0.99 pF / 3.6 pF = 0.27 at 100-200 MHz (measured beta_hf 0.23-0.26), and
  0.15-0.19 at low frequency (measured beta_lf) with the Miller term: the static gain error follows
  the low-frequency beta, the settling the high-frequency one. The loop-probe row (pm, at beta = 1/3
  with CF = 1 pF, CS = 2 pF) stays as the brief states it; the MDAC's own loop is lower in beta and so
  more stable.

### C_F trim array: range and step
- Step: the smallest cap_cmim (1.15 um square: MIM.a 1.14 um, MIM.f 1.30 um^2) is 2.17 fF, 0.22 %
  of CF_eff (0.99 pF) per code by the cap ratio, 0.24-0.25 % of gain measured (tb_trim
  `trim_step_pct`: the finite-gain term grows with CF too); the binary array 1..64 units spans 127 codes, +17 % (code 0) to
  -12 % (code 127) around gain 2 at code 64 (CF fixed part 2 x 16.79 um = 0.85 pF, shrunk from
  1 pF as the paper does, line 133, so that the finite-gain error is centred).
- What it must cover: the finite-gain error over corners and temperature, CS/CF mismatch (MC below)
  and the area/perimeter ratio change of the cap corners: a few %, well inside; the design row
  `trim_headroom` (codes left at either end) is gated.
- Residual after trim: half a step, +-0.12 %, is a sawtooth of +-0.12 % x 0.25 V = +-0.31 mV
  (+-0.63 LSB) across each segment, the largest term of the INL budget; a finer LSB needs a series
  (bridge) cap or a digital residual-gain correction, to be decided with the calibration issue.

### Current budget (current row)
- OTA 2.02-2.28 mA with its reference (tb_current; design row `ota_current` <= 2.4 mA); switches,
  clock buffers and DAC logic 0.35-0.52 mA (tb_stage_current minus the OTA, highest at ff/-40);
  the MDAC without comparators draws 2.41-2.78 mA (tb_stage_current). That leaves 0.22 mA at the
  worst corner for the three comparators and their clocking (issue 8: dynamic latches without
  static preamplifiers, ~70 uA each at most). Row "<= 3 mA": confirmed.

### INL and calibration (INL row)
- Foreground calibration at power-up, at the operating temperature (paper fig. 6, lines 164-166 and
  179-185): stages 5 to 1, the trim code found by LMS on the measured stage gain (tb_trim finds
  the same code from the static gain at codes 0, 64 and 127, 1/G being linear in the code, and
  checks the gain at the code it picks), then the stage-1 segment offsets measured at the three
  transitions and subtracted digitally (eq. 13). The calibrated code moves with temperature by up
  to 4 codes from -40 to 27 C (ss: 53 to 57; ff: 58, 57, 56 at -40, 27, 85 C), ~0.06 code per
  degree at worst, so a trim holds within half a step for ~8 C: the calibration issue sets the
  re-calibration trigger from that.
- Counted: the 12-bit transfer curve after calibration, endpoint fit, |INL| <= 1 LSB at every code
  and no missing codes (DNL > -1 LSB), in the behavioural loop with extracted capacitor weights over
  40 fixed-seed Monte Carlo samples, plus the stage-1 segment transitions at transistor level.
- Row "|INL| <= 1 LSB": confirmed; pending until the comparators, the back end and the calibration
  exist.

### The rows
| row | brief | in force | decision |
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
  largest residue every cycle, plus IBIAS; reference currents printed apart.
- gain, pm: the OTA's benches (tb_gain, tb_loop) as before.
- INL: as above (later issues).

## Stage-1 MDAC load on the OTA (what the OTA is sized against)

- Sampling capacitor CS (per side) from kT/C: CS = 4 units of 0.5 pF (cap_cmim
  18.26 um square, 1.5 fF/um^2). The sampled noise is 2kT Ct/CS^2 with Ct all
  the summing node's capacitance (86 uV at 27 C, not the 2kT/CS = 64 uV first
  written here): "Milestone 1" has the budget. CF = 0.85 pF + trim.
- Feedback factor: the OTA's loop rows use beta = 1/3 (CF = 1 pF, CS = 2 pF, as
  the brief's PM row states); in the MDAC beta is 0.23-0.26 at the crossover and
  0.15-0.19 at low frequency (the input pair's Miller capacitance), measured by
  tb_noise.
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
  is ~2kT gamma(1 + g_m3/g_m1)/(beta Cc). The figure first written here (72 uV
  input referred from a .noise of the bare closed loop) does not reproduce:
  the MDAC noise bench measures 158-181 uV of hold noise at the input and a
  total of 177-206 uV with kT/C ("Milestone 1", "Stage-1 MDAC network"); the
  hand formula with the measured gm, gamma (~1.35), beta and Cc gives 0.8-1.0
  of the OTA's part. The OTA misses the row; the next issue re-sizes it.
- Current: 600 uA (first stage) + 2 x 640 uA (second) + 100 uA (CMFB) + 100 uA
  (bias) + 20 uA (divider) = 2.1 mA; the stage-1 budget is in "Milestone 1"
  (design row `ota_current` <= 2.4 mA).

## Stage-1 MDAC network (mdac/mdac.spice)

The network of eq. 2 around the OTA, per side (P shown; N mirrored), schematic view:
- CS: 4 unit cap_cmim (18.26 um, 0.503 pF at cap_typ), bottom-plate sampled. Top plates on the
  summing node (the OTA's inverting input for that side), held at VCMI (0.35 V) during P1E by an
  NMOS top-plate switch (20/0.13 um, ~70-85 ohm) that opens first; bottom plates on the input through
  CMOS transmission gates (NMOS 40 um + PMOS 80 um, no bootstrap: 100-150 ohm at mid-scale, 20-90 ohm at
  the ends) during P1, opened 0.2 ns later, so their charge injection does not reach the sampled charge.
- DAC in hold (P2): units 1-3 to VRP (PMOS 30/0.13 um, |Vgs| = 1.1 V, ~80-95 ohm) or VRN (NMOS
  10/0.13 um, ~70-85 ohm) by D1-D3; unit 4 to VCM through a transmission gate (30 + 60 um, ~140-200 ohm).
  The gating (NAND/NOR of P2 and Di) and the clock buffers are inside the block; D1-D3, the phases
  and the references come in at pins (the comparators come in issue 8).
- CF: 2 x cap_cmim 16.79 um (0.851 pF) from the summing node to the feedback plate fp, plus the trim
  array: bit k = 2^k units of 1.15 um (2.17 fF), far plates switched statically (trim code T0-T6) to
  fp (set) or VCM (clear). fp goes to VCM during P1E (CF reset) and to the output in hold through a
  transmission gate (40 + 80 um, ~100-150 ohm: its pole with CF, ~1 GHz, costs a few degrees of the
  MDAC loop's margin). Outside hold OUTP and OUTN are shorted together (10 + 20 um).
  Why fp is switched, not the output: resetting the output to VCM with CF on it (the first draft) made
  the reset switch fight the OTA's drive, and the output left 0.12 V of the previous residue on CF
  (measured: a residue of 0.377 V for 0.5 V).
- Switch sizes from the milestone: every hold-phase switch's R times its capacitance is <= 0.15 ns,
  under a sixth of the 0.94 ns settling time constant; the sampling network (input gate + top
  plate switch, ~230 ohm, ~1.2 pF) settles in 0.3 ns, 35 time constants in the 10 ns of P1.
- Test pins SUMP/SUMN (the summing nodes) for the benches' DC paths and probes; left open in use.

<!-- mdac figures: begin (generated by flow/mdac_figures.tcl; `make mdac-figures` rewrites it, `make signoff` checks it) -->
Measured by the MDAC benches, schematic view, per gated corner (spec/corners.tsv); trim code 64 unless said; `make mdac-figures` rewrites this block from the results and `make signoff` checks it.

| corner | settling, worst step (mV) | +0.5 V step at Vin 0 (mV) | static error, worst step (mV) | noise total (uV) | hold (uV) | kT/C (uV) | Ct 100 MHz (pF) | beta lf / hf | G code 64 | trim code | trimmed error (%) | current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt:27 | 0.899 | 0.186 | 13.4 | 185 | 164 | 86 | 3.63 | 0.172 / 0.256 | 1.9720 | 57 | +0.101 | 2.605 |
| ss:27 | 5.267 | 0.258 | 16.4 | 184 | 166 | 79 | 3.68 | 0.178 / 0.251 | 1.9708 | 57 | +0.019 | 2.462 |
| ff:27 | 0.341 | 0.122 | 11.0 | 193 | 170 | 92 | 3.39 | 0.165 / 0.252 | 1.9692 | 57 | -0.030 | 2.709 |
| ss:-40 | 5.687 | 0.221 | 21.8 | 185 | 172 | 67 | 3.41 | 0.167 / 0.229 | 1.9503 | 53 | -0.085 | 2.515 |
| ss:85 | 4.361 | 0.336 | 15.0 | 190 | 168 | 88 | 3.80 | 0.186 / 0.258 | 1.9705 | 57 | +0.013 | 2.427 |
| ff:-40 | 0.425 | 0.108 | 12.1 | 177 | 158 | 82 | 3.40 | 0.154 / 0.249 | 1.9729 | 58 | -0.057 | 2.783 |
| ff:85 | 0.476 | 0.135 | 10.7 | 206 | 179 | 101 | 3.38 | 0.174 / 0.254 | 1.9670 | 56 | +0.072 | 2.648 |
| ss.bcs.bcs:85 | 0.712 | 0.252 | 17.0 | 206 | 181 | 99 | 3.25 | 0.172 / 0.252 | 1.9626 | 55 | +0.068 | 2.407 |
| ss.bcs.bcs:-40 | 2.175 | 0.254 | 21.7 | 196 | 180 | 76 | 2.98 | 0.153 / 0.228 | 1.9507 | 53 | -0.072 | 2.490 |
| ss.wcs.bcs:85 | 4.713 | 0.151 | 15.0 | 186 | 164 | 88 | 3.80 | 0.187 / 0.259 | 1.9704 | 57 | +0.006 | 2.429 |
<!-- mdac figures: end -->

### What the benches found: the OTA carries the previous conversion into the next
The settling and gain benches sample and hold a previous cycle first (the opposite residue). With
that, the OTA's first-stage differential node (x1 - x2) does not return to rest during the 10 ns
sampling phase: shorting the outputs at the end of hold kicks it through Cc, and with the output
held it relaxes only with R_I (Cc + Cx), ~10-20 ns (the cross-coupled pair raises R_I). At the end
of sampling it still holds 18 mV (tt) to 244 mV (ss/27, the +0.75 V step), and the input pair's
gate-drain charge that goes with it is sampled onto the summing node. Measured:
- settling: the nominal +-0.5 V steps at Vin = 0 settle to 0.11-0.34 mV at every corner (inside
  0.49 mV), but the +-0.75 V steps and the full-scale ends miss, most at ss (up to 5.7 mV at ss/-40):
  the hold phase starts from a state that depends on the previous residue and the input;
- static gain: the gain measured with 10 ns of sampling is 1.9-3.4 % lower than after 100 ns
  (tb_trim `sampling_loss_pct`); with the previous cycle at the same input instead of the opposite
  one the gain at tt is 2.040 instead of 1.972: ~1.7 % of the previous residue is carried over.
  The trim absorbs the mean; the history-dependent part is an INL error no static trim removes.
- what-if (scratch, not a gated bench): an ideal switch across x1-x2 during P1E removes it: all eight
  steps settle to <= 0.47 mV at tt and the static errors become the same relative gain error for
  every step (+0.55 to +0.66 %).
The fix belongs to the OTA (a first-stage reset during sampling, and the cross-coupled pair's
share of R_I): the next issue re-sizes the OTA against these benches. Until then the settling row
stays pending in the schematic view with its measured figures.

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
| cm_pm (deg) | >= 50 | schematic | 73.14 | 81.87 | 73.14 | 81.87 | ss.bcs.bcs@-40C |
| cm_pm (deg) | >= 50 | extracted | 62.77 | 73.21 | 62.77 | 73.24 | ss.bcs.bcs@-40C |
| out_cm (mV) | <= 30 | schematic | 2.49 | 9.86 | 2.38 | 9.86 | ff.typ.typ@85C |
| out_cm (mV) | <= 30 | extracted | 2.49 | 9.86 | 2.38 | 9.86 | ff.typ.wcs@85C |
| ota_current (mA) | <= 2.4 | schematic | 2.021 | 2.280 | 2.021 | 2.280 | ff.bcs.bcs@85C |
| ota_current (mA) | <= 2.4 | extracted | 2.021 | 2.280 | 2.021 | 2.280 | ff.bcs.bcs@85C |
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
- `ota_current` <= 2.4 mA: the OTA's share of the 3 mA stage-1 row ("Milestone 1",
  current budget), gated in both views while the MDAC's own current row waits for
  its layout in the extracted view.
- `trim_headroom` >= 16 codes: after calibration at a corner, codes left to the
  nearer end of 0..127. The calibrated code moves by ~5 codes over the corners and
  temperatures, capacitor and device mismatch by sigma ~0.6 code (Monte Carlo gain
  error sigma / step); 16 codes (3.9 % of gain) leave room for both and for the
  extracted view's parasitics.
- `trim_residual` <= 0.125 %: |static gain error| at the calibrated code: half a
  step (0.12-0.124 % at 0.24-0.25 %/code) plus 0.005 % for the measurement.
- `mc_settle` <= 0.49 mV and `mc_offset` <= 30 mV: the worst of the Monte Carlo
  samples (tt/27, the kit's mismatch sections, fixed seeds 1..40 in sign-off, the
  first 8 in CI): settling of the nominal +-0.5 V steps, and the MDAC's output
  offset (its share of the redundancy, "Milestone 1"). The rows are gated at tt/27
  only (bench `tb_mc@tt:27`: the kit supports mismatch only around typical).

## Monte Carlo (mdac/bench/tb_mc.sp, flow/mc_stats.tcl, `make mc`)

One sample per run folder (`$(R)/sim/schematic/tb_mc-tt-27/s<SEED>`), `setseed SEED`
then `mc_source`; the inputs and decisions are changed between the four transients
with `alter`, because `alterparam` + `reset` re-reads the deck and draws a new circuit
(measured: a drain current moved from 19.139 to 18.906 uA). The bench prints one
drawn parameter of the input pair and one sampling cap before and after its
transients and fails if they moved. The same seed gives the same numbers, bit for
bit; the no-mismatch run gives the means. `flow/mc_stats.tcl` reads exactly seeds
1..N and fails on a missing or failed sample.
Measured (40 seeds, tt/27, code 64): output offset sigma 6.3 mV (worst 10.8 mV),
almost all from the OTA (mismatch in the OTA alone: 6.8 mV; in the switches and caps
alone: 0.38 mV). The OTA's own input offset is ~1.1 mV sigma (loads M3/M4 1.0 mV,
input pair 0.6 mV) and the MDAC multiplies it by ~4.8 at the output (Ct/CF): bottom-plate
sampling with the summing node held at VCMI does not cancel it. Gain error at code 64
-1.96 % mean, sigma 0.14 % (0.6 code); settling of the nominal steps 0.18-0.26 mV;
segment step error (DAC, 1 V apart) -7.6 mV mean, sigma 0.87 mV (removed digitally).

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
- Cc deleted (both Miller caps, XCC1 and XCC2, in the MDAC): the settling gate fails
  on the nominal +-0.5 V steps (tests/run.sh section 7b) with 42, 67 and 49 mV at 8 ns
  (tt/27, ss/85, ff/-40), where the intact MDAC passes with 0.11-0.34 mV; the gate is
  run with an empty pending list, as it will stand at release, because the settling
  row is pending today. Without Cc the output still moves 38-69 uV over the last 20 ns
  of the long hold, so the bench's own drift check (20 uV) fails it too; the test
  raises that limit (DRIFT=1000) so that the gate judges the figure itself.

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
ss.bcs.bcs/85 (bounds the differential margin), schematic and extracted (the
MDAC's rows: schematic);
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
| MDAC settling error (steps +0.5 V and +0.75 V), static error (+0.5 V) | tb_settle | tb_settle itself at reltol 1e-5 (10x tighter) and a 10 ps maximum step (5x smaller), first three steps | 5 %, 5 %, 2 % (schematic) | <= 0.32 %, <= 0.35 %, <= 0.02 % |
| MDAC hold noise (input referred), stage gain | tb_noise: .noise of the MDAC in hold, output density integrated | xc_noise: the same OTA in a plain cap_cmim network, each switch a resistor of its op gds | 10 %, 0.5 % | 1.1-2.4 % (-0.7 to +2.6 % over 8 corners), < 1e-4 |
| MDAC static gain at code 64 | tb_trim: transient slope of the settled residue after 100 ns of sampling | xc_gain: AC in hold, (CS/CF_eff)/(1 + 1/(A0 beta)) with A0 and beta measured, caps from the model formula | 0.2 % (the finite-gain term is 0.7-1.2 %, a factor 2 moves G by >= 0.36 %) | 0.02-0.03 % (0.09 % at ss/-40) |

The extracted CM loop is the one pair that differs by more than rounding:
route couplings from OUTP/OUTN to vbp (21 fF each), g3 and tail close loops
through the output break that neither gate break cuts, so Bode's
factorisation leaves them out (removing the vbp couplings alone takes 0.5 deg
of the 1.7 deg). Method B gives the lower margin (64.4 deg at ff/85 against
66.2), still 14 deg above the cm_pm row.

The MDAC's static gain is taken after 100 ns of sampling for the comparison: with
the real 10 ns the OTA has not recovered from the previous conversion (the
memory of "Stage-1 MDAC network"), which an AC analysis cannot see; the sign-off
gain (10 ns) is 1.9-3.4 % below the AC prediction for that reason, and the trim
takes it up (calibrated codes 53-58, where AC alone would say 66-69).
