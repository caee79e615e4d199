.subckt tail ct ib_tail vdd vss
* REFERENCE
* The input current drops about 0.24 V across the resistor, which puts the cascode gate above
* the mirror gate and holds the bottom devices in saturation with one input.
XRshift ib_tail mirror_gate vss sky130_fd_pr__res_high_po w=1 l=36
XMcascode_ref mirror_gate ib_tail reference_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMmirror_ref reference_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XCmirror_gate mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* OUTPUT
* Unit copies, not fingers, because the kit bins a wide device away from the reference.
XMmirror_out out_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100 mult=100 ; 50 times the reference
XMcascode_out ct ib_tail out_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100 mult=100
.ends tail
