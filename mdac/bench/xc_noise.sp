* xc_noise: second method for the input-referred hold-phase noise of the stage-1 MDAC (cross-check of
* tb_noise.sp noise_hold_uv). Method B: the same OTA (second instance XOB) in an equivalent hold-phase
* network built from plain cap_cmim caps (the MDAC's CS, CF and trim units, same sizes) and ideal
* resistors in place of the switches. Each resistor takes the channel conductance (gds) that the
* corresponding conducting or off kit MOS switch of the real MDAC (X1, same deck, same hold op) has at
* its operating point: DAC switches, unit-4 and feedback gates, the trim gates (to the CF plate
* or to VCM) and the reset gates; an off switch gets its own (pS) conductance, floored at 1 fS.
* A resistor's 4kTR and the triode channel's 4kT gds (vds = 0) are the same noise, so B holds the
* switches' noise without their junction and gate capacitances, the clock buffers and the off
* top-plate and input switches. The noise of B is integrated the same way (onoise_spectrum of
* noise1, trapezoid, 1 kHz-10 GHz), divided by B's own stage gain (reference-driven .ac at 10 kHz,
* G = 2 |v(out diff)|). Printed besides: B with the switches shorted (OTA alone) and the textbook
* estimate 2 kT gamma (1 + gm3/gm1) / (beta Cc) of a two-stage Miller OTA in feedback (information;
* gm3: both first-stage loads, M3 and M3B).
* The gated hold figure (tb_noise noise_hold_uv) counts the shot noise of the DC leakage into the
* floating summing nodes at its value for a node reset every cycle (T = 20 ns). B does the same its own
* way, without the per-generator post-processor: B's leakage is the DC current of its two 1 MH
* inductors (the OTA's gate current), its output density K/f with K = sqrt(2 q I) |Zd(10 kHz)| / 2 x 10 kHz
* (Zd: B's differential transimpedance from the summing nodes to the output, by AC); .noise counts
* K^2 (1/f1 - 1/f2) of it over the band, the reset leaves the closed form 2 pi^2 K^2 T. Hence
* xc_noise_hold_reset_uv = sqrt(vout^2 - K^2 (1/f1 - 1/f2) + 2 pi^2 K^2 T) / G_B, the hold part of
* the total noise's second method (with xc_ktc.sp's kT/C: flow/xc_rss.tcl, spec/xcheck.tsv noise_total).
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
.param seg=@SEG@ code=@CODE@
.param acr=0 aco=0 acs=0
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
* hold phase
VP1 p1 0 0
VP1E p1e 0 0
VP2 p2 0 1.2
VT0 t0 0 {floor(code/1)%2*1.2}
VT1 t1 0 {floor(code/2)%2*1.2}
VT2 t2 0 {floor(code/4)%2*1.2}
VT3 t3 0 {floor(code/8)%2*1.2}
VT4 t4 0 {floor(code/16)%2*1.2}
VT5 t5 0 {floor(code/32)%2*1.2}
VT6 t6 0 {floor(code/64)%2*1.2}
* ---- A: the MDAC in hold, as tb_noise (its operating point gives the switch conductances)
X1 vdd 0 vinp vinn outp outn ib vcmi vcm vrp vrn p1 p1e p2 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 sump sumn mdac
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
LBP sump vcmi 1e6
LBN sumn vcmi 1e6
* ---- B: the OTA in the equivalent network (summing node SUMPB = OTA INN -> OUTPB, as in the MDAC)
IBB vdd ibb 50u
XOB vdd 0 sumnb sumpb outpb outnb ibb 0 ota
XCLPB outpb 0 cap_cmim w=27.08u l=27.08u m=1
XCLNB outnb 0 cap_cmim w=27.08u l=27.08u m=1
LBPB sumpb vcmi 1e6
LBNB sumnb vcmi 1e6
* bench AC current into B's outputs (beta of B)
IOPB 0 outpb dc 0 ac {aco}
IONB 0 outnb dc 0 ac {-aco}
* bench AC current into B's summing nodes (transimpedance for the leakage's density)
ISPB 0 sumpb dc 0 ac {acs}
ISNB 0 sumnb dc 0 ac {-acs}
* switch resistances (ohm), set from X1's operating point by alterparam below
.param p_rdp1p=1e6 p_rdp1n=1e6 p_rdp2p=1e6 p_rdp2n=1e6 p_rdp3p=1e6 p_rdp3n=1e6
.param p_rdp4=1e6 p_rfbp=1e6 p_rfrp=1e6 p_rtop0=1e6 p_rtvp0=1e6 p_rtop1=1e6
.param p_rtvp1=1e6 p_rtop2=1e6 p_rtvp2=1e6 p_rtop3=1e6 p_rtvp3=1e6 p_rtop4=1e6
.param p_rtvp4=1e6 p_rtop5=1e6 p_rtvp5=1e6 p_rtop6=1e6 p_rtvp6=1e6 p_rdn1p=1e6
.param p_rdn1n=1e6 p_rdn2p=1e6 p_rdn2n=1e6 p_rdn3p=1e6 p_rdn3n=1e6 p_rdn4=1e6
.param p_rfbn=1e6 p_rfrn=1e6 p_rton0=1e6 p_rtvn0=1e6 p_rton1=1e6 p_rtvn1=1e6
.param p_rton2=1e6 p_rtvn2=1e6 p_rton3=1e6 p_rtvn3=1e6 p_rton4=1e6 p_rtvn4=1e6
.param p_rton5=1e6 p_rtvn5=1e6 p_rton6=1e6 p_rtvn6=1e6
XCBP1 sumpb bp1b cap_cmim w=23.3u l=23.3u m=1
RDP1P bp1b vrp {p_rdp1p}
RDP1N bp1b vrn {p_rdp1n}
XCBP2 sumpb bp2b cap_cmim w=23.3u l=23.3u m=1
RDP2P bp2b vrp {p_rdp2p}
RDP2N bp2b vrn {p_rdp2n}
XCBP3 sumpb bp3b cap_cmim w=23.3u l=23.3u m=1
RDP3P bp3b vrp {p_rdp3p}
RDP3N bp3b vrn {p_rdp3n}
XCBP4 sumpb bp4b cap_cmim w=23.3u l=23.3u m=1
RDP4 bp4b vcm {p_rdp4}
XCFPB sumpb fpb cap_cmim w=22.2u l=22.2u m=2
RFBP fpb outpb {p_rfbp}
RFRP fpb vcm {p_rfrp}
XCTP0 sumpb tp0b cap_cmim w=1.15u l=1.15u m=1
RTOP0 tp0b fpb {p_rtop0}
RTVP0 tp0b vcm {p_rtvp0}
XCTP1 sumpb tp1b cap_cmim w=1.15u l=1.15u m=2
RTOP1 tp1b fpb {p_rtop1}
RTVP1 tp1b vcm {p_rtvp1}
XCTP2 sumpb tp2b cap_cmim w=1.15u l=1.15u m=4
RTOP2 tp2b fpb {p_rtop2}
RTVP2 tp2b vcm {p_rtvp2}
XCTP3 sumpb tp3b cap_cmim w=1.15u l=1.15u m=8
RTOP3 tp3b fpb {p_rtop3}
RTVP3 tp3b vcm {p_rtvp3}
XCTP4 sumpb tp4b cap_cmim w=1.15u l=1.15u m=16
RTOP4 tp4b fpb {p_rtop4}
RTVP4 tp4b vcm {p_rtvp4}
XCTP5 sumpb tp5b cap_cmim w=1.15u l=1.15u m=32
RTOP5 tp5b fpb {p_rtop5}
RTVP5 tp5b vcm {p_rtvp5}
XCTP6 sumpb tp6b cap_cmim w=1.15u l=1.15u m=64
RTOP6 tp6b fpb {p_rtop6}
RTVP6 tp6b vcm {p_rtvp6}
XCBN1 sumnb bn1b cap_cmim w=23.3u l=23.3u m=1
RDN1P bn1b vrp {p_rdn1p}
RDN1N bn1b vrn {p_rdn1n}
XCBN2 sumnb bn2b cap_cmim w=23.3u l=23.3u m=1
RDN2P bn2b vrp {p_rdn2p}
RDN2N bn2b vrn {p_rdn2n}
XCBN3 sumnb bn3b cap_cmim w=23.3u l=23.3u m=1
RDN3P bn3b vrp {p_rdn3p}
RDN3N bn3b vrn {p_rdn3n}
XCBN4 sumnb bn4b cap_cmim w=23.3u l=23.3u m=1
RDN4 bn4b vcm {p_rdn4}
XCFNB sumnb fnb cap_cmim w=22.2u l=22.2u m=2
RFBN fnb outnb {p_rfbn}
RFRN fnb vcm {p_rfrn}
XCTN0 sumnb tn0b cap_cmim w=1.15u l=1.15u m=1
RTON0 tn0b fnb {p_rton0}
RTVN0 tn0b vcm {p_rtvn0}
XCTN1 sumnb tn1b cap_cmim w=1.15u l=1.15u m=2
RTON1 tn1b fnb {p_rton1}
RTVN1 tn1b vcm {p_rtvn1}
XCTN2 sumnb tn2b cap_cmim w=1.15u l=1.15u m=4
RTON2 tn2b fnb {p_rton2}
RTVN2 tn2b vcm {p_rtvn2}
XCTN3 sumnb tn3b cap_cmim w=1.15u l=1.15u m=8
RTON3 tn3b fnb {p_rton3}
RTVN3 tn3b vcm {p_rtvn3}
XCTN4 sumnb tn4b cap_cmim w=1.15u l=1.15u m=16
RTON4 tn4b fnb {p_rton4}
RTVN4 tn4b vcm {p_rtvn4}
XCTN5 sumnb tn5b cap_cmim w=1.15u l=1.15u m=32
RTON5 tn5b fnb {p_rton5}
RTVN5 tn5b vcm {p_rtvn5}
XCTN6 sumnb tn6b cap_cmim w=1.15u l=1.15u m=64
RTON6 tn6b fnb {p_rton6}
RTVN6 tn6b vcm {p_rtvn6}
.control
set num_threads=1
set numdgt = 12
let kb = 1.380649e-23
let tk = @TEMP@ + 273.15
op
let scm = (v(sump)+v(sumn))/2
let scmb = (v(sumpb)+v(sumnb))/2
echo INFO summing CM: A $&scm V, B $&scmb V
* B's DC leakage into its summing nodes (the OTA's gate current), through its 1 MH inductors
let ilkb = abs(i(lbpb)) + abs(i(lbnb))
set s_ilkb = "$&ilkb"
echo INFO B: DC leakage into the summing nodes $&ilkb A (sum of both sides)
* ---- switch conductances of A -> resistors of B
let gg = max(@n.x1.xdac1.xspp.nsg13_lv_pmos[gds], 1e-15)
let rr = 1/gg
set r_rdp1p = "$&rr"
alterparam p_rdp1p = $r_rdp1p
let gg = max(@n.x1.xdac1.xspn.nsg13_lv_nmos[gds], 1e-15)
let rr = 1/gg
set r_rdp1n = "$&rr"
alterparam p_rdp1n = $r_rdp1n
let gg = max(@n.x1.xdac2.xspp.nsg13_lv_pmos[gds], 1e-15)
let rr = 1/gg
set r_rdp2p = "$&rr"
alterparam p_rdp2p = $r_rdp2p
let gg = max(@n.x1.xdac2.xspn.nsg13_lv_nmos[gds], 1e-15)
let rr = 1/gg
set r_rdp2n = "$&rr"
alterparam p_rdp2n = $r_rdp2n
let gg = max(@n.x1.xdac3.xspp.nsg13_lv_pmos[gds], 1e-15)
let rr = 1/gg
set r_rdp3p = "$&rr"
alterparam p_rdp3p = $r_rdp3p
let gg = max(@n.x1.xdac3.xspn.nsg13_lv_nmos[gds], 1e-15)
let rr = 1/gg
set r_rdp3n = "$&rr"
alterparam p_rdp3n = $r_rdp3n
let gg = max((@n.x1.xd4p.xn.nsg13_lv_nmos[gds]+@n.x1.xd4p.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rdp4 = "$&rr"
alterparam p_rdp4 = $r_rdp4
let gg = max((@n.x1.xsfbp.xn.nsg13_lv_nmos[gds]+@n.x1.xsfbp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rfbp = "$&rr"
alterparam p_rfbp = $r_rfbp
let gg = max((@n.x1.xsfrp.xn.nsg13_lv_nmos[gds]+@n.x1.xsfrp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rfrp = "$&rr"
alterparam p_rfrp = $r_rfrp
let gg = max((@n.x1.xtr0.xop.xn.nsg13_lv_nmos[gds]+@n.x1.xtr0.xop.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtop0 = "$&rr"
alterparam p_rtop0 = $r_rtop0
let gg = max((@n.x1.xtr0.xfp.xn.nsg13_lv_nmos[gds]+@n.x1.xtr0.xfp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvp0 = "$&rr"
alterparam p_rtvp0 = $r_rtvp0
let gg = max((@n.x1.xtr1.xop.xn.nsg13_lv_nmos[gds]+@n.x1.xtr1.xop.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtop1 = "$&rr"
alterparam p_rtop1 = $r_rtop1
let gg = max((@n.x1.xtr1.xfp.xn.nsg13_lv_nmos[gds]+@n.x1.xtr1.xfp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvp1 = "$&rr"
alterparam p_rtvp1 = $r_rtvp1
let gg = max((@n.x1.xtr2.xop.xn.nsg13_lv_nmos[gds]+@n.x1.xtr2.xop.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtop2 = "$&rr"
alterparam p_rtop2 = $r_rtop2
let gg = max((@n.x1.xtr2.xfp.xn.nsg13_lv_nmos[gds]+@n.x1.xtr2.xfp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvp2 = "$&rr"
alterparam p_rtvp2 = $r_rtvp2
let gg = max((@n.x1.xtr3.xop.xn.nsg13_lv_nmos[gds]+@n.x1.xtr3.xop.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtop3 = "$&rr"
alterparam p_rtop3 = $r_rtop3
let gg = max((@n.x1.xtr3.xfp.xn.nsg13_lv_nmos[gds]+@n.x1.xtr3.xfp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvp3 = "$&rr"
alterparam p_rtvp3 = $r_rtvp3
let gg = max((@n.x1.xtr4.xop.xn.nsg13_lv_nmos[gds]+@n.x1.xtr4.xop.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtop4 = "$&rr"
alterparam p_rtop4 = $r_rtop4
let gg = max((@n.x1.xtr4.xfp.xn.nsg13_lv_nmos[gds]+@n.x1.xtr4.xfp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvp4 = "$&rr"
alterparam p_rtvp4 = $r_rtvp4
let gg = max((@n.x1.xtr5.xop.xn.nsg13_lv_nmos[gds]+@n.x1.xtr5.xop.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtop5 = "$&rr"
alterparam p_rtop5 = $r_rtop5
let gg = max((@n.x1.xtr5.xfp.xn.nsg13_lv_nmos[gds]+@n.x1.xtr5.xfp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvp5 = "$&rr"
alterparam p_rtvp5 = $r_rtvp5
let gg = max((@n.x1.xtr6.xop.xn.nsg13_lv_nmos[gds]+@n.x1.xtr6.xop.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtop6 = "$&rr"
alterparam p_rtop6 = $r_rtop6
let gg = max((@n.x1.xtr6.xfp.xn.nsg13_lv_nmos[gds]+@n.x1.xtr6.xfp.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvp6 = "$&rr"
alterparam p_rtvp6 = $r_rtvp6
let gg = max(@n.x1.xdac1.xsnp.nsg13_lv_pmos[gds], 1e-15)
let rr = 1/gg
set r_rdn1p = "$&rr"
alterparam p_rdn1p = $r_rdn1p
let gg = max(@n.x1.xdac1.xsnn.nsg13_lv_nmos[gds], 1e-15)
let rr = 1/gg
set r_rdn1n = "$&rr"
alterparam p_rdn1n = $r_rdn1n
let gg = max(@n.x1.xdac2.xsnp.nsg13_lv_pmos[gds], 1e-15)
let rr = 1/gg
set r_rdn2p = "$&rr"
alterparam p_rdn2p = $r_rdn2p
let gg = max(@n.x1.xdac2.xsnn.nsg13_lv_nmos[gds], 1e-15)
let rr = 1/gg
set r_rdn2n = "$&rr"
alterparam p_rdn2n = $r_rdn2n
let gg = max(@n.x1.xdac3.xsnp.nsg13_lv_pmos[gds], 1e-15)
let rr = 1/gg
set r_rdn3p = "$&rr"
alterparam p_rdn3p = $r_rdn3p
let gg = max(@n.x1.xdac3.xsnn.nsg13_lv_nmos[gds], 1e-15)
let rr = 1/gg
set r_rdn3n = "$&rr"
alterparam p_rdn3n = $r_rdn3n
let gg = max((@n.x1.xd4n.xn.nsg13_lv_nmos[gds]+@n.x1.xd4n.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rdn4 = "$&rr"
alterparam p_rdn4 = $r_rdn4
let gg = max((@n.x1.xsfbn.xn.nsg13_lv_nmos[gds]+@n.x1.xsfbn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rfbn = "$&rr"
alterparam p_rfbn = $r_rfbn
let gg = max((@n.x1.xsfrn.xn.nsg13_lv_nmos[gds]+@n.x1.xsfrn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rfrn = "$&rr"
alterparam p_rfrn = $r_rfrn
let gg = max((@n.x1.xtr0.xon.xn.nsg13_lv_nmos[gds]+@n.x1.xtr0.xon.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rton0 = "$&rr"
alterparam p_rton0 = $r_rton0
let gg = max((@n.x1.xtr0.xfn.xn.nsg13_lv_nmos[gds]+@n.x1.xtr0.xfn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvn0 = "$&rr"
alterparam p_rtvn0 = $r_rtvn0
let gg = max((@n.x1.xtr1.xon.xn.nsg13_lv_nmos[gds]+@n.x1.xtr1.xon.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rton1 = "$&rr"
alterparam p_rton1 = $r_rton1
let gg = max((@n.x1.xtr1.xfn.xn.nsg13_lv_nmos[gds]+@n.x1.xtr1.xfn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvn1 = "$&rr"
alterparam p_rtvn1 = $r_rtvn1
let gg = max((@n.x1.xtr2.xon.xn.nsg13_lv_nmos[gds]+@n.x1.xtr2.xon.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rton2 = "$&rr"
alterparam p_rton2 = $r_rton2
let gg = max((@n.x1.xtr2.xfn.xn.nsg13_lv_nmos[gds]+@n.x1.xtr2.xfn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvn2 = "$&rr"
alterparam p_rtvn2 = $r_rtvn2
let gg = max((@n.x1.xtr3.xon.xn.nsg13_lv_nmos[gds]+@n.x1.xtr3.xon.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rton3 = "$&rr"
alterparam p_rton3 = $r_rton3
let gg = max((@n.x1.xtr3.xfn.xn.nsg13_lv_nmos[gds]+@n.x1.xtr3.xfn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvn3 = "$&rr"
alterparam p_rtvn3 = $r_rtvn3
let gg = max((@n.x1.xtr4.xon.xn.nsg13_lv_nmos[gds]+@n.x1.xtr4.xon.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rton4 = "$&rr"
alterparam p_rton4 = $r_rton4
let gg = max((@n.x1.xtr4.xfn.xn.nsg13_lv_nmos[gds]+@n.x1.xtr4.xfn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvn4 = "$&rr"
alterparam p_rtvn4 = $r_rtvn4
let gg = max((@n.x1.xtr5.xon.xn.nsg13_lv_nmos[gds]+@n.x1.xtr5.xon.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rton5 = "$&rr"
alterparam p_rton5 = $r_rton5
let gg = max((@n.x1.xtr5.xfn.xn.nsg13_lv_nmos[gds]+@n.x1.xtr5.xfn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvn5 = "$&rr"
alterparam p_rtvn5 = $r_rtvn5
let gg = max((@n.x1.xtr6.xon.xn.nsg13_lv_nmos[gds]+@n.x1.xtr6.xon.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rton6 = "$&rr"
alterparam p_rton6 = $r_rton6
let gg = max((@n.x1.xtr6.xfn.xn.nsg13_lv_nmos[gds]+@n.x1.xtr6.xfn.xp.nsg13_lv_pmos[gds]), 1e-15)
let rr = 1/gg
set r_rtvn6 = "$&rr"
alterparam p_rtvn6 = $r_rtvn6
let rdac_p = $r_rdp1p
let rdac_n = $r_rdp2n
let rfb = $r_rfbp
let rd4 = $r_rdp4
echo INFO switch resistances (ohm): DAC PMOS $&rdac_p, DAC NMOS $&rdac_n, unit 4 gate $&rd4, feedback gate $&rfb
* OTA quantities of B's op for the textbook estimate
let gm1 = @n.xob.xm1.nsg13_lv_pmos[gm]
let gm3 = @n.xob.xm3.nsg13_lv_nmos[gm] + @n.xob.xm3b.nsg13_lv_nmos[gm]
let sid1 = @n.xob.xm1.nsg13_lv_pmos[sid]
let gam = sid1/(4*kb*tk*gm1)
set s_gm1 = "$&gm1"
set s_gm3 = "$&gm3"
set s_gam = "$&gam"
* ---- beta of B: differential current into its outputs
alterparam aco=1
reset
ac dec 10 1e3 1e9
let bet = mag(v(sumpb)-v(sumnb))/mag(v(outpb)-v(outnb))
meas ac blf find bet at=1e4
meas ac bhf find bet at=2e8
set s_blf = "$&blf"
set s_bhf = "$&bhf"
* ---- B's stage gain: references driven differentially
alterparam aco=0
alterparam acr=1
reset
ac dec 10 1e3 1e9
let gb = 2*mag(v(outpb)-v(outnb))
let ga = 2*mag(v(outp)-v(outn))
meas ac gb10k find gb at=1e4
meas ac ga10k find ga at=1e4
set s_gb = "$&gb10k"
set s_ga = "$&ga10k"
* ---- B's transimpedance from the summing nodes to the output (leakage density)
alterparam acr=0
alterparam acs=1
reset
ac dec 10 1e3 1e5
let zdb = mag(v(outpb)-v(outnb))
meas ac zdb10k find zdb at=1e4
set s_zdb = "$&zdb10k"
* ---- B's noise with the switch resistances
alterparam acs=0
reset
noise v(outpb,outnb) vrp dec 50 1e3 1e10
* the spectrum plot comes just before the totals plot the noise analysis leaves current
setplot previous
let fr = real(frequency)
let np = length(fr)
let s2 = onoise_spectrum^2
let seg2 = (fr[1,np-1]-fr[0,np-2])*(s2[0,np-2]+s2[1,np-1])/2
let vout = sqrt(mean(seg2)*(np-1))
set s_vout = "$&vout"
* ---- B with the switches shorted (OTA alone in the network): on-switches to 1 mohm
let rr = $r_rdp1p
if rr lt 1e6
  alterparam p_rdp1p = 1e-3
end
let rr = $r_rdp1n
if rr lt 1e6
  alterparam p_rdp1n = 1e-3
end
let rr = $r_rdp2p
if rr lt 1e6
  alterparam p_rdp2p = 1e-3
end
let rr = $r_rdp2n
if rr lt 1e6
  alterparam p_rdp2n = 1e-3
end
let rr = $r_rdp3p
if rr lt 1e6
  alterparam p_rdp3p = 1e-3
end
let rr = $r_rdp3n
if rr lt 1e6
  alterparam p_rdp3n = 1e-3
end
let rr = $r_rdp4
if rr lt 1e6
  alterparam p_rdp4 = 1e-3
end
let rr = $r_rfbp
if rr lt 1e6
  alterparam p_rfbp = 1e-3
end
let rr = $r_rfrp
if rr lt 1e6
  alterparam p_rfrp = 1e-3
end
let rr = $r_rtop0
if rr lt 1e6
  alterparam p_rtop0 = 1e-3
end
let rr = $r_rtvp0
if rr lt 1e6
  alterparam p_rtvp0 = 1e-3
end
let rr = $r_rtop1
if rr lt 1e6
  alterparam p_rtop1 = 1e-3
end
let rr = $r_rtvp1
if rr lt 1e6
  alterparam p_rtvp1 = 1e-3
end
let rr = $r_rtop2
if rr lt 1e6
  alterparam p_rtop2 = 1e-3
end
let rr = $r_rtvp2
if rr lt 1e6
  alterparam p_rtvp2 = 1e-3
end
let rr = $r_rtop3
if rr lt 1e6
  alterparam p_rtop3 = 1e-3
end
let rr = $r_rtvp3
if rr lt 1e6
  alterparam p_rtvp3 = 1e-3
end
let rr = $r_rtop4
if rr lt 1e6
  alterparam p_rtop4 = 1e-3
end
let rr = $r_rtvp4
if rr lt 1e6
  alterparam p_rtvp4 = 1e-3
end
let rr = $r_rtop5
if rr lt 1e6
  alterparam p_rtop5 = 1e-3
end
let rr = $r_rtvp5
if rr lt 1e6
  alterparam p_rtvp5 = 1e-3
end
let rr = $r_rtop6
if rr lt 1e6
  alterparam p_rtop6 = 1e-3
end
let rr = $r_rtvp6
if rr lt 1e6
  alterparam p_rtvp6 = 1e-3
end
let rr = $r_rdn1p
if rr lt 1e6
  alterparam p_rdn1p = 1e-3
end
let rr = $r_rdn1n
if rr lt 1e6
  alterparam p_rdn1n = 1e-3
end
let rr = $r_rdn2p
if rr lt 1e6
  alterparam p_rdn2p = 1e-3
end
let rr = $r_rdn2n
if rr lt 1e6
  alterparam p_rdn2n = 1e-3
end
let rr = $r_rdn3p
if rr lt 1e6
  alterparam p_rdn3p = 1e-3
end
let rr = $r_rdn3n
if rr lt 1e6
  alterparam p_rdn3n = 1e-3
end
let rr = $r_rdn4
if rr lt 1e6
  alterparam p_rdn4 = 1e-3
end
let rr = $r_rfbn
if rr lt 1e6
  alterparam p_rfbn = 1e-3
end
let rr = $r_rfrn
if rr lt 1e6
  alterparam p_rfrn = 1e-3
end
let rr = $r_rton0
if rr lt 1e6
  alterparam p_rton0 = 1e-3
end
let rr = $r_rtvn0
if rr lt 1e6
  alterparam p_rtvn0 = 1e-3
end
let rr = $r_rton1
if rr lt 1e6
  alterparam p_rton1 = 1e-3
end
let rr = $r_rtvn1
if rr lt 1e6
  alterparam p_rtvn1 = 1e-3
end
let rr = $r_rton2
if rr lt 1e6
  alterparam p_rton2 = 1e-3
end
let rr = $r_rtvn2
if rr lt 1e6
  alterparam p_rtvn2 = 1e-3
end
let rr = $r_rton3
if rr lt 1e6
  alterparam p_rton3 = 1e-3
end
let rr = $r_rtvn3
if rr lt 1e6
  alterparam p_rtvn3 = 1e-3
end
let rr = $r_rton4
if rr lt 1e6
  alterparam p_rton4 = 1e-3
end
let rr = $r_rtvn4
if rr lt 1e6
  alterparam p_rtvn4 = 1e-3
end
let rr = $r_rton5
if rr lt 1e6
  alterparam p_rton5 = 1e-3
end
let rr = $r_rtvn5
if rr lt 1e6
  alterparam p_rtvn5 = 1e-3
end
let rr = $r_rton6
if rr lt 1e6
  alterparam p_rton6 = 1e-3
end
let rr = $r_rtvn6
if rr lt 1e6
  alterparam p_rtvn6 = 1e-3
end
reset
noise v(outpb,outnb) vrp dec 50 1e3 1e10
* the spectrum plot comes just before the totals plot the noise analysis leaves current
setplot previous
let fr = real(frequency)
let np = length(fr)
let s2 = onoise_spectrum^2
let seg2 = (fr[1,np-1]-fr[0,np-2])*(s2[0,np-2]+s2[1,np-1])/2
let vout = sqrt(mean(seg2)*(np-1))
set s_vota = "$&vout"
* ---- figures
setplot const
let kb = 1.380649e-23
let tk = @TEMP@ + 273.15
let vout = $s_vout
let vota = $s_vota
let gb = $s_gb
let ga = $s_ga
let blf = $s_blf
let bhf = $s_bhf
let gm1 = $s_gm1
let gm3 = $s_gm3
let gam = $s_gam
let hold_uv = vout/gb*1e6
* the leakage's shot noise at its reset value (header): K = output density x f, V
let zdb = $s_zdb
let ilkb = $s_ilkb
let kleak = sqrt(2*1.602176634e-19*ilkb)*zdb/2*1e4
let lkdot2 = kleak^2*(1/1e3 - 1/1e10)
let lkres2 = 2*pi^2*kleak^2*20e-9
let hr2 = vout^2 - lkdot2 + lkres2
let hold_reset_uv = sqrt(abs(hr2))/gb*1e6
let lkdot_uv = sqrt(lkdot2)/gb*1e6
let lkres_uv = sqrt(lkres2)/gb*1e6
echo RESULT xc_noise_hold_reset_uv $&hold_reset_uv
echo RESULT xc_noise_leak_dotnoise_uv $&lkdot_uv
echo RESULT xc_noise_leak_reset_uv $&lkres_uv
if hr2 le 0
  echo ERROR: B's hold noise without the leakage's .noise part is not positive ($&hr2 V^2): the leakage estimate exceeds the noise
end
let ota_uv = vota/gb*1e6
let sw_uv = sqrt(abs(vout^2-vota^2))/gb*1e6
let out_uv = vout*1e6
* Miller cap Cc: two cap_cmim units per side (model: area + 40 aF/um perimeter; 1.5 fF/um^2 typical)
let cc = @c.xob.xcc1a.c1[capacitance] + @c.xob.xcc1b.c1[capacitance]
let hand = sqrt(2*kb*tk*gam*(1+gm3/gm1)/(bhf*cc))/gb*1e6
let gm1_ms = gm1*1e3
let gm3_ms = gm3*1e3
let cc_pf = cc*1e12
echo RESULT xc_noise_hold_uv $&hold_uv
echo RESULT xc_noise_out_hold_uv $&out_uv
echo RESULT xc_noise_ota_only_uv $&ota_uv
echo RESULT xc_noise_switch_uv $&sw_uv
echo RESULT xc_stage_gain_b $&gb
echo RESULT xc_stage_gain_a $&ga
echo RESULT xc_beta_lf_b $&blf
echo RESULT xc_beta_hf_b $&bhf
echo RESULT xc_gm1_ms $&gm1_ms
echo RESULT xc_gm3_ms $&gm3_ms
echo RESULT xc_gamma1 $&gam
echo RESULT xc_cc_pf $&cc_pf
echo RESULT xc_hand_hold_uv $&hand
if gb lt 1.5
  echo ERROR: stage gain of B $&gb is outside 1.5..2.5
end
if gb gt 2.5
  echo ERROR: stage gain of B $&gb is outside 1.5..2.5
end
.endc
.end
