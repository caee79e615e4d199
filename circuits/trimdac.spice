.subckt trimdac mix_p mix_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp_en ib_dac vdd vss

* INPUT INVERTERS
XMIN0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMIP0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBN0 trim0_t trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMBP0 trim0_t trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMIN1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMIP1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBN1 trim1_t trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMBP1 trim1_t trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMIN2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMIP2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBN2 trim2_t trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMBP2 trim2_t trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMIN3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMIP3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBN3 trim3_t trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMBP3 trim3_t trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMIN4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMIP4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBN4 trim4_t trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMBP4 trim4_t trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMIN5 trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMIP5 trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBN5 trim5_t trim5_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMBP5 trim5_t trim5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMIN6 trim6_b trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMIP6 trim6_b trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBN6 trim6_t trim6_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMBP6 trim6_t trim6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMINE cmp_en_b cmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMIPE cmp_en_b cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMBNE cmp_en_t cmp_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMBPE cmp_en_t cmp_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1

* BIAS DIODE
* The cell gates put about 9 pF on ib_dac. The bias's DAC line check speeds its charge at
* start-up and holds bias_ready until the line is charged.
XMD ib_dac ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 ; I_u of ib_dac/7 puts the step at 2.06 mV at tt (trim bench)

* CURRENT CELLS
* Unit of W 1 L 12 for about 0.7 % current spread
XMC0 cell0 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMC1 cell1 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMC2 cell2 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMC3 cell3 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMC4 cell4 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMC5 cell5 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XMC6 cell6 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64

* STEERING SWITCHES
* Switches scale with their cell to give every unit the same drain voltage
XMSP0 mix_p trim0_t cell0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMSN0 mix_n trim0_b cell0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMSP1 mix_p trim1_t cell1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMSN1 mix_n trim1_b cell1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMSP2 mix_p trim2_t cell2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMSN2 mix_n trim2_b cell2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMSP3 mix_p trim3_t cell3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMSN3 mix_n trim3_b cell3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMSP4 mix_p trim4_t cell4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMSN4 mix_n trim4_b cell4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMSP5 mix_p trim5_t cell5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XMSN5 mix_n trim5_b cell5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
* Sign bit steers the other way
XMSP6 mix_p trim6_b cell6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
XMSN6 mix_n trim6_t cell6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64

* HALF-STEP CELL
* Goes to vdd while cmp_en is low, to keep the cell on and the bias line quiet
XMCH cellh ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMSH mix_n cmp_en_t cellh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMSV vdd cmp_en_b cellh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1

.ends
