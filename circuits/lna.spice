.subckt lna rf_in lna_out source ib_lna vdd vss
* PAD PROTECTION
* Sizes are set in the retuned match; the rail clamp is the pad ring's.
XDesd_up rf_in vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=120
XDesd_down vss rf_in sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=120

* INPUT
XCin gate rf_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1 ; 5 pF, bottom plate on the pad
XRbias mirror gate vss sky130_fd_pr__res_high_po w=1 l=60 ; 20 kohm keeps its noise out of the match

* BIAS MIRROR
XMreplica ib_lna ib_lna vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; two of M1's 5 um fingers at its current density
XCmirror ib_lna vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
XRfilter ib_lna mirror vss sky130_fd_pr__res_high_po w=1 l=30
XCfilter mirror vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* AMPLIFIER AND CASCODE
XM1 mid gate source vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 ; 30 uA/um, gm near 42 mS
XM2 lna_out cascode mid vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
XCex gate source sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=1 ; 0.5 pF, more costs noise faster than it saves gain

* CASCODE GATE
XRcascode vdd cascode vss sky130_fd_pr__res_high_po w=1 l=15
XCcascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* PRIMARY TUNING
* The primary peaks above the band with this cap, so 2.45 GHz sits on the rising skirt. This sets
* the gain without more Cex, and a high MIM corner then raises the gain where slow devices lose it.
XCtune lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=34.64 l=34.64 m=1 ; 2.4 pF, noise figure 1 dB inside its limit at the hot corners

* DECOUPLING
* The primary's RF current returns through vdd, so the supply is held here and
* not behind the bondwires.
XCdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 m=180 mult=180 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 60 pF of gate oxide
.ends lna
