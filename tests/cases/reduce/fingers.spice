* four fingers of one switch, a wider device beside it, a resistor pair
.subckt cell d g s vdd a b
X0 d g s s sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=4.6 w=1 l=0.15
X1 s g d s sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X2 d g s s sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X3 s g d s sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.6 w=1 l=0.15
X4 d g s s sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.15
X5 d a s s sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X6 a b s sky130_fd_pr__res_high_po_1p41 l=5
X7 b a s sky130_fd_pr__res_high_po_1p41 l=5
X8 vdd g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 m=2
X9 vdd g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 d s 1.5e-15
C1 d g 0.25f
C2 g s 3e-16
C3 d s 2.5e-15
.ends cell
