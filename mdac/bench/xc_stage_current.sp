* xc_stage_current: second method for tb_stage_current's stage-1 current (idd_total_a): the charge drawn
* over one clock period as the sum of the branch currents. The netlist comes from
* `flow/xcheck_net.tcl sensetree`: every device terminal on VDD in the MDAC and every subckt under it
* (the OTA, clock buffers, switches, DAC logic, trim bits) sits behind its own 0 V sense source, and
* a CCCS per sense source adds that current into the extra pin ISUM; 1 ohm to ground reads the sum
* as V(isum) (1 V = 1 A). The reference current is read by a 0 V source in series with IBIAS (its
* 50 uA source sits on its own 1.2 V supply, as in the specification's current row: the reference
* is part of the stage's current).
* Same clocking and stimulus as the sign-off bench, written out here: 50 MS/s (P1E 0-10 ns, P1
* 0-10.2 ns, P2 11-19 ns), the largest residue +0.75 V every cycle (Vin 0.125 V, segment 1), trim
* code 64. Figure: the charge of the fourth period (60-80 ns) by integration, over 20 ns:
*   xc_isum_vdd_a   the branch sum alone (tb_stage_current's idd_vdd_a)
*   xc_iref_a       the reference current in series with IBIAS
*   xc_stage_total_a = xc_isum_vdd_a + xc_iref_a (tb_stage_current's idd_total_a, the gated figure)
* PARAM CODE int 0 127 64 C_F trim code
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12 noopiter
.param code=@CODE@ vres=0.75 seg=1
.param vin={(vres+seg-1.5)/2}
.param te=50p
VDD vdd 0 1.2
VREF vref 0 1.2
IREF vref ibx 50u
VSIB ibx ib 0
VCMI vcmi 0 0.35
VCM vcm 0 0.6
VRP vrp 0 1.1
VRN vrn 0 0.1
VIP vinp 0 {0.6+vin/2}
VIN vinn 0 {0.6-vin/2}
VD1 d1 0 {seg>=1?1.2:0}
VD2 d2 0 {seg>=2?1.2:0}
VD3 d3 0 {seg>=3?1.2:0}
VP1E p1e 0 pulse(1.2 0 10n {te} {te} {10n-te} 20n)
VP1 p1 0 pulse(1.2 0 10.2n {te} {te} {9.8n-te} 20n)
VP2 p2 0 pulse(0 1.2 11n {te} {te} {8n-te} 20n)
VT0 t0 0 {floor(code/1)%2*1.2}
VT1 t1 0 {floor(code/2)%2*1.2}
VT2 t2 0 {floor(code/4)%2*1.2}
VT3 t3 0 {floor(code/8)%2*1.2}
VT4 t4 0 {floor(code/16)%2*1.2}
VT5 t5 0 {floor(code/32)%2*1.2}
VT6 t6 0 {floor(code/64)%2*1.2}
X1 vdd 0 vinp vinn outp outn ib vcmi vcm vrp vrn p1 p1e p2 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 sump sumn isum mdac
RSUM isum 0 1
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
.control
set num_threads=1
tran 10p 80n 0 50p
let tend = time[length(time)-1]
if tend < 79.99e-9
  echo ERROR: the transient stopped at $&tend s, before 80 ns
end
* charge over the fourth period (C), then / 20 ns
meas tran qsum integ v(isum) from=60n to=80n
meas tran qref integ i(vsib) from=60n to=80n
let isum = qsum/20e-9
let iref = qref/20e-9
let itot = isum + iref
echo RESULT xc_isum_vdd_a $&isum
echo RESULT xc_iref_a $&iref
echo RESULT xc_stage_total_a $&itot
* the reference current must be the 50 uA of its source (1 %), the branch sum a positive supply current
if abs(iref - 50e-6) > 0.5e-6
  echo ERROR: the reference current $&iref A is not the 50 uA of its source
end
if isum le 0
  echo ERROR: the branch sum $&isum A is not a positive supply current
end
.endc
.end
