* xc_ktc: second method for tb_noise's sampled (kT/C) noise, noise_ktc_uv. tb_noise computes it from the
* formula 2 k T Ct / CS^2 with Ct and CS measured by AC admittance; this bench measures the sampled
* charge itself and uses no formula for it.
* The summing node of each side is a capacitive island (top plates of CS, CF and the trim units, the
* OTA's input gates, switch junctions) whose only conductive path in the sampling phase is the
* top-plate switch. When that switch opens, the island keeps the charge it holds: that charge,
* referred to the input through CS (q / CS per side, the differential input-referred value
* (q_P - q_N) / CS), is the sampled noise. The charge that arrives on the island is the current
* through its top-plate switch, integrated. The netlist comes from `flow/xcheck_net.tcl chan`: each
* top-plate switch's VCMI terminal is on its own pin (TPP, TPN), read here by a 0 V source from VCMI.
* Method: sampling state (P1 = P1E = 1.2 V, P2 = 0: input gates, top-plate switches, CF reset and
* output short on; the OTA's first stage in reset), DC operating point with the kit's transistors, then
* .noise of V(qp, qn) = i(VSP) - i(VSN) (noiseless CCVS, 1 V per A): the density of the differential
* switch current, S(f). The charge's density is S(f) / (2 pi f)^2; integrated (trapezoid) from 1 MHz
* to 1 THz, q^2 = integral, v_ktc = sqrt(q^2) / CS.
* Band: below ~1 MHz the switch current is the shot noise of the DC leakage into the island (gate
* tunnelling of the OTA's input pair, junction leakage), which flows through the switch without
* changing the island's charge (KCL: the leakage enters the island and leaves by the switch) and whose
* 1/f^2 charge density would grow without bound towards DC; the sampled charge's own density is flat
* there (the island's RC pole is ~0.4 GHz), so the band below 1 MHz holds ~0.2 % of it (printed:
* the flat extension q(1 MHz)^2 x 1 MHz). Above 1 THz the tail (1/f^2 beyond the switch and
* input-gate poles) holds < 0.05 % (printed: the part above 100 GHz).
* CS: the sum of the four sampling units' capacitances per side from the kit's cap_cmim model
* instances at this corner (@c...c1[capacitance]), the mean of the two sides (tb_noise measures it by AC
* through the input sources).
* What it holds that tb_noise's formula does not: the models' channel noise of the switches as it is
* (the kit's PMOS thermal-noise coefficient fnto = 1.85: the transmission gates' PMOS at 0.6 V give
* ~1.9 x 4kT gds at vds = 0), and the island's capacitance below 100 MHz (Ct at 1 MHz is ~5 % above
* Ct at 100 MHz): B reads ~9-10 % above A (spec/xcheck.tsv, DESIGN.md "Cross-checks").
* PARAM CODE int 0 127 64 C_F trim code
* PARAM SEG int 1 2 1 sub-ADC segment (decision code) on the DAC pins (no effect in sampling)
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12 noopiter
.param seg=@SEG@ code=@CODE@
VDD vdd 0 1.2
IB vdd ib 50u
VCMI vcmi 0 0.35
VCM vcm 0 0.6
VRP vrp 0 1.1
VRN vrn 0 0.1
* the noise input source (no AC drive: only its name is needed)
VINP vinp 0 dc 0.6 ac 0
VINN vinn 0 0.6
VD1 d1 0 {seg>=1?1.2:0}
VD2 d2 0 {seg>=2?1.2:0}
VD3 d3 0 {seg>=3?1.2:0}
* sampling phase
VP1 p1 0 1.2
VP1E p1e 0 1.2
VP2 p2 0 0
VT0 t0 0 {floor(code/1)%2*1.2}
VT1 t1 0 {floor(code/2)%2*1.2}
VT2 t2 0 {floor(code/4)%2*1.2}
VT3 t3 0 {floor(code/8)%2*1.2}
VT4 t4 0 {floor(code/16)%2*1.2}
VT5 t5 0 {floor(code/32)%2*1.2}
VT6 t6 0 {floor(code/64)%2*1.2}
X1 vdd 0 vinp vinn outp outn ib vcmi vcm vrp vrn p1 p1e p2 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 sump sumn tpp tpn mdac
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
* the top-plate switches' currents: 0 V sources from VCMI, and noiseless CCVS (1 V per A)
VSP vcmi tpp 0
VSN vcmi tpn 0
HQP qp 0 VSP 1
HQN qn 0 VSN 1
.control
set num_threads=1
set numdgt = 12
op
let scm = (v(sump)+v(sumn))/2
echo INFO sampling op: summing nodes $&scm V (VCMI 0.35 V)
if abs(scm - 0.35) > 1e-3
  echo ERROR: the summing nodes sit at $&scm V, not at VCMI: the top-plate switches do not hold them
end
let csp = @c.x1.xcsp1.c1[capacitance]+@c.x1.xcsp2.c1[capacitance]+@c.x1.xcsp3.c1[capacitance]+@c.x1.xcsp4.c1[capacitance]
let csn = @c.x1.xcsn1.c1[capacitance]+@c.x1.xcsn2.c1[capacitance]+@c.x1.xcsn3.c1[capacitance]+@c.x1.xcsn4.c1[capacitance]
let cs = (csp+csn)/2
set s_cs = "$&cs"
noise v(qp,qn) vinp dec 20 1e6 1e12
* the spectrum plot comes just before the totals plot the noise analysis leaves current
setplot previous
let fr = real(frequency)
let np = length(fr)
let qd2 = onoise_spectrum^2/(2*pi*fr)^2
let fa = fr[0,np-2]
let fb = fr[1,np-1]
let seg2 = (fb-fa)*(qd2[0,np-2]+qd2[1,np-1])/2
let fm = sqrt(fa*fb)
* ngspice has no sum(): mean() times the count
let q2 = mean(seg2)*(np-1)
let hi2 = mean(seg2*(fm gt 1e11))*(np-1)
let lo2 = qd2[0]*fr[0]
set s_q2 = "$&q2"
set s_hi = "$&hi2"
set s_lo = "$&lo2"
setplot const
let cs = $s_cs
let q2 = $s_q2
let kb = 1.380649e-23
let tk = @TEMP@ + 273.15
let ktc = sqrt(q2)/cs
let ktc_uv = ktc*1e6
let ct_eq = q2/(2*kb*tk)*1e12
let cs_pf = cs*1e12
let hi_pct = $s_hi/q2*100
let lo_pct = $s_lo/q2*100
echo RESULT xc_ktc_uv $&ktc_uv
echo RESULT xc_ktc_ct_equiv_pf $&ct_eq
echo RESULT xc_ktc_cs_pf $&cs_pf
echo RESULT xc_ktc_above_100ghz_pct $&hi_pct
echo RESULT xc_ktc_below_1mhz_pct $&lo_pct
if q2 le 0
  echo ERROR: the integrated charge noise $&q2 C^2 is not positive
end
if cs le 0
  echo ERROR: the sampling capacitance $&cs_pf pF is not positive
end
.endc
.end
