* network test case: a capacitor node, a device terminal and ground inside chains
.subckt switch_leg GH GL OUT PVDD VSS
X0 OUT.t0 GH PVDD.t0 PVDD.t0 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
X1 VSS.t0 GL
+ OUT.t1 VSS.t0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
R0 PVDD PVDD.n0 5.0
R1 PVDD.n0 PVDD.t0 7.0
C0 PVDD.n0 VSS 1f
R2 OUT OUT.t1 2.0
R3 OUT.t1 OUT.n0 3.0
R4 OUT.n0 OUT.t0 4.0
R5 VSS VSS.n0 1.5
R6 VSS.n0 0 2.5
.ends
