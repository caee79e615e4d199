.subckt ifamp mix_p mix_n if_p if_n ib_if vdd vss wire=1

* INPUT PAIR
* Wide pair near gm/Id of 17 for gm R_S/2 above 3
XM1 if_n mix_p src_p vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 m=1 mult=1
XM2 if_p mix_n src_n vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 m=1 mult=1

* DEGENERATION
* R_S and R_D are strings of one 227 ohm unit. The model gives the poly heads no temperature
* coefficient, and a common unit keeps the gain ratio fixed over temperature all the same.
XRS1 src_p src_mid vss sky130_fd_pr__res_high_po w=8 l=4.3 m=1 mult=1
XRS2 src_mid src_n vss sky130_fd_pr__res_high_po w=8 l=4.3 m=1 mult=1

* LOADS
XRDP1 vdd load_p1 vss sky130_fd_pr__res_high_po w=8 l=4.3 m=1 mult=1
XRDP2 load_p1 load_p2 vss sky130_fd_pr__res_high_po w=8 l=4.3 m=1 mult=1
XRDP3 load_p2 if_p vss sky130_fd_pr__res_high_po w=8 l=4.3 m=1 mult=1
XRDN1 vdd load_n1 vss sky130_fd_pr__res_high_po w=8 l=4.3 m=1 mult=1
XRDN2 load_n1 load_n2 vss sky130_fd_pr__res_high_po w=8 l=4.3 m=1 mult=1
XRDN3 load_n2 if_n vss sky130_fd_pr__res_high_po w=8 l=4.3 m=1 mult=1

* TAIL MIRROR
XM0 ib_if ib_if vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
XM3 src_p ib_if vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
XM4 src_n ib_if vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40

* WIRE LOADS
Cw_if_p if_p vss {30f*wire}
Cw_if_n if_n vss {30f*wire}
Cw_src_p src_p vss {10f*wire}
Cw_src_n src_n vss {10f*wire}

.ends
