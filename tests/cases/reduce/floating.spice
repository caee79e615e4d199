* a floating piece of metal held by the resistor that Magic adds
.subckt cell d g s
X0 d g s s sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
C0 d s 1e-15
Rfloat0 net_1_2_m1 0 1e15
.ends cell
