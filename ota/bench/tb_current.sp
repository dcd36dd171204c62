* tb_current: supply current of the OTA (reference current excluded: it enters at IBIAS)
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12
VDD vdd 0 1.2
VIBS ibs 0 1.2
IB ibs ib 50u
VIP inp 0 0.35
VIN inn 0 0.35
X1 vdd 0 inp inn outp outn ib 0 ota
.control
set num_threads=1
op
let idd=-i(vdd)
let itot=-i(vdd)-i(vibs)
echo RESULT idd_a $&idd
echo RESULT idd_total_a $&itot
.endc
.end
