.subckt lna rf_in lna_out source ib_lna vdd vss
* PAD PROTECTION
* 1 kV HBM through 1.5 kohm is 0.67 A. The kit rates neither diode for ESD, so we
* allow 10 mA per um of junction perimeter, a third of what a trench-bounded diode
* typically carries forward: 67 um or more. Each diode is two 1 x 17 um stripes,
* 72 um and 34 um2 (area and perim reach the kit's D element in um2 and um). The
* lower diode puts 49 fF on the pad at 0 V and the upper 21 fF at 1.8 V reverse
* (operating point of the lna_sp deck at tt). The rail clamp is the pad ring's.
XDesd_up rf_in vdd sky130_fd_pr__diode_pd2nw_05v5 area=34 perim=72
XDesd_down vss rf_in sky130_fd_pr__diode_pw2nd_05v5 area=34 perim=72

* INPUT
XCin gate rf_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1 ; 5 pF, bottom plate on the pad
XRbias mirror gate vss sky130_fd_pr__res_high_po w=1 l=60 ; 20 kohm keeps its noise out of the match

* BIAS MIRROR
* XRreplica makes up for the source coil's 3.85 ohm, which M1 carries at DC and
* the replica does not, and sets M1 back to 4.5 mA at tt. It and XRdamp are
* 0.51 um long, the shortest body that Magic's DRC takes: it counts 0.08 um at
* each end into the heads and wants 0.35 um left between them.
XMreplica ib_lna ib_lna replica_source vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; two of M1's 5 um fingers at its current density
XRreplica replica_source vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51 m=4 ; 25 ohm
XCmirror ib_lna vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
XRfilter ib_lna mirror vss sky130_fd_pr__res_high_po w=1 l=30
XCfilter mirror vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* AMPLIFIER AND CASCODE
XM1 mid gate source vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 ; 30 uA/um, gm near 42 mS
XM2 lna_out cascode mid vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
XCex gate source sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 ; 75 fF, more costs noise at the hot corners

* CASCODE GATE
XRcascode vdd cascode vss sky130_fd_pr__res_high_po w=1 l=15
XCcascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* PRIMARY TUNING
* The primary is tuned to its peak, and XRprimary, near the tank's own loss
* resistance, halves its Q. The gain then barely follows the MIM corner, which
* on the skirt added to the core's own gain spread over temperature and the
* resistor corner.
XCtune lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=41.5 l=41.5 m=1 ; 3.5 pF
XRprimary lna_out vdd vss sky130_fd_pr__res_high_po w=5.73 l=1.19 ; 140 ohm

* DECOUPLING
* The primary's RF current returns through vdd, so the supply is held here and
* not behind the bondwires. XCdecap alone would ring with the rail bondwires
* near 830 MHz, because the kit's MOS model has no channel resistance, and the
* LNA's input resistance turns negative above it. XCdamp behind XRdamp (4.2 ohm)
* damps it.
XCdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=316 mult=316 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 50 pF
XCdamp vss damp vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 m=158 mult=158 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 50 pF
XRdamp vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.51 m=24
.ends lna
