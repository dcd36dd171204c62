* tb_gain: open-loop differential DC gain of the OTA with its CMFB loop closed
* Inputs at the MDAC input common mode (0.35 V), small AC differential drive;
* load per side = stage-2 sampling cap + comparators (1.1 pF, cap_cmim).
* @...@ fields are filled in by flow/run_bench.tcl.
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12
VDD vdd 0 1.2
IB vdd ib 50u
VIP inp 0 dc 0.35 ac 0.5
VIN inn 0 dc 0.35 ac -0.5
X1 vdd 0 inp inn outp outn ib 0 ota
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
.control
set num_threads=1
op
let vocm=(v(outp)+v(outn))/2
echo RESULT out_cm_v $&vocm
let cmerr=abs(vocm-0.6)*1000
echo RESULT out_cm_err_mv $&cmerr
ac dec 10 1 1e10
let g=db(v(outp)-v(outn))
meas ac a0 find g at=1
meas ac ugf when g=0
echo RESULT gain_db $&a0
echo RESULT ol_ugf_hz $&ugf
.endc
.end
