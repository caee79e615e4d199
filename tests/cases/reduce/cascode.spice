* a cascode on one diffusion with contacted mid strips, its replica, decoupling fingers and pad diodes
.subckt amp rf_in out source bias vdd vss
X0 mid gate source vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.9 ps=5.6 w=5 l=0.15
X1 source gate mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 out cascode mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 mid cascode out vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 bias bias vss vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=1.55 ps=10.62 w=5 l=0.15
X5 vss bias bias vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=1.55 ps=10.62 w=5 l=0.15
X6 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=9.9 ps=61.98 w=10 l=4
X7 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=0 ps=0 w=10 l=4
X8 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=0 ps=0 w=10 l=4
X9 rf_in vdd sky130_fd_pr__diode_pd2nw_05v5 perim=29.98 area=10.003
X10 rf_in vdd sky130_fd_pr__diode_pd2nw_05v5 perim=29.98 area=10.003
X11 vss rf_in sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=5
X12 vss rf_in sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=15
X13 vdd rf_in sky130_fd_pr__diode_pd2nw_05v5 perim=12 area=4
X14 gate rf_in sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X15 gate bias vss sky130_fd_pr__res_high_po w=1 l=60
C0 gate rf_in 2.1e-13
C1 mid source 3e-14
C2 out mid 3e-14
C3 rf_in vss 63f
.ends amp
