* one device of each orientation with unequal junctions
.subckt pair d g s
X0 d g s s sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=1 l=0.5
X1 s g d s sky130_fd_pr__nfet_01v8 ad=2 pd=20
+ as=1 ps=10 w=1 l=0.5
C0 d s 1e-15
.ends pair
