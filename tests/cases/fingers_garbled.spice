* fingers, extracted by Magic
.subckt fingers A Y VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=ten l=0.5
Cw0 A Y 4.39136e-15
.ends fingers
