.subckt lo_pads lo_p lo_n vdd vss
* PAD PROTECTION
* 1 kV HBM through 1.5 kohm is 0.67 A. The kit rates neither diode for ESD, so we
* allow 10 mA per um of junction perimeter, a third of what a trench-bounded diode
* typically carries forward: 67 um or more. Each diode is two 1 x 17 um stripes,
* 72 um and 34 um2, as on rf_in. The rail clamp is the pad ring's.
XDesd_up_p lo_p vdd sky130_fd_pr__diode_pd2nw_05v5 area=34 perim=72
XDesd_down_p vss lo_p sky130_fd_pr__diode_pw2nd_05v5 area=34 perim=72
XDesd_up_n lo_n vdd sky130_fd_pr__diode_pd2nw_05v5 area=34 perim=72
XDesd_down_n vss lo_n sky130_fd_pr__diode_pw2nd_05v5 area=34 perim=72
.ends lo_pads
