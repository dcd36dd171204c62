* rc_reduce test case: the pin A reaches a device terminal a.t1 through 0.5 ohm (the short keeps the
* pin's name: a renamed pin would float), and the pins B and C are joined by 1 ohm (a short between
* two pins at a threshold above 1 ohm is an error; at 1 ohm the resistor stays)
.subckt cell A B C VSS
R1 a.t1 A 0.5
R2 B C 1
C1 a.t1 VSS 1e-15
X1 a.t1 B VSS VSS sg13_lv_nmos w=1u l=1u
X2 C C VSS VSS sg13_lv_nmos w=1u l=1u
.ends cell
