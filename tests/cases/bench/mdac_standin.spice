* mdac_standin.spice: a stand-in for the stage-1 MDAC (same .subckt name and pins as mdac/mdac.spice),
* for the tests of the MDAC benches' own arithmetic (tests/suite_bench.sh): the reductions over steps,
* trim codes and samples, and the time point of the settling error. Behavioural (test input only, never
* a view of the block): its residue is known in closed form.
*   code  = T0 + 2 T1 + ... + 64 T6 (pins at 0 / 1.2 V)
*   G     = 2 (1 + sa_eps) / (1 + sa_k (code - sa_c0) + sa_q (code - sa_lo)(sa_hi - code) [sa_lo <= code <= sa_hi])
*           (1/G linear in the code, plus a bump that is zero at the trim bench's anchor codes)
*   tgt   = (G/2) (2 Vin - Vref/2 sum(2 Di - 1)) + sa_off, Vin = V(VINP) - V(VINN), Vref = 1 V, Di = V(Di)/1.2
*   residue V(OUTP) - V(OUTN) = xf + xs: while P2 is high xf moves to tgt with the time constant sa_tf and
*   xs to sa_a tgt with sa_ts; while P1E is high both go to 0 with 0.1 ns (the outputs reset in sampling).
*   The P2 edge is a linear 50 ps ramp: the hold starts at its middle, 31.025 ns in tb_settle, tb_trim and
*   tb_mc, so the residue at a time t of the hold is tgt (1 - exp(-(t - t0)/sa_tf)) + sa_a tgt (1 - exp(-(t - t0)/sa_ts)).
* The tests write their own .param line (sed on the line below). XSTP, XSTN and XCSP1 are the devices tb_mc
* reads to check that its drawn circuit does not change (present, unused).
.param sa_eps=0 sa_off=0 sa_k=0 sa_c0=64 sa_q=0 sa_lo=0 sa_hi=64 sa_tf=2n sa_ts=30n sa_a=0
.subckt mdac VDD VSS VINP VINN OUTP OUTN IBIAS VCMI VCM VRP VRN P1 P1E P2 D1 D2 D3
+ T0 T1 T2 T3 T4 T5 T6 SUMP SUMN
BCODE code VSS V = v(T0)/1.2 + 2*v(T1)/1.2 + 4*v(T2)/1.2 + 8*v(T3)/1.2 + 16*v(T4)/1.2 + 32*v(T5)/1.2 + 64*v(T6)/1.2
BG g VSS V = 2*(1+sa_eps)/(1 + sa_k*(v(code)-sa_c0) + sa_q*(v(code)-sa_lo)*(sa_hi-v(code))*u(v(code)-sa_lo+0.5)*u(sa_hi+0.5-v(code)))
BT tgt VSS V = v(g)/2*(2*(v(VINP)-v(VINN)) - 0.5*((2*v(D1)/1.2-1) + (2*v(D2)/1.2-1) + (2*v(D3)/1.2-1))) + sa_off
BH2 h2 VSS V = max(min(v(P2)/1.2, 1), 0)
BHE he VSS V = max(min(v(P1E)/1.2, 1), 0)
BF VSS xf I = 1e-12*(v(h2)*(v(tgt)-v(xf))/sa_tf - v(he)*v(xf)/0.1n)
CF xf VSS 1p
BS VSS xs I = 1e-12*(v(h2)*(sa_a*v(tgt)-v(xs))/sa_ts - v(he)*v(xs)/0.1n)
CS xs VSS 1p
EOP OUTP VSS vol = '0.6 + (v(xf)+v(xs))/2'
EON OUTN VSS vol = '0.6 - (v(xf)+v(xs))/2'
RIB IBIAS VSS 1k
RSP SUMP VCMI 1meg
RSN SUMN VCMI 1meg
XSTP VSS VSS VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSTN VSS VSS VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCSP1 VCMI VSS cap_cmim w=5u l=5u m=1
.ends mdac
