* network test case: a resistor line whose value is not a number
.subckt ladder A B
X0 A B load
R0 A A.n1 1.0
R1 A.n1 B one
.ends
