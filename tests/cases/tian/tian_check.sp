* tian_check: the loop-probe arithmetic of ota/bench/tb_loop.sp on a loop whose gain is known.
* Amplifier: VCVS of gain -G behind an output resistance Za; feedback network: Zb = Rf + Rg
* (divider Rg/(Rf+Rg) back to the amplifier input) with the loop broken between Za and Zb.
* Return ratio of the controlled source: T = G * Rg/(Rf+Rg) * (Rf+Rg)/(Za+Rf+Rg) = G*Rg/(Za+Rf+Rg).
* G = 1000, Za = 1k, Rf = 2k, Rg = 1k -> T = 1000*1k/4k = 250 (47.96 dB), phase 0 at DC.
* With Cg = 1 nF across Rg the loop has one pole at 1/(2 pi (Rg || (Za+Rf)) Cg) and T(f) is known.
* Differential form, as in the OTA bench: two identical halves, antisymmetric injection.
* @TIAN_DM@ is replaced by the differential-loop lines of ota/bench/tb_loop.sp (tests/run.sh),
* so that this case checks the bench's own arithmetic.
.param ivp=0 ivn=0 iip=0 iin=0
EP ap_i 0 inp_m 0 -1000
RAP ap_i ap 1k
RFP bp inp_m 2k
RGP inp_m 0 1k
CGP inp_m 0 1n
EN an_i 0 inn_m 0 -1000
RAN an_i an 1k
RFN bn inn_m 2k
RGN inn_m 0 1k
CGN inn_m 0 1n
VZP bp ap dc 0 ac {ivp}
VZN bn an dc 0 ac {ivn}
IZP 0 bp dc 0 ac {iip}
IZN 0 bn dc 0 ac {iin}
.control
set num_threads=1
alterparam ivp=1
alterparam ivn=-1
reset
ac dec 20 1 1e9
alterparam ivp=0
alterparam ivn=0
alterparam iip=1
alterparam iin=-1
reset
ac dec 20 1 1e9
@TIAN_DM@
* closed form: T(f) = 250 / (1 + j 2 pi f Cg (Rg || (Za+Rf)))
let tref = 250/(1+j(2*pi*frequency*1e-9*750))
let err = mag(tdm-tref)/mag(tref)
let maxerr = vecmax(err)
meas ac t0 find vdb(tdm) at=1
echo RESULT t0_db $&t0
echo RESULT max_rel_err $&maxerr
.endc
.end
