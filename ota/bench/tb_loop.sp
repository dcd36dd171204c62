* tb_loop: loop gain of the OTA in its MDAC hold-phase network at beta = 1/3,
* Tian double injection (voltage and current) at the OTA's output pins.
* The probe netlist (flow/probe_split.tcl) puts each output's own node, with the
* second-stage drains, the Miller caps and (R+C netlist) the output route, on new
* pins DP/DN inside the break, and the CMFB's sense devices on OUTP/OUTN outside,
* so every loop (differential, CMFB, common mode through CF) passes the break
* while the DC point is unchanged.
* Antisymmetric injection -> differential loop; symmetric -> common-mode loop.
* Network per side: CF = 1.62 pF (2 units), CS = 3.25 pF (4 units), CL = 1.1 pF, all cap_cmim (the MDAC's CS, DESIGN.md).
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12
.param ivp=0 ivn=0 iip=0 iin=0
VDD vdd 0 1.2
IB vdd ib 50u
VCMI vcmi 0 0.35
X1 vdd 0 inp inn bp bn ib 0 ap an ota
VZP bp ap dc 0 ac {ivp}
VZN bn an dc 0 ac {ivn}
IZP 0 bp dc 0 ac {iip}
IZN 0 bn dc 0 ac {iin}
XCFP bp inn cap_cmim w=23.3u l=23.3u m=2
XCFN bn inp cap_cmim w=23.3u l=23.3u m=2
XCSP inn vcmi cap_cmim w=23.3u l=23.3u m=4
XCSN inp vcmi cap_cmim w=23.3u l=23.3u m=4
XCLP bp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN bn 0 cap_cmim w=27.08u l=27.08u m=1
* DC path for the floating OTA inputs (bench only): 1 MH to vcmi. A short at DC, so the input
* pair's gate current (tens to hundreds of pA) cannot move the summing nodes off 0.35 V (a 1e9 ohm
* path moved them to 0.38-0.60 V). With the ~3.3 pF on each summing node (CF + CS + Cin) it
* resonates at f0 = 1/(2 pi sqrt(L C)) ~ 88 Hz; at the lowest AC frequency (1 kHz) it takes
* (f0/f)^2 < 1 % of the feedback current, at the 10 kHz gain point < 0.01 %, at crossover nothing.
LBP inp vcmi 1e6
LBN inn vcmi 1e6
.control
set num_threads=1
op
* the input common mode the loop ran at; more than 2 mV off 0.35 V prints a non-numeric
* figure, which run_bench.tcl fails
let incm=(v(inp)+v(inn))/2
let incm_err=abs(incm-0.35)*1000
echo RESULT in_cm_v $&incm
echo RESULT in_cm_err_mv $&incm_err
if incm_err > 2
  echo RESULT in_cm_check off_bias_by_more_than_2mV
end
alterparam ivp=1
alterparam ivn=-1
reset
ac dec 40 1e3 1e10
alterparam ivp=0
alterparam ivn=0
alterparam iip=1
alterparam iin=-1
reset
ac dec 40 1e3 1e10
alterparam iip=0
alterparam iin=0
alterparam ivp=1
alterparam ivn=1
reset
ac dec 40 1e3 1e10
alterparam ivp=0
alterparam ivn=0
alterparam iip=1
alterparam iin=1
reset
ac dec 40 1e3 1e10
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(A)/v(B), Ti = -i(A->B)/i(into B)
let tvd = -(ac1.v(ap)-ac1.v(an))/(ac1.v(bp)-ac1.v(bn))
let iwd = -(ac2.i(vzp)-ac2.i(vzn))
let tid = -iwd/(iwd+2)
let tdm = (tvd*tid-1)/(tvd+tid+2)
let tvc = -(ac3.v(ap)+ac3.v(an))/(ac3.v(bp)+ac3.v(bn))
let iwc = -(ac4.i(vzp)+ac4.i(vzn))
let tic = -iwc/(iwc+2)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let gdm = db(tdm)
let pdm = 180+180/pi*cph(tdm)
let gcm = db(tcm)
let pcm = 180+180/pi*cph(tcm)
meas ac dm_t0 find gdm at=1e4
meas ac dm_fc when gdm=0
meas ac dm_pm find pdm when gdm=0
meas ac cm_t0 find gcm at=1e4
meas ac cm_fc when gcm=0
meas ac cm_pm find pcm when gcm=0
echo RESULT dm_loop_gain_db $&dm_t0
echo RESULT dm_crossover_hz $&dm_fc
echo RESULT dm_pm_deg $&dm_pm
echo RESULT cm_loop_gain_db $&cm_t0
echo RESULT cm_crossover_hz $&cm_fc
echo RESULT cm_pm_deg $&cm_pm
.endc
.end
