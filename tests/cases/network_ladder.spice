* network test case: series chains, a parallel pair and a dead end between two ports
.subckt ladder A B
X0 A B load
R0 A A.n1 1.0
R1 A.n1 A.n2 2.0
R2 A.n2 B 3.0
R3 A A.n3 4.0
R4 A.n3 B 8.0
R5 A.n2 A.n4 50
R6 A.n4 A.n5 50
R7 A B 12.0
R8 B A 12.0
.ends
