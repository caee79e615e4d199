.subckt quad sec_p sec_n lo_p lo_n mix_p mix_n ib_lo vdd vss wire=1
* SWITCHES
XMa mix_p gate_p sec_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 0.25 mA each with the LO off
XMb mix_n gate_n sec_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMc mix_p gate_n sec_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMd mix_n gate_p sec_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Cw_sec_p sec_p vss {20f*wire}
Cw_sec_n sec_n vss {20f*wire}

* LO COUPLING
XClo_p lo_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 ; 0.97 pF, over ten times two switch gates
XClo_n lo_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XRgate_p vlo gate_p vss sky130_fd_pr__res_high_po w=1 l=30
XRgate_n vlo gate_n vss sky130_fd_pr__res_high_po w=1 l=30
Cw_gate_p gate_p vss {10f*wire}
Cw_gate_n gate_n vss {10f*wire}

* GATE BIAS REPLICA
XMreplica ib_lo ib_lo replica_source vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; switch density at 10 uA
* The tail needs its level-shift drop plus one saturation voltage. The drop is bias current times
* poly resistance, so the copy is one poly resistor of about 0.45 V at typical, which tracks it.
XRheadroom replica_source vss vss sky130_fd_pr__res_high_po w=1 l=137
XRvlo ib_lo vlo vss sky130_fd_pr__res_high_po w=1 l=30
XCvlo vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* LOADS AND LO FILTER
XRload_p vdd mix_p vss sky130_fd_pr__res_high_po w=2.85 l=4.88 ; 700 ohm
XRload_n vdd mix_n vss sky130_fd_pr__res_high_po w=2.85 l=4.88 ; 700 ohm
XCfilter mix_p mix_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=1 ; 2 pF, 2.8 ns with both loads
Cw_mix_p mix_p vss {10f*wire}
Cw_mix_n mix_n vss {10f*wire}
.ends quad
