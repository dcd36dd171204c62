* tb_mc: one Monte Carlo (device mismatch) sample of the stage-1 MDAC at tt: offset, gain error,
* settling error and segment-step (DAC) error of one drawn circuit. One run = one sample.
* Mismatch: the kit's *_mismatch sections (agauss per instance: MOS delvto/factuo/w/l, cap_cmim
* area, rppd); the kit supports mismatch only around typical, so the corner must be tt-typ-typ
* (anything else prints ERROR). Draw: setseed SEED, then mc_source re-parses the deck with new
* draws. The same SEED gives the same circuit and the same numbers.
* The stimulus is switched between the transients with "alter" on DC sources, NOT alterparam +
* reset: reset re-parses the deck and would draw a new circuit for every transient (measured:
* the drain current of a test device changed after alterparam + reset, not after alter).
* The bench reads the input-pair threshold shifts and one sampling cap before and after the
* transients and prints ERROR if the circuit changed.
* Measurement (as tb_settle, memory effect): each transient samples and holds a previous cycle
* (input -Vin, mirrored segment 3-SEG: the opposite residue), then samples Vin in SEG and holds it;
* P2 edge at 31 ns, V(8 ns) at 39 ns, settled value at 91 ns (60 ns hold; drift over its last
* 20 ns must stay under 20 uV on the two settling steps, as tb_settle's DRIFT, 50 uV on the two gain steps). Ideal residue R = 2 Vin - (Vref/2)(2 SEG - 3), Vref = 1 V.
* Transients: (Vin 0, SEG 1: R +0.5), (0, SEG 2: -0.5), (-0.125, SEG 1: +0.25), (+0.125, SEG 1: +0.75)
*   offset_mv      = (res(0,1) + res(0,2))/2 in mV (output referred; ideal 0)
*   offset_in_mv   = offset_mv/2 (input referred, gain 2)
*   gain_err_pct   = (G/2 - 1)*100, G = (res(+0.125,1) - res(-0.125,1))/0.25 at trim code CODE
*   settle_err_mv  = max over the two Vin=0 steps of |V(8 ns) - settled| in mV
*   seg_step_err_mv= res(0,1) - res(0,2) - 1.0 V in mV (segment transition / DAC step error)
*   seed           = SEED (so a results file names its sample)
* PARAM SEED int 1 1000000 1 Monte Carlo seed (setseed before mc_source)
* PARAM CODE int 0 127 64 C_F trim code
* PARAM TMAX real 1e-13 1e-10 5e-11 maximum transient step (s)
* PARAM RELTOL real 1e-7 1e-3 1e-4 ngspice reltol
* PARAM DRIFT real 0.01 1000 20 limit on the move of the two settling steps' settled values over their last 20 ns (uV)
.lib cornerMOSlv.lib @MOS@_mismatch
.lib cornerCAP.lib @CAP@_mismatch
.lib cornerRES.lib @RES@_mismatch
.include @NETLIST@
.temp @TEMP@
* klu: the KLU sparse solver (ngspice's own), ~1.4x faster on the R+C netlist than the default one
* (measured on tb_stage_current, ota_rc, tt/27: 98 s against 136 s, figures equal to 5 digits); the
* Monte Carlo is CI's largest cost (issue 33)
.option klu rshunt=1e12 reltol=@RELTOL@ noopiter
.param code=@CODE@
.param tedge=50p
VDD vdd 0 1.2
IB vdd ib 50u
VCMI vcmi 0 0.35
VCM vcm 0 0.6
VRP vrp 0 1.1
VRN vrn 0 0.1
* stimulus selectors (altered between transients): differential input and segment of cycle 0
* (a0, s0) and cycle 1 (a1, s1); sw steps 0 -> 1 at 19.4-19.45 ns (sampling phase of cycle 1)
VA0 a0 0 0
VA1 a1 0 0
VS0 s0 0 2
VS1 s1 0 1
VSW sw 0 pwl(0 0 19.4n 0 19.45n 1)
BIP vinp 0 V = 0.6 + (v(a0)*(1-v(sw)) + v(a1)*v(sw))/2
BIN vinn 0 V = 0.6 - (v(a0)*(1-v(sw)) + v(a1)*v(sw))/2
* decisions: D_i = 1 when the segment is >= i
BD1 d1 0 V = 1.2*((1-v(sw))*u(v(s0)-0.5) + v(sw)*u(v(s1)-0.5))
BD2 d2 0 V = 1.2*((1-v(sw))*u(v(s0)-1.5) + v(sw)*u(v(s1)-1.5))
BD3 d3 0 V = 1.2*((1-v(sw))*u(v(s0)-2.5) + v(sw)*u(v(s1)-2.5))
* phases (period 20 ns): P1E 0-10 ns, P1 0-10.2 ns, P2 11-19 ns; cycle 1: +19.5 ns (P2 at 31 ns,
* held to the end of the run for the settled value)
VP1E p1e 0 pwl(0 1.2 10n 1.2 {10n+tedge} 0 19.5n 0 {19.5n+tedge} 1.2 30n 1.2 {30n+tedge} 0)
VP1 p1 0 pwl(0 1.2 10.2n 1.2 {10.2n+tedge} 0 19.5n 0 {19.5n+tedge} 1.2 30.2n 1.2 {30.2n+tedge} 0)
VP2 p2 0 pwl(0 0 11n 0 {11n+tedge} 1.2 19n 1.2 {19n+tedge} 0 31n 0 {31n+tedge} 1.2)
* trim code bits
VT0 t0 0 {floor(code/1)%2*1.2}
VT1 t1 0 {floor(code/2)%2*1.2}
VT2 t2 0 {floor(code/4)%2*1.2}
VT3 t3 0 {floor(code/8)%2*1.2}
VT4 t4 0 {floor(code/16)%2*1.2}
VT5 t5 0 {floor(code/32)%2*1.2}
VT6 t6 0 {floor(code/64)%2*1.2}
X1 vdd 0 vinp vinn outp outn ib vcmi vcm vrp vrn p1 p1e p2 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 sump sumn mdac
* load: stage-2 sampling caps + comparators, 1.1 pF per side
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
.control
set num_threads=1
setplot const
set mos = @MOS@
set cap = @CAP@
set res = @RES@
strcmp cm $mos mos_tt
strcmp cc $cap cap_typ
strcmp cr $res res_typ
let notyp = abs($cm) + abs($cc) + abs($cr)
if notyp > 0
  echo ERROR: tb_mc: mismatch needs the corner tt-typ-typ (the kit has no mismatch around process corners), got @MOS@ @CAP@ @RES@
else
  setseed @SEED@
  mc_source
  setplot const
  * the drawn circuit: threshold shifts (V) of the two top-plate switches and the area scale of one
  * sampling cap (devices of the MDAC network, named alike in both views; the OTA's devices are
  * per-finger instances in the extracted view)
  let dvt1 = @n.x1.xstp.nsg13_lv_nmos[delvto]
  let dvt2 = @n.x1.xstn.nsg13_lv_nmos[delvto]
  let ccs = @c.x1.xcsp1.c1[scale]
  echo MCDRAW seed @SEED@ dvt_xstp $&dvt1 dvt_xstn $&dvt2 scale_xcsp1 $&ccs
  * a sample without mismatch is no sample: each drawn parameter must differ from its nominal value
  * (delvto 0, cap scale 1), which is what the kit's nominal sections give every instance; then no
  * transient runs (flow/mc_stats.tcl also refuses samples that do not vary from seed to seed)
  let nodraw = (abs(dvt1) lt 1e-12) + (abs(dvt2) lt 1e-12) + (abs(ccs - 1) lt 1e-9)
  if nodraw > 0
    echo ERROR: tb_mc: no mismatch drawn (dvt_xstp $&dvt1 V, dvt_xstn $&dvt2 V, scale_xcsp1 $&ccs: nominal): the deck must load the *_mismatch sections of the kit
  else
  * the four transients: cycle-1 input and segment
  compose vinv values (0) (0) (-0.125) (0.125)
  compose segv values (1) (2) (1) (1)
  * drift limits (uV, settled value over its last 20 ns): DRIFT (20) on the settling steps, as tb_settle (4 % of
  * the 0.49 mV settling limit; issue 7's class-AB bias node relaxes by a few uV per 20 ns, so issue 6's
  * 5 uV no longer held), 50 on the gain steps (0.01 % of their 0.5 V span; a trim code is 0.145 %)
  compose dlimv values (@DRIFT@) (@DRIFT@) (50) (50)
  let resv = vector(4)*0
  let errv = vector(4)*0
  let nst = 4
  let k = 0
  dowhile k < nst
    let vi = vinv[k]
    let vi0 = -vinv[k]
    let s = segv[k]
    let s0 = 3 - segv[k]
    alter va0 dc = $&vi0
    alter va1 dc = $&vi
    alter vs0 dc = $&s0
    alter vs1 dc = $&s
    let ideal = 2*vi - 0.5*(2*s-3)
    echo MCSTEP $&k: cycle 0 vin $&vi0 seg $&s0, cycle 1 vin $&vi seg $&s, ideal residue $&ideal
    tran 10p 91n 0 @TMAX@
    let tend = time[length(time)-1]
    if tend < 90.99e-9
      echo ERROR: tb_mc: transient $&k stopped at $&tend s, before 91 ns
    end
    let vd = v(outp)-v(outn)
    meas tran v8 find vd at=39n
    meas tran v71 find vd at=71n
    meas tran vinf find vd at=91n
    let drift = abs(vinf-v71)*1e6
    let stat = (vinf-const.ideal)*1000
    let err = abs(v8-vinf)*1000
    echo MCSTEP $&const.k: res $&vinf static_mv $&stat err8_mv $&err drift_uv $&drift
    let dlim = const.dlimv[const.k]
    if drift > dlim
      echo ERROR: tb_mc: transient $&const.k: the settled value still moves by $&drift uV over its last 20 ns (limit $&dlim uV)
    end
    let const.resv[const.k] = vinf
    let const.errv[const.k] = err
    setplot const
    let k = k + 1
  end
  * the circuit must be the one drawn (no re-parse between the transients)
  let dvt1b = @n.x1.xstp.nsg13_lv_nmos[delvto]
  let dvt2b = @n.x1.xstn.nsg13_lv_nmos[delvto]
  let ccsb = @c.x1.xcsp1.c1[scale]
  let chg = abs(dvt1b-dvt1) + abs(dvt2b-dvt2) + abs(ccsb-ccs)
  if chg > 0
    echo ERROR: tb_mc: the drawn circuit changed between the transients ($&dvt1 -> $&dvt1b)
  end
  let offset = (resv[0] + resv[1])/2*1000
  let offin = offset/2
  let g = (resv[3] - resv[2])/0.25
  let gerr = (g/2 - 1)*100
  let serr = max(errv[0], errv[1])
  let segerr = (resv[0] - resv[1] - 1.0)*1000
  let sd = @SEED@
  echo RESULT offset_mv $&offset
  echo RESULT offset_in_mv $&offin
  echo RESULT gain_err_pct $&gerr
  echo RESULT settle_err_mv $&serr
  echo RESULT seg_step_err_mv $&segerr
  echo RESULT seed $&sd
  * the drawn parameters, as figures: mc_stats.tcl requires them non-nominal and varying from seed to seed
  let dvt1mv = dvt1*1000
  let dvt2mv = dvt2*1000
  let ccsppm = (ccs - 1)*1e6
  echo RESULT draw_dvt_xstp_mv $&dvt1mv
  echo RESULT draw_dvt_xstn_mv $&dvt2mv
  echo RESULT draw_scale_xcsp1_ppm $&ccsppm
  end
end
.endc
.end
