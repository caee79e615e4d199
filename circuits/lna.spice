.subckt lna rf_in lna_out ib_lna vdd vss wire=1
* INPUT
XCin rf_in gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1 ; 5 pF, small series reactance beside Lg
XRbias mirror gate vss sky130_fd_pr__res_high_po w=1 l=60 ; 20 kohm keeps its noise out of the match
Cw_rf_in rf_in vss {50f*wire}

* BIAS MIRROR
XMmirror ib_lna ib_lna vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 ; width set by simulation for 4.5 mA from 20 uA
XCmirror ib_lna vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
XRfilter ib_lna mirror vss sky130_fd_pr__res_high_po w=1 l=30
XCfilter mirror vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* AMPLIFIER AND CASCODE
XM1 mid gate source vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 ; 30 uA/um, gm near 42 mS
XM2 lna_out cascode mid vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
XCex gate source sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=1 ; 0.5 pF, more costs noise faster than it saves gain
Cw_gate gate vss {20f*wire}
Cw_mid mid vss {20f*wire}

* SOURCE COIL
Ls source source_coil 1.15n ; real part of the input near 48 ohm
Rls source_coil vss 2.213 ; Q 8 at 2.45 GHz

* CASCODE GATE
XRcascode vdd cascode vss sky130_fd_pr__res_high_po w=1 l=15
XCcascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* PRIMARY TUNING
* The primary peaks near 3.0 GHz with this cap, so 2.45 GHz sits on the rising skirt. This sets
* the gain without more Cex, and a high MIM corner then raises the gain where slow devices lose it.
XCtune lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=1 ; 2 pF
Cw_lna_out lna_out vss {30f*wire}
.ends lna
