* network test case: a bridge whose inner nodes join three resistors each
.subckt bridge A B
X0 A B load
R0 A A.n1 1.0
R1 A A.n2 2.0
R2 A.n1 B 2.0
R3 A.n2 B 1.0
R4 A.n1 A.n2 1.0
.ends
