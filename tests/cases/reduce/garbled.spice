* a device line cut short in the middle of the subcircuit
.subckt cell d g s
X0 d g s s sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X1 d g s
C0 d s 1e-15
.ends cell
