* tb_stage_current: current drawn by the stage-1 network (MDAC: OTA, switches, clock buffers and
* DAC logic) from VDD, plus the OTA reference current IBIAS (current row, "Stage-1 current"), which
* comes from its own 1.2 V source so that each is measured once (until issue 7 IBIAS hung on VDD and
* was added a second time: the figures of issue 6 were 50 uA high).
* Clocked at 50 MS/s (period 20 ns: P1E 0-10 ns, P1 0-10.2 ns, P2 11-19 ns), a residue of +0.75 V
* each cycle (Vin 0.125 V, segment 1: the largest residue, the most slewing). Average over the
* fourth period (60-80 ns), after three to settle. Reference currents (VRP, VRN, VCM, VCMI: the
* reference buffers' load, not stage-1 supply current) are printed beside it.
* PARAM CODE int 0 127 64 C_F trim code
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12 noopiter
.param code=@CODE@ vin=0.125
.param tedge=50p
VDD vdd 0 1.2
VIBS ibs 0 1.2
IB ibs ib 50u
VCMI vcmi 0 0.35
VCM vcm 0 0.6
VRP vrp 0 1.1
VRN vrn 0 0.1
VIP vinp 0 {0.6+vin/2}
VIN vinn 0 {0.6-vin/2}
VD1 d1 0 1.2
VD2 d2 0 0
VD3 d3 0 0
VP1E p1e 0 pulse(1.2 0 10n {tedge} {tedge} {10n-tedge} 20n)
VP1 p1 0 pulse(1.2 0 10.2n {tedge} {tedge} {9.8n-tedge} 20n)
VP2 p2 0 pulse(0 1.2 11n {tedge} {tedge} {8n-tedge} 20n)
VT0 t0 0 {floor(code/1)%2*1.2}
VT1 t1 0 {floor(code/2)%2*1.2}
VT2 t2 0 {floor(code/4)%2*1.2}
VT3 t3 0 {floor(code/8)%2*1.2}
VT4 t4 0 {floor(code/16)%2*1.2}
VT5 t5 0 {floor(code/32)%2*1.2}
VT6 t6 0 {floor(code/64)%2*1.2}
X1 vdd 0 vinp vinn outp outn ib vcmi vcm vrp vrn p1 p1e p2 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 sump sumn mdac
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
.control
set num_threads=1
tran 10p 80n 0 50p
let tend = time[length(time)-1]
if tend < 79.99e-9
  echo ERROR: the transient stopped at $&tend s, before 80 ns
end
meas tran idd avg i(vdd) from=60n to=80n
meas tran irp avg i(vrp) from=60n to=80n
meas tran irn avg i(vrn) from=60n to=80n
meas tran iib avg i(vibs) from=60n to=80n
meas tran icm avg i(vcm) from=60n to=80n
meas tran icmi avg i(vcmi) from=60n to=80n
meas tran vres find v(outp) at=78.9n
meas tran vresn find v(outn) at=78.9n
* ngspice's source current flows into the + terminal: the supply delivers -i(vdd)
let idd_a = -idd
let iib_a = -iib
let itot = idd_a + iib_a
echo RESULT i_bias_a $&iib_a
echo RESULT idd_vdd_a $&idd_a
echo RESULT idd_total_a $&itot
echo RESULT i_vrp_a $&irp
echo RESULT i_vrn_a $&irn
echo RESULT i_vcm_a $&icm
echo RESULT i_vcmi_a $&icmi
let vr = vres - vresn
echo RESULT residue_v $&vr
if idd_a < 0
  echo ERROR: negative supply current $&idd_a A
end
.endc
.end
