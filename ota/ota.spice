* ota: stage-1 MDAC OTA, fully differential two-stage Miller OTA with nulling resistors
* Single source of the schematic. Simulation form (X instances of the kit's model subckts).
* flow/spice2cdl.tcl derives the LVS reference (M/C/R lines) from this file.
* Pins: VDD VSS INP INN OUTP OUTN IBIAS (reference current, 50 uA sunk into the pin).
* Non-inverting path INP -> OUTP. Output CM = VDD/2 (internal rppd divider), input CM 0.35 V.
* Sizing reasoning: DESIGN.md, section "Stage-1 OTA".
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS
* --- bias: IBIAS diode, PMOS bias vbp (1x unit = 50 uA)
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XMB2 vbp IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=30u l=1u ng=2 m=1
* --- first stage: PMOS pair, 12x tail (600 uA)
XM0 tail vbp VDD VDD sg13_lv_pmos w=360u l=1u ng=24 m=1
XM1 x1 INP tail VDD sg13_lv_pmos w=180u l=0.3u ng=12 m=1
XM2 x2 INN tail VDD sg13_lv_pmos w=180u l=0.3u ng=12 m=1
* NMOS loads, self-biased in common mode through Rb (4 units each side) bypassed by Cb
XM3 x1 g3 VSS VSS sg13_lv_nmos w=32u l=0.5u ng=4 m=1
XM4 x2 g3 VSS VSS sg13_lv_nmos w=32u l=0.5u ng=4 m=1
* cross-coupled pair: partial cancellation of the first-stage output conductance
XM5A x1 x2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XM5B x2 x1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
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
* --- Miller compensation: Rz (rppd) in series with Cc (cap_cmim)
XRZ1 x1 z1 VSS rppd w=1u l=3u b=0 m=1
XRZ2 x2 z2 VSS rppd w=1u l=3u b=0 m=1
XCC1 z1 OUTP cap_cmim w=22u l=22u m=1
XCC2 z2 OUTN cap_cmim w=22u l=22u m=1
* --- second stage: NMOS common source, PMOS fixed (7x) plus CMFB-controlled part
XM6P OUTP x1 VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 m=1
XM6N OUTN x2 VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 m=1
XM8P OUTP vbp VDD VDD sg13_lv_pmos w=210u l=1u ng=14 m=1
XM8N OUTN vbp VDD VDD sg13_lv_pmos w=210u l=1u ng=14 m=1
XM7P OUTP e2 VDD VDD sg13_lv_pmos w=45u l=0.5u ng=6 m=1
XM7N OUTN e2 VDD VDD sg13_lv_pmos w=45u l=0.5u ng=6 m=1
* --- CMFB: resistive output-CM sense (4 units each side) with bypass caps
XRS1 OUTP s1 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS2 s1 s2 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS3 s2 s3 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS4 s3 cms VSS rppd w=0.5u l=28.8u b=0 m=1
XRS5 OUTN s5 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS6 s5 s6 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS7 s6 s7 VSS rppd w=0.5u l=28.8u b=0 m=1
XRS8 s7 cms VSS rppd w=0.5u l=28.8u b=0 m=1
XCS1 cms OUTP cap_cmim w=8u l=8u m=1
XCS2 cms OUTN cap_cmim w=8u l=8u m=1
* CM reference VDD/2 (4 units)
XRD1 VDD d1 VSS rppd w=0.5u l=28.8u b=0 m=1
XRD2 d1 vcmr VSS rppd w=0.5u l=28.8u b=0 m=1
XRD3 vcmr d3 VSS rppd w=0.5u l=28.8u b=0 m=1
XRD4 d3 VSS VSS rppd w=0.5u l=28.8u b=0 m=1
* error amplifier: NMOS pair, PMOS diode loads; e2 drives M7P/M7N
XM13 et IBIAS VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XM9 e1 cms et VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM10 e2 vcmr et VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM11 e1 e1 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=1
XM12 e2 e2 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=1
.ends ota
