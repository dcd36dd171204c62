* xc_loop: cross-check of tb_loop's loop gains (Tian double injection at the second-stage drains)
* by breaks at OTHER nodes, on the plain OTA netlist plus one gate split (no probe_split):
* - differential loop: Middlebrook's double injection at the OTA inputs (series voltage source
*   between each summing node and the OTA gate, shunt current source into the gate), combined as
*   1/(1+T) = 1/(1+Tv) + 1/(1+Ti). Every differential loop passes CF and the summing nodes.
* - common-mode loop: two loops share the outputs: (a) the CMFB (output CM sense -> e2 -> M7) and
*   (b) the CM path through CF, the summing nodes and the input pair (positive feedback, ~-20 dB).
*   (a) is broken at the gates of M7 (netlist from `flow/xcheck_net.tcl gate ... e2 E2G OUTP,OUTN`:
*   the M7 gates move to pin E2G, e2 becomes a pin), with (b) closed: Ta. (b) is broken at the OTA
*   inputs (symmetric injection) with the M7 gates held at AC ground by 1 F (their DC still from
*   e2 through the 0 V source): Tb. Bode's factorisation of the return difference gives the whole
*   CM loop: 1 + T = (1 + Ta)(1 + Tb).
* Network as tb_loop: CF = 1.62 pF, CS = 3.25 pF, CL = 1.1 pF per side (cap_cmim); summing nodes held
* at 0.35 V by 1 MH to vcmi (open above ~90 Hz; tb_loop.sp says why).
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12
.param ivd=0 iid=0 ivc=0 iic=0 iva=0 iia=0 ch=1e-21
VDD vdd 0 1.2
IB vdd ib 50u
VCMI vcmi 0 0.35
X1 vdd 0 gp gn outp outn ib 0 bg ae ota
* CMFB break: B (forward) = M7 gates bg, A (return) = e2 (ae)
VZA bg ae dc 0 ac {iva}
IZA 0 bg dc 0 ac {iia}
CHA bg 0 {ch}
* input break: B (forward) = OTA gates gp/gn, A (return) = summing nodes sp/sn
VZP gp sp dc 0 ac {ivd+ivc}
VZN gn sn dc 0 ac {-ivd+ivc}
IZP 0 gp dc 0 ac {iid+iic}
IZN 0 gn dc 0 ac {-iid+iic}
XCFP outp sn cap_cmim w=23.3u l=23.3u m=2
XCFN outn sp cap_cmim w=23.3u l=23.3u m=2
XCSP sn vcmi cap_cmim w=23.3u l=23.3u m=4
XCSN sp vcmi cap_cmim w=23.3u l=23.3u m=4
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
LBP sp vcmi 1e6
LBN sn vcmi 1e6
.control
set num_threads=1
op
let incm=(v(gp)+v(gn))/2
let incm_err=abs(incm-0.35)*1000
echo RESULT xc_in_cm_v $&incm
if incm_err > 2
  echo RESULT xc_in_cm_check off_bias_by_more_than_2mV
end
* ac1/ac2: differential, voltage then current injection at the inputs
alterparam ivd=1
reset
ac dec 100 1e4 1e10
alterparam ivd=0
alterparam iid=1
reset
ac dec 100 1e4 1e10
alterparam iid=0
* ac3/ac4: CMFB break at the M7 gates
alterparam iva=1
reset
ac dec 100 1e4 1e10
alterparam iva=0
alterparam iia=1
reset
ac dec 100 1e4 1e10
alterparam iia=0
* ac5/ac6: CM path through the inputs, M7 gates at AC ground
alterparam ch=1
alterparam ivc=1
reset
ac dec 100 1e4 1e10
alterparam ivc=0
alterparam iic=1
reset
ac dec 100 1e4 1e10
let tvd = -(ac1.v(sp)-ac1.v(sn))/(ac1.v(gp)-ac1.v(gn))
let ixd = -(ac2.i(vzp)-ac2.i(vzn))
let tid = -ixd/(ixd+2)
let tdm = 1/(1/(1+tvd)+1/(1+tid)) - 1
let tva = -ac3.v(ae)/ac3.v(bg)
let ixa = -ac4.i(vza)
let tia = -ixa/(ixa+1)
let ta = 1/(1/(1+tva)+1/(1+tia)) - 1
let tvb = -(ac5.v(sp)+ac5.v(sn))/(ac5.v(gp)+ac5.v(gn))
let ixb = -(ac6.i(vzp)+ac6.i(vzn))
let tib = -ixb/(ixb+2)
let tb = 1/(1/(1+tvb)+1/(1+tib)) - 1
let tcm = (1+ta)*(1+tb) - 1
let gdm = db(tdm)
let pdm = 180+180/pi*cph(tdm)
let gcm = db(tcm)
let pcm = 180+180/pi*cph(tcm)
let gb = db(tb)
meas ac dm_t0 find gdm at=1e4
meas ac dm_fc when gdm=0
meas ac dm_pm find pdm when gdm=0
meas ac cm_t0 find gcm at=1e4
meas ac cm_fc when gcm=0
meas ac cm_pm find pcm when gcm=0
meas ac cmb_t0 find gb at=1e4
echo RESULT xc_dm_loop_gain_db $&dm_t0
echo RESULT xc_dm_crossover_hz $&dm_fc
echo RESULT xc_dm_pm_deg $&dm_pm
echo RESULT xc_cm_loop_gain_db $&cm_t0
echo RESULT xc_cm_crossover_hz $&cm_fc
echo RESULT xc_cm_pm_deg $&cm_pm
echo RESULT xc_cm_path_b_gain_db $&cmb_t0
.endc
.end
