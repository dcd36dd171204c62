* xc_current: cross-check of tb_current's supply current (the current out of the VDD source) by a
* second method: the sum of the branch currents at the operating point. The netlist comes from
* `flow/xcheck_net.tcl sense`: every device terminal on VDD sits behind its own 0 V sense source,
* and a CCCS per sense source adds its current into the extra pin ISUM; 1 ohm to ground reads the
* sum as V(isum) (1 V = 1 A). The reference current is read by a 0 V source in series with IBIAS.
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12
VDD vdd 0 1.2
VIBS ibs 0 1.2
IB ibs ibx 50u
VSIB ibx ib 0
VIP inp 0 0.35
VIN inn 0 0.35
X1 vdd 0 inp inn outp outn ib 0 isum ota
RSUM isum 0 1
.control
set num_threads=1
op
let isum=v(isum)
let itot=v(isum)+i(vsib)
echo RESULT isum_vdd_a $&isum
echo RESULT isum_total_a $&itot
.endc
.end
