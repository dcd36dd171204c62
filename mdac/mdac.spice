* mdac: stage-1 MDAC network (SHA-less 2-bit stage, gain 2) around the stage-1 OTA (ota/ota.spice)
* Single source of the schematic (simulation form: X instances of the kit's model subckts).
* Sizing and the reasons: DESIGN.md, sections "Milestone 1" and "Stage-1 MDAC network".
*
* Per side (P shown; N mirrored): 4 unit sampling caps CS (cap_cmim 23.3 um, 0.81 pF), bottom-plate
* sampled through a CMOS transmission gate from VINP; top plates on the summing node SUMP, which is
* the OTA's inverting input (INN -> OUTP), held at VCMI by an early-opening NMOS top-plate switch.
* CF (2 caps) from SUMP to the feedback plate fp; the 7-bit binary trim array (2^k unit caps of
* 1.15 um) from SUMP, each cap's far plate switched to fp (bit set: adds to CF) or to VCM (bit clear);
* the trim code is static (set by calibration), so the array needs no clock. fp goes to VCM while
* P1E is high (CF and the set trim caps reset to VCM - VCMI) and to OUTP in hold (P2), through a
* transmission gate in the feedback path; outside hold OUTP and OUTN are shorted together.
* Hold-phase DAC per unit: units 1-3 to VRP or VRN by the sub-ADC decisions D1-D3 (P side: VRP when
* Di = 1; N side the opposite), unit 4 to VCM: residue = 2 Vin - (Vref/2) * sum(2 Di - 1),
* Vref = VRP - VRN (1 V differential). Sampling: P1 (input gates), P1E (top plate and output reset,
* opens first); hold: P2. Phases and decisions are 1.2 V logic at pins, buffered inside.
* Pins: VDD VSS VINP VINN OUTP OUTN IBIAS (OTA reference current, 50 uA into the pin)
*       VCMI (OTA input CM, 0.35 V) VCM (0.6 V) VRP (1.1 V) VRN (0.1 V)
*       P1 P1E P2 D1 D2 D3 T0..T6 (trim code, T6 = MSB)
*       SUMP SUMN: the summing nodes, bench access only (loop, beta, noise): leave open in use.
.subckt mdac VDD VSS VINP VINN OUTP OUTN IBIAS VCMI VCM VRP VRN P1 P1E P2 D1 D2 D3
+ T0 T1 T2 T3 T4 T5 T6 SUMP SUMN
* ---- OTA: SUMP = inverting input (INN) -> OUTP
XOTA VDD VSS SUMN SUMP OUTP OUTN IBIAS p1ei ota
* ---- clock buffers: two inverters per phase (x = true, xb = complement, inside the block)
XB1A p1b P1 VDD VSS mdac_inv wn=2u wp=4u
XB1B p1i p1b VDD VSS mdac_inv wn=8u wp=16u
XB1C p1ib p1i VDD VSS mdac_inv wn=8u wp=16u
XBEA p1eb P1E VDD VSS mdac_inv wn=2u wp=4u
XBEB p1ei p1eb VDD VSS mdac_inv wn=8u wp=16u
XBEC p1eib p1ei VDD VSS mdac_inv wn=8u wp=16u
XB2A p2b P2 VDD VSS mdac_inv wn=2u wp=4u
XB2B p2i p2b VDD VSS mdac_inv wn=4u wp=8u
XB2C p2ib p2i VDD VSS mdac_inv wn=4u wp=8u
* ---- sampling: input transmission gates (bottom plates), top-plate switches, output reset
XSIP1 VINP bp1 p1i p1ib VDD VSS mdac_tg wn=40u wp=80u ngn=8 ngp=16
XSIP2 VINP bp2 p1i p1ib VDD VSS mdac_tg wn=40u wp=80u ngn=8 ngp=16
XSIP3 VINP bp3 p1i p1ib VDD VSS mdac_tg wn=40u wp=80u ngn=8 ngp=16
XSIP4 VINP bp4 p1i p1ib VDD VSS mdac_tg wn=40u wp=80u ngn=8 ngp=16
XSIN1 VINN bn1 p1i p1ib VDD VSS mdac_tg wn=40u wp=80u ngn=8 ngp=16
XSIN2 VINN bn2 p1i p1ib VDD VSS mdac_tg wn=40u wp=80u ngn=8 ngp=16
XSIN3 VINN bn3 p1i p1ib VDD VSS mdac_tg wn=40u wp=80u ngn=8 ngp=16
XSIN4 VINN bn4 p1i p1ib VDD VSS mdac_tg wn=40u wp=80u ngn=8 ngp=16
XSTP SUMP p1ei VCMI VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XSTN SUMN p1ei VCMI VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
* feedback plate fp/fn (CF and the set trim caps): to VCM while P1E (reset), to the output in hold
XSFRP fp VCM p1ei p1eib VDD VSS mdac_tg wn=10u wp=20u ngn=2 ngp=4
XSFRN fn VCM p1ei p1eib VDD VSS mdac_tg wn=10u wp=20u ngn=2 ngp=4
XSFBP fp OUTP p2i p2ib VDD VSS mdac_tg wn=80u wp=160u ngn=16 ngp=32
XSFBN fn OUTN p2i p2ib VDD VSS mdac_tg wn=80u wp=160u ngn=16 ngp=32
* outputs shorted together outside hold (P2 low): the OTA sees no differential load to fight
XSOS OUTP OUTN p2ib p2i VDD VSS mdac_tg wn=10u wp=20u ngn=2 ngp=4
* ---- sampling capacitors (top plate on the summing node)
XCSP1 SUMP bp1 cap_cmim w=23.3u l=23.3u m=1
XCSP2 SUMP bp2 cap_cmim w=23.3u l=23.3u m=1
XCSP3 SUMP bp3 cap_cmim w=23.3u l=23.3u m=1
XCSP4 SUMP bp4 cap_cmim w=23.3u l=23.3u m=1
XCSN1 SUMN bn1 cap_cmim w=23.3u l=23.3u m=1
XCSN2 SUMN bn2 cap_cmim w=23.3u l=23.3u m=1
XCSN3 SUMN bn3 cap_cmim w=23.3u l=23.3u m=1
XCSN4 SUMN bn4 cap_cmim w=23.3u l=23.3u m=1
* ---- hold-phase DAC: units 1-3 by D1-D3, unit 4 to VCM
XDAC1 bp1 bn1 D1 p2i p2ib VRP VRN VDD VSS mdac_dacunit
XDAC2 bp2 bn2 D2 p2i p2ib VRP VRN VDD VSS mdac_dacunit
XDAC3 bp3 bn3 D3 p2i p2ib VRP VRN VDD VSS mdac_dacunit
XD4P bp4 VCM p2i p2ib VDD VSS mdac_tg wn=30u wp=60u ngn=6 ngp=12
XD4N bn4 VCM p2i p2ib VDD VSS mdac_tg wn=30u wp=60u ngn=6 ngp=12
* ---- feedback capacitor CF (fixed part: 2 caps per side)
XCFP SUMP fp cap_cmim w=22.2u l=22.2u m=2
XCFN SUMN fn cap_cmim w=22.2u l=22.2u m=2
* ---- 7-bit binary trim array across CF: bit k = 2^k unit caps per side
XTR0 SUMP SUMN fp fn VCM T0 VDD VSS mdac_trimbit m_c=1 wn=1u wp=2u
XTR1 SUMP SUMN fp fn VCM T1 VDD VSS mdac_trimbit m_c=2 wn=1u wp=2u
XTR2 SUMP SUMN fp fn VCM T2 VDD VSS mdac_trimbit m_c=4 wn=1u wp=2u
XTR3 SUMP SUMN fp fn VCM T3 VDD VSS mdac_trimbit m_c=8 wn=1u wp=2u
XTR4 SUMP SUMN fp fn VCM T4 VDD VSS mdac_trimbit m_c=16 wn=2u wp=4u
XTR5 SUMP SUMN fp fn VCM T5 VDD VSS mdac_trimbit m_c=32 wn=4u wp=8u
XTR6 SUMP SUMN fp fn VCM T6 VDD VSS mdac_trimbit m_c=64 wn=8u wp=16u
.ends mdac

* CMOS inverter (L = 0.13 um)
.subckt mdac_inv y a VDD VSS wn=1u wp=2u
XN y a VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XP y a VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends mdac_inv

* 2-input NAND and NOR (L = 0.13 um)
.subckt mdac_nand2 y a b VDD VSS wn=2u wp=2u
XN1 y a n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XN2 n1 b VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XP1 y a VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XP2 y b VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends mdac_nand2
.subckt mdac_nor2 y a b VDD VSS wn=1u wp=4u
XN1 y a VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XN2 y b VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XP1 y a p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XP2 p1 b VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends mdac_nor2

* CMOS transmission gate a <-> b: on when en = 1 (enb its complement)
.subckt mdac_tg a b en enb VDD VSS wn=1u wp=2u ngn=1 ngp=1
XN a en b VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
XP a enb b VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1
.ends mdac_tg

* one DAC unit, both sides: in hold (p2 = 1) the P-side bottom plate bp goes to VRP when d = 1,
* to VRN when d = 0; the N side bn the opposite. Outside hold both switches of both sides are off.
* PMOS to VRP (1.1 V, |Vgs| = 1.1 V), NMOS to VRN (0.1 V, Vgs = 1.1 V): single devices suffice.
.subckt mdac_dacunit bp bn d p2 p2b VRP VRN VDD VSS
XID db d VDD VSS mdac_inv wn=1u wp=2u
* P side: to VRP when p2 & d (PMOS gate low), to VRN when p2 & !d
XGPP gpp p2 d VDD VSS mdac_nand2 wn=2u wp=2u
XGPN gpn p2b d VDD VSS mdac_nor2 wn=1u wp=4u
XSPP bp gpp VRP VDD sg13_lv_pmos w=30u l=0.13u ng=6 m=1
XSPN bp gpn VRN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
* N side: to VRP when p2 & !d, to VRN when p2 & d
XGNP gnp p2 db VDD VSS mdac_nand2 wn=2u wp=2u
XGNN gnn p2b db VDD VSS mdac_nor2 wn=1u wp=4u
XSNP bn gnp VRP VDD sg13_lv_pmos w=30u l=0.13u ng=6 m=1
XSNN bn gnn VRN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends mdac_dacunit

* one trim bit, both sides: m_c unit caps (1.15 um cap_cmim, ~2.2 fF) per side from the summing node;
* far plate to the output (t = 1: part of CF) or to VCM (t = 0). Static: t is the trim code bit.
.subckt mdac_trimbit sp sn op on VCM t VDD VSS m_c=1 wn=1u wp=2u
XIT tb t VDD VSS mdac_inv wn=1u wp=2u
XCP sp fp cap_cmim w=1.15u l=1.15u m={m_c}
XCN sn fn cap_cmim w=1.15u l=1.15u m={m_c}
XOP fp op t tb VDD VSS mdac_tg wn={wn} wp={wp}
XFP fp VCM tb t VDD VSS mdac_tg wn={wn} wp={wp}
XON fn on t tb VDD VSS mdac_tg wn={wn} wp={wp}
XFN fn VCM tb t VDD VSS mdac_tg wn={wn} wp={wp}
.ends mdac_trimbit
