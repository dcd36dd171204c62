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
brief's figure (`spec/spec.tsv`, columns `brief_limit` and `limit`).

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
  g_m stays below the conductance it cancels at every corner (gain 54-59 dB,
  no latch); the Monte Carlo bench (later issue) must keep that true.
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
  common mode within 10 mV of VDD/2 at every corner.
- Bias: IBIAS = 50 uA into the NMOS diode MB1; MB2/MB3 make vbp for M0, M8.

Hand sizing, then checked by the benches (`make sim`):
- Gain: A = g_m1/(g_ds1 + g_ds3 + 1/Rb - g_m5) * g_m6/(g_ds6 + g_ds7 + g_ds8 + 1/Rs).
  First stage ~17 without M5, ~35 with it; second stage ~20.
- Settling (residue row, 8 ns hold): 0.49 mV out of a 0.5 V step is
  ln(1020) = 6.9 time constants. Allowing ~1 ns for slewing (I_tail/Cc =
  0.8 V/ns, I_2/C_eff ~ 0.35 V/ns for a 0.25 V single-ended step) and ~1 ns of
  non-overlap leaves 6 ns, so tau <= 0.87 ns: loop crossover
  beta*GBW >= 180 MHz (eq. 15 with N - M + 1 = 12 bits gives the same order,
  ~200 MHz). Measured crossover of the loop: 200-290 MHz at the corners,
  phase margin 67-71 deg (little ringing).
- Noise (noise row): OTA thermal noise in the hold phase, output-referred,
  is ~2kT(1 + g_m3/g_m1)gamma/(beta Cc); referred to the input through the
  gain of 2 it is ~70-110 uV for Cc = 0.73 pF. A first .noise run of the
  closed loop (1 MHz-10 GHz) gave 72 uV input-referred; with 64 uV of kT/C
  the total is ~97 uV against 140 uV. The row stays pending until the MDAC
  bench with its switches measures it.
- Current: 600 uA (first stage) + 2 x 640 uA (second) + 100 uA (CMFB) + 100 uA
  (bias) + 20 uA (divider) = 2.1 mA; the 3 mA row leaves ~0.8 mA for the
  three dynamic comparators and their preamps.

## Design rows beside the brief's (spec/spec.tsv, kind "design")

- `cm_pm` >= 50 deg: common-mode loop phase margin (the brief binds only the
  differential loop). 50 deg rather than 55: the CM loop carries no signal
  whose settling is specified, and 50 deg keeps its step overshoot under
  ~20 %; the OTA reaches 58-72 deg after extraction.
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
- A metal3 space cut to 0.1 um (tail track against INP): DRC M3.b.
- The x1 track cut open: LVS mismatch.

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
