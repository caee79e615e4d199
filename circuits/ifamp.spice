.subckt ifamp mix_p mix_n if_p if_n ib_if vdd vss

* INPUT PAIR
* Wide pair near gm/Id of 17 for gm R_S/2 above 3. Fingers of 10 um in pairs on their own
* diffusion, so each side has two source strips per drain strip.
XM1 if_n mix_p src_p vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=92.8 pd=329.28 ps=658.56 m=1 mult=1
XM2 if_p mix_n src_n vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=92.8 pd=329.28 ps=658.56 m=1 mult=1

* DEGENERATION
* R_S and R_D are built from one unit, two 445 ohm strips in parallel. The model gives the
* poly heads no temperature coefficient, and a common unit keeps the gain ratio fixed over
* temperature all the same.
XRS1A src_p src_mid vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRS1B src_p src_mid vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRS2A src_n src_mid vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRS2B src_n src_mid vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1

* LOADS
XRDP1A vdd load_p1 vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDP1B vdd load_p1 vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDP2A load_p2 load_p1 vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDP2B load_p2 load_p1 vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDP3A load_p2 if_p vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDP3B load_p2 if_p vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDN1A vdd load_n1 vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDN1B vdd load_n1 vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDN2A load_n2 load_n1 vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDN2B load_n2 load_n1 vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDN3A load_n2 if_n vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1
XRDN3B load_n2 if_n vss sky130_fd_pr__res_high_po_5p73 l=6.68 m=1 mult=1

* TAIL MIRROR
XM0 ib_if ib_if vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
XM3 src_p ib_if vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
XM4 src_n ib_if vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40

.ends
