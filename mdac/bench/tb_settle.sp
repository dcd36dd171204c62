* tb_settle: residue settling of the stage-1 MDAC in the 8 ns hold phase (settling row).
* Method (DESIGN.md "Milestone 1", settling): per step, cycle 0 samples the input that gives the
* opposite residue (-R, mirrored segment) and holds it; cycle 1 samples the step's input and holds
* it. Error = |Vres(8 ns after the P2 edge) - Vres(60 ns)|, the settled value, whose drift over its
* last 20 ns must stay under DRIFT = 20 uV (4 % of the 0.49 mV limit; the OTA's slowest tail, ~20 ns at ss). Static error = settled value - ideal residue, reported apart.
* Ideal residue R = 2 Vin - (Vref/2)(2 SEG - 3), Vref = 1 V: the step's input is (R + SEG - 1.5)/2.
* PARAM RESID reals -1 1 0.5,-0.5,0.75,-0.75,0.75,-0.75,-0.5,0.5 residue steps (V differential; within the back end's full scale +-Vref)
* PARAM SEGS ints 0 3 1,2,1,2,0,3,0,3 sub-ADC segment (decision code) of each step
* PARAM CODE int 0 127 64 C_F trim code
* PARAM TMAX real 1e-13 1e-10 5e-11 maximum transient step (s)
* PARAM RELTOL real 1e-7 1e-3 1e-4 ngspice reltol
* PARAM DRIFT real 0.01 1000 20 limit on the move of each settled value over its last 20 ns (uV)
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
* noopiter: the op goes straight to gmin stepping; the plain Newton pass hits a transient "singular matrix"
* at a DAC logic node (x1.xdacN.gpp) on some corners before gmin stepping reaches the same point
.option rshunt=1e12 reltol=@RELTOL@ noopiter
.param vin=0 seg=1 code=@CODE@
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
* one padding value each: ngspice cannot index a one-value vector
compose resv values @RESID@ (0)
compose segv values @SEGS@ (0)
let nst = length(resv) - 1
if length(segv) ne length(resv)
  echo ERROR: RESID has $&nst steps but SEGS has a different count
end
let emax = 0
let smax = 0
let dmax = 0
let k = 0
dowhile k < nst
  let r = resv[k]
  let s = segv[k]
  let vi = (r + s - 1.5)/2
  if abs(vi) > 1.000001
    echo ERROR: residue step $&r V in segment $&s needs the input $&vi V outside the full scale +-1 V
  else
    alterparam vin = $&vi
    alterparam seg = $&s
    reset
    tran 10p 91n 0 @TMAX@
    let tend = time[length(time)-1]
    if tend < 90.99e-9
      echo ERROR: step $&k: the transient stopped at $&tend s, before 91 ns
    end
    let vd = v(outp)-v(outn)
    meas tran v8 find vd at=39n
    meas tran v71 find vd at=71n
    meas tran vinf find vd at=91n
    let err = abs(v8-vinf)*1000
    let stat = (vinf-const.r)*1000
    let drift = abs(vinf-v71)*1e6
    echo RESULT res_$&k $&vinf
    echo RESULT err_mv_$&k $&err
    echo RESULT static_mv_$&k $&stat
    echo RESULT drift_uv_$&k $&drift
    if drift > @DRIFT@
      echo ERROR: step $&k: the settled value still moves by $&drift uV over its last 20 ns (limit DRIFT = @DRIFT@ uV)
    end
    let const.emax = max(const.emax, err)
    let const.smax = max(const.smax, abs(stat))
    let const.dmax = max(const.dmax, drift)
    setplot const
  end
  let k = k + 1
end
echo RESULT steps $&nst
echo RESULT settle_err_mv $&emax
echo RESULT static_err_max_mv $&smax
echo RESULT drift_max_uv $&dmax
.endc
.end
