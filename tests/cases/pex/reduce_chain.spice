* rc_reduce test case: a chain of 1, 1.5 and 3.5 ohm between two device terminals (a.t1, a.t2) with a
* capacitor on each internal node, a dead end (a.n9 on 0.7 ohm with 1 fF), and a parallel pair
.subckt cell A B VSS
R1 a.t1 a.n1 1
R2 a.n1 a.n2 1.5
R3 a.n2 a.t2 3.5
R4 a.n2 a.n9 0.7
R5 b.t1 b.t2 10
R6 b.t1 b.t2 10
C1 a.n1 VSS 2e-15
C2 a.n2 VSS 4e-15
C3 a.n9 VSS 1e-15
C4 a.n1 b.t1 1e-15
X1 a.t1 A VSS VSS sg13_lv_nmos w=1u l=1u
X2 a.t2 b.t1 VSS VSS sg13_lv_nmos w=1u l=1u
X3 b.t2 B VSS VSS sg13_lv_nmos w=1u l=1u
.ends cell
