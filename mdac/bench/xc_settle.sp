* xc_settle: the settling figure's second method (cross-check of tb_settle, spec/xcheck.tsv).
* It shares no line with tb_settle.sp: the MDAC netlist (the product) is the only thing both read.
* The figure's definition is the same (DESIGN.md "Milestone 1", settling): for each residue step the
* previous cycle holds the opposite residue (mirrored segment), then the step is sampled and held;
* error = |V(8 ns after the hold edge) - settled value|, static error = settled value - ideal residue.
* How it is measured here, on its own:
* - per step one transient from the operating point in the sampling state (as the definition: nothing
*   before the cycle of the opposite residue): a cycle sampling the opposite input (-Vin, segment 3 - SEG)
*   with its 8 ns hold, then the step's cycle, held to 65.5 ns after its edge; clocks and data are
*   piecewise-linear sources set by the control script (period 20 ns: P1E 10.5 ns, P1 0.2 ns longer,
*   1 ns gap, P2 8 ns, 0.5 ns gap; 50 ps edges, the times below are the starts of the ramps); the input
*   changes in the middle of the opposite cycle's hold, the decisions in the 1 ns gap before the step's
*   hold edge, as a sub-ADC's would (tb_settle changes both in the 0.5 ns gap before sampling);
* - the steps in another order than tb_settle's default list (the same eight steps), so that a first/last
*   or min/max confusion in either bench shows;
* - its own stage-2 load: 4 cap_cmim 13.49 um square per side, 4 x (1.5 fF/um^2 x 13.49^2 + 0.04 fF/um
*   x 4 x 13.49) = 1.1005 pF at cap_typ (the cap corner scales the area term, as for every cap_cmim);
* - its own time point: the start of the step's P2 rising edge found on the P2 waveform it drives (its 10 %
*   and 90 % crossings, extrapolated to the ramp's start), the residue read where time - edge = 8 ns;
* - its own settled value: the mean of the residue over 55-65 ns after the edge (V at 60 ns for a linear
*   tail); drift = |that mean - the mean over 35-45 ns| (the move over 20 ns), limit DRIFT;
* - its own reduction: the per-step figures go into vectors, the worst error is vecmax over them.
* It fails (ERROR) when the transient stops early, an edge is not found where the stimulus put it, or a
* settled value still drifts.
* PARAM RESID reals -1 1 0.5,-0.75,-0.5,0.75,0.75,-0.5,-0.75,0.5 residue steps (V differential): tb_settle's default steps in another order
* PARAM SEGS ints 0 3 3,3,2,0,1,0,2,1 sub-ADC segment (decision code) of each step
* PARAM TMAX real 1e-12 1e-9 5e-11 maximum transient step (s)
* PARAM RELTOL real 1e-7 1e-3 1e-4 ngspice reltol
* PARAM DRIFT real 0.01 1000 20 limit on each settled value's move over 20 ns (uV)
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12 reltol=@RELTOL@ noopiter
* supplies, references, OTA bias (ideal: the bench drives the block's pins)
VSUP vdd 0 1.2
IREF vdd ib 50u
VCI vcmi 0 0.35
VCO vcm 0 0.6
VHI vrp 0 1.1
VLO vrn 0 0.1
* trim code 64 (T6 set), static
VT6 t6 0 1.2
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
* clocks and data: placeholders, rebuilt by the control script (alter @src[pwl])
VCK1E p1e 0 pwl(0 1.2 1 1.2)
VCK1 p1 0 pwl(0 1.2 1 1.2)
VCK2 p2 0 pwl(0 0 1 0)
VINP inp 0 pwl(0 0.6 1 0.6)
VINM inm 0 pwl(0 0.6 1 0.6)
VDC1 dc1 0 pwl(0 0 1 0)
VDC2 dc2 0 pwl(0 0 1 0)
VDC3 dc3 0 pwl(0 0 1 0)
XDUT vdd 0 inp inm op on ib vcmi vcm vrp vrn p1 p1e p2 dc1 dc2 dc3 t0 t1 t2 t3 t4 t5 t6 sp sn mdac
* stage-2 load, 1.1 pF per side
XCLOADP op 0 cap_cmim w=13.49u l=13.49u m=4
XCLOADN on 0 cap_cmim w=13.49u l=13.49u m=4
.control
set num_threads=1
setplot const
compose rs values @RESID@ (0)
compose sg values @SEGS@ (0)
let n = length(rs) - 1
if length(sg) ne length(rs)
  echo ERROR: RESID and SEGS have different counts
end
* timing (s) from the operating point: opposite cycle P1E 0-10.5n, P1 0-10.7n, P2 11.5-19.5n; step cycle
* P1E 20-30.5n, P1 20-30.7n, P2 from 31.5n (the hold edge) to the end
let te = 50e-12
let thold = 31.5e-9
let tstop = thold + 65.5e-9
compose ck1e values 0 1.2 10.5e-9 1.2 10.55e-9 0 20e-9 0 20.05e-9 1.2 30.5e-9 1.2 30.55e-9 0
compose ck1 values 0 1.2 10.7e-9 1.2 10.75e-9 0 20e-9 0 20.05e-9 1.2 30.7e-9 1.2 30.75e-9 0
compose ck2 values 0 0 11.5e-9 0 11.55e-9 1.2 19.5e-9 1.2 19.55e-9 0 31.5e-9 0 31.55e-9 1.2
alter @vck1e[pwl] = ck1e
alter @vck1[pwl] = ck1
alter @vck2[pwl] = ck2
* data sources: (0, opposite) (t, opposite) (t + te, the step's): the input at tin, in the middle of the
* opposite cycle's hold (its input gates open); the decisions at tdd, in the 1 ns gap before the step's hold
* edge (where the sub-ADC decides; the DAC's gates are closed until P2)
let tin = 15.5e-9
let tdd = 31e-9
let dw = vector(6)
let dw[0] = 0
let dw[2] = tin
let dw[4] = tin + te
let dwd = vector(6)
let dwd[0] = 0
let dwd[2] = tdd
let dwd[4] = tdd + te
* per-step figures (one padding value: ngspice cannot index a one-value vector; the reductions read 0..n-1)
let errv = vector(n + 1)*0
let statv = vector(n + 1)*0
let driftv = vector(n + 1)*0
let k = 0
dowhile k < n
  let r = rs[k]
  let s = sg[k]
  let vi = (r + s - 1.5)/2
  let so = 3 - s
  if abs(vi) > 1.000001
    echo ERROR: residue step $&r V in segment $&s needs the input $&vi V outside the full scale +-1 V
  else
    let dip = dw
    let dip[1] = 0.6 - vi/2
    let dip[3] = 0.6 - vi/2
    let dip[5] = 0.6 + vi/2
    let dim = dw
    let dim[1] = 0.6 + vi/2
    let dim[3] = 0.6 + vi/2
    let dim[5] = 0.6 - vi/2
    let dd1 = dwd
    let dd1[1] = 1.2*(so >= 1)
    let dd1[3] = 1.2*(so >= 1)
    let dd1[5] = 1.2*(s >= 1)
    let dd2 = dwd
    let dd2[1] = 1.2*(so >= 2)
    let dd2[3] = 1.2*(so >= 2)
    let dd2[5] = 1.2*(s >= 2)
    let dd3 = dwd
    let dd3[1] = 1.2*(so >= 3)
    let dd3[3] = 1.2*(so >= 3)
    let dd3[5] = 1.2*(s >= 3)
    alter @vinp[pwl] = dip
    alter @vinm[pwl] = dim
    alter @vdc1[pwl] = dd1
    alter @vdc2[pwl] = dd2
    alter @vdc3[pwl] = dd3
    save v(op) v(on) v(p2)
    tran 20p $&tstop 0 @TMAX@
    let tend = time[length(time)-1]
    let tsim = const.tstop
    if tend < tsim*0.999999
      echo ERROR: step $&const.k: the transient stopped at $&tend s, before $&tsim s
    end
    * the step's hold edge: the start of P2's second rising ramp, from its 10 % and 90 % crossings
    meas tran t10 when v(p2)=0.12 rise=2
    meas tran t90 when v(p2)=1.08 rise=2
    let t0 = t10 - (t90 - t10)/8
    let tset = const.thold
    if abs(t0 - tset) > 1e-12
      echo ERROR: step $&const.k: the P2 edge found at $&t0 s, the stimulus put it at $&tset s
    end
    * residue against the ideal (mV), time from the edge
    let dv = (v(op) - v(on) - const.r)*1000
    let trel = time - t0
    meas tran v8 find dv when trel=8e-9
    let wa = t0 + 35e-9
    let wb = t0 + 45e-9
    meas tran m40 avg dv from=$&wa to=$&wb
    let wa = t0 + 55e-9
    let wb = t0 + 65e-9
    meas tran m60 avg dv from=$&wa to=$&wb
    let const.errv[const.k] = abs(v8 - m60)
    let const.statv[const.k] = m60
    let const.driftv[const.k] = abs(m60 - m40)*1000
    setplot const
    destroy all
    let e = errv[k]
    let st = statv[k]
    let dr = driftv[k]
    echo RESULT err_mv_$&k $&e
    echo RESULT static_mv_$&k $&st
    echo RESULT drift_uv_$&k $&dr
    if dr > @DRIFT@
      echo ERROR: step $&k: the settled value moves by $&dr uV over 20 ns (limit DRIFT = @DRIFT@ uV)
    end
  end
  let k = k + 1
end
let last = n - 1
let w = vecmax(errv[0,last])
let ws = vecmax(abs(statv[0,last]))
let wd = vecmax(driftv[0,last])
echo RESULT xc_steps $&n
echo RESULT xc_settle_err_mv $&w
echo RESULT xc_static_err_max_mv $&ws
echo RESULT xc_drift_max_uv $&wd
.endc
.end
