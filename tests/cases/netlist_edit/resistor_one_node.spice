* hand case of a flat extracted ladder
.subckt lad inp inn out gnd
X1 x1_a__t1 x1_b__t2 gnd__t1 gnd__t1 sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=1
X2 x1_a__t3 x1_b__t4 out__t1 out__t1 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.35 ps=2.78 w=2.5 l=1
X3 gnd__t2 gnd__t3 gnd__t2 gnd__t2 sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0 ps=0 w=2.5 l=1
X4 x1_a__t5 inp__t1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 x1_b__t5 inn__t1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
R1 inp inp__t1 10
R2 inp__t1 20.5
R3 inn inn__t1 12
R4 x1_a x1_a__t1 4
R5 x1_a x1_a__t3 6
R6 x1_a x1_a__t5 2
R7 x1_b x1_b__t2 100
R8 x1_b x1_b__t4 300
R9 x1_b x1_b__t5 1
R10 gnd gnd__t1 0.5
R11 gnd gnd__t2 0.25
R12 gnd__t2 gnd__t3 0.125
R13 out out__t1 1.5
C1 inp__n1 gnd 1e-15
C2 x1_a__t1 gnd__t1 2e-15
C3 gnd x1_a__t5 3e-15
C4 x1_a__t3 x1_b__t4 4e-15
C5 inn__t1 inp__t1 5e-15
C6 out gnd 6e-15
.ends lad
