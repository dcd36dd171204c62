* xc_gain: cross-check of tb_trim (static stage gain and trim code) by a small-signal analysis in hold.
* The stage is held in the hold phase at DC (P2 = 1.2 V, P1 = P1E = 0, decisions of segment SEG); the
* summing nodes SUMP/SUMN are held at VCMI by 1 MH inductors (bench only: at 10 kHz they carry ~1e-4 of
* the summing-node current). Two AC runs at 10 kHz per code:
*  (a) the DAC references driven differentially (VRP ac +1, VRN ac -1): the OTA's gain in its real
*      load, A0 = |v(OUTP-OUTN) / v(SUMP-SUMN)|;
*  (b) a differential AC current injected at OUTP/OUTN (references quiet): the feedback factor
*      beta = |v(SUMP-SUMN) / v(OUTP-OUTN)| (C_F,eff over the whole summing-node capacitance,
*      device capacitances included).
* Predicted static gain G = (C_S/C_F,eff) / (1 + 1/(A0 beta)), with C_S = 4 C(23.3 um) and
* C_F,eff = 2 C(22.2 um) + code C(1.15 um), C(w) = k 1.5 fF/um^2 w^2 + 40 aF/um 4 w, k = cap_carea
* / 1.5 fF of the corner's cap section (0.9 bcs, 1 typ, 1.1 wcs; the perimeter term is not scaled).
* As tb_trim: G at codes 0, 64, 127, the code for G = 2 interpolated linearly in 1/G, rounded, and G
* there. CODE >= 0 adds G at that code (e.g. tb_trim's trim code) as xc_gain_code.
* PARAM SEG int 0 3 1 sub-ADC segment held (decisions D1-D3)
* PARAM CODE int -1 127 -1 extra code to evaluate (-1: none)
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
.option rshunt=1e12
.param seg=@SEG@ code=64 adac=1 ainj=0
VDD vdd 0 1.2
IB vdd ib 50u
VCMI vcmi 0 0.35
VCM vcm 0 0.6
VRP vrp 0 dc 1.1 ac {adac} 0
VRN vrn 0 dc 0.1 ac {adac} 180
VIP vinp 0 0.6
VIN vinn 0 0.6
VD1 d1 0 {seg>=1?1.2:0}
VD2 d2 0 {seg>=2?1.2:0}
VD3 d3 0 {seg>=3?1.2:0}
* hold phase, static
VP1E p1e 0 0
VP1 p1 0 0
VP2 p2 0 1.2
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
* summing-node DC paths (bench only)
LSP sump vcmi 1e6
LSN sumn vcmi 1e6
* differential current injection at the outputs (run b)
IIP 0 outp dc 0 ac {ainj} 0
IIN 0 outn dc 0 ac {ainj} 180
* the corner's cap_cmim area coefficient, read back as a node voltage (fF/um^2)
VKA ka 0 {cap_carea*1e15}
RKA ka 0 1k
.control
set num_threads=1
setplot const
let codes = vector(5)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let gpred = vector(5)
let a0v = vector(5)
let btv = vector(5)
let gidv = vector(5)
let njob = 3
let job = 0
let nac = 0
let kav = 0
let a0c = 0
let btc = 0
let vsc = 0
let vdc = 0
let vcc = 0
let cneed = 0
let tc = 0
let ex = @CODE@
let bad = 0
dowhile job < njob
  let cj = codes[job]
  alterparam code = $&cj
  alterparam adac = 1
  alterparam ainj = 0
  reset
  op
  let const.kav = v(ka)
  let const.vsc = v(sump)
  let const.vdc = (v(outp)-v(outn))*1000
  let const.vcc = (v(outp)+v(outn))/2
  ac lin 1 10k 10k
  let const.a0c = mag((v(outp)-v(outn))/(v(sump)-v(sumn)))
  setplot const
  alterparam adac = 0
  alterparam ainj = 1
  reset
  ac lin 1 10k 10k
  let const.btc = mag((v(sump)-v(sumn))/(v(outp)-v(outn)))
  setplot const
  let nac = nac + 2
  if kav < 1.3 | kav > 1.7
    echo ERROR: cap_carea reads $&kav fF/um^2, outside 1.35..1.65
    let bad = 1
  end
  if a0c < 10 | btc <= 0 | btc >= 1
    echo ERROR: code $&cj: A0 = $&a0c, beta = $&btc are not a working loop
    let bad = 1
  end
  if abs(vsc - 0.35) > 1e-3
    echo ERROR: code $&cj: the summing node sits at $&vsc V, not at VCMI
    let bad = 1
  end
  echo code $&cj: op sump $&vsc V, out cm $&vcc V, out diff $&vdc mV
  let cs = 4*(kav*1e-15*23.3*23.3 + 40e-18*4*23.3)
  let cf = 2*(kav*1e-15*22.2*22.2 + 40e-18*4*22.2) + cj*(kav*1e-15*1.15*1.15 + 40e-18*4*1.15)
  let gid = cs/cf
  let gp = gid/(1 + 1/(a0c*btc))
  let gpred[job] = gp
  let a0v[job] = a0c
  let btv[job] = btc
  let gidv[job] = gid
  echo code $&cj: A0 $&a0c beta $&btc ideal $&gid predicted $&gp
  if job = 2
    let y0 = 1/gpred[0]
    let y1 = 1/gpred[1]
    let y2 = 1/gpred[2]
    if y1 >= 0.5
      let cneed = 64*(0.5 - y0)/(y1 - y0)
    else
      let cneed = 64 + 63*(0.5 - y1)/(y2 - y1)
    end
    if cneed < -0.5 | cneed > 127.5
      echo ERROR: the trim range 0..127 does not cover gain 2: the code needed is $&cneed
    end
    let tc = floor(cneed + 0.5)
    let tc = max(min(tc, 127), 0)
    let codes[3] = tc
    let njob = 4
    if ex >= 0
      let codes[4] = ex
      let njob = 5
    end
  end
  let job = job + 1
end
if njob > 3 & bad = 0
  let g64 = gpred[1]
  let g0 = gpred[0]
  let g127 = gpred[2]
  let gtr = gpred[3]
  let a064 = a0v[1]
  let a0db = db(a064)
  let bt64 = btv[1]
  let fge = (1/(1 + 1/(a064*bt64)) - 1)*100
  let gid64 = gidv[1]
  let lgdb = db(a064*bt64)
  echo RESULT xc_gain_code64 $&g64
  echo RESULT xc_gain_code0 $&g0
  echo RESULT xc_gain_code127 $&g127
  echo RESULT xc_ideal_gain_code64 $&gid64
  echo RESULT xc_a0_db $&a0db
  echo RESULT xc_beta $&bt64
  echo RESULT xc_loop_gain_db $&lgdb
  echo RESULT xc_finite_gain_err_pct $&fge
  echo RESULT xc_trim_code_needed $&cneed
  echo RESULT xc_trim_code $&tc
  echo RESULT xc_gain_trimmed $&gtr
  if njob > 4
    let gx = gpred[4]
    echo RESULT xc_gain_code $&gx
    echo RESULT xc_code $&ex
  end
  echo RESULT xc_n_ac $&nac
end
.endc
.end
