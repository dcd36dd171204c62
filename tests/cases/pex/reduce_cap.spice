* rc_reduce test case: two series chains, a.t1-a.n1-a.t2 and b.t1-b.n1-b.t2, whose middle nodes are
* coupled by C1. Removing a.n1 moves C1 onto a.t1/a.t2 - b.n1; b.n1 may then go only in a later pass,
* with those new capacitors (removed in the same pass, they were left on the removed node, floating)
.subckt cell A B VSS
R1 a.t1 a.n1 10
R2 a.n1 a.t2 10
R3 b.t1 b.n1 10
R4 b.n1 b.t2 10
C1 a.n1 b.n1 2e-15
C2 b.n1 VSS 1e-15
X1 a.t1 A VSS VSS sg13_lv_nmos w=1u l=1u
X2 a.t2 A VSS VSS sg13_lv_nmos w=1u l=1u
X3 b.t1 B VSS VSS sg13_lv_nmos w=1u l=1u
X4 b.t2 B VSS VSS sg13_lv_nmos w=1u l=1u
.ends cell
