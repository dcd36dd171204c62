* tb_trim: static gain of the stage-1 MDAC and the C_F trim code that calibrates it to 2.
* Static gain G at a code: slope of the settled residue (60 ns hold, as tb_settle's settled value)
* against the input, for two inputs inside one segment (residues RLO and RHI of segment SEG):
* G = (Vres(RHI) - Vres(RLO)) / (Vin(RHI) - Vin(RLO)); gain error = G/2 - 1. The DAC levels and
* offsets cancel in the slope. Each input is one transient with tb_settle's structure (the stage
* has a memory through the OTA): cycle 0 samples the input of the opposite residue (-R, mirrored
* segment 3 - SEG) and holds it 8 ns, cycle 1 samples the input and holds it to the end (60 ns).
* Trim: set bits add to C_F, so 1/G = (C_F,eff + (C_S + C_F,eff + C_p)/A)/C_S rises linearly with
* the code. G is measured at codes 0, 64 and 127; the code for G = 2 is interpolated linearly in 1/G
* between the two of these that bracket it, rounded, and G is measured there; when that error
* exceeds half a step, the neighbouring code on the other side of 2 is measured too and the code
* closer to 2 is kept. Transients: 8 (10 with the neighbour), plus 2 long ones for LSXC = 1.
* Cross-check figure (LSXC = 1): G at code 64 again with cycle 1's sampling phase 100 ns long
* (gain_code64_ls). With 10 ns of sampling the OTA's inner nodes do not recover (the cycle before and
* the sampling kick stay in the sampled charge: -2 % of gain at tt/27); after 100 ns they have, so the
* transient meets the small-signal prediction of xc_gain (finite loop gain only).
* sampling_loss_pct = (gain_code64 / gain_code64_ls - 1) * 100: what the short sampling phase costs.
* trim_step_pct: mean gain step per code (% of G = 2) between the two anchor codes that bracket the
* trimmed code. ERROR: the code for G = 2 lies outside 0..127, or the trimmed error exceeds one step.
* PARAM SEG int 0 3 1 sub-ADC segment (decision code) of the two inputs
* PARAM RLO real -0.5 0.5 -0.25 lower residue (V differential; input = (R + SEG - 1.5)/2)
* PARAM RHI real -0.5 0.5 0.25 upper residue (V differential)
* PARAM LSXC int 0 1 1 1: also measure gain_code64_ls (100 ns sampling) for the cross-check
* PARAM ANCHORS int 2 3 3 3: the anchors at codes 0, 64 and 127 are all measured; 2: code 64 first, then only the end (0 or 127) that brackets gain 2 with it (the test runner's short form: the same code, gain and headroom, two transients fewer; gain_code0 or gain_code127 is then not printed)
* PARAM DRIFT real 0.1 1000 20 limit on the move of each settled value over its last 20 ns (uV)
* DRIFT: one trim step is ~1.2 mV of residue over the 0.5 V span; 20 uV in 20 ns bounds what a slow
* tail (time constant up to ~100 ns) still holds to ~0.1 mV, a tenth of a step (ss/-40 moves 11 uV).
* PARAM TMAX real 1e-13 1e-10 5e-11 maximum transient step (s)
* PARAM RELTOL real 1e-7 1e-3 1e-4 ngspice reltol
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
* noopiter: straight to gmin stepping for the operating point (the direct Newton start hits a
* singular matrix at x1.xdac2.gpp at ff/-40, recovered, but the runner rightly fails on the warning)
.option rshunt=1e12 reltol=@RELTOL@ noopiter
.param vin=0 seg=@SEG@ code=64 ts=10.5n
.param t1={19.5n+ts}
.param vin0={-vin} seg0={3-seg}
.param tedge=50p
VDD vdd 0 1.2
IB vdd ib 50u
VCMI vcmi 0 0.35
VCM vcm 0 0.6
VRP vrp 0 1.1
VRN vrn 0 0.1
* input: cycle 0 at -vin, cycle 1 at vin; switched at 19.4 ns (in the sampling phase of cycle 1)
VIP vinp 0 pwl(0 {0.6+vin0/2} 19.4n {0.6+vin0/2} 19.45n {0.6+vin/2})
VIN vinn 0 pwl(0 {0.6-vin0/2} 19.4n {0.6-vin0/2} 19.45n {0.6-vin/2})
* decisions: D_i = 1 when the segment is >= i
VD1 d1 0 pwl(0 {seg0>=1?1.2:0} 19.4n {seg0>=1?1.2:0} 19.45n {seg>=1?1.2:0})
VD2 d2 0 pwl(0 {seg0>=2?1.2:0} 19.4n {seg0>=2?1.2:0} 19.45n {seg>=2?1.2:0})
VD3 d3 0 pwl(0 {seg0>=3?1.2:0} 19.4n {seg0>=3?1.2:0} 19.45n {seg>=3?1.2:0})
* phases as tb_settle (period 20 ns): P1E 0-10 ns, P1 0-10.2 ns, P2 11-19 ns; cycle 1: +19.5 ns
* (P2 at 31 ns, held to the end of the run: 60 ns). ts: cycle 1's sampling time (10.5 ns; 100.5 ns
* for the cross-check figure), t1 = 19.5 ns + ts the end of that sampling phase
VP1E p1e 0 pwl(0 1.2 10n 1.2 {10n+tedge} 0 19.5n 0 {19.5n+tedge} 1.2 {t1} 1.2 {t1+tedge} 0)
VP1 p1 0 pwl(0 1.2 10.2n 1.2 {10.2n+tedge} 0 19.5n 0 {19.5n+tedge} 1.2 {t1+0.2n} 1.2 {t1+0.2n+tedge} 0)
VP2 p2 0 pwl(0 0 11n 0 {11n+tedge} 1.2 19n 1.2 {19n+tedge} 0 {t1+1n} 0 {t1+1n+tedge} 1.2)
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
let sg = @SEG@
let rlo = @RLO@
let rhi = @RHI@
let lsxc = @LSXC@
let vlo = (rlo + sg - 1.5)/2
let vhi = (rhi + sg - 1.5)/2
let bad = 0
if rhi - rlo < 0.1
  echo ERROR: RHI - RLO = $&rhi - $&rlo must be at least 0.1 V for a slope
  let bad = 1
end
if abs(vlo) > 1.000001 | abs(vhi) > 1.000001
  echo ERROR: the inputs $&vlo V and $&vhi V must lie inside the full scale +-1 V
  let bad = 1
end
* jobs, in order: 0 code 64 with 100 ns sampling (LSXC), 1-3 codes 0, 64, 127, 4 the trimmed code,
* 5 its neighbour (when needed)
let codes = vector(6)
let tsv = unitvec(6)*10.5e-9
let codes[0] = 64
let tsv[0] = 100.5e-9
let codes[1] = 0
let codes[2] = 64
let codes[3] = 127
let gains = vector(6)
let njob = 4
* jobs run in the order 0 (LSXC), 2 (code 64), 1 (code 0), 3 (code 127), 4, 5: code 64 first, so that the
* short form (ANCHORS = 2) knows which end brackets gain 2 before it runs the ends
compose jord values 0 2 1 3 4 5
let anchors = @ANCHORS@
let k = 1
if lsxc > 0
  let k = 0
end
if bad > 0
  let njob = 0
end
let ntran = 0
let dmax = 0
let tendv = 0
let driftv = 0
let rcur = 0
let cneed = 0
let tc = 0
let nb = -1
let gsel = 0
let csel = 0
let step = 0
let clo = 0
let chi = 0
let glo = 0
let ghi = 0
dowhile k < njob
  let job = jord[k]
  let cj = codes[job]
* the short form skips the end that does not bracket gain 2 with code 64 (G above 2 at code 64: a higher
* code lowers it, so the bracket is 64..127, and code 0 is not needed; else 0..64, and code 127 is not)
  let skip = 0
  if anchors = 2 & job = 1 & gains[2] > 2
    let skip = 1
  end
  if anchors = 2 & job = 3 & gains[2] <= 2
    let skip = 1
  end
  if skip = 0
  let tsj = tsv[job]
  let tstop = 91e-9 + tsj - 10.5e-9
  alterparam code = $&cj
  alterparam ts = $&tsj
  let rv = vector(2)
  let kin = 0
  dowhile kin < 2
    if kin = 0
      let vi = vlo
    else
      let vi = vhi
    end
    alterparam vin = $&vi
    reset
    tran 10p $&tstop 0 @TMAX@
    let const.tendv = time[length(time)-1]
    let vd = v(outp)-v(outn)
    let t71 = const.tstop - 20e-9
    meas tran v71 find vd at=$&t71
    meas tran vinf find vd at=$&const.tstop
    let const.driftv = abs(vinf-v71)*1e6
    let const.rcur = vinf
    setplot const
    if tendv < tstop - 0.01e-9
      echo ERROR: code $&cj input $&vi V: the transient stopped at $&tendv s, before $&tstop s
    end
    if driftv > @DRIFT@
      echo ERROR: code $&cj input $&vi V: the settled value still moves by $&driftv uV over its last 20 ns (limit DRIFT = @DRIFT@ uV)
    end
    let dmax = max(dmax, driftv)
    let rv[kin] = rcur
    let ntran = ntran + 1
    let kin = kin + 1
  end
  let rlov = rv[0]
  let rhiv = rv[1]
  let gj = (rhiv - rlov)/(vhi - vlo)
  let gains[job] = gj
  let gerr = (gj/2 - 1)*100
  echo job $&job code $&cj sampling $&tsj s: residues $&rlov $&rhiv V, gain $&gj, error $&gerr %
  if gj < 1 | gj > 3
    echo ERROR: code $&cj: gain $&gj is not a plausible stage gain (residues $&rlov V and $&rhiv V)
  end
  else
    echo job $&job code $&cj: not measured (ANCHORS = 2: this end does not bracket gain 2)
  end
  if job = 3
* the anchors are measured: interpolate 1/G = 0.5 between the bracketing pair
    let y1 = 1/gains[2]
    if y1 >= 0.5
      let y0 = 1/gains[1]
      let clo = 0
      let chi = 64
      let glo = gains[1]
      let ghi = gains[2]
      let cneed = 64*(0.5 - y0)/(y1 - y0)
    else
      let y2 = 1/gains[3]
      let clo = 64
      let chi = 127
      let glo = gains[2]
      let ghi = gains[3]
      let cneed = 64 + 63*(0.5 - y1)/(y2 - y1)
    end
    let step = (glo - ghi)/(chi - clo)/2*100
    if step <= 0
      echo ERROR: the gain does not fall with the code: G = $&glo at code $&clo, $&ghi at code $&chi
    end
    if cneed < -0.5 | cneed > 127.5
      echo ERROR: the trim range 0..127 does not cover gain 2: the code needed is $&cneed
    end
    let tc = floor(cneed + 0.5)
    let tc = max(min(tc, 127), 0)
    let codes[4] = tc
    let njob = 5
  end
  if job = 4
    let gsel = gj
    let csel = tc
    let et = (gj/2 - 1)*100
    if abs(et) > step/2
* the neighbour on the other side of 2 (G above 2: a higher code lowers it)
      if gj > 2
        let nb = tc + 1
      else
        let nb = tc - 1
      end
      if nb >= 0 & nb <= 127
        let codes[5] = nb
        let njob = 6
      end
    end
  end
  if job = 5
    if abs(gj - 2) < abs(gsel - 2)
      let gsel = gj
      let csel = nb
    end
  end
  let k = k + 1
end
if njob > 4
  let g0 = gains[1]
  let g64 = gains[2]
  let g127 = gains[3]
  let e64 = (g64/2 - 1)*100
  let esel = (gsel/2 - 1)*100
  let head = min(csel, 127 - csel)
  if anchors = 3 | g64 <= 2
    echo RESULT gain_code0 $&g0
  end
  echo RESULT gain_code64 $&g64
  echo RESULT gain_err_code64_pct $&e64
  if anchors = 3 | g64 > 2
    echo RESULT gain_code127 $&g127
  end
  echo RESULT trim_code_needed $&cneed
  echo RESULT trim_code $&csel
  echo RESULT gain_trimmed $&gsel
  echo RESULT gain_err_trimmed_pct $&esel
  let eabs = abs(esel)
  echo RESULT gain_err_trimmed_abs_pct $&eabs
  echo RESULT trim_step_pct $&step
  echo RESULT trim_headroom $&head
  if lsxc > 0
    let gls = gains[0]
    let sloss = (g64/gls - 1)*100
    echo RESULT gain_code64_ls $&gls
    echo RESULT sampling_loss_pct $&sloss
  end
  echo RESULT drift_max_uv $&dmax
  echo RESULT n_tran $&ntran
  if abs(esel) > step
    echo ERROR: the trimmed gain error $&esel % exceeds one step ($&step % per code) at code $&csel
  end
end
.endc
.end
