* xc_gain_dc: cross-check of tb_gain's DC gain (AC at 1 Hz) by a second method: the slope of a
* DC transfer sweep. Differential input swept +-200 uV around the operating point (CM 0.35 V),
* CMFB closed, same loads; slope at zero differential input by a central difference over +-10 uV.
* Signed: INP -> OUTP is non-inverting, so a slope <= 0 prints a non-numeric figure (bench fails).
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12
VDD vdd 0 1.2
IB vdd ib 50u
VCM cm 0 0.35
VD vd 0 0
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5
X1 vdd 0 inp inn outp outn ib 0 ota
XCLP outp 0 cap_cmim w=27.08u l=27.08u m=1
XCLN outn 0 cap_cmim w=27.08u l=27.08u m=1
.control
set num_threads=1
dc VD -200u 200u 10u
let vo = v(outp)-v(outn)
meas dc vhi find vo at=10u
meas dc vlo find vo at=-10u
let slope = (vhi-vlo)/20u
echo RESULT dc_slope_vv $&slope
if slope > 0
  let g = 20*log10(slope)
  echo RESULT dc_gain_db $&g
else
  echo RESULT dc_gain_db inverted_or_zero_slope
end
.endc
.end
