* tb_noise: input-referred noise of the stage-1 MDAC (noise row: .noise plus kT/C, differential).
* Method (the lead's definition):
*  (a) hold phase (P1 = P1E = 0, P2 = 1.2 V), DC op with the summing nodes held at VCMI by 1 MH
*      inductors (bench-only DC path, as ota/bench/tb_loop.sp); noise v(outp,outn) VRP dec 50 1k 10G
*      with one summary per point (every generator's output density is kept); the spectrum plot is
*      written to hold_noise.raw and integrated by flow/noise_budget.tcl (trapezoid; recipes 7: noise2's
*      per-source totals are wrong for OSDI devices) over 1 kHz-10 GHz. The shot noise of the DC
*      leakage into the floating summing nodes (gate tunnelling of the input pair, junction leakage:
*      generators igs igd igb ibs ibd) is integrated with the weight 4 sin^2(pi f T) of a node reset
*      every cycle (T = 20 ns, one period), the rest as .noise gives it (DESIGN.md "Stage-1 OTA",
*      noise budget); the plain .noise figure and the leakage part are printed beside it. The deck's
*      own integral of onoise_spectrum (INFO) must equal the post-processor's .noise figure.
*      Check of the leakage part: its output density at 10 kHz against the shot noise of the DC
*      leakage (the inductors' DC current) through the hold-phase transimpedance from a summing node
*      to the output (same bench, AC current into the summing nodes in hold): RESULT leak_check_ratio.
*  (b) stage gain G from the same bench: .ac in hold, VRP ac +1, VRN ac -1. Per side the DAC moves
*      a net one unit (segment 1, P: +1 -2; segment 2, P: +2 -1), so v(out diff) = 2 Cu/CF_eff * k
*      (k: closed-loop factor) and the gain from the input (4 units) is G = 2 |v(out diff)| at 10 kHz.
*      Input-referred hold noise = v_out_hold / G.
*  (c) kT/C: sampled noise, input referred, sqrt(2 k T Ct / CS^2) (differential, both sides).
*      Ct = total capacitance on a summing node in the sampling state (P1 = P1E = 1.2, P2 = 0):
*      a differential AC current (+1/-1 A) into SUMP/SUMN, Y = 2/v(sump,sumn) per side,
*      Ct = Im(Y)/(2 pi f) at f = 100 MHz, inside the sampling network's bandwidth (top-plate switch
*      and Ct: ~0.6 GHz), where the switch's noise is sampled (DESIGN.md "Milestone 1", noise). The
*      top-plate switch adds only a conductance to Re(Y).
*      CS from the same run: the AC current the input sources VINP/VINN take through the sampling
*      caps (bottom plates on VINP/VINN through the input gates): CS = Im(i_diff/v_diff)/(2 pi f).
*  (d) beta in hold: differential AC current into OUTP/OUTN, beta = |v(sump,sumn)/v(outp,outn)|
*      at 10 kHz (beta_lf) and 200 MHz (beta_hf). A0 = |v(out diff)/v(sum diff)| at 10 kHz from
*      the reference-driven .ac of (b).
* Note: the OTA's first stage has a gain of ~30 from a summing node to the opposite drain (x1/x2), so
* the input pair's gate-drain capacitance (~75 fF) adds ~2 pF (Miller) to each summing node up to a
* few MHz: it lowers beta_lf (~0.17) against beta_hf (~0.25). It is part of Ct below ~5 MHz only, a
* band that holds ~1 % of the sampled noise; Ct at 1 MHz (and the kT/C it would give, an upper bound)
* and at 10 MHz and 1 GHz are printed beside the figure for that reason.
* PARAM CODE int 0 127 64 C_F trim code
* PARAM SEG int 1 2 1 sub-ADC segment (decision code) held in the hold phase
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
* noopiter: straight to gmin stepping. For some trim codes (0, 127) the first plain Newton pass of the
* op meets a singular matrix at a DAC gate node (x1.xdac3.gpp) before gmin stepping converges to the
* same point; run_bench.tcl fails on that warning. Same figures at code 64 with and without it.
.option rshunt=1e12 noopiter
.param seg=@SEG@ code=@CODE@ tempc=@TEMP@
* ph = 0: hold; ph = 1: sampling. acr: reference drive; aco: output current; acs: summing-node current
.param ph=0 acr=0 aco=0 acs=0
VDD vdd 0 1.2
IB vdd ib 50u
VCMI vcmi 0 0.35
VCM vcm 0 0.6
VRP vrp 0 dc 1.1 ac {acr}
VRN vrn 0 dc 0.1 ac {-acr}
VINP vinp 0 0.6
VINN vinn 0 0.6
VD1 d1 0 {seg>=1?1.2:0}
VD2 d2 0 {seg>=2?1.2:0}
VD3 d3 0 {seg>=3?1.2:0}
VP1 p1 0 {ph*1.2}
VP1E p1e 0 {ph*1.2}
VP2 p2 0 {(1-ph)*1.2}
VT0 t0 0 {floor(code/1)%2*1.2}
VT1 t1 0 {floor(code/2)%2*1.2}
VT2 t2 0 {floor(code/4)%2*1.2}
VT3 t3 0 {floor(code/8)%2*1.2}
VT4 t4 0 {floor(code/16)%2*1.2}
VT5 t5 0 {floor(code/32)%2*1.2}
VT6 t6 0 {floor(code/64)%2*1.2}
X1 vdd 0 vinp vinn outp outn ib vcmi vcm vrp vrn p1 p1e p2 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 sump sumn mdac
* load: stage-2 sampling caps + comparators, 1.1 pF per side (as tb_settle)
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
* bench-only DC path of the summing nodes (hold: floating). 1 MH with ~3.5 pF resonates near 85 Hz:
* at 1 kHz it takes < 1 % of the feedback current, at 10 kHz < 0.01 %. Noiseless (ideal L).
LBP sump vcmi 1e6
LBN sumn vcmi 1e6
* bench AC current injection (0 DC): outputs (beta), summing nodes (Ct, CS)
IOP 0 outp dc 0 ac {aco}
ION 0 outn dc 0 ac {-aco}
ISP 0 sump dc 0 ac {acs}
ISN 0 sumn dc 0 ac {-acs}
.control
set num_threads=1
* $&vec prints numdgt significant digits
set numdgt = 12
* ---- (a) hold: operating point and noise
op
let scm = (v(sump)+v(sumn))/2
let scm_err = abs(scm-0.35)*1000
let ocm = (v(outp)+v(outn))/2
let odm = v(outp)-v(outn)
echo INFO hold op: summing CM $&scm V, output CM $&ocm V, output DM $&odm V
echo RESULT sum_cm_v $&scm
if scm_err > 2
  echo ERROR: hold-phase summing-node CM $&scm V is more than 2 mV off 0.35 V
end
let ilk = abs(i(lbp)) + abs(i(lbn))
set s_ilk = "$&ilk"
echo INFO hold op: DC leakage into the summing nodes $&ilk A (sum of both sides)
noise v(outp,outn) vrp dec 50 1e3 1e10 1
* the spectrum plot comes just before the totals plot the noise analysis leaves current
setplot previous
write hold_noise.raw
* leakage generators' output density at 10 kHz (point 50 of dec 50 from 1 kHz) is read by the post-processor
let fr = real(frequency)
let np = length(fr)
let s2 = onoise_spectrum^2
let fa = fr[0,np-2]
let fb = fr[1,np-1]
let sa = s2[0,np-2]
let sb = s2[1,np-1]
let seg2 = (fb-fa)*(sa+sb)/2
let fm = sqrt(fa*fb)
* ngspice has no sum(): mean() times the count
let nseg = np-1
let tot2 = mean(seg2)*nseg
let hi2 = mean(seg2*(fm gt 1e9))*nseg
let lo2 = mean(seg2*(fm lt 1e6))*nseg
let vout = sqrt(tot2)
let vout_uv = vout*1e6
let hi_pct = 100*hi2/tot2
let lo_pct = 100*lo2/tot2
let f0 = fr[0]
let f1 = fr[np-1]
* output density (nV/rtHz) at 1 kHz, 1 MHz, 100 MHz, 1 GHz (dec 50 from 1 kHz: points 0, 150, 250, 300)
let dn0 = onoise_spectrum[0]*1e9
let dn1 = onoise_spectrum[150]*1e9
let dn2 = onoise_spectrum[250]*1e9
let dn3 = onoise_spectrum[300]*1e9
echo INFO noise: $&np points, $&f0 .. $&f1 Hz, .noise output noise (this deck's integral) $&vout_uv uV
echo INFO output density nV/rtHz: 1 kHz $&dn0, 1 MHz $&dn1, 100 MHz $&dn2, 1 GHz $&dn3
* vectors live in their plot: carry the figures across analyses in shell variables
set s_vout = "$&vout"
set s_tot2 = "$&tot2"
set s_hi = "$&hi_pct"
set s_lo = "$&lo_pct"
* ---- (b) hold: reference-driven AC -> stage gain G and the OTA gain A0 in the MDAC
alterparam acr=1
reset
ac dec 10 1e3 1e9
let vod = v(outp)-v(outn)
let vsd = v(sump)-v(sumn)
let gstage = 2*mag(vod)
let a0 = mag(vod)/mag(vsd)
meas ac g10k find gstage at=1e4
meas ac a010k find a0 at=1e4
let a0db = 20*log10(a010k)
set s_a0db = "$&a0db"
set s_g = "$&g10k"
* ---- (d) hold: output current injection -> beta
alterparam acr=0
alterparam aco=1
reset
ac dec 10 1e3 1e9
let bet = mag(v(sump)-v(sumn))/mag(v(outp)-v(outn))
meas ac blf find bet at=1e4
meas ac bhf find bet at=2e8
set s_blf = "$&blf"
set s_bhf = "$&bhf"
* ---- (e) hold: summing-node current injection -> transimpedance to the output (leakage check)
alterparam aco=0
alterparam acs=1
reset
ac dec 10 1e3 1e5
let zd = mag(v(outp)-v(outn))
meas ac zd10k find zd at=1e4
set s_zd = "$&zd10k"
* ---- (c) sampling: summing-node current injection -> Ct, CS
alterparam aco=0
alterparam acs=1
alterparam ph=1
reset
op
let scms = (v(sump)+v(sumn))/2
let ocms = (v(outp)+v(outn))/2
echo INFO sampling op: summing CM $&scms V, output CM $&ocms V
* 1 MHz (the figure) and 10 MHz .. 1 GHz (information: the OTA's input Miller capacitance, first-stage
* gain ~30 on the input pair's Cgd in this state, is part of Ct at 1 MHz and rolls off above ~5 MHz)
ac dec 1 1e6 1e9
let w = 2*pi*real(frequency)
let vsd = v(sump)-v(sumn)
let ysum = 2/vsd
let ctv = imag(ysum)/w
let gsw = real(ysum)
let ycs = (i(vinp)-i(vinn))/vsd
let csv = imag(ycs)/w
let ct = ctv[2]
let cs = csv[0]
let gs = gsw[0]
let ct1m = ctv[0]*1e12
let ct10m = ctv[1]*1e12
let ct1g = ctv[3]*1e12
set s_ct = "$&ct"
set s_cs = "$&cs"
set s_ct1m = "$&ct1m"
echo INFO sampling: summing-node conductance per side $&gs S (top-plate switch)
echo INFO sampling: Ct at 1 MHz $&ct1m pF, 10 MHz $&ct10m pF, 1 GHz $&ct1g pF
* ---- figures
setplot const
let ct = $s_ct
let cs = $s_cs
let vout = $s_vout
let tot2 = $s_tot2
let g10k = $s_g
let blf = $s_blf
let bhf = $s_bhf
let a0db = $s_a0db
let hi_pct = $s_hi
let lo_pct = $s_lo
let vout_uv = vout*1e6
let kb = 1.380649e-23
let tk = @TEMP@ + 273.15
let hold_in = vout/g10k
let ktc2 = 2*kb*tk*ct/(cs*cs)
let ktc = sqrt(abs(ktc2))
let totn = sqrt(hold_in^2 + ktc^2)
let noise_uv = totn*1e6
let hold_uv = hold_in*1e6
let ktc_uv = ktc*1e6
let ct_pf = ct*1e12
let cs_pf = cs*1e12
let ktc_lf_uv = sqrt(2*kb*tk*$s_ct1m*1e-12/(cs*cs))*1e6
let ct1m_pf = $s_ct1m
echo RESULT ct_1mhz_pf $&ct1m_pf
echo RESULT noise_ktc_1mhz_uv $&ktc_lf_uv
echo RESULT noise_ktc_uv $&ktc_uv
* predicted leakage output density at 10 kHz: each side's shot noise 2 q I through half the
* differential transimpedance (V/rtHz)
let zd10k = $s_zd
let ilk = $s_ilk
let lkpred = sqrt(2*1.602176634e-19*ilk)*zd10k/2
set s_ktc = "$&ktc_uv"
set s_lk = "$&lkpred"
set s_gs = "$&g10k"
shell tclsh @FLOW@/noise_budget.tcl hold_noise.raw $s_gs $s_ktc 20e-9 16 $s_lk
echo RESULT noise_above_1ghz_pct $&hi_pct
echo RESULT noise_below_1mhz_pct $&lo_pct
echo RESULT stage_gain $&g10k
echo RESULT ct_pf $&ct_pf
echo RESULT cs_pf $&cs_pf
echo RESULT beta_lf $&blf
echo RESULT beta_hf $&bhf
echo RESULT a0_db $&a0db
* impossible figures fail the run
if ct le 0
  echo ERROR: summing-node capacitance $&ct_pf pF is not positive
end
if cs le 0
  echo ERROR: sampling capacitance $&cs_pf pF is not positive
end
if ct lt cs
  echo ERROR: summing-node capacitance $&ct_pf pF is below the sampling capacitance $&cs_pf pF
end
if g10k lt 1.5
  echo ERROR: stage gain $&g10k is outside 1.5..2.5
end
if g10k gt 2.5
  echo ERROR: stage gain $&g10k is outside 1.5..2.5
end
if blf le 0
  echo ERROR: beta_lf $&blf is not positive
end
if blf ge 1
  echo ERROR: beta_lf $&blf is not below 1
end
if tot2 le 0
  echo ERROR: integrated output noise power $&tot2 is not positive
end
.endc
.end
