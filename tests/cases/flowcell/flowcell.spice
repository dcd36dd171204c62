* flowcell: tiny test cell for the flow scripts (simulation form, kit subckt models)
.subckt flowcell A OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 IN A VSS rppd w=0.5u l=2u b=0 m=1
XC1 OUT VSS cap_cmim w=5u l=5u m=1
.ends flowcell
