* wire-corner test case: a scaled network whose OUT metal was lost
.subckt switch_leg GH GL OUT PVDD VSS
X0 OUT.t0 GH PVDD.t0 PVDD.t0 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
X1 OUT.t1 GL VSS.t0 VSS.t0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
R0 OUT OUT.n0 0.001
R1 OUT.n0 OUT.t0 1.0
R2 OUT.n0 OUT.t1 15.2
R3 PVDD PVDD.t0 20.0
R4 VSS VSS.t0 2.0
C0 OUT VSS 1f
.ends
