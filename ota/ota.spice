* ota: stage-1 MDAC OTA, fully differential two-stage Miller OTA with nulling resistors
* Single source of the schematic. Simulation form (X instances of the kit's model subckts).
* flow/spice2cdl.tcl derives the LVS reference (M/C/R lines) from this file; the layout script
* (ota/layout/ota_layout.tcl) reads every device's size from it.
* Pins: VDD VSS INP INN OUTP OUTN IBIAS (reference current, 50 uA sunk into the pin)
*       RST (high: first-stage reset, x1 to x2, and the class-AB bias refresh; the MDAC drives it
*       during sampling, the OTA's own benches tie it low)
* Non-inverting path INP -> OUTP. Output CM = VDD/2 (internal rppd divider), input CM 0.35 V.
* Topology, sizing reasons and noise budget: DESIGN.md, section "Stage-1 OTA".
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS RST
* --- bias: IBIAS diode; PMOS bias vbp (MB2 mirrors 25 uA into MB3: 25 uA per 10 um PMOS finger on vbp)
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XMB2 vbp IBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
* bias of the current-source loads: PMOS leg (25 uA) into the NMOS diode nb
XMB5 nb vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
XMB4 nb nb VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
* bias of the class-AB PMOS loads: an NMOS with its gate on g3 (the first stage's CM, the loads' gate)
* copies M3's current density, so vbp2 (PMOS diode MB6) tracks the second-stage NMOS M6 over corners
XMB7 vbp2 g3 VSS VSS sg13_lv_nmos w=8u l=0.8u ng=1 m=1
XMB6 vbp2 vbp2 VDD VDD sg13_lv_pmos w=10u l=0.4u ng=1 m=1
* --- first stage: PMOS pair on the tail M0
XM0 tail vbp VDD VDD sg13_lv_pmos w=480u l=1u ng=48 m=1
XM1 x1 INP tail VDD sg13_lv_pmos w=440u l=0.18u ng=44 m=1
XM2 x2 INN tail VDD sg13_lv_pmos w=440u l=0.18u ng=44 m=1
* loads: current sources M3B/M4B (low gm/Id, most of the current) in parallel with M3/M4,
* self-biased in common mode through Rb (4 units each side) bypassed by Cb
XM3B x1 nb VSS VSS sg13_lv_nmos w=136u l=2u ng=17 m=1
XM4B x2 nb VSS VSS sg13_lv_nmos w=136u l=2u ng=17 m=1
XM3 x1 g3 VSS VSS sg13_lv_nmos w=48u l=0.8u ng=6 m=1
XM4 x2 g3 VSS VSS sg13_lv_nmos w=48u l=0.8u ng=6 m=1
XRB1 x1 b1 VSS rppd w=0.5u l=28.8u b=0 m=1
XRB2 b1 b2 VSS rppd w=0.5u l=28.8u b=0 m=1
XRB3 b2 b3 VSS rppd w=0.5u l=28.8u b=0 m=1
XRB4 b3 g3 VSS rppd w=0.5u l=28.8u b=0 m=1
XRB5 x2 b5 VSS rppd w=0.5u l=28.8u b=0 m=1
XRB6 b5 b6 VSS rppd w=0.5u l=28.8u b=0 m=1
XRB7 b6 b7 VSS rppd w=0.5u l=28.8u b=0 m=1
XRB8 b7 g3 VSS rppd w=0.5u l=28.8u b=0 m=1
XCB1 x1 g3 cap_cmim w=11.5u l=11.5u m=1
XCB2 x2 g3 cap_cmim w=11.5u l=11.5u m=1
* first-stage reset during sampling (RST): x1 to x2
XMR x1 RST x2 VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
* neutralisation of the input pair's gate-drain capacitance (Miller) on the summing nodes
XCN1 x2 INP cap_cmim w=11u l=11u m=1
XCN2 x1 INN cap_cmim w=11u l=11u m=1
* --- Miller compensation: Rz (rppd) in series with Cc (cap_cmim, two units per side)
XRZ1 x1 z1 VSS rppd w=1u l=1.03u b=0 m=1
XRZ2 x2 z2 VSS rppd w=1u l=1.03u b=0 m=1
XCC1A z1 OUTP cap_cmim w=25.45u l=25.45u m=1
XCC1B z1 OUTP cap_cmim w=25.45u l=25.45u m=1
XCC2A z2 OUTN cap_cmim w=25.45u l=25.45u m=1
XCC2B z2 OUTN cap_cmim w=25.45u l=25.45u m=1
* --- second stage: NMOS common source M6; class-AB PMOS M8 (gate AC-coupled from the opposite
* phase x through CAB, DC from vbp2 through RAB and refreshed by SAB during RST); CMFB part M7
XM6P OUTP x1 VSS VSS sg13_lv_nmos w=136u l=0.8u ng=17 m=1
XM6N OUTN x2 VSS VSS sg13_lv_nmos w=136u l=0.8u ng=17 m=1
XM8P OUTP g8p VDD VDD sg13_lv_pmos w=130u l=0.4u ng=13 m=1
XM8N OUTN g8n VDD VDD sg13_lv_pmos w=130u l=0.4u ng=13 m=1
XM7P OUTP e2 VDD VDD sg13_lv_pmos w=54u l=0.5u ng=6 m=1
XM7N OUTN e2 VDD VDD sg13_lv_pmos w=54u l=0.5u ng=6 m=1
XCAB1 x1 g8p cap_cmim w=30u l=30u m=1
XCAB2 x2 g8n cap_cmim w=30u l=30u m=1
XSAB1 g8p RST vbp2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSAB2 g8n RST vbp2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRAP1 vbp2 rap1 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP2 rap1 rap2 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP3 rap2 rap3 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP4 rap3 rap4 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP5 rap4 rap5 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP6 rap5 rap6 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP7 rap6 rap7 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP8 rap7 rap8 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP9 rap8 rap9 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP10 rap9 rap10 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP11 rap10 rap11 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP12 rap11 rap12 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP13 rap12 rap13 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP14 rap13 rap14 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP15 rap14 rap15 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAP16 rap15 g8p VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN1 vbp2 ran1 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN2 ran1 ran2 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN3 ran2 ran3 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN4 ran3 ran4 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN5 ran4 ran5 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN6 ran5 ran6 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN7 ran6 ran7 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN8 ran7 ran8 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN9 ran8 ran9 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN10 ran9 ran10 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN11 ran10 ran11 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN12 ran11 ran12 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN13 ran12 ran13 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN14 ran13 ran14 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN15 ran14 ran15 VSS rppd w=0.5u l=57.6u b=0 m=1
XRAN16 ran15 g8n VSS rppd w=0.5u l=57.6u b=0 m=1
* --- CMFB: resistive output-CM sense (4 units each side) with bypass caps
XRS1 OUTP s1 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS2 s1 s2 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS3 s2 s3 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS4 s3 cms VSS rppd w=0.5u l=28.8u b=0 m=1
XRS5 OUTN s5 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS6 s5 s6 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS7 s6 s7 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS8 s7 cms VSS rppd w=0.5u l=28.8u b=0 m=1
XCS1 cms OUTP cap_cmim w=12u l=12u m=1
XCS2 cms OUTN cap_cmim w=12u l=12u m=1
* CM reference VDD/2 (4 units)
XRD1 VDD d1 VSS rppd w=0.5u l=57.6u b=0 m=1
XRD2 d1 vcmr VSS rppd w=0.5u l=57.6u b=0 m=1
XRD3 vcmr d3 VSS rppd w=0.5u l=57.6u b=0 m=1
XRD4 d3 VSS VSS rppd w=0.5u l=57.6u b=0 m=1
* error amplifier: NMOS pair, PMOS diode loads; e2 drives M7P/M7N
XM13 et IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XM9 e1 cms et VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM10 e2 vcmr et VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM11 e1 e1 VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 m=1
XM12 e2 e2 VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 m=1
* ---- dummies (layout): begin
* PM8 left end
XMD1 OUTP VDD VDD VDD sg13_lv_pmos w=10u l=0.4u ng=1 m=1
* PM8 right end
XMD2 OUTN VDD VDD VDD sg13_lv_pmos w=10u l=0.4u ng=1 m=1
* PM left end
XMD3 tail VDD VDD VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
* PM right end
XMD4 tail VDD VDD VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
* IP1 left end
XMD5 tail VDD VDD VDD sg13_lv_pmos w=10u l=0.18u ng=1 m=1
* IP1 right end
XMD6 tail VDD VDD VDD sg13_lv_pmos w=10u l=0.18u ng=1 m=1
* IP2 left end
XMD7 tail VDD VDD VDD sg13_lv_pmos w=10u l=0.18u ng=1 m=1
* IP2 right end
XMD8 tail VDD VDD VDD sg13_lv_pmos w=10u l=0.18u ng=1 m=1
* P7L left end
XMD9 OUTP VDD VDD VDD sg13_lv_pmos w=9u l=0.5u ng=1 m=1
* P7L right end
XMD10 e1 VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 m=1
* P7R left end
XMD11 e2 VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 m=1
* P7R right end
XMD12 OUTN VDD VDD VDD sg13_lv_pmos w=9u l=0.5u ng=1 m=1
* N6 left end
XMD13 OUTP VSS VSS VSS sg13_lv_nmos w=8u l=0.8u ng=1 m=1
* N6 right end
XMD14 OUTN VSS VSS VSS sg13_lv_nmos w=8u l=0.8u ng=1 m=1
* NL2 left end
XMD15 x1 VSS VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
* NL2 right end
XMD16 x2 VSS VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
* NL left end
XMD17 x1 VSS VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
* NL right end
XMD18 x2 VSS VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
* EA left end
XMD19 et VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
* EA right end
XMD20 et VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
* ---- dummies (layout): end
.ends ota
