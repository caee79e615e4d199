* PACKAGE
* One bondwire on rf_in, lo_p and lo_n, three in parallel on vdd and on vss,
* each 1 nH with 0.1 ohm and no mutual coupling. The 100 fF pad hangs on
* rf_in inside the bondwire. Sources of these pins connect on the board side.
* clk, en, done and the IF outputs meet the integrator's own circuits on the
* die, so their sources and loads sit on the die's vss.
.subckt package rf_board lo_p_board lo_n_board vdd_board vss_board rf_in lo_p lo_n vdd vss
Cpad rf_in vss 100f
Xrf rf_board rf_in bondwire
Xlo_p lo_p_board lo_p bondwire
Xlo_n lo_n_board lo_n bondwire
Xvdd1 vdd_board vdd bondwire
Xvdd2 vdd_board vdd bondwire
Xvdd3 vdd_board vdd bondwire
Xvss1 vss_board vss bondwire
Xvss2 vss_board vss bondwire
Xvss3 vss_board vss bondwire
.ends package

.subckt bondwire board chip
Lwire board wire 1n
Rwire wire chip 0.1
.ends bondwire

* RF SOURCE
* 50 ohm behind the off-chip gate inductor, Q 30 at 2.45 GHz. open is the
* source's open-circuit node, port the board side of Lg and lead the end of
* Lg at the package's rf_in bondwire. The source resistor is noiseless,
* because lna_noise adds its 290 K noise itself: a resistor's own
* temperature is not held apart from the corner's here.
.subckt rf_source lead amplitude=0 delay=0 lg=8.35n frequency=2.45e9
Vrf open 0 dc 0 ac 1 sin(0 {amplitude} {frequency} {delay})
Rsource open port 50 noisy=0
Lg port lg_loss {lg}
Rlg lg_loss lead {2*3.14159265*2.45e9*lg/30}
.ends rf_source

* LO SOURCE
* Differential, 0.503 V peak open circuit per side from 50 ohm (-2 dBm available).
.subckt lo_source lo_p lo_n amplitude=0.503 frequency=2.445e9
Vlo_p open_p 0 dc 0 sin(0 {amplitude} {frequency})
Vlo_n open_n 0 dc 0 sin(0 {-amplitude} {frequency})
Rlo_p open_p lo_p 50
Rlo_n open_n lo_n 50
.ends lo_source

* IF LOAD
* At the IF pins, which the package table leaves without bondwires.
.subckt if_load if_p if_n
Rload if_p if_n 10k
Cload if_p if_n 1p
.ends if_load

* LOGIC BUFFER
* Two inverters of kit devices, sized as the library's inv_2, on the die's
* supply: the integrator's cells that carry a digital source to clk or en,
* which can drive no higher than the die's own vdd.
.subckt logic_buffer in out vdd vss
XN1 middle in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1 middle in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 out middle vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_buffer
