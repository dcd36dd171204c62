* xc_outcm_tran: cross-check of tb_gain's output common mode (from .op) by a second method: the
* settled value at the end of a power-up transient of the same network (VDD and the reference
* current ramp up from 0 in 100 ns, inputs at 0.35 V, CL = 1.1 pF per side). The figure is the
* mean of (v(outp)+v(outn))/2 over the last 200 ns of 12 us; it must have settled: drift between
* 11.5 us and 12 us above 50 uV prints a non-numeric figure (bench fails). 12 us: the class-AB
* load's gate (issue 7) is biased through ~0.5 MOhm on ~1.9 pF (RST low here): ~1 us per e-fold.
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12
VDD vdd 0 pwl(0 0 100n 1.2)
IB vdd ib pwl(0 0 100n 50u)
VIP inp 0 0.35
VIN inn 0 0.35
X1 vdd 0 inp inn outp outn ib 0 ota
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
.control
set num_threads=1
tran 2n 12u
let vocm = (v(outp)+v(outn))/2
meas tran cm_end avg vocm from=11.8u to=12u
meas tran cm_a find vocm at=11.5u
meas tran cm_b find vocm at=12u
let drift = abs(cm_b-cm_a)*1e6
let err = abs(cm_end-0.6)*1000
echo RESULT tran_out_cm_v $&cm_end
echo RESULT tran_out_cm_err_mv $&err
echo RESULT tran_cm_drift_uv $&drift
if drift > 50
  echo RESULT tran_settled no
end
.endc
.end
