.subckt quad sec_p sec_n lo_p lo_n mix_p mix_n ib_lo vdd vss
* SWITCHES
XMa mix_p gate_p sec_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 0.25 mA each with the LO off
XMb mix_n gate_n sec_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMc mix_p gate_n sec_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMd mix_n gate_p sec_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* LO COUPLING
XClo_p lo_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 ; 0.97 pF, over ten times two switch gates
XClo_n lo_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XRgate_p vlo gate_p vss sky130_fd_pr__res_high_po w=1 l=30
XRgate_n vlo gate_n vss sky130_fd_pr__res_high_po w=1 l=30

* GATE BIAS REPLICA
XMreplica ib_lo ib_lo replica_source vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; switch density at 10 uA
* The tail needs its level-shift drop plus one saturation voltage. The drop is bias current times
* poly resistance, so the copy is one poly resistor of about 0.45 V at typical, which tracks it.
* It is drawn as four strips in series, each with its own heads, so each is a line here. Together
* they give the resistance of one strip of l 137 at tt.
XRheadroom1 replica_source headroom1 vss sky130_fd_pr__res_high_po w=1 l=33.37
XRheadroom2 headroom1 headroom2 vss sky130_fd_pr__res_high_po w=1 l=33.37
XRheadroom3 headroom2 headroom3 vss sky130_fd_pr__res_high_po w=1 l=33.37
XRheadroom4 headroom3 vss vss sky130_fd_pr__res_high_po w=1 l=33.37
XRvlo ib_lo vlo vss sky130_fd_pr__res_high_po w=1 l=30
XCvlo vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* LOADS
* Two strips a side in parallel, in the order drawn (p n n p between end dummies). Each strip
* carries its own heads, and a pair gives 700 ohm at tt, heads included.
XRload_p1 vdd mix_p vss sky130_fd_pr__res_high_po w=2.85 l=11.02 ; 1398 ohm
XRload_n1 vdd mix_n vss sky130_fd_pr__res_high_po w=2.85 l=11.02
XRload_n2 vdd mix_n vss sky130_fd_pr__res_high_po w=2.85 l=11.02
XRload_p2 vdd mix_p vss sky130_fd_pr__res_high_po w=2.85 l=11.02

* LO FILTER
* Two halves connected anti-parallel, so each mix node carries one bottom plate.
XCfilter_p mix_p mix_n sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=1 ; 1 pF, 2 pF in all, 2.8 ns with both loads
XCfilter_n mix_n mix_p sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=1
.ends quad
