.subckt comparator inp inn clk cmp_en cmp vdd vss

* CLOCK GATE
XMEN1 cmp_en_b cmp_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMEP1 cmp_en_b cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMEN2 cmp_en_t cmp_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMEP2 cmp_en_t cmp_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMGN1 clk_b clk gate_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMGN2 gate_mid cmp_en_t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMGP1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMGP2 clk_b cmp_en_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMCN clk_int clk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
XMCP clk_int clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1 mult=1

* TAIL
* Kept weak on purpose. A slow common fall of outa and outb keeps the losing side above
* the buffer threshold, so cmp does not glitch on small inputs. The slow start also holds
* the pair's kickback into the IF outputs to 20 to 30 mV common mode, so unequal IF loads
* turn little of it into a differential error.
XMT tail clk_int vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1

* INPUT PAIR
* 200 um2 a side for about 0.34 mV sigma
XMIA xa inp tail vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=20 ad=58 as=60.9 pd=405.8 ps=426.09 m=1 mult=1
XMIB xb inn tail vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=20 ad=58 as=60.9 pd=405.8 ps=426.09 m=1 mult=1

* LATCH
* 10 um2 at L 0.5, about 0.2 mV each at the input
XMNA outa outb xa vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1 mult=1
XMNB outb outa xb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1 mult=1
XMPA outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1 mult=1
XMPB outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1 mult=1

* PRECHARGE
XMRA outa clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMRB outb clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMRXA xa clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMRXB xb clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1

* OUTPUT BUFFERS
* The SR latch loads its inputs according to its state. The buffers keep that load off outa
* and outb, where it would set a memory offset of several mV. The first inverter has a low threshold.
XMBAN1 outa_b outa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMBAP1 outa_b outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XMBBN1 outb_b outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMBBP1 outb_b outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XMBAN2 set_n outa_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBAP2 set_n outa_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMBBN2 reset_n outb_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBBP2 reset_n outb_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1

* SR LATCH
* set_n falls when inp is above inn. Both stay high during reset, and cmp holds
XMSN1 cmp set_n set_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMSN2 set_mid cmp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMSP1 cmp set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMSP2 cmp cmp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMRN1 cmp_n reset_n reset_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMRN2 reset_mid cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMRP1 cmp_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMRP2 cmp_n cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1

.ends
