* fingers, extracted by Magic
.subckt fingers A B Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=3.6 pd=20.72 as=1.8 ps=10.36 w=10 l=0.5
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X2 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.18 as=0.36 ps=2.72 w=10 l=0.5
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.13352k ps=20.72 w=10 l=0.5
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=2
X5 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.5
X6 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.5
X7 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.5
X8 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.5
Cw0 VDD VSS 5.8199e-13
Cw1 A Y 4.39136e-15
C2 B Y 0.5f
.ends fingers
